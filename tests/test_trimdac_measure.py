
import pytest

from deck import CASES, bench_block, read_numbers, run_deck

FIGURES = ("step_uv", "midscale_error_steps", "dnl_max_steps", "range_mv", "half_steps", "supply_na", "unit_na",
           "itrim_headroom_mv", "leakage_pa", "rout_mohm")


def run(tmp_path, loads, planted):
    output = run_deck(tmp_path, [
        "* trimdac figures on an ideal ladder with planted carry errors",
        (CASES / loads).read_text(),
        (CASES / "trimdac_ladder.cir").read_text(),
        (CASES / planted).read_text(),
        bench_block("trimdac.sp", "* code and half inputs through", "xdut vdd vss itrim half"),
        ".control",
        bench_block("trimdac.sp", "let itrim_value", 'echo "rout_mohm = $&rout"'),
        ".endc",
        ".end",
    ])
    return output, read_numbers(output, FIGURES)


def trim_unit(temp):
    return 320e-9 * (273.15 + temp) / 300.15 / 73


# both cases have one 0.3 step carry error, planted at a different carry and of opposite sign
@pytest.mark.parametrize("planted, temp, midscale", [("trimdac_carry_16.cir", 27, -0.1),
                                                     ("trimdac_carry_64.cir", 85, 0.1)])
def test_figures_known(tmp_path, planted, temp, midscale):
    output, values = run(tmp_path, "trimdac_loads.cir", planted)
    step = 2 * 30e3 * trim_unit(temp)
    assert values.get("step_uv") == pytest.approx(step * 1e6, rel=1e-3), output
    assert values.get("range_mv") == pytest.approx(255 * step * 1e3, rel=1e-3), output
    assert values.get("dnl_max_steps") == pytest.approx(0.3, abs=2e-3), output
    assert values.get("midscale_error_steps") == pytest.approx(midscale, abs=2e-3), output
    assert values.get("half_steps") == pytest.approx(0.5, abs=2e-3), output
    assert values.get("unit_na") == pytest.approx(trim_unit(temp) * 1e9, rel=1e-3), output
    assert values.get("leakage_pa") == pytest.approx(7, rel=1e-3), output
    reference = 320e-9 * (273.15 + temp) / 300.15
    assert values.get("supply_na") == pytest.approx((reference + 256 * trim_unit(temp)) * 1e9, rel=1e-3), output
    assert values.get("itrim_headroom_mv") == pytest.approx((1.2 - 0.3 - reference * 1e6) * 1e3, rel=1e-3), output


@pytest.mark.parametrize("planted", ["trimdac_carry_16.cir", "trimdac_carry_64.cir"])
def test_output_resistance_known(tmp_path, planted):
    output, values = run(tmp_path, "trimdac_loads.cir", planted)
    assert values.get("rout_mohm") == pytest.approx(2000, rel=0.01), output


def test_missing_detn_meter_fails(tmp_path):
    output, values = run(tmp_path, "trimdac_loads_unmetered.cir", "trimdac_carry_16.cir")
    assert "vector i(vmetern) is not available" in output, output
    assert "unit_na" not in values, output
