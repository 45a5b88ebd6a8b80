import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "rtl" / "tb" / "run_logic.sh"


def run_logic(tree, out):
    return subprocess.run(["bash", str(tree / "rtl" / "tb" / "run_logic.sh"), str(out)],
                          capture_output=True, text=True, timeout=300)


def copy_rtl(tmp_path):
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "rtl", tree / "rtl")
    return tree


def test_clean_logic_passes(tmp_path):
    result = run_logic(ROOT, tmp_path / "logic")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]


def test_garbled_logic_fails_to_run(tmp_path):
    tree = copy_rtl(tmp_path)
    source = tree / "rtl" / "sar.sv"
    source.write_text(source.read_text().replace("endmodule", "endmodul"))
    result = run_logic(tree, tmp_path / "logic")
    assert result.returncode != 0
    assert "failures = " not in result.stdout


def test_wrong_search_direction_is_counted(tmp_path):
    tree = copy_rtl(tmp_path)
    source = tree / "rtl" / "sar.sv"
    text = source.read_text()
    swapped = text.replace("assign decided    = dec ? code : (code & ~trial_mask);",
                           "assign decided    = dec ? (code & ~trial_mask) : code;")
    assert swapped != text
    source.write_text(swapped)
    result = run_logic(tree, tmp_path / "logic")
    assert result.returncode == 0, result.stderr
    failures = int(result.stdout.splitlines()[0].split("=")[1])
    assert failures > 0
