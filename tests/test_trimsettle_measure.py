import math

import pytest

from deck import CASES, bench_block, read_figures, run_deck

FIGURES = ["step_uv", "range_mv", "error_128_64_steps", "error_64_96_steps", "error_127_128_steps",
           "error_128_127_steps", "settling_steps"]
ERRORS = FIGURES[2:6]


def run(tmp_path, case):
    # the bench's own sources and control lines drive a fake channel, so the cut starts below the includes
    output = run_deck(tmp_path, [
        "* trim settling and range on a known channel",
        ".param vdd = 1.2",
        (CASES / case).read_text(),
        bench_block("trimsettle.sp", ".options", 'echo "settling_steps'),
        ".endc",
        ".end",
    ])
    return output, read_figures(output, FIGURES)


# known channel
# The known channels fall 200 uV a code from 20 mV, bits 0 to 6 binary and bit 7 worth bit7 codes.
def settled(code, bit7):
    weights = [2 ** bit for bit in range(7)] + [bit7]
    return 20e-3 - 200e-6 * sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)


def expected(bit7, tau):
    """Step and the errors in steps 0.5 us after the changes into 64, 96, 128 and 127, through a pole of tau(code)."""
    step = (settled(0, bit7) - settled(255, bit7)) / 255
    changes = [(0.2e-6, 64), (1.2e-6, 96), (2.2e-6, 127), (3.2e-6, 128), (4.2e-6, 127)]
    ends = [1.2e-6, 2.2e-6, 3.2e-6, 4.2e-6, 4.7e-6]
    value = settled(128, bit7)
    errors = []
    for (start, code), end in zip(changes, ends):
        # the 100 ps code edges are taken as steps at their middle
        final = settled(code, bit7)
        errors.append((value - final) * math.exp(-(0.5e-6 - 50e-12) / tau(code)) / step)
        value = final + (value - final) * math.exp(-(end - start - 50e-12) / tau(code))
    return step, errors[:2] + errors[3:]


def check_errors(output, figures, bit7, tau):
    step, errors = expected(bit7, tau)
    assert figures["step_uv"] == pytest.approx(step * 1e6, rel=1e-3), output
    for name, error in zip(ERRORS, errors):
        if abs(error) > 0.05:
            assert figures[name] == pytest.approx(error, rel=0.01), (name, output)
        else:
            assert figures[name] == pytest.approx(error, abs=2e-3), (name, output)
    assert figures["settling_steps"] == pytest.approx(max(abs(error) for error in errors), rel=0.01), output
    return errors


# single pole
def test_errors_after_each_change_with_their_signs(tmp_path):
    output, figures = run(tmp_path, "trimsettle_pole_100ns.cir")
    errors = check_errors(output, figures, 136, lambda code: 100e-9)

    # 72, 32, 9 and 9 codes of swing times exp(-5), over a 1.031 code step
    assert errors[0] == pytest.approx(-72 * math.exp(-5) * 255 / 263, rel=1e-3)
    assert figures["error_128_64_steps"] < -0.45
    assert figures["error_64_96_steps"] > 0.2
    assert figures["error_127_128_steps"] > 0.05
    assert figures["error_128_127_steps"] < -0.05
    assert figures["settling_steps"] == pytest.approx(-figures["error_128_64_steps"], rel=1e-6), output


# largest error from each later change
@pytest.mark.parametrize("case, bit7, slow, change, index, sign", [
    ("trimsettle_slow_upper.cir", 120, lambda code: 300e-9 if code & 128 else 60e-9, "error_127_128_steps", 2, -1),
    ("trimsettle_slow_bit5.cir", 120, lambda code: 200e-9 if code & 32 else 50e-9, "error_64_96_steps", 1, 1),
    ("trimsettle_slow_odd.cir", 136, lambda code: 250e-9 if code & 1 else 50e-9, "error_128_127_steps", 3, -1),
])
def test_slowest_change_sets_the_settling(tmp_path, case, bit7, slow, change, index, sign):
    output, figures = run(tmp_path, case)
    errors = check_errors(output, figures, bit7, slow)
    assert sign * errors[index] > 1.1
    assert figures["settling_steps"] == pytest.approx(sign * figures[change], rel=1e-6), output


# half range
def test_range_is_the_lower_half_when_smaller(tmp_path):
    output, figures = run(tmp_path, "trimsettle_pole_100ns.cir")
    # 136 codes above 128, 127 below
    assert figures["range_mv"] == pytest.approx(127 * 0.2, rel=1e-3), output


def test_range_is_the_upper_half_when_smaller(tmp_path):
    output, figures = run(tmp_path, "trimsettle_slow_upper.cir")
    # 120 codes above 128, 127 below
    assert figures["range_mv"] == pytest.approx(120 * 0.2, rel=1e-3), output


# broken inputs
def test_channel_that_ignores_the_code_fails(tmp_path):
    output, figures = run(tmp_path, "trimsettle_flat.cir")
    assert figures["range_mv"] == 0, output
    assert "rror" in output
    assert figures.get("settling_steps") is None, output
    assert all(figures.get(name) is None for name in ERRORS), output


def test_channel_without_detn_fails(tmp_path):
    output, figures = run(tmp_path, "trimsettle_no_detn.cir")
    assert "rror" in output
    assert all(figures.get(name) is None for name in FIGURES), output
