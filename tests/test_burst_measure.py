import pytest

from deck import CASES, bench_block, failed, read_numbers, run_deck, simulate

FIGURES = ["held_mv", "window_noise_mv", "burst_step_mv", "burst_snr", "burst_rv", "burst_detector_mv"]


def run(tmp_path, cases, stop="20.29u"):
    output = run_deck(tmp_path, [
        "* burst step, window noise and detector rise on known waveforms",
        *[(CASES / case).read_text() for case in cases],
        ".control",
        f"tran 0.5n {stop} 0 0.5n",
        "let burst_start = 20.2u",
        "let burst_end = 20.25u",
        "let read_end = 20.29u",
        "let read_length = 10n",
        "let output = v(VOUTP) - v(VOUTN)",
        bench_block("function.sp", "* held output and the injected output noise", 'echo "burst_detector_mv'),
        ".endc",
        ".end",
    ])
    return output, read_numbers(output, FIGURES)


def run_steps(tmp_path, largest_step):
    output = simulate(tmp_path, "* mean step in the burst on a ramp", "burst_steps.cir", [
        f"tran 1p 40n 0 {largest_step}",
        "let burst_start = 10n",
        "let burst_end = 30n",
        "let rf_step = 1p",
        bench_block("function.sp", "* mean step in the burst", 'echo "burst_time_step_ps'),
    ])
    return output, read_numbers(output, ["burst_time_step_ps"])


def run_reference(tmp_path, case, stop="25n"):
    output = simulate(tmp_path, "* detector rise of the fixed-step reference on a known waveform", case, [
        f"tran 0.1n {stop} 0 0.1n",
        "let rf_step = 0.1n",
        "let burst_start = 5n",
        "let burst_end = 25n",
        "let read_start = 15n",
        bench_block("burst.sp", "* rise over the quiet level before the burst", 'echo "burst_detector_mv'),
    ])
    return output, read_numbers(output, ["burst_detector_mv"])


def windows_spread(high, low):
    values = [1e-3] * high + [-1e-3] * low
    mean = sum(values) / len(values)
    return (sum((value - mean) ** 2 for value in values) / (len(values) - 1)) ** 0.5


def test_step_and_window_noise_known(tmp_path):
    output, values = run(tmp_path, ["burst_windows_up.cir", "burst_detector_up.cir"])
    assert not failed(output), output
    spread = windows_spread(13, 12)
    step = 50e-3 - 1e-3 / 25
    assert values["held_mv"] == pytest.approx(1 / 25, rel=0.02), output
    assert values["window_noise_mv"] == pytest.approx(spread * 1e3, rel=0.02), output
    assert values["burst_step_mv"] == pytest.approx(step * 1e3, rel=0.01), output
    assert values["burst_snr"] == pytest.approx(step / spread, rel=0.03), output
    assert values["burst_rv"] == pytest.approx(step / 1e-7 / 1e6, rel=0.01), output


def test_falling_output_reads_negative(tmp_path):
    output, values = run(tmp_path, ["burst_windows_down.cir", "burst_detector_up.cir"])
    assert values["burst_step_mv"] == pytest.approx(-50 - 1 / 25, rel=0.01), output
    assert values["burst_snr"] < 0, output


# 9 mV in the burst's last 10 ns over 1 mV in the 10 ns before it, on either side of the pair
@pytest.mark.parametrize("case, rise", [("burst_detector_up.cir", 8.0), ("burst_detector_down.cir", -8.0)])
def test_detector_rise_known(tmp_path, case, rise):
    output, values = run(tmp_path, ["burst_windows_up.cir", case])
    assert not failed(output), output
    assert values["burst_detector_mv"] == pytest.approx(rise, rel=0.01), output


def test_missing_detector_fails(tmp_path):
    output, values = run(tmp_path, ["burst_windows_up.cir"])
    assert failed(output), output
    assert "burst_detector_mv" not in values, output


# avg takes a window cut short by the end of the run without complaint, so the bench checks the end
def test_run_ending_before_the_read_window_fails(tmp_path):
    output, values = run(tmp_path, ["burst_windows_up.cir", "burst_detector_up.cir"], stop="20.27u")
    assert 'RHS "run_ended_before_the_read_window" invalid' in output, output


def test_mean_step_of_the_drive_setting_passes(tmp_path):
    output, values = run_steps(tmp_path, "1p")
    assert not failed(output), output
    assert values["burst_time_step_ps"] == pytest.approx(1.0, rel=0.01), output


# the step read is still printed, beside the error that voids the run
@pytest.mark.parametrize("largest_step, picoseconds", [("0.5p", 0.5), ("2p", 2.0)])
def test_mean_step_off_the_drive_setting_fails(tmp_path, largest_step, picoseconds):
    output, values = run_steps(tmp_path, largest_step)
    assert 'RHS "step_off_the_drive_setting" invalid' in output, output
    assert values["burst_time_step_ps"] == pytest.approx(picoseconds, rel=0.01), output


# 9 mV in the burst's last 10 ns over 1 mV before it, on either side of the pair
@pytest.mark.parametrize("case, rise", [("burst_reference_up.cir", 8.0), ("burst_reference_down.cir", -8.0)])
def test_reference_rise_known(tmp_path, case, rise):
    output, values = run_reference(tmp_path, case)
    assert not failed(output), output
    assert values["burst_detector_mv"] == pytest.approx(rise, rel=0.01), output


def test_reference_ending_before_the_burst_end_fails(tmp_path):
    output, values = run_reference(tmp_path, "burst_reference_up.cir", stop="20n")
    assert 'RHS "run_ended_before_the_burst_end" invalid' in output, output


def test_reference_without_detector_fails(tmp_path):
    output, values = run_reference(tmp_path, "burst_steps.cir")
    assert failed(output), output
    assert "burst_detector_mv" not in values, output
