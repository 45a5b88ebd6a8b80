import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def bench_block(bench, first, last):
    """The lines of a bench from the one that starts with first to the end of the one that starts with last."""
    text = (ROOT / "benches" / bench).read_text()
    start = text.index(first)
    end = text.index("\n", text.index(last, start))
    return text[start:end]


def simulate(tmp_path, title, case, control):
    """Runs a known waveform from tests/cases with the given control lines, returns what ngspice printed."""
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join([title, (CASES / case).read_text(), ".control", *control, ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return result.stdout + result.stderr
