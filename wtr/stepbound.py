"""Time-step bound for transients with quiet stretches"""

import subprocess
from pathlib import Path

import numpy as np

from wtr import spice

SOURCE = Path(__file__).resolve().parent / "stepbound.va"

# The control node's edges, short beside any window
RAMP = 1e-12

# Seconds of step a volt on the control node
UNIT = 1e-12


def compile_model(folder):
    """The bound's OSDI model, compiled by OpenVAF into folder; returns its path."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "stepbound.osdi"
    try:
        done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True,
                              timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise spice.SimulationError(f"openvaf did not compile {SOURCE}: {error}") from error
    if done.returncode != 0 or not target.exists():
        raise spice.SimulationError(f"openvaf did not compile {SOURCE}: {(done.stdout + done.stderr)[-500:]}")
    return target


def windows(edges, before, after):
    """(start, end) from before each edge to after it, overlapping ones merged, none before RAMP."""
    edges = np.sort(np.asarray(edges, dtype=float))
    if edges.size == 0 or not np.all(np.isfinite(edges)):
        raise ValueError("no edges to bound the step around")
    if not (before >= 0 and after >= 0 and before + after > 0):
        raise ValueError(f"a window of {before} s before and {after} s after an edge is empty")
    return merged([(max(edge - before, RAMP), edge + after) for edge in edges])


def merged(spans):
    """(start, end) spans in time order, those that overlap or nearly touch merged."""
    result = []
    for start, end in sorted(spans):
        if result and start <= result[-1][1] + 2 * RAMP:
            result[-1][1] = max(result[-1][1], end)
        else:
            result.append([start, end])
    return [tuple(span) for span in result]


def deck_lines(spans, fine, coarse, name="bound"):
    """Bench lines that hold the step to fine inside the spans and to coarse outside them."""
    if not 0 < fine <= coarse:
        raise ValueError(f"fine step {fine} must be positive and no larger than the coarse {coarse}")
    points = [(0.0, coarse)]
    for start, end in spans:
        if start < RAMP or end <= start:
            raise ValueError(f"span {start}, {end} starts before the control's first ramp or is empty")
        points += [(start - RAMP, coarse), (start, fine), (end, fine), (end + RAMP, coarse)]
    return profile_lines(points, name)


def profile_lines(points, name="bound"):
    """Bench lines that bound the step to the PWL profile points [(t, step)], times rising.

    The control node carries the step in ps as volts; the deck must load the model first
    (control_line) and give .tran a maximum step no smaller than the profile's largest.
    """
    times = np.array([t for t, _ in points], dtype=float)
    steps = np.array([step for _, step in points], dtype=float)
    if times.size == 0 or times[0] != 0 or np.any(np.diff(times) <= 0):
        raise ValueError("a step profile starts at time zero and rises")
    if not np.all(steps > 0) or not np.all(np.isfinite(steps)):
        raise ValueError("every step of a profile must be positive")
    corners = " ".join(f"{t:.6e} {step / UNIT:.6g}" for t, step in zip(times, steps))
    return [
        f"V{name} {name} 0 pwl({corners})",
        f"R{name} {name} 0 1meg",
        f"N{name} {name} {name}_model",
        f".model {name}_model stepbound unit={UNIT:.0e}"]


def control_line(osdi):
    """The .control command that loads the bound's model before the circuit."""
    return f"pre_osdi {osdi}"
