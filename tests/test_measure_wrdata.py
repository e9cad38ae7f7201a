import numpy as np
import pytest

from measure import wrdata
from measure.wrdata import WrdataError

SP_TEXT = """\
 frequency       s_1_1           s_1_1           s_2_1           s_2_1           s_1_2           s_1_2           s_2_2           s_2_2
 2.40000000e+09  4.50703502e-01 -5.30270253e-01  1.75591131e-01  4.31141825e-01  1.75591131e-01  4.31141825e-01  4.50703502e-01 -5.30270253e-01
 2.44000000e+09  4.40703502e-01 -5.20270253e-01  1.85591131e-01  4.21141825e-01  1.65591131e-01  4.11141825e-01  4.60703502e-01 -5.10270253e-01
"""

TRAN_TEXT = """\
 time            v(vs)           v(rfout)        v(mode)
 0.00000000e+00  0.00000000e+00  6.00000000e-01  1.20000000e+00
 1.00000000e-11  1.53309661e-02  6.01216743e-01  1.20000000e+00
"""


def test_complex_pairs_and_real_columns():
    table = wrdata.parse(SP_TEXT)
    assert table.names == ["frequency", "s_1_1", "s_2_1", "s_1_2", "s_2_2"]
    assert len(table) == 2
    np.testing.assert_allclose(table.scale, [2.40e9, 2.44e9])
    assert table["s_1_1"][0] == pytest.approx(0.450703502 - 0.530270253j)
    assert table["s_2_1"][1] == pytest.approx(0.185591131 + 0.421141825j)
    assert table["s_1_2"][1] == pytest.approx(0.165591131 + 0.411141825j)
    assert table["s_2_2"][1] == pytest.approx(0.460703502 - 0.510270253j)


def test_real_vectors():
    table = wrdata.parse(TRAN_TEXT)
    assert table.scale_name == "time"
    assert not np.iscomplexobj(table["v(rfout)"])
    assert table.require("v(mode)", "real")[1] == pytest.approx(1.2)


def test_require_names_the_missing_column():
    table = wrdata.parse(TRAN_TEXT)
    with pytest.raises(WrdataError, match="no column v\\(out\\)"):
        table.require("v(out)")
    with pytest.raises(WrdataError, match="is real"):
        table.require("v(vs)", "complex")


def test_comment_lines_are_skipped():
    table = wrdata.parse("# made by hand\n" + TRAN_TEXT)
    assert len(table) == 2


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    (" 0.0 1.0 2.0\n 1.0 2.0 3.0\n", "not a header"),
    (TRAN_TEXT + " 2.00000000e-11  3.0e-02  6.02e-01\n", "line 4 has 3 fields"),
    (TRAN_TEXT.replace("1.53309661e-02", "1.5330x661e-02"), "non-numeric"),
    (TRAN_TEXT.replace("1.53309661e-02", "nan"), "non-finite"),
    (TRAN_TEXT.splitlines()[0] + "\n", "no data rows"),
    (" frequency s_1_1 s_1_1 s_1_1\n 1 2 3 4\n", "3 times"),
    (" frequency s_1_1 s_1_1 frequency s_2_1 s_2_1\n 1 2 3 1 4 5\n", "wr_singlescale"),
    (" s_1_1 s_1_1 frequency\n 1 2 3\n", "single real column"),
])
def test_bad_files_are_refused(text, reason):
    with pytest.raises(WrdataError, match=reason):
        wrdata.parse(text)


def test_missing_file(tmp_path):
    with pytest.raises(WrdataError, match="no such file"):
        wrdata.read(tmp_path / "absent.txt")
