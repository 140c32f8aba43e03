import pytest

from wtr import icptab

TEXT = """// Pump-current table
// a comment with '{4'd9} in it
localparam logic [3:0] ICPTAB [0:15] = '{
  4'd2, 4'd3, 4'd3, 4'd3, 4'd4, 4'd4, 4'd4, 4'd5,
  4'd5, 4'd6, 4'd6, 4'd6, 4'd7, 4'd7, 4'd7, 4'd8
};
"""


def test_parse_reads_every_code_in_order():
    assert icptab.parse(TEXT) == [2, 3, 3, 3, 4, 4, 4, 5, 5, 6, 6, 6, 7, 7, 7, 8]


def test_the_project_table_is_read():
    assert len(icptab.ICPTAB) == len(icptab.ICPTAB_UPPER) == 16
    assert icptab.ICPTAB[2] == 4
    assert icptab.ICPTAB_UPPER[7] == 6


def test_each_column_is_read_by_its_name():
    text = TEXT + TEXT.replace("ICPTAB ", "ICPTAB_UPPER ").replace("4'd2,", "4'd9,")
    assert icptab.parse(text)[0] == 2
    assert icptab.parse(text, "ICPTAB_UPPER")[0] == 9
    with pytest.raises(ValueError):
        icptab.parse(TEXT, "ICPTAB_UPPER")


def test_icp_for_takes_the_column():
    assert icptab.icp_for(7, 7) == icptab.ICPTAB[7]
    assert icptab.icp_for(7, 7, upper=True) == icptab.ICPTAB_UPPER[7]
    assert icptab.icp_for(6, 7, upper=True) == icptab.ICPTAB_UPPER[7]


@pytest.mark.parametrize("bad", [
    "",
    TEXT.replace("4'd8\n", "4'd8, 4'd9\n"),
    TEXT.replace("4'd2,", "4'd16,"),
    TEXT.replace("4'd2,", "2,"),
    TEXT + TEXT.replace("// Pump", "// Again"),
])
def test_garbled_tables_fail(bad):
    with pytest.raises(ValueError):
        icptab.parse(bad)


def test_icp_for_takes_the_mean_rounded_up():
    table = list(range(16))
    assert icptab.icp_for(4, 4, table) == 4
    assert icptab.icp_for(4, 5, table) == 5
    assert icptab.icp_for(5, 4, table) == 5
    assert icptab.icp_for(0, 15, table) == 8


@pytest.mark.parametrize("bad", [-1, 16, 2.0, True])
def test_icp_for_rejects_codes_out_of_range(bad):
    with pytest.raises(ValueError):
        icptab.icp_for(bad, 3)
