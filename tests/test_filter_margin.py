"""Loop margins of the filter as drawn"""

from pathlib import Path

from model import linear
from model.params import load
from wtr import decks

ROOT = Path(__file__).resolve().parent.parent


def test_filter_in_the_netlist_meets_the_loop_rows_at_typical():
    # Take the measured tt loop and put the filter of spice/filter.sp in it
    params = load(ROOT / "tests" / "cases" / "typical_tt.json")
    r1, c1, c2 = decks.filter_values((ROOT / "spice" / "filter.sp").read_text())
    params["filter"].update(r1_ohm=r1 * params["rspread"], c1_f=c1 * params["cspread"],
                            c2_f=c2 * params["cspread"])

    worst = linear.worst(linear.sweep(params))
    print(f"filter R1 {r1:g} Ohm, C1 {c1:g} F, C2 {c2:g} F: bandwidth {worst['bw_min_mhz']:.2f} to "
          f"{worst['bw_max_mhz']:.2f} MHz, phase margin {worst['pm_min_deg']:.1f} deg")
    assert worst["pm_min_deg"] >= 50, f"phase margin {worst['pm_min_deg']:.1f} deg below 50"
    assert worst["bw_min_mhz"] >= 5, f"bandwidth {worst['bw_min_mhz']:.2f} MHz below 5"
    assert worst["bw_max_mhz"] <= 20, f"bandwidth {worst['bw_max_mhz']:.2f} MHz above 20"
