"""ngspice runs for the project's command benches."""

import importlib.util
import os
import re
import resource
import subprocess
import threading
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "wettwinring.limits.toml"
WIRES = ROOT / "spice" / "wires.sp"

# Lines of an ngspice log that void a run.
FATAL = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
    r"Timestep too small|no such command|Unable to open input file|"
    r"^Undefined parameter|^Too (few|many) parameters for subcircuit",
    re.M,
)


class SimulationError(RuntimeError):
    pass


class Corner:
    """One corner of the locked limits, as signoff sets it or as named by hand."""

    def __init__(self, name, process, vdd, temp, rspread, cspread):
        self.name, self.process = name, process
        self.vdd, self.temp = float(vdd), float(temp)
        self.rspread, self.cspread = float(rspread), float(cspread)

    @classmethod
    def from_environment(cls, default="tt_0v70_25C"):
        """The corner signoff runs this bench at, or the named one outside signoff."""
        env = os.environ
        if "SIGNOFF_CORNER" in env:
            return cls(env["SIGNOFF_CORNER"], env["SIGNOFF_PROCESS"], env["SIGNOFF_VDD"],
                       env["SIGNOFF_TEMP"], env.get("SIGNOFF_RSPREAD", 1), env.get("SIGNOFF_CSPREAD", 1))
        return cls.named(env.get("WTR_CORNER", default))

    @classmethod
    def named(cls, name):
        for corner in tomllib.loads(LIMITS.read_text())["corner"]:
            if corner["name"] == name:
                params = corner.get("params", {})
                return cls(name, corner["process"], corner["vdd"], corner["temp"],
                           params.get("rspread", 1), params.get("cspread", 1))
        raise SimulationError(f"no corner named {name} in {LIMITS.name}")


def chosen_corners(argv):
    """Every locked corner with --all among the arguments, else the environment's one."""
    if "--all" in argv:
        return [Corner.named(corner["name"]) for corner in tomllib.loads(LIMITS.read_text())["corner"]]
    return [Corner.from_environment()]


def header(corner, temp=None):
    """Models, temperature and parameters: signoff's header where it gave one, else the same lines."""
    if "SIGNOFF_HEADER" in os.environ:
        text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    else:
        pdk = os.environ["PDK_ROOT"]
        text = "\n".join([
            f".include {pdk}/asap7/models/ngspice/7nm_{corner.process.upper()}.pm",
            f".temp {corner.temp}", f".param vdd={corner.vdd}",
            f".param rspread={corner.rspread}", f".param cspread={corner.cspread}",
            f'.include "{WIRES}"', ""])
    if temp is not None:
        text = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", text)
    return text


def cells(names=()):
    """The named blocks: signoff's netlist for the leaf cells it gives, the project's files for the rest."""
    given = Path(os.environ["SIGNOFF_NETLIST"]).read_text() if "SIGNOFF_NETLIST" in os.environ else ""
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", given)}
    return "\n".join([given] + [(ROOT / "spice" / f"{name}.sp").read_text() for name in names
                                if name.lower() not in defined])


def workdir(name):
    """The run folder: signoff's where it gave one, else one under build/."""
    base = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs"))
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def _spiceinit(folder):
    if "SPICE_USERINIT_DIR" in os.environ:
        return dict(os.environ)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
        f"osdi {os.environ['PDK_ROOT']}/asap7/models/osdi/bsimcmg.osdi\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder))


def run(deck, folder, name="run", timeout=3600):
    """Run one deck in batch mode; raise on any line that voids it. Returns the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = _spiceinit(folder)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{path} ran past {timeout} s") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [m.group(0) for m in FATAL.finditer(log)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{path}: {bad[:2] or 'exit code ' + str(done.returncode)}; see {folder / (name + '.log')}")
    return log


class Steps:
    """Maximum time steps that a bench's runs share, largest first, from `first` down.

    A step that collapses one run is dropped, so the bench's later runs start at the next one.
    """

    def __init__(self, steps, first=None):
        self.steps = sorted((float(s) for s in steps if first is None or s <= first * (1 + 1e-9)), reverse=True)
        self._lock = threading.Lock()
        if not self.steps:
            raise SimulationError(f"no step of {list(steps)} at or below {first}")

    @property
    def first(self):
        return self.steps[0]

    def __iter__(self):
        return iter(list(self.steps))

    def drop(self, step):
        """Leave out a step that collapsed; the smallest always stays."""
        with self._lock:
            if step in self.steps and len(self.steps) > 1:
                self.steps.remove(step)


def simulator_cpu():
    """User and system CPU seconds of every finished child process, the simulator runs."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# The loop bench is the sign-off run's longest chain: its jobs get a slot behind fifteen others,
# and at ff its runs follow one another for about an hour. Every other bench lowers its own CPU
# priority, which its simulators inherit, so that the loop's runs take a core whenever they have
# work and the others fill the rest. No run's figures depend on it.
GIVE_WAY_NICE = 10


def give_way():
    """Lower this bench's CPU priority, and its later simulators', by GIVE_WAY_NICE. Returns the new niceness."""
    return os.nice(GIVE_WAY_NICE)


def print_cpu(started=0.0):
    """Print the bench's ngspice CPU time as a figure, in minutes since `started` (seconds)."""
    print(f"cpu_min = {(simulator_cpu() - started) / 60:.2f}", flush=True)


def run_stepped(make_deck, steps, folder, name="run", timeout=3600):
    """Run make_deck(max step in s) at each step in turn until one does not collapse its time step.

    steps is a sequence of steps, or Steps shared with the bench's other runs.
    """
    tried = list(steps)
    for step in tried:
        try:
            return run(make_deck(step), folder, name, timeout)
        except SimulationError as error:
            if "Timestep too small" not in str(error) or step == tried[-1]:
                raise
            if isinstance(steps, Steps):
                steps.drop(step)
            print(f"# {name}: time step collapsed at {step * 1e12:g} ps, rerun smaller", flush=True)


def number(text):
    """A SPICE number with its scale suffix (4.7k, 30p, 1meg) as a float."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", str(text).strip().lower())
    if not match:
        raise SimulationError(f"not a SPICE number: {text!r}")
    return float(match[1]) * scale.get(match[2] or "", 1.0)


def measures(log):
    """Values of .meas lines as a dict; a failed measure is absent."""
    values = {}
    for key, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\b", log):
        try:
            values[key.lower()] = float(value)
        except ValueError:
            pass
    return values


def read_wrdata(path, names):
    """Columns written by ngspice wrdata: a time column before each vector. Returns time and a dict."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no data file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise SimulationError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    # ngspice repeats a time point at some breakpoints: keep the first
    keep = np.concatenate([[True], np.diff(data[:, 0]) > 0])
    data = data[keep]
    return data[:, 0], {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def load_bench(name):
    """A bench script of benches/ as a module, for another bench that reuses its pieces.

    The scripts are no package, and model.py shares its name with the model package, so each is
    loaded from its path under the name NAME_bench.
    """
    path = ROOT / "benches" / f"{name}.py"
    if not path.exists():
        raise FileNotFoundError(f"no bench script {path}")
    spec = importlib.util.spec_from_file_location(f"{name}_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module

