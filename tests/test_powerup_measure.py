
import pytest

from deck import bench_block, read_numbers, simulate


def run(tmp_path, case, stop="40u"):
    output = simulate(tmp_path, "* power-up offsets and calibration time on known waveforms", case, [
        f"tran 10n {stop} 0 20n",
        bench_block("powerup.sp", "let detector = v(DETP) - v(DETN)", 'echo "powerup_time = $&powerup_time"'),
    ])
    return output, read_numbers(output, ["powerup_before", "powerup_after", "powerup_time"])


def test_offsets_and_time_known(tmp_path):
    output, values = run(tmp_path, "powerup_ramp.cir")
    assert values.get("powerup_before") == pytest.approx(-3.0, rel=1e-3), output
    assert values.get("powerup_after") == pytest.approx(0.25, rel=1e-3), output
    assert values.get("powerup_time") == pytest.approx(15.25, rel=1e-3), output


def test_done_that_never_rises_fails(tmp_path):
    output, values = run(tmp_path, "powerup_stuck.cir")
    assert "done_at  when(WHEN) : out of interval" in output, output
    assert "powerup_time" not in values, output


def test_missing_detector_node_fails(tmp_path):
    output, values = run(tmp_path, "powerup_open_detector.cir")
    assert "no such vector" in output, output
    assert "powerup_before" not in values, output
