"""Co-simulation of the logic with the macro model"""

import collections
import os
import re
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, FallingEdge, ReadOnly, RisingEdge, Timer

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
SOURCES = ["wtr_pkg.sv", "wtr_voter.sv", "wtr_tmr.sv", "wtr_reset_sync.sv", "wtr_div_count.sv",
           "wtr_lock.sv", "wtr_drift.sv", "wtr_regs.sv", "wtr_icp.sv", "wtr_sequencer.sv", "wtr_ctrl.sv"]
BENCH_TOP = ROOT / "tb" / "wtr_bench.sv"
TYPICAL = ROOT / "tests" / "cases" / "typical_tt.json"

sys.path.insert(0, str(ROOT))
from model.macro import Macro  # noqa: E402
from model.params import load, with_scaled_osc  # noqa: E402
from wtr.icptab import ICPTAB, ICPTAB_UPPER, icp_for  # noqa: E402

PERIOD_PS = 4000
# Window readings after which the pump column must follow the mid comparator
COLUMN_SETTLED = 6
F_REF_HZ = 250e6

# register map
CTRL, NDIV, STATUS, BAND, ICPTAB0, ICPTAB1, COUNT, ICPTAB2, ICPTAB3 = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14, 0x18, 0x1C, 0x20
MODES = {"normal": 0, "band-hold": 1, "bypass": 2}
ENDS = {0: "none", 1: "code 0", 2: "code 15"}


def _package_states():
    text = (RTL / "wtr_pkg.sv").read_text()
    found = re.findall(r"STATE_(\w+)\s*=\s*4'd(\d+)", text)
    if not found:
        raise RuntimeError("no sequencer states found in rtl/wtr_pkg.sv")
    return {int(code): name for name, code in found}


def package_value(name):
    """One whole-number localparam of rtl/wtr_pkg.sv."""
    found = re.findall(rf"localparam int {name}\s*=\s*(\d+);", (RTL / "wtr_pkg.sv").read_text())
    if len(found) != 1:
        raise RuntimeError(f"no single {name} in rtl/wtr_pkg.sv")
    return int(found[0])


STATES = _package_states()
STATE_CODES = {name: code for code, name in STATES.items()}

# bench top's pins vector, most significant field first
FIELDS = [("state", 4), ("n", 5), ("band_a", 4), ("band_b", 4), ("icp", 4), ("bias_en", 1),
          ("vco_en", 1), ("pre", 1), ("pfd_en", 1), ("div_rst", 1), ("bypass", 1), ("vwin_clk", 1),
          ("lock", 1), ("lol", 1), ("cal_fail", 1)]
MACRO_PINS = ("n", "band_a", "band_b", "icp", "bias_en", "vco_en", "pre", "pfd_en", "div_rst", "bypass")


def decode(word):
    values, shift = {}, sum(width for _, width in FIELDS)
    for name, width in FIELDS:
        shift -= width
        values[name] = (word >> shift) & ((1 << width) - 1)
    return values


def status_fields(word):
    return {"state": STATES.get(word & 0xF, str(word & 0xF)), "lock": word >> 4 & 1,
            "lol": word >> 5 & 1, "cal_fail": word >> 6 & 1, "end": ENDS.get(word >> 7 & 3, "?"),
            "slips": word >> 9 & 0xF, "band_a": word >> 13 & 0xF, "band_b": word >> 17 & 0xF,
            "icp": word >> 21 & 0xF, "window_high": word >> 25 & 1, "window_low": word >> 26 & 1,
            "at_end": word >> 27 & 1, "upper": word >> 28 & 1}


# Build and run

