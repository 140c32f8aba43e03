"""Typical parameter file from the oscillator table"""

import pytest

from model import typical
from model.params import check


def table_text(rows=None, corner="tt_0v70_25C", temp="25"):
    lines = ["corner,temp,vctrl_share,code,f_ghz,p_mw"]
    for share, base in ((0.35, 3.0), (0.5, 3.5), (0.65, 3.9)):
        for code in range(16):
            lines.append(f"{corner},{temp},{share},{code},{base * (1 - 0.04 * code):.5f},1.2")
    return "\n".join(lines[: rows] if rows else lines) + "\n"


def test_table_becomes_a_checked_file(tmp_path):
    path = tmp_path / "tuning.csv"
    path.write_text(table_text())
    params = check(typical.build(typical.read_table(path), "test"))
    assert params["osc"]["f_hz"][1][0] == pytest.approx([3.0e9, 3.5e9, 3.9e9])
    assert params["osc"]["f_mid_hz"][1][2] == pytest.approx(3.5e9 * 0.92)

    # The plain slope scales both temperature ends
    assert params["osc"]["f_hz"][0][0][1] == pytest.approx(3.5e9 * (1 + 1.272e-3 * 65))
    assert params["osc"]["f_hz"][2][0][1] == pytest.approx(3.5e9 * (1 - 1.272e-3 * 100))
    assert params["pump"]["i_up_a"][3] == pytest.approx(25e-6)


@pytest.mark.parametrize("text", [table_text(rows=40), table_text(corner="ss_0v665_125C"),
                                  table_text(temp="125"), "corner,temp\n",
                                  table_text().replace("f_ghz", "f")])
def test_incomplete_or_wrong_table_fails(tmp_path, text):
    path = tmp_path / "tuning.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        typical.read_table(path)
