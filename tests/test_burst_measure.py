import re

import pytest

from deck import bench_block, simulate


def run(tmp_path, case, stop="20.29u"):
    output = simulate(tmp_path, "* burst step and window noise on a known waveform", case, [
        f"tran 0.5n {stop} 0 0.5n",
        "let output = v(VOUTP) - v(VOUTN)",
        bench_block("function.sp", "* held output and the injected output noise", "let burst_snr = step / spread"),
        'echo "spread = $&spread"',
        'echo "step = $&step"',
        'echo "snr = $&burst_snr"',
        'echo "rv = $&burst"',
    ])
    values = {name: float(value) for name, value in re.findall(r"^(spread|step|snr|rv) = (\S+)$", output, re.M)}
    return output, values


def windows_spread(high, low):
    values = [1e-3] * high + [-1e-3] * low
    mean = sum(values) / len(values)
    return (sum((value - mean) ** 2 for value in values) / (len(values) - 1)) ** 0.5


def test_step_and_window_noise_known(tmp_path):
    output, values = run(tmp_path, "burst_windows_up.cir")
    spread = windows_spread(13, 12)
    step = 50e-3 - 1e-3 / 25
    assert values["spread"] == pytest.approx(spread, rel=0.02), output
    assert values["step"] == pytest.approx(step, rel=0.01), output
    assert values["snr"] == pytest.approx(step / spread, rel=0.03), output
    assert values["rv"] == pytest.approx(step / 1e-7 / 1e6, rel=0.01), output


def test_falling_output_reads_negative(tmp_path):
    output, values = run(tmp_path, "burst_windows_down.cir")
    assert values["step"] == pytest.approx(-50e-3 - 1e-3 / 25, rel=0.01), output
    assert values["snr"] < 0, output


def test_run_ending_before_the_read_window_fails(tmp_path):
    output, values = run(tmp_path, "burst_windows_up.cir", stop="20.27u")
    assert "snr" not in values or "rror" in output
    assert "rror" in output, output
