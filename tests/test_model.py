import dataclasses
import importlib.util
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import channel  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "model" / "bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

OMEGA = 2 * math.pi * 35e9
# an L-section of Q 15 from 50 ohm onto 11.3 kOhm in parallel with 6.58 mS of capacitance:
# 750 ohm in series, and a shunt coil that leaves 15 / 11.3 kOhm of capacitive susceptance
MATCHED = channel.Blocks(
    frequency=35e9, series_henry=750 / OMEGA, shunt_henry=1 / (OMEGA * (6.58e-3 - 15 / 11300)),
    input_admittance=complex(1 / 11300, 6.58e-3), junction_gain=1.0, collector_amps=10e-6,
    emitter_ohms=10e3, thermal_volts=0.025, load_ohms=30e3, chain_gain=100, output_noise=8e-6,
    switching_noise=20e-6, trim_step=200e-6, trim_dnl=0.2, decision_noise=40e-6)
# half width of a lorentzian as wide as the match at typical
HALF_WIDTH = 1.17e9


def test_small_signal_limit():
    assert channel.rise(0.01, 3.0) == pytest.approx(0.01 ** 2 / 4 / 4, rel=1e-3)


def test_implicit_form_at_a_large_swing():
    # 1 + y = I0(1) exp(-3.67 y), solved by Newton's method: 5.1 % under the small-signal 0.05353
    assert channel.rise(1.0, 3.67) == pytest.approx(0.0507841, rel=1e-5)
    assert channel.small_signal_rise(1.0, 3.67) == pytest.approx(0.0535332, rel=1e-5)


def test_without_degeneration_the_rise_is_i0_minus_one():
    assert channel.rise(1.0, 0.0) == pytest.approx(0.2660659, rel=1e-6)


def test_matched_section_delivers_the_available_power():
    # |v|^2 G / 2 = V^2 / (8 * 50) gives |v / V|^2 = 1 / (4 * 50 * G) = 56.5
    assert abs(channel.match_transfer(MATCHED)) ** 2 == pytest.approx(56.5, rel=1e-6)


def test_detector_volts_known_answer():
    # a = sqrt(8 * 50 * 1e-9) * sqrt(56.5) / 0.025, y = (a^2 / 4) / (1 + 4), times 10 uA and 30 kOhm
    swing = math.sqrt(8 * 50 * 1e-9 * 56.5) / 0.025
    expected = swing ** 2 / 4 / 5 * 10e-6 * 30e3
    assert channel.detector_volts(MATCHED, 1e-9, small_signal=True) == pytest.approx(expected, rel=1e-6)
    # at a = 0.19 the implicit form sits 0.2 % under the square law
    assert channel.detector_volts(MATCHED, 1e-9) == pytest.approx(expected * 0.998, rel=1e-3)


def test_load_enters_once():
    doubled = dataclasses.replace(MATCHED, load_ohms=60e3)
    ratio = channel.responsivity(doubled, 1e-9) / channel.responsivity(MATCHED, 1e-9)
    assert ratio == pytest.approx(2.0, rel=1e-9)


def test_detector_term_known_answer():
    # 2 * 1 pW/rtHz / (k * 2 GHz * sqrt(2 ms))
    assert channel.detector_term(1e-12, 2e9, 1e-3) == pytest.approx(1619.7, rel=1e-3)
    assert channel.detector_term(1e-12, 2e9, 10e-3) == pytest.approx(1619.7 / math.sqrt(10), rel=1e-3)


def test_radiometric_term_balanced_is_twice_the_total_power_figure():
    # 2 * (300 + 300) / sqrt(2 GHz * 1 ms)
    assert channel.radiometric_term(300, 300, 300, 2e9, 1e-3) == pytest.approx(0.848528, rel=1e-5)


def test_radiometric_term_unbalanced():
    # sqrt(2 * 400^2 + 2 * 600^2) / sqrt(2e6) = sqrt(0.52)
    assert channel.radiometric_term(100, 300, 300, 2e9, 1e-3) == pytest.approx(math.sqrt(0.52), rel=1e-9)
    # sqrt(2 * 700^2 + 2 * 600^2) / sqrt(2e6) = sqrt(0.85)
    assert channel.radiometric_term(400, 300, 300, 2e9, 1e-3) == pytest.approx(math.sqrt(0.85), rel=1e-9)


def test_gain_term_below_and_above_the_reference():
    assert channel.gain_term(100, 300, 1e-3) == pytest.approx(0.2, rel=1e-9)
    assert channel.gain_term(400, 300, 1e-3) == pytest.approx(0.1, rel=1e-9)
    assert channel.gain_term(300, 300, 1e-3) == 0


def detector_nep(kelvin, bandwidth, seconds):
    """The NEP that makes the detector term the given figure."""
    return kelvin * channel.BOLTZMANN * bandwidth * math.sqrt(2 * seconds) / 2


