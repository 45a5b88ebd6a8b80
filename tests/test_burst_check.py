import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import burst_check  # noqa: E402


def log(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_ratio_of_function_to_reference(tmp_path):
    function = log(tmp_path, "function.log", "held_mv = 10.5\nburst_detector_mv = 8.456\nworks = 1\n")
    reference = log(tmp_path, "reference.log", "burst_detector_mv = 8.428\n")
    ratio, agrees = burst_check.compare(function, reference)
    assert ratio == pytest.approx(8.456 / 8.428, rel=1e-9)
    assert agrees


@pytest.mark.parametrize("function_mv, reference_mv", [(4.0, 8.0), (8.0, 4.0), (9.4, 8.5), (7.6, 8.5)])
def test_rises_apart_disagree_in_either_order(tmp_path, function_mv, reference_mv):
    function = log(tmp_path, "function.log", f"burst_detector_mv = {function_mv}\n")
    reference = log(tmp_path, "reference.log", f"burst_detector_mv = {reference_mv}\n")
    ratio, agrees = burst_check.compare(function, reference)
    assert ratio == pytest.approx(function_mv / reference_mv, rel=1e-9)
    assert not agrees


@pytest.mark.parametrize("text", ["works = 1\n", "burst_detector_mv = 8.4\nburst_detector_mv = 8.5\n",
                                  "burst_detector_mv = eight\n", "burst_detector_mv = -8.4\n",
                                  "burst_detector_mv = 8.4\nError: no such vector\n"])
def test_missing_garbled_or_failed_rise_fails(tmp_path, text):
    function = log(tmp_path, "function.log", text)
    reference = log(tmp_path, "reference.log", "burst_detector_mv = 8.4\n")
    with pytest.raises(SystemExit):
        burst_check.compare(function, reference)
    with pytest.raises(SystemExit):
        burst_check.compare(reference, function)
