"""Pump-current table, read from the logic's source."""

import math
import re
from pathlib import Path

SOURCE = Path(__file__).resolve().parent.parent / "rtl" / "wtr_icptab.svh"

_TABLE = r"localparam\s+logic\s*\[3:0\]\s*{name}\s*\[0:15\]\s*=\s*'\{{([^}}]*)\}}\s*;"
_ENTRY = re.compile(r"^\s*4'd(\d+)\s*$")


def parse(text, name="ICPTAB"):
    """The 16 codes of the named column, index = band code; ValueError on anything else."""
    tables = re.findall(_TABLE.format(name=name), re.sub(r"//[^\n]*", "", text))
    if len(tables) != 1:
        raise ValueError(f"expected one {name} localparam, found {len(tables)}")
    codes = []
    for entry in tables[0].split(","):
        match = _ENTRY.match(entry)
        if not match or int(match[1]) > 15:
            raise ValueError(f"not a 4-bit code: {entry.strip()!r}")
        codes.append(int(match[1]))
    if len(codes) != 16:
        raise ValueError(f"{name} holds {len(codes)} codes, not 16")
    return codes


def icp_for(band_a, band_b, table=None, upper=False):
    """The column at the mean of the two band codes, rounded up, as the logic does: ICPTAB below
    the mid comparator's level, ICPTAB_UPPER above it (or the given table)."""
    if table is None:
        table = ICPTAB_UPPER if upper else ICPTAB
    for code in (band_a, band_b):
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 15:
            raise ValueError(f"a band code is 0..15, not {code!r}")
    return table[math.ceil((band_a + band_b) / 2)]


ICPTAB = parse(SOURCE.read_text())
ICPTAB_UPPER = parse(SOURCE.read_text(), "ICPTAB_UPPER")
