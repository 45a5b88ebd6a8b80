import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def settled_block():
    text = (ROOT / "benches" / "rf.inc").read_text()
    start = text.index("* settled value")
    end = text.index("\n", text.index("let settled = third"))
    return text[start:end]


def run(tmp_path, source):
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join([
        "* settled value on a known waveform",
        source,
        ".control",
        "tran 0.5n 120n 0 0.5n",
        "let rectified = v(x)",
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


@pytest.mark.parametrize("final", [7e-3, -7e-3, 3.5e-3])
def test_single_pole_approach(tmp_path, final):
    output, value = run(tmp_path, f"vstep s 0 pwl(0 0 1p {final})\nr1 s x 1k\nc1 x 0 45p")
    assert value == pytest.approx(final, rel=0.01), output


def test_slow_pole_still_found(tmp_path):
    output, value = run(tmp_path, "vstep s 0 pwl(0 0 1p 7m)\nr1 s x 1k\nc1 x 0 90p")
    assert value == pytest.approx(7e-3, rel=0.02), output


def test_ramp_that_never_settles_voids_the_run(tmp_path):
    output, value = run(tmp_path, "vramp x 0 pwl(0 0 120n 7m)\nrload x 0 1k")
    assert "Error" in output
    assert value is None or not (6e-3 < value < 8e-3)
