import re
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


def run_deck(tmp_path, lines):
    """Writes the lines as one deck, runs it in batch mode, returns what ngspice printed."""
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join([*lines, ""]))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return result.stdout + result.stderr


def simulate(tmp_path, title, case, control):
    """Runs a known waveform from tests/cases with the given control lines, returns what ngspice printed."""
    return run_deck(tmp_path, [title, (CASES / case).read_text(), ".control", *control, ".endc", ".end"])


def printed(output):
    """The "name = value" lines of a run, as numbers where they read as one and as text where not."""
    values = {}
    for name, value in re.findall(r"^(\w+)[ \t]*=[ \t]*(\S+)[ \t]*$", output, re.M):
        try:
            values[name] = float(value)
        except ValueError:
            values[name] = value
    return values


def failed(output):
    return re.search(r"\berror\b", output, re.I) is not None


def read_figures(output, names):
    """The named "name = value" lines of a run, as numbers, None where a value does not read as one."""
    found = dict(re.findall(r"^(\w+) = (.*)$", output, re.M))
    values = {}
    for name in names:
        if name in found:
            try:
                values[name] = float(found[name])
            except ValueError:
                values[name] = None
    return values


def read_numbers(output, names):
    """The named "name = value" lines of a run whose value reads as a number."""
    return {name: value for name, value in read_figures(output, names).items() if value is not None}
