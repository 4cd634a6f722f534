import numpy as np
import pytest

from anidi import bench
from anidi.post_wakeup import first_code_error

HEADER = " frame  input  raw  dither  instant\n"


def table(rows):
    return HEADER + "".join(" ".join(f"{v:.10e}" for v in row) + "\n" for row in rows)


def test_conversions_unpack_the_words(tmp_path):
    path = tmp_path / "conversions.txt"
    path.write_text(table([[0, -1.08, 0b10000100001, 0b101, 1e-6], [1, 0.3, 1023, 7, 2e-6]]))
    inputs, raw, dither, instants = bench.conversions(path, expected=2)
    assert inputs.tolist() == [-1.08, 0.3]
    assert raw[0].tolist() == [1, 0, 0, 0, 0, 1, 0, 0, 0, 0, 1]
    assert dither[0].tolist() == [1, 0, 1]
    assert raw[1].sum() == 10 and dither[1].sum() == 3
    assert instants.tolist() == [1e-6, 2e-6]


@pytest.mark.parametrize("text", [
    "",
    " frame input raw dither\n 0 0.1 3 1\n",
    table([[0, 0.1, 3, 1, 1e-6]]).replace("3.0000000000e+00", "x"),
    table([[0, 0.1, 3, 9, 1e-6]]),
    table([[0, 0.1, 2.5, 1, 1e-6]]),
    table([[0, 0.1, 3, 1, 2e-6], [1, 0.1, 3, 1, 1e-6]]),
    table([[0, 0.1, 3, 1, 1e-6]]) + " 1 0.2 3\n",
])
def test_garbled_conversions_fail(tmp_path, text):
    path = tmp_path / "conversions.txt"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.conversions(path)


def test_missing_conversions_fail(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.conversions(tmp_path / "conversions.txt")
    with pytest.raises(bench.BenchError):
        bench.conversions(_write(tmp_path, table([[0, 0.1, 3, 1, 1e-6]])), expected=2)


def _write(folder, text):
    path = folder / "conversions.txt"
    path.write_text(text)
    return path


def test_first_code_after_the_longest_pause():
    # a short pause after the second code and a long one after the fourth, in both orders
    instants = np.array([0, 1, 5, 6, 106, 107, 108, 109, 110]) * 1e-6
    values = np.array([100, 101, 102, 103, 900.0, 899.2, 899.4, 899.0, 899.4])
    error, after = first_code_error(values, instants)
    assert error == pytest.approx(0.75)
    assert after[0] == 900.0
    instants = np.array([0, 1, 101, 102, 106, 107, 108, 109, 110]) * 1e-6
    values = np.array([100, 101, 899.0, 899.2, 899.4, 899.0, 899.4, 899.0, 899.4])
    error, after = first_code_error(values, instants)
    assert error == pytest.approx(899.0 - 899.25)


def test_first_code_needs_a_pause_and_four_more_codes():
    with pytest.raises(bench.BenchError):
        first_code_error([1.0, 2.0, 3.0, 4.0], np.arange(4) * 1e-6)
    with pytest.raises(bench.BenchError):
        first_code_error([1.0, 2.0, 3.0, 4.0], np.array([0, 1, 2, 100]) * 1e-6)
