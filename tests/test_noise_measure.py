import math

import pytest

from deck import bench_block, failed, printed, simulate

BOLTZMANN = 1.380649e-23


def run(tmp_path, case, rv="2.5"):
    setting = [] if rv is None else [f"set rv = {rv}"]
    output = simulate(tmp_path, "* output noise and nep on known resistors", case, [
        *setting,
        bench_block("noise.sp", "save all", 'echo "nep'),
    ])
    return output, printed(output)


def thermal_density(ohms, celsius=27):
    return math.sqrt(4 * BOLTZMANN * (celsius + 273.15) * ohms)


@pytest.mark.parametrize("case, density, rv", [
    ("noise_resistors.cir", thermal_density(40e3), 2.5),
    ("noise_pole.cir", thermal_density(40e3) / math.sqrt(2), 0.4),
])
def test_density_and_nep_known(tmp_path, case, density, rv):
    output, values = run(tmp_path, case, rv=str(rv))
    assert not failed(output), output
    assert values["output_density_nv"] == pytest.approx(density * 1e9, rel=2e-3), output

    # nV/rtHz over MV/W gives fW/rtHz, and nep is in pW/rtHz
    assert values["nep"] == pytest.approx(density * 1e9 / rv / 1e3, rel=2e-3), output


def test_unset_responsivity_fails(tmp_path):
    output, values = run(tmp_path, "noise_resistors.cir", rv=None)
    assert failed(output), output
    assert not isinstance(values.get("nep"), float), output


def test_empty_responsivity_fails(tmp_path):
    output, values = run(tmp_path, "noise_resistors.cir", rv="")
    assert failed(output), output
    assert not isinstance(values.get("nep"), float), output


def test_missing_noise_input_fails(tmp_path):
    output, values = run(tmp_path, "noise_no_input.cir")
    assert failed(output), output
    assert not isinstance(values.get("output_density_nv"), float), output
