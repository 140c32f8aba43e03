"""Phase noise by source at 4.0 GHz"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import linear, noise  # noqa: E402
from model.params import ParameterError, check, load  # noqa: E402

N = 16
NAMES = {"vco": "rings", "pump": "pumps", "r1": "R1", "pfd_div": "refbuf, PFD, divider",
         "reference": "reference"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="parameter file of benches/model.py")
    parser.add_argument("output", nargs="?", default="doc/phase_noise_tt.png")
    parser.add_argument("--noise", help="noise section from benches/noise.py --json, in place of the file's own")
    args = parser.parse_args()

    # Take the noise section from its own run where one is named
    params = load(args.params)
    if args.noise:
        try:
            params["noise"] = json.loads(open(args.noise).read())["noise"]
            check(params)
        except (OSError, ValueError, KeyError, ParameterError) as error:
            print(f"plot_noise: no noise section in {args.noise}: {error}", file=sys.stderr)
            return 1
    if "noise" not in params:
        print(f"plot_noise: {args.params} holds no noise figures", file=sys.stderr)
        return 1

    # Shape each source at N = 16
    row = linear.loop_at(params, N)
    f = np.logspace(np.log10(noise.BAND_HZ[0]), np.log10(noise.BAND_HZ[1]), noise.POINTS)
    spectra = noise.output_spectra(params, row, f)
    budget = noise.budget_at(params, row)
    print(f"plot_noise: {params['corner']}, N {N}, band {row['band']}, "
          f"{budget['total_ps']:.2f} ps rms", flush=True)


    # Draw single-sideband phase noise, each source and the sum
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for name, label in NAMES.items():
        axes.semilogx(f, 10 * np.log10(spectra[name] / 2),
                      label=f"{label} ({budget['by_source_ps'][name]:.2f} ps)")
    total = sum(spectra.values())
    axes.semilogx(f, 10 * np.log10(total / 2), "k", linewidth=1.5,
                  label=f"total ({budget['total_ps']:.2f} ps rms)")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"clk_out at 4.0 GHz, {params['corner']}: model estimate", fontsize=9)
    axes.text(0.99, 0.02, params["noise"]["note"], transform=axes.transAxes, fontsize=6, ha="right")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, loc="lower left")
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"plot_noise: wrote {args.output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
