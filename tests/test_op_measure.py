
import pytest

from deck import CASES, bench_block, failed, printed, simulate

MARGINS = ["iref_pin", "junction", "collector", "preamp_tail", "preamp_pair", "preamp_cascode", "preamp_bleed", "gain_tail",
           "gain_pair", "follower_sink", "bias_mirror", "bias_source", "bias_cascode", "trim_source"]


def four_kt_q(celsius):
    return 4 * 1.380649e-23 * (celsius + 273.15) / 1.602176634e-19


def run(tmp_path, case):
    # the bench's own thermal source goes under the case, and the absolute path passes through CASES unchanged
    netlist = tmp_path / case
    netlist.write_text((CASES / case).read_text() + bench_block("op.sp", "bthermal", "rthermal") + "\n")
    output = simulate(tmp_path, "* headroom and chain gain on a fake channel", netlist, [
        "op",
        bench_block("op.sp", "let supply_volts", 'echo "headroom'),
        bench_block("op.sp", "ac dec 5 100 10k", "meas ac chain_gain"),
    ])
    return output, printed(output)


def expected_margins(n1p, y4, collector):
    thermal = four_kt_q(-40)
    return {
        "iref_pin": 0.09, "junction": 0.21, "collector": collector, "preamp_tail": 0.15, "preamp_pair": n1p - 0.30 - thermal,
        "preamp_cascode": 0.86 - n1p - thermal, "preamp_bleed": 0.07, "gain_tail": 0.25,
        "gain_pair": 0.40 - thermal, "follower_sink": 0.20, "bias_mirror": 0.30 - thermal,
        "bias_source": 0.93 - y4, "bias_cascode": y4 - 0.65 - thermal, "trim_source": 0.18,
    }


# the dummy collector has the lower margin in the first case and the rf collector in the second
@pytest.mark.parametrize("case, n1p, y4, collector, lowest, supply, gain", [
    ("op_pair_lowest.cir", 0.42, 0.87, 0.56 - 0.11 - 0.4, "preamp_pair", 90, 100 / 2 ** 0.5),
    ("op_source_lowest.cir", 0.44, 0.90, 0.56 - 0.12 - 0.4, "bias_source", 100, 40),
])
def test_margins_and_headroom_known(tmp_path, case, n1p, y4, collector, lowest, supply, gain):
    output, values = run(tmp_path, case)
    assert not failed(output), output
    margins = expected_margins(n1p, y4, collector)
    for name in MARGINS:
        assert values[name + "_v"] == pytest.approx(margins[name], abs=1e-5), name + "\n" + output

    # the two lowest margins trade places between the cases
    assert min(margins, key=margins.get) == lowest
    assert values["headroom"] == pytest.approx(margins[lowest] * 1e3, abs=1e-2), output
    assert values["supply_ua"] == pytest.approx(supply, rel=1e-4), output
    assert values["chain_gain"] == pytest.approx(gain, rel=2e-3), output


def test_thermal_term_follows_the_run_temperature(tmp_path):
    output, values = run(tmp_path, "op_pair_hot.cir")
    assert not failed(output), output
    pair = 0.12 - four_kt_q(125)
    assert pair < 0
    assert values["preamp_pair_v"] == pytest.approx(pair, abs=1e-5), output
    assert values["bias_mirror_v"] == pytest.approx(0.30 - four_kt_q(125), abs=1e-5), output
    assert values["headroom"] == pytest.approx(pair * 1e3, abs=1e-2), output


def test_missing_node_fails(tmp_path):
    output, values = run(tmp_path, "op_missing_node.cir")
    assert failed(output), output
    assert "bias_source_v" not in values or not isinstance(values["bias_source_v"], float), output
    assert values.get("headroom") == pytest.approx(-1000), output
