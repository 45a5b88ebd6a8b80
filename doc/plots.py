"""Draws the datasheet's plots from the bench runs of one signoff run of the channel.

python3 doc/plots.py build/signoff/channel/spec
The NEP spectrum and the calibration transient rerun the run's own noise and calibration decks with
a wider analysis or a waveform dump (about a minute), so build/rtl/sar_cosim.so must exist (make rtl).
matplotlib comes from PyPI.
"""
import csv
import dataclasses
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import channel  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
CALIBRATION_SAMPLE = "typical_sample_5"


def corner_blocks(folder):
    blocks = bench.read_blocks(folder / "blocks.log")
    printed = bench.figures((folder / "command.log").read_text())
    return blocks, printed


def without_control(deck):
    return re.sub(r"^\.control\n.*?^\.endc\n", "", deck, flags=re.M | re.S)


def rerun(folder, control, scratch):
    """The run's deck in a scratch folder, its control sections replaced by the given lines."""
    deck = without_control((folder / "run.sp").read_text())
    deck = deck.replace(".include cells.spice", f".include {folder.resolve() / 'cells.spice'}")
    deck = re.sub(r'simulation="[^"]*sar_cosim.so"', f'simulation="{ROOT / "build/rtl/sar_cosim.so"}"', deck)
    deck = deck.replace("\n.end\n", "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")
    path = Path(scratch) / "deck.sp"
    path.write_text(deck)
    # the kit's device models load from the run's own .spiceinit, read from the working folder
    shutil.copy(folder.resolve().parents[2] / "spice" / ".spiceinit", scratch)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=scratch, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"ngspice failed on {folder}: {result.stdout[-2000:]}{result.stderr[-2000:]}")


def logged(log, name):
    """The last value of a name in a run's log, from an echo or a measure line."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if not found:
        raise SystemExit(f"{name} is not in the run's log")
    return float(found[-1])


def nep_spectrum(folder):
    """NEP from 1 kHz to 1 MHz: the input-referred noise current at DETN over the responsivity in
    current, which is the rectified rise at the detector over 100 nW, divided by the load's transfer."""
    log = (folder / "run.log").read_text()
    rise = logged(log, "detector_mv") * 1e-3
    with tempfile.TemporaryDirectory() as scratch:
        rerun(folder, ["op", "noise v(voutp, voutn) iinject dec 20 1k 1meg", "setplot noise1",
                       "wrdata spectrum.txt onoise_spectrum inoise_spectrum"], scratch)
        table = np.loadtxt(Path(scratch) / "spectrum.txt")
    frequency, output, current = table[:, 0], table[:, 1], table[:, 3]
    # the chain's flat transfer from DETN current to the output, at the lowest frequency
    transfer = output[0] / current[0]
    return frequency, current * transfer / (rise / 1e-7 * logged(log, "gain"))


def calibration_waveform(folder):
    with tempfile.TemporaryDirectory() as scratch:
        codes = " ".join(f"v(CODE{bit})" for bit in range(8))
        control = (folder / "run.sp").read_text()
        control = control[control.index("\n.control\n") + 10:control.index("\n.endc\n")]
        transient = "tran 2n 20.4u 0 10n"
        if transient not in control:
            raise SystemExit(f"{folder}: the calibration deck has no line {transient}")
        control = control.replace(transient, f"{transient}\nwrdata wave.txt v(DETP)-v(DETN) {codes}")
        rerun(folder, control.splitlines(), scratch)
        table = np.loadtxt(Path(scratch) / "wave.txt")
    time = table[:, 0]
    detector = table[:, 1]
    supply = np.max(table[:, 3])
    code = sum((table[:, 3 + 2 * bit] > supply / 2) * 2 ** bit for bit in range(8))
    return time, detector, code


def finish(figure, axis, xlabel, ylabel, name):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name)


def offsets(values):
    found = {corner: {"offset_before": [], "offset_after": []} for corner in CORNERS}
    with open(values) as stream:
        for row in csv.DictReader(stream):
            if row["row"] in ("offset_before", "offset_after"):
                corner = row["where"].split(" sample")[0]
                found[corner][row["row"]].append(float(row["value"]))
    return found


def main(runs):
    runs = Path(runs)
    model_runs = runs / "model"
    powers_dbm = np.linspace(-60, -25, 71)
    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
        blocks, printed = corner_blocks(model_runs / corner)
        rv = [channel.responsivity(blocks, 1e-3 * 10 ** (p / 10)) / 1e6 for p in powers_dbm]
        axis.plot(powers_dbm, rv, color=colour, label=f"{corner}, model")
        measured = bench.need(printed, "transistor_rv", model_runs / corner / "command.log")
        axis.plot([-40], [measured], "o", color=colour, label=f"{corner}, transistors")
    axis.set_ylim(bottom=0)
    finish(figure, axis, "available power (dBm)", "responsivity (MV/W)", "responsivity.png")

    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
        blocks, _ = corner_blocks(model_runs / corner)
        frequencies, admittances, gains = bench.read_sweep(model_runs / corner / "sweep.txt")
        band = (frequencies >= 33e9) & (frequencies <= 37e9)
        rv = [channel.responsivity(dataclasses.replace(blocks, frequency=f, input_admittance=y, junction_gain=g),
                                   1e-7) / 1e6
              for f, y, g in zip(frequencies[band], admittances[band], gains[band])]
        axis.plot(frequencies[band] / 1e9, rv, color=colour, label=corner)
    axis.set_ylim(bottom=0)
    finish(figure, axis, "frequency (GHz)", "responsivity at -40 dBm (MV/W)", "band.png")

    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
        frequency, nep = nep_spectrum(runs / "noise" / corner)
        axis.loglog(frequency, nep * 1e12, color=colour, label=corner)
    finish(figure, axis, "frequency (Hz)", "NEP (pW/rtHz)", "nep.png")

    found = offsets(runs / "values.csv")
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.5, 3.4), dpi=100)
    for place, corner in enumerate(CORNERS):
        before = np.array(found[corner]["offset_before"])
        after = np.array(found[corner]["offset_after"])
        left.plot(place + np.linspace(-0.2, 0.2, len(before)), before, "o", color="C0", markersize=3)
        right.plot(place + np.linspace(-0.2, 0.2, len(after)), after, "o", color="C3", markersize=3)
    for axis, title in ((left, "before, DETP - DETN"), (right, "after, VOUTP - VOUTN")):
        axis.set_xticks(range(len(CORNERS)), CORNERS, fontsize=7)
        axis.set_title(title, fontsize=9)
        axis.set_ylabel("offset (mV)")
        axis.grid(alpha=0.3, axis="y")
    right.axhline(40, color="grey", linewidth=0.8)
    right.axhline(-40, color="grey", linewidth=0.8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "offsets.png")

    time, detector, code = calibration_waveform(runs / "calibration" / CALIBRATION_SAMPLE)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=100, sharex=True)
    upper.plot(time * 1e6, detector * 1e3, linewidth=0.6)
    upper.set_ylabel("DETP - DETN (mV)")
    upper.grid(alpha=0.3)
    lower.step(time * 1e6, code, where="post")
    lower.set_ylabel("code")
    lower.set_xlabel("time (us)")
    lower.set_xlim(0.5, time[-1] * 1e6)
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "calibration.png")


if __name__ == "__main__":
    main(sys.argv[1])
