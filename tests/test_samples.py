import math

import pytest

from cabix.measure import MeasureError
from cabix.measure import samples

CASE = "tests/cases/samples/values.csv"


def test_statistics_against_a_hand_calculation():
    found = samples.read(CASE)
    assert found == {"rcv1_gain_mc": [4.0, 5.0, 6.0], "offset_sigma": [-1.0, 1.0]}
    assert samples.statistics(found["rcv1_gain_mc"]) == (3, 5.0, 1.0, 4.0, 6.0)
    assert samples.statistics(found["offset_sigma"])[2] == pytest.approx(math.sqrt(2))


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 1.0, 2.0]])
def test_least_and_greatest_in_either_order(values):
    assert samples.statistics(values)[3:] == (1.0, 3.0)


def test_one_sample_gives_no_sigma():
    with pytest.raises(MeasureError, match="1 sample gives no sigma"):
        samples.statistics([2.0])


@pytest.mark.parametrize("text, message", [
    ("row,where\nrcv1_gain,tt sample 1\n", "no row, where, value columns"),
    ("row,where,value\nrcv1_gain,tt,1.0\n", "no mismatch sample"),
    ("row,where,value\nrcv1_gain,tt sample 1,many\n", "line 2: 'many' is not a number"),
    ("row,where,value\nrcv1_gain,tt sample 1,nan\n", "line 2: rcv1_gain is nan"),
])
def test_garbled_files_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        samples.read(path)


def test_missing_file_fails_and_the_command_says_so(tmp_path, capsys):
    assert samples.main([str(tmp_path / "none.csv")]) == 1
    assert "is missing" in capsys.readouterr().err


def test_command_prints_one_line_per_figure(capsys):
    assert samples.main([CASE]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3 and lines[1].split()[:2] == ["rcv1_gain_mc", "3"]