def icarus_table(folder):
    """Icarus elaborates no array parameter, so the bench gives it the same table as a variable."""
    folder.mkdir(parents=True, exist_ok=True)
    lower = ", ".join(f"4'd{code}" for code in ICPTAB)
    upper = ", ".join(f"4'd{code}" for code in ICPTAB_UPPER)
    (folder / "wtr_icptab.svh").write_text(
        "// Pump current table for Icarus, written from rtl/wtr_icptab.svh by tb/harness.py\n"
        f"logic [3:0] ICPTAB [0:15] = '{{{lower}}};\n"
        f"logic [3:0] ICPTAB_UPPER [0:15] = '{{{upper}}};\n")


def build(folder, shadow=True):
    """Compile the bench top in folder/build, with or without the shadow copy; the runner for the tests."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    icarus_table(folder / "include")
    runner = get_runner("icarus")
    runner.build(sources=[RTL / name for name in SOURCES] + [BENCH_TOP], hdl_toplevel="wtr_bench",
                 includes=[folder / "include"], build_dir=folder / "build", timescale=("1ps", "1ps"),
                 build_args=["-Wno-sensitivity-entire-vector"], parameters={"SHADOW": int(shadow)},
                 always=True,
                 log_file=folder / "build.log")
    return runner


def run(runner, folder, module, testcase=None, environment=None, log_file=None):
    """Run the cocotb tests of module; (tests, failures) from the results file."""
    from cocotb_tools.runner import get_results

    folder = Path(folder).resolve()
    results = folder / "results.xml"
    if results.exists():
        results.unlink()
    env = {"PYTHONPATH": os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")]),
           "COCOTB_LOG_LEVEL": "WARNING", "GPI_LOG_LEVEL": "WARNING",
           "PYTHONUNBUFFERED": "1"}
    env.update(environment or {})
    runner.test(test_module=module, hdl_toplevel="wtr_bench", build_dir=folder / "build",
                test_dir=folder, results_xml=str(results), extra_env=env, testcase=testcase,
                timescale=("1ps", "1ps"), log_file=log_file)
    if not results.exists():
        raise RuntimeError(f"the simulation of {module} wrote no results")
    return get_results(results)


# Bench inside the simulation

class Bench:
    """The logic's pins around one Macro, one reference cycle at a time."""

    def __init__(self, dut, params):
        self.dut = dut
        self.params = params
        self.macro = Macro(params)
        self.t0_ps = 0
        self.cycle = 0
        self.pins = None
        self.previous = None
        self.pending = collections.deque()
        self.edge_ready = Event()
        self.waiters = []
        self.violations = []
        self.events = []
        self.ring_stuck = False
        self.applied = {}
        self.toggle = 0
        self.ramp = None
        self.search_periods = []
        self.clk_out = []
        self.free_period_s = None
        self.free_edge_s = None
        self.reset_asserted = False
        self.mid_last = 0
        self.mid_samples = 0

    @classmethod
    async def start(cls, dut, params=None, temp_c=None):
        """Fresh macro, clock and drivers; rst_n held low for four cycles, then released."""
        params = params if params is not None else load(TYPICAL)
        bench = cls(dut, params)
        if temp_c is not None:
            bench.macro.temp_c = temp_c
        dut.rst_n.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.div_request.value = 0
        dut.vhi.value = 0
        dut.vlo.value = 0
        dut.vmid.value = 0
        await Timer(PERIOD_PS // 2, "ps")
        bench.t0_ps = int(get_sim_time("ps"))
        Clock(dut.clk_ref, PERIOD_PS, "ps").start()
        cocotb.start_soon(bench._cycles())
        cocotb.start_soon(bench._divider())
        await bench.clocks(4)
        await FallingEdge(dut.clk_ref)
        dut.rst_n.value = 1
        bench.release_s = bench.now_s()
        return bench

    def now_s(self):
        return (get_sim_time("ps") - self.t0_ps) * 1e-12

    def macro_time_ps(self, t):
        return self.t0_ps + round(t * 1e12)

    # One reference cycle

    async def _cycles(self):
        clk = self.dut.clk_ref
        period_s = PERIOD_PS * 1e-12
        while True:
            await RisingEdge(clk)
            await ReadOnly()
            t = self.now_s()
            word = self.dut.pins.value
            if not word.is_resolvable:
                continue
            pins = decode(int(word))
            self._apply(pins, t)
            if self.ramp is not None:
                start, duration, temp_from, temp_to = self.ramp
                share = min(max((t - start) / duration, 0.0), 1.0)
                self.macro.temp_c = temp_from + share * (temp_to - temp_from)
            edges = self.macro.run_until(t + period_s)
            if self.free_period_s is not None:
                edges = self._free_edges(edges, t + period_s)
            for edge in edges:
                self.pending.append(self.macro_time_ps(edge))
            if self.pending:
                self.edge_ready.set()
            if pins["vwin_clk"] and not (self.previous or {}).get("vwin_clk"):
                cocotb.start_soon(self._window(*self.macro.window()))
            self._watch(pins, t)
            self.previous, self.pins = pins, pins
            self.cycle += 1
            for waiter in list(self.waiters):
                condition, limit, event = waiter
                if condition(self) or self.cycle >= limit:
                    self.waiters.remove(waiter)
                    event.set()

    def _apply(self, pins, t):
        """Pins to the macro at this reference edge, with the bench's stuck-ring fault."""
        wanted = {name: pins[name] for name in MACRO_PINS}
        if self.ring_stuck:
            if not pins["vco_en"]:
                self.ring_stuck = False
                self.events.append((t, "ring released by the vco_en pulse"))
            else:
                wanted["vco_en"] = 0
        if self.previous is None:
            self.macro.set_pins(**wanted)
            self.applied = wanted
            return
        changed = {name: value for name, value in wanted.items() if self.applied[name] != value}
        if changed:
            self.macro.set_pins(**changed)
            self.applied.update(changed)

    def free_running(self, factor):
        """div_clk for the logic from a free-running source at factor times the reference, or the
        divider's own edges again with None; the macro runs on, unaware."""
        self.free_period_s = None if factor is None else PERIOD_PS * 1e-12 / factor
        self.free_edge_s = None

    def _free_edges(self, edges, until):
        if self.free_edge_s is None:
            self.free_edge_s = edges[0] if edges else until
        free = []
        while self.free_edge_s <= until:
            free.append(self.free_edge_s)
            self.free_edge_s += self.free_period_s
        return free

    def logic_edge(self, t):
        """One extra div_clk pulse for the logic alone at macro time t, as a strike on its copy would give."""
        edges = sorted([*self.pending, self.macro_time_ps(t)])
        self.pending.clear()
        self.pending.extend(edges)
        self.edge_ready.set()

    async def _window(self, high, low, mid):
        await Timer(1, "ps")
        self.dut.vhi.value = high
        self.dut.vlo.value = low
        self.dut.vmid.value = mid
        self.mid_samples = self.mid_samples + 1 if mid == self.mid_last else 1
        self.mid_last = mid

    async def _divider(self):
        request = self.dut.div_request
        while True:
            if not self.pending:
                self.edge_ready.clear()
                await self.edge_ready.wait()
                continue
            edge = self.pending.popleft()
            await Timer(max(edge - int(get_sim_time("ps")), 1), "ps")
            self.toggle ^= 1
            request.value = self.toggle

    # Checks that hold in every case

    def _watch(self, pins, t):
        previous = self.previous
        state = STATES.get(pins["state"], "?")
        if abs(pins["band_a"] - pins["band_b"]) > 1:
            self.violate(t, f"twin codes {pins['band_a']} and {pins['band_b']} differ by more than one")
        if pins["bias_en"]:
            # The column follows the mid comparator within four samples and two more of synchronisation
            columns = [upper for upper in (False, True) if self.mid_samples < COLUMN_SETTLED or upper == bool(self.mid_last)]
            codes = [icp_for(pins["band_a"], pins["band_b"], upper=upper) for upper in columns]
            if pins["icp"] not in codes:
                self.violate(t, f"icp {pins['icp']} is not the table's {' or '.join(str(c) for c in codes)}")
        if not pins["bypass"] and state != "LOCKED":
            self.violate(t, f"clk_out on the ring in {state}")
        if previous is not None:
            if previous["vco_en"] and not pins["vco_en"] and not previous["bypass"] \
                    and state != "RESET" and not self.reset_asserted:
                self.violate(t, "vco_en fell while clk_out was on the ring")
            if pins["lock"] != previous["lock"]:
                self.events.append((t, "lock" if pins["lock"] else "lock lost"))
            if pins["state"] != previous["state"]:
                self.events.append((t, state))
            for name in ("band_a", "band_b"):
                if pins[name] != previous[name] and state == "LOCKED":
                    self.events.append((t, f"{name} {previous[name]} -> {pins[name]}"))
        ring = self.macro.f_ring_hz
        period = PERIOD_PS * 1e-12 if pins["bypass"] else (1 / ring if ring > 0 else float("inf"))
        self.clk_out.append((t, pins["bypass"], period))
        if state == "SEARCH":
            self.search_periods.append(period)

    def violate(self, t, text):
        if len(self.violations) < 20:
            self.violations.append(f"{t * 1e6:.3f} us: {text}")

    # Waiting

    async def clocks(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk_ref)

    async def until(self, condition, limit_s):
        """Wait until condition(bench) holds after a reference edge; False at the limit."""
        limit = self.cycle + max(1, round(limit_s * F_REF_HZ))
        if self.pins is not None and condition(self):
            return True
        event = Event()
        self.waiters.append((condition, limit, event))
        await event.wait()
        return bool(condition(self))

    async def wait(self, seconds):
        await self.until(lambda bench: False, seconds)

    def state(self):
        return STATES.get(self.pins["state"], "?") if self.pins else "?"

    async def wait_state(self, name, limit_s):
        return await self.until(lambda bench: bench.state() == name, limit_s)

    async def wait_lock(self, limit_s=20e-6):
        return await self.until(lambda bench: bench.pins["lock"] == 1, limit_s)

    # APB

    async def access(self, address, data=None):
        """One APB transfer; (read data, pslverr)."""
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        dut.paddr.value = address
        dut.pwrite.value = int(data is not None)
        dut.pwdata.value = 0 if data is None else data
        dut.psel.value = 1
        dut.penable.value = 0
        await FallingEdge(dut.clk_ref)
        dut.penable.value = 1
        await ReadOnly()
        result = (int(dut.prdata.value), int(dut.pslverr.value))
        await FallingEdge(dut.clk_ref)
        dut.psel.value = 0
        dut.penable.value = 0
        return result

    async def write(self, address, data):
        return (await self.access(address, data))[1]

    async def read(self, address):
        return await self.access(address)

    async def status(self):
        word, _ = await self.read(STATUS)
        return status_fields(word)

    async def configure(self, n=16, mode="normal", band=None, enable=True):
        """NDIV, BAND and CTRL as a host would program them after reset."""
        errors = await self.write(NDIV, n)
        if band is not None:
            errors += await self.write(BAND, band[0] | band[1] << 4)
        errors += await self.write(CTRL, int(enable) | MODES[mode] << 1)
        if errors:
            raise RuntimeError("a configuration write answered PSLVERR")

    # Reports

    def mismatches(self):
        return int(self.dut.mismatches.value)

    def shortest_search_period(self):
        return min(self.search_periods) if self.search_periods else None

    def clk_out_since(self, t):
        """(shortest period, reference cycles on the ring) of clk_out from t on."""
        seen = [(source, period) for when, source, period in self.clk_out if when >= t]
        if not seen:
            return None, 0
        return min(period for _, period in seen), sum(1 for source, _ in seen if source == 0)

    def events_since(self, t):
        return [text for when, text in self.events if when >= t]


def scaled(factor, path=TYPICAL):
    """The typical parameters with the oscillator table scaled by factor."""
    return with_scaled_osc(load(path), factor)
