import re

import pytest

from deck import bench_block, simulate


def run(tmp_path, case):
    output = simulate(tmp_path, "* settled value on a known waveform", case, [
        "set rf_start = 45e-9",
        "set rf_window = 15e-9",
        "set rf_step = 1e-12",
        bench_block("rectified.inc", "* three equal windows after rf_start", "let settled = third"),
        'echo "settled = $&settled"',
    ])
    found = re.search(r"^settled = (\S+)$", output, re.M)
    return output, float(found.group(1)) if found else None


@pytest.mark.parametrize("case, final", [("pole_45ns_up.cir", 7e-3), ("pole_45ns_down.cir", -7e-3),
                                         ("pole_45ns_half.cir", 3.5e-3)])
def test_single_pole_approach(tmp_path, case, final):
    output, value = run(tmp_path, case)
    assert value == pytest.approx(final, rel=0.01), output


def test_slow_pole_still_found(tmp_path):
    output, value = run(tmp_path, "pole_90ns_up.cir")
    assert value == pytest.approx(7e-3, rel=0.02), output


def test_ramp_that_never_settles_voids_the_run(tmp_path):
    output, value = run(tmp_path, "ramp_unsettled.cir")
    assert "Error" in output
    assert value is None or not (6e-3 < value < 8e-3)


def test_steps_cut_below_the_fixed_step_void_the_run(tmp_path):
    output, value = run(tmp_path, "pole_45ns_cut_steps.cir")
    assert "Error" in output, output
