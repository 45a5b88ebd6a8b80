"""The model's command bench: block runs and the 35 GHz transient at one corner, then the model.

Runs from the project's root with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set, and prints
its figures as "name = number". Any failed simulation or missing figure ends it with an error.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
# -40 dBm, the power of the responsivity row
POWER = 1e-7
# largest part of the noise bandwidth that the sweep may miss
SHORTFALL_LIMIT = 0.01


def figures(text):
    """The "name = number" lines of an ngspice log; a name printed twice keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([a-z_0-9]+) = (\S+)\s*", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def need(found, name, log):
    if name not in found or not math.isfinite(found[name]):
        raise SystemExit(f"model bench: no {name} in {log}")
    return found[name]


def rf_group(netlist):
    """Instance paths of the core's npn13G2 whose collector is DETN (the RF group)."""
    text = Path(netlist).read_text()
    body = re.search(r"^\.subckt core .*?^\.ends", text, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise SystemExit(f"model bench: no core subcircuit in {netlist}")
    names = [fields[0].lower() for fields in (line.split() for line in body.group(0).splitlines())
             if len(fields) > 5 and fields[0][0] in "xX" and fields[5].lower() == "npn13g2"
             and fields[1] == "DETN"]
    if not names:
        raise SystemExit(f"model bench: no npn13g2 with its collector on DETN in {netlist}")
    return names


def port_coils():
    """The match's coils from benches/port.inc (H)."""
    text = (ROOT / "benches" / "port.inc").read_text()
    values = {}
    for name in ("lmatch", "lshunt"):
        match = re.search(rf"^{name} \S+ \S+ ([0-9.]+)n\s*$", text, flags=re.MULTILINE)
        if not match:
            raise SystemExit(f"model bench: no {name} in benches/port.inc")
        values[name] = float(match.group(1)) * 1e-9
    return values["lmatch"], values["lshunt"]


def simulate(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|no such vector", log.read_text(),
                                           flags=re.MULTILINE | re.IGNORECASE):
        raise SystemExit(f"model bench: ngspice failed, see {log}")
    return figures(log.read_text()), log


def blocks_deck(group):
    lines = []
    for name in group:
        device = f"@q.xdut.xcore.{name}.qnpn13g2"
        lines += [f"let collector = collector + {device}[ic]",
                  f"let emitter = emitter - {device}[ie]",
                  f"let transconductance = transconductance + {device}[gm]"]
    deck = (Path(__file__).resolve().parent / "blocks.sp").read_text()
    deck = deck.replace("SWITCHING", f"{channel.SWITCHING_HZ:g}")
    return deck.replace("RFGROUP", "\n".join(lines)).replace("ROOT/", f"{ROOT}/")


def corner_kelvin(header):
    """The die's temperature from the .temp line of the corner's header (K)."""
    found = re.findall(r"^\.temp\s+(\S+)\s*$", Path(header).read_text(), flags=re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise SystemExit(f"model bench: {header} holds {len(found)} .temp lines, not one")
    try:
        celsius = float(found[0])
    except ValueError:
        raise SystemExit(f"model bench: .temp {found[0]} in {header} is not a number") from None
    return celsius + channel.CELSIUS_ZERO


def rf_deck():
    """The responsivity bench's own 35 GHz transient."""
    deck = (ROOT / "benches" / "rf.inc").read_text()
    if ".param prf = 1e-7" not in deck:
        raise SystemExit("model bench: benches/rf.inc no longer sets prf = 1e-7")
    deck = deck.replace(".include benches/", f".include {ROOT}/benches/")
    return ("* 35 GHz transient for the model\n.include header.spice\n.include netlist.spice\n" + deck
            + '\n.control\necho "detector_volts = $rise"\n.endc\n.end\n')


def read_sweep(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 8:
        raise SystemExit(f"model bench: {path} does not hold four swept figures")
    return data[:, 0], data[:, 1] + 1j * data[:, 3], data[:, 5] + 1j * data[:, 7]


def read_blocks(log):
    """The model's block figures from the block runs' log."""
    found = figures(Path(log).read_text())
    series, shunt = port_coils()
    blocks = channel.Blocks(
        frequency=35e9, series_henry=series, shunt_henry=shunt,
        input_admittance=complex(need(found, "admittance_real", log), need(found, "admittance_imag", log)),
        junction_gain=complex(need(found, "junction_real", log), need(found, "junction_imag", log)),
        collector_amps=need(found, "collector_amps", log), emitter_ohms=need(found, "emitter_ohms", log),
        thermal_volts=need(found, "thermal_volts", log), load_ohms=need(found, "load_ohms", log),
        chain_gain=need(found, "chain_gain", log), output_noise=need(found, "output_noise", log),
        switching_noise=need(found, "switching_noise", log), trim_step=need(found, "trim_step", log),
        trim_dnl=need(found, "trim_dnl", log), decision_noise=need(found, "decision_noise", log))
    blocks.check()
    return blocks


def radiometer(blocks, bandwidth, reference):
    """The Dicke figures: each term and their root-sum-square, at 1 ms and 10 ms (K)."""
    nep = channel.nep(blocks, at_switching=True)
    found = {"dicke_gain_k": channel.gain_term(channel.SCENE_KELVIN, reference, channel.GAIN_DRIFT)}
    for label, seconds in (("1ms", 1e-3), ("10ms", 10e-3)):
        found[f"dicke_detector_{label}_k"] = channel.detector_term(nep, bandwidth, seconds)
        found[f"dicke_radiometric_{label}_k"] = channel.radiometric_term(
            channel.SCENE_KELVIN, reference, reference, bandwidth, seconds)
        found[f"dicke_{label}_k"] = channel.dicke_resolution(nep, bandwidth, seconds, reference)
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    for source, target in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "netlist.spice")):
        (folder / target).write_text(Path(os.environ[source]).read_text())
    reference = corner_kelvin(folder / "header.spice")

    _, log = simulate(folder, "blocks", blocks_deck(rf_group(os.environ["SIGNOFF_NETLIST"])))
    blocks = read_blocks(log)
    frequencies, admittances, gains = read_sweep(folder / "sweep.txt")

    bandwidth = channel.noise_bandwidth(blocks, frequencies, admittances, gains)
    shortfall = channel.bandwidth_shortfall(blocks, frequencies, admittances, gains)
    if shortfall > SHORTFALL_LIMIT:
        raise SystemExit(f"model bench: the sweep may miss {shortfall * 100:.2g} % of the noise bandwidth")
    print(f"collector_ua = {blocks.collector_amps * 1e6:.6g}")
    print(f"degeneration = {channel.degeneration(blocks):.6g}")
    print(f"k2_ma_per_v2 = {channel.k2(blocks) * 1e3:.6g}")
    print(f"junction_mv_40 = {channel.junction_swing(blocks, POWER) * 1e3:.6g}")
    print(f"load_kohm = {blocks.load_ohms / 1e3:.6g}")
    print(f"chain_gain = {blocks.chain_gain:.6g}")
    print(f"nep = {channel.nep(blocks) * 1e12:.6g}")
    print(f"nep_switching = {channel.nep(blocks, at_switching=True) * 1e12:.6g}")
    print(f"rf_bandwidth_ghz = {bandwidth / 1e9:.6g}")
    print(f"rf_bandwidth_shortfall_pct = {shortfall * 100:.6g}")
    print(f"reference_k = {reference:.6g}")
    for name, value in radiometer(blocks, bandwidth, reference).items():
        print(f"{name} = {value:.6g}")
    print(f"residual_mv = {channel.residual_offset(blocks) * 1e3:.6g}")
    print(f"calibration_rf_dbm = {10 * math.log10(channel.calibration_rf_limit(blocks) / 1e-3):.6g}")

    transient, rf_log = simulate(folder, "rf_40", rf_deck())
    measured = need(transient, "detector_volts", rf_log)
    model = channel.detector_volts(blocks, POWER)
    print(f"model_rv = {model / POWER * blocks.chain_gain / 1e6:.6g}")
    print(f"transistor_rv = {measured / POWER * blocks.chain_gain / 1e6:.6g}")
    print(f"rv_error = {abs(model - measured) / measured * 100:.6g}")


if __name__ == "__main__":
    main()
