
import pytest

from deck import bench_block, failed, printed, simulate


def run(tmp_path, case):
    output = simulate(tmp_path, "* video bandwidth on a known response", case, [
        bench_block("video.sp", "ac dec 50 1k 100meg", 'echo "bandwidth'),
    ])
    return output, printed(output)


@pytest.mark.parametrize("case, megahertz, gain", [("video_pole_3meg.cir", 3.0, 50), ("video_pole_1meg2.cir", 1.2, 120)])
def test_single_pole_edge_and_chain_gain(tmp_path, case, megahertz, gain):
    output, values = run(tmp_path, case)
    assert not failed(output), output
    assert values["bandwidth"] == pytest.approx(megahertz, rel=0.002), output
    assert values["chain_gain"] == pytest.approx(gain, rel=1e-3), output


def test_response_that_never_falls_3db_has_no_bandwidth(tmp_path):
    output, values = run(tmp_path, "video_pole_400meg.cir")
    assert values["chain_gain"] == pytest.approx(50, rel=1e-3), output
    assert failed(output), output
    assert not isinstance(values.get("bandwidth"), float), output
