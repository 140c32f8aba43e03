"""Lock transient plot from a loop bench run folder; generates doc/lock_tt.png."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def load(folder):
    """The per-cycle record that benches/loop.py leaves in its run folder."""
    path = Path(folder) / "cycles.json"
    try:
        record = json.loads(path.read_text())
        settle, transistor = record["settle"], record["transistor"]
        arrays = {
            "settle": np.asarray(settle["error_s"], dtype=float),
            "settle_model": np.asarray(settle["model_error_s"], dtype=float),
            "transistor": np.asarray(transistor["error_s"], dtype=float),
            "transistor_model": np.asarray(transistor["model_error_s"], dtype=float)}
        starts = {"settle_model": int(settle["model_start"]), "transistor_model": int(transistor["step_cycle"])}
        corner = str(record["corner"])
        step = float(transistor["step_error_s"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"plot_lock: {path} is missing or garbled: {error}") from None
    for name, values in arrays.items():
        if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
            raise SystemExit(f"plot_lock: {path}: {name} holds no finite per-cycle errors")
    for name, start in starts.items():
        base = name.replace("_model", "")
        if start < 0 or start + arrays[name].size != arrays[base].size:
            raise SystemExit(f"plot_lock: {path}: {name} does not cover the run from cycle {start}")
    return corner, arrays, starts, step


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/runs/loop")
    out = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/lock_tt.png")
    corner, runs, starts, step = load(folder)
    print(f"plot_lock: {runs['settle'].size} settling and {runs['transistor'].size} transistor cycles "
          f"from {folder}", flush=True)

    # Draw both runs, each beside the model started from its own state
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0))
    panels = ((top, "settle", "settling run (schematic, behavioural ring and divider)"),
              (bottom, "transistor", "transistor run (schematic, every block)"))
    for axis, name, label in panels:
        cycles = np.arange(runs[name].size)
        model = starts[f"{name}_model"] + np.arange(runs[f"{name}_model"].size)
        axis.plot(cycles, runs[name] * 1e12, "o-", markersize=3, label=label)
        axis.plot(model, runs[f"{name}_model"] * 1e12, "s--", markersize=3, label="phase model from its state")
        axis.set_ylabel("phase error (ps)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    bottom.axvline(starts["transistor_model"], color="grey", linewidth=0.8)
    bottom.annotate(f"reference {step * 1e12:.0f} ps earlier", (starts["transistor_model"], 0.95),
                    xycoords=("data", "axes fraction"), fontsize=8, ha="right", va="top")
    top.set_title(f"Loop bench at {corner}: divider edge less reference edge")
    bottom.set_xlabel("reference cycle")
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    print(f"plot_lock: wrote {out}")


if __name__ == "__main__":
    main()