def test_dicke_resolution_is_the_root_sum_square():
    # 0.5 K of detector, sqrt(0.52) radiometric and 0.2 of gain make 0.9
    nep = detector_nep(0.5, 2e9, 1e-3)
    assert channel.dicke_resolution(nep, 2e9, 1e-3, 300, scene=100, gain_drift=1e-3) == pytest.approx(0.9, rel=1e-9)
    # a scene above the reference: 0.25 + 0.85 + 0.01
    assert channel.dicke_resolution(nep, 2e9, 1e-3, 300, scene=400, gain_drift=1e-3) == pytest.approx(
        math.sqrt(1.11), rel=1e-9)


def test_dicke_resolution_takes_the_die_as_reference_and_system():
    nep = detector_nep(0.5, 2e9, 1e-3)
    # a cold die at 233 K: sqrt(2 * 333^2 + 2 * 466^2) / sqrt(2e6) and 0.133 K of gain
    expected = math.sqrt(0.25 + (2 * 333 ** 2 + 2 * 466 ** 2) / 2e6 + 0.133 ** 2)
    assert channel.dicke_resolution(nep, 2e9, 1e-3, 233, scene=100, gain_drift=1e-3) == pytest.approx(expected, rel=1e-9)


def test_nep_at_the_switching_frequency():
    # small-signal R_V of 54.24 MV/W, so 8 and 20 uV/rtHz give 0.1475 and 0.3687 pW/rtHz
    assert channel.nep(MATCHED) == pytest.approx(0.147493e-12, rel=1e-5)
    assert channel.nep(MATCHED, at_switching=True) == pytest.approx(0.368732e-12, rel=1e-5)


def test_radiometer_figures_use_the_switching_nep():
    found = bench.radiometer(MATCHED, 2e9, 300.15)
    # 2 * 0.368732 pW/rtHz / (k * 2 GHz * sqrt(2 ms))
    assert found["dicke_detector_1ms_k"] == pytest.approx(597.189, rel=1e-5)
    assert found["dicke_detector_10ms_k"] == pytest.approx(597.189 / math.sqrt(10), rel=1e-5)
    assert found["dicke_gain_k"] == pytest.approx(0.20015, rel=1e-9)
    assert found["dicke_radiometric_1ms_k"] == pytest.approx(
        math.sqrt(2 * 400.15 ** 2 + 2 * 600.3 ** 2) / math.sqrt(2e6), rel=1e-9)
    for label in ("1ms", "10ms"):
        assert found[f"dicke_{label}_k"] == pytest.approx(math.sqrt(
            found[f"dicke_detector_{label}_k"] ** 2 + found[f"dicke_radiometric_{label}_k"] ** 2
            + found["dicke_gain_k"] ** 2), rel=1e-12)


def test_switching_noise_runs_at_the_switching_frequency():
    deck = bench.blocks_deck(["x3"])
    assert "SWITCHING" not in deck
    assert "noise v(voutp, voutn) iinject lin 1 1000 1000\nlet switching_noise = onoise_spectrum" in deck
    assert channel.SWITCHING_HZ == 1e3


def flat_gains(frequencies, response):
    """Junction gains that give the wanted band response through MATCHED's section."""
    peak = abs(channel.match_transfer(MATCHED))
    return [math.sqrt(response(f)) * peak / abs(channel.match_transfer(MATCHED, f, MATCHED.input_admittance))
            for f in frequencies]


def lorentzian(frequency):
    return 1 / (1 + ((frequency - 35e9) / HALF_WIDTH) ** 2)


def test_flat_response_has_the_span_as_noise_bandwidth():
    frequencies = [34e9, 35e9, 36e9]
    gains = flat_gains(frequencies, lambda f: 1.0)
    admittances = [MATCHED.input_admittance] * 3
    assert channel.noise_bandwidth(MATCHED, frequencies, admittances, gains) == pytest.approx(2e9, rel=1e-9)


def test_narrow_sweep_misses_the_skirts():
    frequencies = np.linspace(25e9, 45e9, 1601)
    admittances = [MATCHED.input_admittance] * len(frequencies)
    gains = flat_gains(frequencies, lorentzian)
    # 2 gamma atan(10 GHz / gamma), 7.4 % under pi gamma
    assert channel.noise_bandwidth(MATCHED, frequencies, admittances, gains) == pytest.approx(3.40312e9, rel=1e-4)
    # gamma (atan(10 / gamma) - atan(5 / gamma)) above, 25 GHz times the response there below
    assert channel.bandwidth_shortfall(MATCHED, frequencies, admittances, gains) == pytest.approx(0.138189, rel=1e-3)


def test_model_sweep_holds_the_skirts():
    sweeps = re.findall(r"^ac lin (\d+) (\S+)g (\S+)g$", (ROOT / "model" / "blocks.sp").read_text(), re.M)
    points, start, stop = sweeps[-1]
    frequencies = np.linspace(float(start) * 1e9, float(stop) * 1e9, int(points))
    admittances = [MATCHED.input_admittance] * len(frequencies)
    gains = flat_gains(frequencies, lorentzian)
    expected = HALF_WIDTH * (math.atan((frequencies[-1] - 35e9) / HALF_WIDTH) + math.atan((35e9 - frequencies[0]) / HALF_WIDTH))
    assert channel.noise_bandwidth(MATCHED, frequencies, admittances, gains) == pytest.approx(expected, rel=1e-3)
    # even a lorentzian, whose skirts fall slower than those of the match, loses less than 1 %
    assert channel.bandwidth_shortfall(MATCHED, frequencies, admittances, gains) < bench.SHORTFALL_LIMIT
    # and the sweep holds the band that the former 25 to 45 GHz one missed
    assert expected / (HALF_WIDTH * math.pi) > 0.98


