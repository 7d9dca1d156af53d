# ------------------------------------------------------------------------------
# test_measure_wrdata.py  Reader checks on wrdata text
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

# plain pytest puts tests/ on the path, not the repository root
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, wrdata  # noqa: E402

SP_TEXT = """\
 frequency       s_1_1           s_1_1           s_2_1           s_2_1          
 1.00000000e+09 -2.56410256e-02  1.00000000e-03  6.41025641e-01 -2.00000000e-01 
 2.00000000e+09 -2.56410256e-02  0.00000000e+00  6.41025641e-01  0.00000000e+00 
"""

TRAN_TEXT = """\
 time            v(vs)           v(rfout)        i_vcc          
 0.00000000e+00  0.00000000e+00  0.00000000e+00  1.00000000e-03 
 1.00000000e-13  3.45574504e-04  1.72787252e-04 -3.45574504e-06 
 2.00000000e-13  6.91144881e-04  3.45572441e-04 -6.91144881e-06 

"""


def put(tmp_path, text, name="data.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Good files
# ------------------------------------------------------------------------------

def test_complex_pairs(tmp_path):
    freq, vectors = wrdata.read(put(tmp_path, SP_TEXT), scale="frequency")
    assert freq.tolist() == [1e9, 2e9]
    assert list(vectors) == ["s_1_1", "s_2_1"]
    assert vectors["s_1_1"][0] == pytest.approx(-2.56410256e-02 + 1e-3j)
    assert vectors["s_2_1"][0] == pytest.approx(6.41025641e-01 - 0.2j)


def test_real_columns_and_trailing_blank(tmp_path):
    time, vectors = wrdata.read(put(tmp_path, TRAN_TEXT), scale="time")
    assert time.size == 3
    assert not np.iscomplexobj(vectors["v(rfout)"])
    assert vectors["i_vcc"][0] == 1e-3
    assert wrdata.column(vectors, "v(vs)")[1] == pytest.approx(3.45574504e-04)


def test_round_trip(tmp_path):
    path = tmp_path / "round.txt"
    freq = np.array([1e9, 2e9, 3e9])
    s21 = np.array([1 + 2j, -3 + 0.5j, 0.25 - 1j])
    wrdata.write(path, "frequency", freq, {"s_2_1": s21, "v(out)": [1.0, 2.0, 3.0]})
    back, vectors = wrdata.read(path, scale="frequency")
    assert np.array_equal(back, freq)
    assert np.allclose(vectors["s_2_1"], s21, rtol=1e-8)
    assert vectors["v(out)"].tolist() == [1.0, 2.0, 3.0]


# ------------------------------------------------------------------------------
# Bad files
# ------------------------------------------------------------------------------

BAD = {
    "empty":          "",
    "blank":          "\n  \n",
    "header only":    " time v(vs)\n",
    "no names":       " 0.0 1.0\n 1.0 2.0\n",
    "garbled":        " time v(vs)\n 0.0 1.0\n 1.0 1.0x\n",
    "short row":      " time v(vs)\n 0.0 1.0\n 1.0\n",
    "long row":       " time v(vs)\n 0.0 1.0 2.0\n",
    "nan":            " time v(vs)\n 0.0 1.0\n 1.0 nan\n",
    "inf":            " time v(vs)\n 0.0 inf\n",
    "blank inside":   " time v(vs)\n 0.0 1.0\n\n 1.0 2.0\n",
    "repeated name":  " time v(a) v(b) v(a)\n 0 1 2 3\n",
    "scale repeated": " frequency s_1_1 s_1_1 frequency s_2_1 s_2_1\n 1 0 0 1 0 0\n",
    "tripled name":   " frequency s_1_1 s_1_1 s_1_1\n 1 0 0 0\n",
    "backwards":      " time v(vs)\n 0.0 1.0\n 2.0 1.0\n 1.0 1.0\n",
    "scale only":     " time\n 0.0\n",
}


@pytest.mark.parametrize("text", BAD.values(), ids=BAD.keys())
def test_malformed_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        wrdata.read(put(tmp_path, text), scale="time" if "time" in text else None)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="data.txt"):
        wrdata.read(tmp_path / "data.txt")


def test_binary_file(tmp_path):
    path = tmp_path / "data.txt"
    path.write_bytes(b"\xff\xfe\x00\x01")
    with pytest.raises(MeasureError):
        wrdata.read(path)


def test_wrong_scale(tmp_path):
    with pytest.raises(MeasureError, match="frequency"):
        wrdata.read(put(tmp_path, TRAN_TEXT), scale="frequency")


def test_column_checks(tmp_path):
    _, vectors = wrdata.read(put(tmp_path, SP_TEXT))
    with pytest.raises(MeasureError, match="s_2_2"):
        wrdata.column(vectors, "s_2_2", complex_=True)
    with pytest.raises(MeasureError):
        wrdata.column(vectors, "s_2_1")
