"""Compares the function bench's detector rise with the fixed-step reference's.

python3 benches/burst_check.py FUNCTION_RUN_LOG REFERENCE_RUN_LOG
"""
import re
import sys
from pathlib import Path

AGREEMENT = 0.1


def rise(log):
    """The one burst_detector_mv of an ngspice log (mV); an error line, a missing or garbled value fails."""
    text = Path(log).read_text()
    if re.search(r"\berror\b", text, re.IGNORECASE):
        raise SystemExit(f"burst-check: {log} holds an error")
    found = re.findall(r"^burst_detector_mv = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"burst-check: {log} holds {len(found)} detector rises, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise SystemExit(f"burst-check: {log} gives the rise as {found[0]}") from None
    if not value > 0:
        raise SystemExit(f"burst-check: {log} gives no rise ({value})")
    return value


def compare(function_log, reference_log):
    """The ratio of the function bench's rise to the reference's, and whether it agrees."""
    ratio = rise(function_log) / rise(reference_log)
    return ratio, abs(ratio - 1) <= AGREEMENT


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 benches/burst_check.py FUNCTION_RUN_LOG REFERENCE_RUN_LOG")
    ratio, agrees = compare(sys.argv[1], sys.argv[2])
    print(f"detector rise {rise(sys.argv[1]):.3f} mV in the function bench, "
          f"{rise(sys.argv[2]):.3f} mV at fixed 1 ps, ratio {ratio:.3f}")
    sys.exit(0 if agrees else 1)