def test_sweep_off_the_rf_frequency_fails():
    frequencies = np.linspace(36e9, 45e9, 10)
    with pytest.raises(ValueError, match="span"):
        channel.bandwidth_shortfall(MATCHED, frequencies, [MATCHED.input_admittance] * 10, [1.0] * 10)


def test_residual_known_answer():
    # step 20 mV at the output: 10 mV, 2 mV of DNL, 12 mV of decision noise
    assert channel.residual_offset(MATCHED) == pytest.approx(24e-3, rel=1e-9)


def test_calibration_rf_limit_leaves_the_residual_room():
    # 24 mV of residual leaves 16 mV of the 40 mV for the rectified output
    limit = channel.calibration_rf_limit(MATCHED)
    assert limit * channel.responsivity(MATCHED, 1e-9, small_signal=True) == pytest.approx(16e-3, rel=1e-6)
    # twice the decision noise takes 12 mV more residual, leaving 4 mV
    noisy = dataclasses.replace(MATCHED, decision_noise=2 * MATCHED.decision_noise)
    assert channel.calibration_rf_limit(noisy) == pytest.approx(limit / 4, rel=1e-6)


def test_calibration_rf_limit_without_room_fails():
    noisier = dataclasses.replace(MATCHED, decision_noise=3 * MATCHED.decision_noise)
    with pytest.raises(ValueError, match="no room"):
        channel.calibration_rf_limit(noisier)


def test_garbled_block_figure_fails():
    with pytest.raises(ValueError, match="load_ohms"):
        dataclasses.replace(MATCHED, load_ohms=float("nan")).check()
    with pytest.raises(ValueError, match="chain_gain"):
        dataclasses.replace(MATCHED, chain_gain=-5.0).check()
    with pytest.raises(ValueError, match="switching_noise"):
        dataclasses.replace(MATCHED, switching_noise=float("inf")).check()


def test_missing_figure_in_a_log_fails():
    found = bench.figures("load_ohms = 29815.5\nchain_gain = \ntrim_step = 2.3e-4x\n")
    assert found == {"load_ohms": 29815.5}
    with pytest.raises(SystemExit, match="no chain_gain"):
        bench.need(found, "chain_gain", "blocks.log")


def test_rf_group_is_the_core_npn_on_detn():
    assert bench.rf_group(ROOT / "tests" / "cases" / "core_rf_group.spice") == ["x12", "x3"]


def test_netlist_without_core_fails(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text((ROOT / "tests" / "cases" / "core_rf_group.spice").read_text().replace(".subckt core", ".subckt other"))
    with pytest.raises(SystemExit, match="no core subcircuit"):
        bench.rf_group(netlist)


def test_port_coils_read_from_the_bench():
    series, shunt = bench.port_coils()
    assert series == pytest.approx(3.41e-9) and shunt == pytest.approx(0.867e-9)


def test_block_figures_read_from_a_log():
    blocks = bench.read_blocks(ROOT / "tests" / "cases" / "model_blocks.log")
    assert blocks.switching_noise == pytest.approx(1.29708e-5)
    assert blocks.output_noise == pytest.approx(8.07933e-6)


@pytest.mark.parametrize("value", [None, "1.29708E-05x", "nan"])
def test_missing_or_garbled_switching_noise_fails(tmp_path, value):
    text = (ROOT / "tests" / "cases" / "model_blocks.log").read_text()
    line = "switching_noise = 1.29708E-05"
    assert line in text
    log = tmp_path / "blocks.log"
    log.write_text(text.replace(line, "" if value is None else f"switching_noise = {value}"))
    with pytest.raises(SystemExit, match="no switching_noise"):
        bench.read_blocks(log)


def test_corner_temperature_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1\n.temp -40\n.param vdd=1.08\n")
    assert bench.corner_kelvin(header) == pytest.approx(233.15)
    header.write_text(".option seed=1\n.temp 85\n")
    assert bench.corner_kelvin(header) == pytest.approx(358.15)


@pytest.mark.parametrize("text, message", [
    (".param vdd=1.2\n", "0 .temp lines"),
    (".temp 27\n.temp 85\n", "2 .temp lines"),
    (".temp hot\n", "not a number"),
])
def test_missing_or_garbled_corner_temperature_fails(tmp_path, text, message):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(SystemExit, match=message):
        bench.corner_kelvin(header)


def test_rf_deck_runs_the_row_power():
    deck = bench.rf_deck()
    assert ".param prf = 1e-7" in deck and bench.POWER == 1e-7
    assert f".include {ROOT}/benches/rectified.inc" in deck
    assert deck.rstrip().endswith('echo "detector_volts = $rise"\n.endc\n.end')
