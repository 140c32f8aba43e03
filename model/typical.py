"""Typical parameter file from the oscillator bench's table"""

import argparse
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import params as parameters  # noqa: E402

CORNER = "tt_0v70_25C"
VDD = 0.7
SHARES = (0.35, 0.5, 0.65)

# Relative frequency slope with temperature. It puts the ratio of f at -40 C to f at 125 C at
# 6.19 / 4.99 GHz, the tt range_high figures of the osc bench at both ends.
SLOPE_PER_C = -1.272e-3

PUMP_UNIT_A = 6.25e-6
ON_TIME_S = 100e-12
LOCK_OFFSET_S = 12e-12
RING_GATE_LOAD_F = 20e-15


def read_table(path):
    """f in Hz at 25 C by (control share, code), from the osc bench's tuning.csv."""
    table = {}
    with open(path, newline="") as source:
        reader = csv.DictReader(source)
        columns = {"corner", "temp", "vctrl_share", "code", "f_ghz"}
        if not columns <= set(reader.fieldnames or ()):
            raise ValueError(f"{path}: columns {sorted(columns)} expected, found {reader.fieldnames}")
        for row in reader:
            if row["corner"] != CORNER or float(row["temp"]) != 25.0:
                raise ValueError(f"{path}: a row of {row['corner']} at {row['temp']} C, not {CORNER} at 25 C")
            table[(float(row["vctrl_share"]), int(row["code"]))] = float(row["f_ghz"]) * 1e9
    missing = [(s, c) for s in SHARES for c in range(16) if (s, c) not in table]
    if missing:
        raise ValueError(f"{path}: no frequency at {missing[:3]}")
    return table


def build(table, generator):
    temps = list(parameters.TEMPS_C)
    scale = [1 + SLOPE_PER_C * (t - 25.0) for t in temps]
    rows = [[[table[(s, c)] * k for s in SHARES] for c in range(16)] for k in scale]
    return {
        "generator": generator,
        "corner": CORNER, "process": "tt", "vdd": VDD, "temp_c": 25.0,
        "rspread": 1.0, "cspread": 1.0, "f_ref_hz": 250e6,
        "pfd": {"on_up_s": ON_TIME_S, "on_dn_s": ON_TIME_S, "lock_offset_s": LOCK_OFFSET_S},
        "pump": {"i_up_a": [PUMP_UNIT_A * (1 + c) for c in range(16)],
                 "i_dn_a": [PUMP_UNIT_A * (1 + c) for c in range(16)],
                 "measured_codes": [], "mismatch_ab": 0.0},
        "filter": {"r1_ohm": 4.7e3, "c1_f": 30e-12, "c2_f": 1e-12, "r_tie_ohm": 10e3},
        "window": {"vlo_v": 0.35 * VDD, "vhi_v": 0.65 * VDD, "vmid_v": 0.545 * VDD, "preset_v": 0.5 * VDD,
                   "preset_ohm": 1.2e3, "comparator_offset_v": 0.025},
        "osc": {"temps_c": temps,
                "v_grid": [s * VDD for s in SHARES],
                "f_hz": rows,
                "f_split_hz": {},
                "share_a": 0.5,
                "f_mid_hz": [[row[c][1] for c in range(16)] for row in rows],
                "c_ctrl_f": RING_GATE_LOAD_F},
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tuning", help="tuning.csv of benches/osc.py --mid at tt_0v70_25C, 25 C")
    parser.add_argument("output", help="parameter file to write")
    args = parser.parse_args()

    # Read the bench's table and state how the file was made
    table = read_table(args.tuning)
    generator = (
        "python3 -m model.typical on the tuning.csv of `WTR_CORNER=tt_0v70_25C python3 benches/osc.py "
        "--mid --temp 25` (schematic, vco and outbuf). Oscillator: f at 0.35, 0.5 and 0.65 vdd for "
        "every code at 25 C, used at -40 and 125 C times 1 + (-1.272e-3 / C)(T - 25 C), the slope "
        "that gives the ratio of the tt range_high figures at -40 and 125 C (6.19 / 4.99 GHz); "
        "share_a 0.5 and no split pairs measured (the mean of the two codes); ring gate load 20 fF "
        "a control. Pumps: the design value 6.25 uA x (1 + code), none measured, no mismatch. "
        "Filter from spice/filter.sp, window and preset levels from the bias ladder, the mid level from the vwin divider, preset 1.2 kOhm. "
        "Detector: on-times of 100 ps, lock offset 12 ps (the loop bench's settling run at tt gave 12.4 ps). No noise "
        "figures.")
    params = build(table, generator)

    # Write it through the checks that the model applies when it loads
    parameters.dump(params, args.output)
    print(f"typical: wrote {args.output} from {args.tuning}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
