import re

import pytest

from deck import CASES, bench_block, run_deck


def run(tmp_path, code):
    output = run_deck(tmp_path, [
        "* held-code offset drift on a known temperature coefficient",
        (CASES / "drift_load.cir").read_text(),
        (CASES / code).read_text(),
        bench_block("drift.sp", ".param hold = 0", ".param held_code = 0"),
        bench_block("drift.sp", "* held code for the temperature runs", "rhalf half_source trim_half 1k"),
        ".control",
        "tran 10n 20.4u 0 10n",
        bench_block("drift.sp", "let output = v(VOUTP) - v(VOUTN)", 'echo "offset_drift = $&hot"'),
        ".endc",
        ".end",
    ])
    return output, re.findall(r"^(code|offset_drift) = (.*)$", output, re.M)


# 1 uA per step into 1 kohm, -67 C and +58 C from the reference
@pytest.mark.parametrize("code", [178, 77])
def test_held_code_drift_known(tmp_path, code):
    output, figures = run(tmp_path, f"drift_code_{code}.cir")
    assert [name for name, value in figures] == ["code", "offset_drift", "offset_drift"], output
    assert float(figures[0][1]) == code, output
    assert float(figures[1][1]) == pytest.approx(code * 1e-3 * -67, rel=1e-3), output
    assert float(figures[2][1]) == pytest.approx(code * 1e-3 * 58, rel=1e-3), output


def test_missing_code_bit_fails(tmp_path):
    output, figures = run(tmp_path, "drift_code_open_bit.cir")
    assert "singular matrix:  check node code5" in output, output
    drifts = [value for name, value in figures if name == "offset_drift"]
    assert not any(re.fullmatch(r"-?[0-9.]+(e[-+]?[0-9]+)?", value) for value in drifts), output
