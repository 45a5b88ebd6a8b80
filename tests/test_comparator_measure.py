import math

import pytest

from deck import CASES, bench_block, read_figures, run_deck

FIGURES = ["offset_mv", "hysteresis_mv", "decision_ns", "hold_ok", "settle_fast_ns", "first_fine_error_mv",
           "tau_slow_us", "idle_current_na"]
SOURCE = 5e-9


def run(tmp_path, case):
    # the bench's own sources, both runs and their control lines drive a fake comparator
    output = run_deck(tmp_path, [
        "* comparator figures on a known comparator",
        ".param vdd = 1.2",
        (CASES / case).read_text(),
        bench_block("comparator.sp", "* common mode follows", 'echo "idle_current_na'),
        ".endc",
        ".end",
    ])
    return output, read_figures(output, FIGURES)


# known comparator
# The bench's 5 kOhm and 1 pF give each input a 5 ns pole ahead of the fake's own filter.
def response(start, held, target, tau, t):
    """Filter output t after the input steps from held to target, with the filter at start."""
    lead = (held - target) * SOURCE / (SOURCE - tau)
    return target + lead * math.exp(-t / SOURCE) + (start - target - lead) * math.exp(-t / tau)


def crossing(function, level, low, high):
    for _ in range(100):
        middle = (low + high) / 2
        if (function(middle) - level) * (function(low) - level) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def trips(offset, hysteresis, slow):
    """Trip points up and down the 0.25 mV/us ramp, as the middle of the two decisions either side."""
    rate = 16e-3 / 64e-6
    lag = rate * (slow + SOURCE)
    up = [-8e-3 + rate * (k * 1e-6 + 0.495e-6 - 2e-6) - lag for k in range(2, 66)]
    down = [8e-3 - rate * (k * 1e-6 + 0.495e-6 - 66e-6) + lag for k in range(66, 130)]
    rise = next(k for k, value in enumerate(up) if value > offset + hysteresis / 2)
    fall = next(k for k, value in enumerate(down) if value < offset - hysteresis / 2)
    return (up[rise] + up[rise - 1]) / 2, (down[fall] + down[fall - 1]) / 2


def expected(offset, hysteresis, slow, share, fast_up, fast_down):
    """Ramp and trial figures of a fake with the given slow filter, charge share and fast filters."""
    trip_up, trip_down = trips(offset, hysteresis, slow)
    trip = (trip_up + trip_down) / 2

    # trial edges are 1 ns ramps, taken as steps at their middle
    settle_up = crossing(lambda t: abs(response(-0.6, -0.6, 0.6, fast_up, t) - 0.6), 0.95e-3, 1e-9, 400e-9)
    settle_down = crossing(lambda t: abs(response(0.6, 0.6, trip - 0.3, fast_down, t) - trip + 0.3),
                           0.95e-3, 1e-9, 400e-9)

    # the slow capacitor joins with no charge at 8 us
    fine = lambda t: response((trip - 0.3) * share, trip - 0.3, trip + 2e-3, slow, t - 8.0005e-6)
    base = fine(9.99e-6)
    stepped = lambda t: response(fine(10.0005e-6), trip + 2e-3, trip + 42e-3, slow, t - 10.0005e-6)
    tau = crossing(stepped, base + 0.632 * (trip + 42e-3 - base), 10.001e-6, 12e-6) - 10e-6

    return {
        "offset_mv": 1e3 * trip,
        "hysteresis_mv": 1e3 * (trip_up - trip_down),
        "settle_fast_ns": 1e9 * max(settle_up, settle_down) + 0.5,
        "first_fine_error_mv": 1e3 * (fine(9.49e-6) - trip - 2e-3),
        "tau_slow_us": 1e6 * tau,
    }


def check(output, figures, known):
    assert figures["offset_mv"] == pytest.approx(known["offset_mv"], abs=0.01), output
    assert figures["hysteresis_mv"] == pytest.approx(known["hysteresis_mv"], abs=0.01), output
    for name in ["settle_fast_ns", "first_fine_error_mv", "tau_slow_us"]:
        assert figures[name] == pytest.approx(known[name], rel=0.01), (name, output)


# positive offset, slower rise
def test_figures_of_a_known_comparator(tmp_path):
    output, figures = run(tmp_path, "comparator_offset_3mv.cir")
    known = expected(3e-3, 1e-3, 0.7e-6, 0.15 / 7, 15e-9, 15e-9)
    check(output, figures, known)

    # 1.2 V up settles after 0.9 V down at the same 15 ns
    assert known["settle_fast_ns"] == pytest.approx(113.7, abs=0.1)
    assert figures["offset_mv"] == pytest.approx(3, abs=0.13)
    assert figures["hysteresis_mv"] == pytest.approx(1, abs=0.26)
    assert figures["first_fine_error_mv"] < -1.5
    assert figures["tau_slow_us"] == pytest.approx(0.7, rel=0.01)

    # 0.05 ns from the clock threshold to the held decision
    # The bench's own time step reads this 2.5 ns edge up to 3 % early, hence 5 %.
    assert figures["decision_ns"] == pytest.approx(2.5 * math.log(10) + 0.05, rel=0.05), output
    assert figures["hold_ok"] == 1, output
    assert figures["idle_current_na"] == pytest.approx(50, rel=1e-3), output


# negative offset, slower fall
def test_figures_with_the_worst_edges_swapped(tmp_path):
    output, figures = run(tmp_path, "comparator_offset_minus2mv.cir")
    known = expected(-2e-3, 0.5e-3, 1e-6, 0.015, 15e-9, 30e-9)
    check(output, figures, known)

    assert known["settle_fast_ns"] > 200
    assert figures["offset_mv"] == pytest.approx(-2, abs=0.13)
    assert figures["hysteresis_mv"] == pytest.approx(0.5, abs=0.26)
    assert figures["tau_slow_us"] == pytest.approx(1, rel=0.01)

    assert figures["decision_ns"] == pytest.approx(3 * math.log(10) + 0.05, rel=0.05), output
    assert figures["hold_ok"] == 1, output
    assert figures["idle_current_na"] == pytest.approx(120, rel=1e-3), output


# hold
@pytest.mark.parametrize("case", ["comparator_leak_up.cir", "comparator_leak_down.cir"])
def test_drifting_decision_is_not_held(tmp_path, case):
    output, figures = run(tmp_path, case)
    assert figures["offset_mv"] == pytest.approx(3, abs=0.13), output
    assert figures["hold_ok"] == 0, output


# broken inputs
def test_comparator_that_never_flips_fails(tmp_path):
    output, figures = run(tmp_path, "comparator_stuck.cir")
    assert "rror" in output
    for name in ["offset_mv", "hysteresis_mv", "decision_ns", "settle_fast_ns", "first_fine_error_mv", "tau_slow_us"]:
        assert figures.get(name) is None, (name, output)


def test_missing_filter_nodes_fail(tmp_path):
    output, figures = run(tmp_path, "comparator_no_filter_nodes.cir")
    assert "rror" in output
    for name in ["offset_mv", "hysteresis_mv", "settle_fast_ns", "first_fine_error_mv", "tau_slow_us"]:
        assert figures.get(name) is None, (name, output)
