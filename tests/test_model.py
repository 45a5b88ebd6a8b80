import dataclasses
import importlib.util
import math
import sys
from pathlib import Path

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
    trim_step=200e-6, trim_dnl=0.2, decision_noise=40e-6)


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


def test_dicke_resolution_known_answer():
    # 2 * 1 pW/rtHz / (k * 2 GHz * sqrt(2 ms))
    assert channel.dicke_resolution(1e-12, 2e9, 1e-3) == pytest.approx(1619.7, rel=1e-3)
    assert channel.dicke_resolution(1e-12, 2e9, 10e-3) == pytest.approx(1619.7 / math.sqrt(10), rel=1e-3)


def test_flat_response_has_the_span_as_noise_bandwidth():
    frequencies = [34e9, 35e9, 36e9]
    admittances = [MATCHED.input_admittance] * 3
    # gains that cancel the section's own slope give a flat response
    gains = [1 / abs(channel.match_transfer(MATCHED, f, y)) * abs(channel.match_transfer(MATCHED))
             for f, y in zip(frequencies, admittances)]
    assert channel.noise_bandwidth(MATCHED, frequencies, admittances, gains) == pytest.approx(2e9, rel=1e-9)


def test_residual_known_answer():
    # step 20 mV at the output: 10 mV, 2 mV of DNL, 12 mV of decision noise
    assert channel.residual_offset(MATCHED) == pytest.approx(24e-3, rel=1e-9)


def test_garbled_block_figure_fails():
    with pytest.raises(ValueError, match="load_ohms"):
        dataclasses.replace(MATCHED, load_ohms=float("nan")).check()
    with pytest.raises(ValueError, match="chain_gain"):
        dataclasses.replace(MATCHED, chain_gain=-5.0).check()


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
