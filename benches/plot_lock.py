"""Lock transient plot from a loop bench run folder; generates doc/lock_tt.png."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from wtr import measure, spice  # noqa: E402


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/runs/loop")
    out = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/lock_tt.png")
    corner = spice.Corner.from_environment()
    time, waves = spice.read_wrdata(folder / "settle.txt", ["refp", "divp", "vctrl_a", "vctrl_b"])
    level = corner.vdd / 2
    refs, divs = measure.phase_pairs(measure.crossings(time, waves["refp"], level),
                                     measure.crossings(time, waves["divp"], level))
    print(f"plot_lock: {len(refs)} reference cycles from {folder}")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    top.plot(refs * 1e9, (divs - refs) * 1e12, "o-", markersize=3)
    top.axhline(0, color="grey", linewidth=0.8)
    top.set_ylabel("phase error (ps)")
    top.set_title(f"Settling run of the loop bench, {corner.name}")
    top.grid(alpha=0.3)
    bottom.plot(time * 1e9, waves["vctrl_a"] * 1e3, label="vctrl_a")
    bottom.plot(time * 1e9, waves["vctrl_b"] * 1e3, "--", label="vctrl_b")
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("control (mV)")
    bottom.legend()
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    print(f"plot_lock: wrote {out}")


if __name__ == "__main__":
    main()
