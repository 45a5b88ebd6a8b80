import re

import pytest

from deck import CASES, bench_block, failed, printed, simulate


def run(tmp_path, case, last='echo "bias_ratio'):
    # the bench's own ramp node goes under the case, and the absolute path passes through CASES unchanged
    netlist = tmp_path / case
    netlist.write_text((CASES / case).read_text() + bench_block("startup.sp", "vramp", "rramp") + "\n")

    # a behavioural circuit has no kit transistors, so node voltages stand in for their drain currents
    measure = bench_block("startup.sp", "* the currents are read", last)
    measure = measure.replace("@n.xdut.xbias.xm6.nsg13_hv_nmos[ids]", "v(unit_current)")
    measure = measure.replace("@n.xdut.xgain.xmt.nsg13_hv_nmos[ids]", "v(gain_current)")
    measure = measure.replace("@n.xdut.xtrim.xc7.nsg13_hv_nmos[ids]", "v(trim_current)")
    assert "@n." not in measure

    output = simulate(tmp_path, "* tail current window after a known ramp", netlist, [measure])
    return output, printed(output)


@pytest.mark.parametrize("case, ramp, window_average", [("startup_ramp_4u.cir", 4e-6, 2.3e-6),
                                                         ("startup_ramp_30u.cir", 30e-6, 2.2e-6)])
def test_window_follows_the_ramp(tmp_path, case, ramp, window_average):
    output, values = run(tmp_path, case)
    assert not failed(output), output
    window = re.search(r"^tail_unit\s*=\s*\S+ from=\s*(\S+) to=\s*(\S+)", output, re.M)
    assert window, output
    assert float(window.group(1)) == pytest.approx(ramp + 15e-6, rel=1e-6), output
    assert float(window.group(2)) == pytest.approx(ramp + 20e-6, rel=1e-6), output
    assert values["bias_ratio"] == pytest.approx(10 * window_average / 20e-6, rel=2e-3), output


def test_missing_ramp_fails(tmp_path):
    output, values = run(tmp_path, "startup_no_ramp.cir")
    assert failed(output), output
    assert not isinstance(values.get("bias_ratio"), float), output


# trim readiness
# Read at the ramp end plus 10 us, the slow case gives 0.9; read at 10 us from the start it would
# give 0.4, and the settled value over the reading 1.11.
def test_trim_ready_after_the_ramp_end(tmp_path):
    output, values = run(tmp_path, "startup_trim_4u.cir", 'echo "trim_ready')
    assert not failed(output), output
    assert values["trim_ready"] == pytest.approx(0.9, rel=1e-3), output


# a current above its settled value reads above one, and the inverse would read 0.83
def test_trim_ready_from_above(tmp_path):
    output, values = run(tmp_path, "startup_trim_overshoot.cir", 'echo "trim_ready')
    assert not failed(output), output
    assert values["trim_ready"] == pytest.approx(1.2, rel=1e-3), output


@pytest.mark.parametrize("case", ["startup_trim_missing.cir", "startup_trim_dead.cir"])
def test_trim_ready_without_a_current_fails(tmp_path, case):
    output, values = run(tmp_path, case, 'echo "trim_ready')
    assert failed(output), output
    assert not isinstance(values.get("trim_ready"), float), output
