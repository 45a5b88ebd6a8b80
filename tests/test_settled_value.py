import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def settled_block():
    text = (ROOT / "benches" / "rf.inc").read_text()
    start = text.index("* the including deck sets")
    end = text.index("\n", text.index("let settled = third"))
    return text[start:end]


def run(tmp_path, case):
    source = (CASES / case).read_text()
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join([
        "* settled value on a known waveform",
        source,
        ".control",
        "set rf_start = 45e-9",
        "set rf_window = 15e-9",
        settled_block(),
        'echo "settled = $&settled"',
        ".endc",
        ".end",
        "",
    ]))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    found = re.search(r"^settled = (\S+)$", output, re.M)
    return output, float(found.group(1)) if found else None


@pytest.mark.parametrize("case, final", [("pole_45ns_up.cir", 7e-3), ("pole_45ns_down.cir", -7e-3),
                                         ("pole_45ns_half.cir", 3.5e-3)])
def test_single_pole_approach(tmp_path, case, final):
    output, value = run(tmp_path, case)
    assert value == pytest.approx(final, rel=0.01), output


def test_slow_pole_still_found(tmp_path):
    output, value = run(tmp_path, "pole_90ns_up.cir")
    assert value == pytest.approx(7e-3, rel=0.02), output


def test_ramp_that_never_settles_voids_the_run(tmp_path):
    output, value = run(tmp_path, "ramp_unsettled.cir")
    assert "Error" in output
    assert value is None or not (6e-3 < value < 8e-3)
