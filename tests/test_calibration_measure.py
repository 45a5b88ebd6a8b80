import re

import pytest

from deck import CASES, bench_block, run_deck


def run(tmp_path, search, code, stop="20.4u"):
    output = run_deck(tmp_path, [
        "* calibration offsets, time, supply and code on known waveforms",
        (CASES / search).read_text(),
        (CASES / code).read_text(),
        ".control",
        f"tran 10n {stop} 0 10n",
        bench_block("calibration.sp", "let detector = v(DETP) - v(DETN)", 'echo "code = $&code"'),
        ".endc",
        ".end",
    ])
    values = dict(re.findall(r"^(offset_before|offset_after|time|supply|code) = (.*)$", output, re.M))
    return output, values


def number(values, name):
    try:
        return float(values[name])
    except (KeyError, ValueError):
        return None


def test_offsets_time_and_supply_known(tmp_path):
    output, values = run(tmp_path, "calibration_search.cir", "calibration_code_178.cir")
    assert number(values, "offset_before") == pytest.approx(2.0, rel=1e-3), output
    assert number(values, "offset_after") == pytest.approx(-0.4, rel=1e-3), output
    assert number(values, "time") == pytest.approx(16.8, rel=1e-3), output
    assert number(values, "supply") == pytest.approx(150, rel=1e-3), output


# each pair differs only in bit order
@pytest.mark.parametrize("code", [1, 128, 178, 77])
def test_code_read_with_bit_zero_as_lsb(tmp_path, code):
    output, values = run(tmp_path, "calibration_search.cir", f"calibration_code_{code}.cir")
    assert number(values, "code") == code, output


def test_done_that_never_rises_fails(tmp_path):
    output, values = run(tmp_path, "calibration_stuck.cir", "calibration_code_178.cir")
    assert "done_at  when(WHEN) : out of interval" in output, output
    assert number(values, "time") is None, output


# the failed read keeps the level of the bit before, so only the error text shows it
def test_missing_code_bit_fails(tmp_path):
    output, values = run(tmp_path, "calibration_search.cir", "calibration_code_open_bit.cir")
    assert "Error: no such vector as v(code5)" in output, output


# avg takes a window cut short by the end of the run without complaint, so only the code read flags it
def test_run_ending_before_the_read_fails(tmp_path):
    output, values = run(tmp_path, "calibration_search.cir", "calibration_code_178.cir", stop="20.2u")
    assert "out of interval" in output, output
