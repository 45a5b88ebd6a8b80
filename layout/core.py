#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# preamplifier, drawn from cells/core.spice
# widths are per drawn device: each side of the pair, cascodes and bleeds is two halves in
# common centroid, and the tail is count units in rows
PREAMP = {
    "pair": {"device": "nmos", "w": 37.5, "l": 2.0, "fingers": 4},
    "cascode": {"device": "nmos", "w": 7.5, "l": 2.0, "fingers": 1},
    "bleed": {"device": "pmos", "w": 33.0, "l": 2.0, "fingers": 4},
    "tail": {"device": "nmosHV", "w": 20.0, "l": 5.0, "fingers": 2, "count": 10, "rows": 2},
    "load": {"w": 1.0, "l": 73.75, "segments": 8},
}

# detector loads and common-mode resistor, drawn as series segments
LOAD = {"w": 1.0, "l": 28.75, "segments": 4}
COMMON = {"w": 2.0, "l": 17.5, "segments": 4}

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "thickox": (44, 0), "nsdblock": (7, 21),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = {"m1": ("via1", 0.19), "m2": ("via2", 0.19), "m3": ("via3", 0.19),
        "m4": ("via4", 0.19), "m5": ("topvia1", 0.42)}
SPACE = {"m1": 0.18, "m2": 0.21, "m3": 0.21, "m4": 0.21, "m5": 0.21, "tm1": 1.64}
WIRE = 0.3
PAD = 0.4
TOP_PAD = 1.64
M5_TOP_PAD = 0.62
# largest distance from N+ active outside the n-well to a substrate tie (kit rule LU.b)
LATCHUP = 20.0


def pad_size(metal, cut_above, cut_below):
    if metal == "tm1":
        return TOP_PAD
    if metal == "m5" and (cut_above == "topvia1" or cut_below == "topvia1"):
        return M5_TOP_PAD
    return PAD


class Pin:
    def __init__(self, x, y, layer):
        self.x, self.y, self.layer = x, y, layer


class Drawing:
    def __init__(self):
        self.library = gdstk.Library("core")
        self.top = gdstk.Cell("core")
        self.library.add(self.top)
        self.cells = {}
        self.shapes = {metal: [] for metal in METALS}

    # shapes

    def rect(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        number, datatype = LAYERS[layer]
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        if net is not None:
            self.claim(layer, x0, y0, x1, y1, net)

    def claim(self, layer, x0, y0, x1, y1, net):
        self.shapes[layer].append((x0, y0, x1, y1, net))

    def hwire(self, layer, x0, x1, y, net, width=WIRE):
        x0, x1 = sorted((x0, x1))
        self.rect(layer, x0 - width / 2, y - width / 2, x1 + width / 2, y + width / 2, net)

    def vwire(self, layer, x, y0, y1, net, width=WIRE):
        y0, y1 = sorted((y0, y1))
        self.rect(layer, x - width / 2, y0 - width / 2, x + width / 2, y1 + width / 2, net)

    def via(self, x, y, lower, upper, net):
        first, last = METALS.index(lower), METALS.index(upper)
        for index in range(first, last):
            metal = METALS[index]
            cut, size = CUTS[metal]
            below = CUTS[METALS[index - 1]][0] if index > 0 else None
            for layer, other in ((metal, below), (METALS[index + 1], None)):
                half = pad_size(layer, cut, other) / 2
                self.rect(layer, x - half, y - half, x + half, y + half, net)
            self.rect(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x, y, text, half=0.15):
        number, _ = LAYERS[layer]
        self.top.add(gdstk.rectangle((x - half, y - half), (x + half, y + half), layer=number, datatype=2))
        self.top.add(gdstk.Label(text, (x, y), layer=number, texttype=25))

    # routing: pins rise to metal4, run vertically on metal4 and along a channel on metal3

    def bus(self, net, y, pins, reach=()):
        xs = [pin.x for pin in pins] + list(reach)
        self.hwire("m3", min(xs), max(xs), y, net)
        for pin in pins:
            if pin.layer != "m4":
                self.via(pin.x, pin.y, pin.layer, "m4", net)
            self.vwire("m4", pin.x, pin.y, y, net)
            self.via(pin.x, y, "m3", "m4", net)
        for x in reach:
            self.via(x, y, "m3", "m4", net)

    def spine(self, net, x, y0, y1):
        self.vwire("m4", x, y0, y1, net)

    # cells

    def place(self, cell, x, y):
        self.top.add(gdstk.Reference(cell, (x, y)))

    def pcell(self, device, params):
        text = "_".join(f"{key}{value}" for key, value in params.items())
        name = f"{device}_{text}".replace(".", "p").replace("-", "m")
        if name in self.cells:
            return self.cells[name]
        path = BUILD / "pcells" / f"{name}.gds"
        if not path.exists():
            path.parent.mkdir(parents=True, exist_ok=True)
            values = " ".join(f"{key}={value}" for key, value in params.items())
            environment = dict(os.environ, KLAYOUT_PATH=str(KIT / "libs.tech" / "klayout"))
            # one klayout run a PCell
            subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "pcell.py"),
                            "-rd", f"device={device}", "-rd", f"name={name}",
                            "-rd", f"out={path}", "-rd", f"params={values}"],
                           check=True, env=environment)
        cell = gdstk.read_gds(str(path)).cells
        cell = [one for one in cell if one.name == name][0]
        self.library.add(cell)
        self.cells[name] = cell
        return cell

    def kit_npn(self):
        if "npn13G2" not in self.cells:
            kit = gdstk.read_gds(str(KIT / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"))
            cell = [one for one in kit.cells if one.name == "npn13G2"][0]
            for one in [cell] + cell.dependencies(True):
                self.library.add(one)
            self.cells["npn13G2"] = cell
        return self.cells["npn13G2"]

    # devices

    def npn(self, x, y, collector, base, emitter):
        self.place(self.kit_npn(), x, y)
        self.claim("m1", x - 0.975, y + 1.02, x + 0.975, y + 1.26, collector)
        self.claim("m1", x - 0.925, y - 1.25, x + 0.925, y - 1.01, base)
        self.claim("m1", x - 0.35, y - 0.77, x + 0.35, y + 0.785, emitter)
        self.claim("m2", x - 0.925, y - 0.77, x + 0.925, y + 0.785, emitter)

    def resistor(self, x, y, w, l, bottom, top):
        """Body from (x, y) to (x + w, y + l). Returns the bottom and top head pins."""
        cell = self.pcell("rppd", {"w": f"{w}u", "l": f"{l}u", "b": "0"})
        self.place(cell, x, y)
        self.claim("m1", x + 0.02, y - 0.43, x + w - 0.02, y - 0.13, bottom)
        self.claim("m1", x + 0.02, y + l + 0.13, x + w - 0.02, y + l + 0.43, top)
        return Pin(x + w / 2, y - 0.28, "m1"), Pin(x + w / 2, y + l + 0.28, "m1")

    def chain(self, xs, y_top, w, l, first, last, first_at_top, links):
        """Series segments with their tops at y_top, joined alternately at the two ends.

        Each joint is a short bus of its own at the channel height that links gives."""
        names = [first] + [f"{first}_{last}_{index}" for index in range(1, len(xs))] + [last]
        ends = {}
        joints = {}
        for index, x in enumerate(xs):
            start_at_top = first_at_top != (index % 2 == 1)
            start, end = names[index], names[index + 1]
            bottom_net, top_net = (end, start) if start_at_top else (start, end)
            bottom, top = self.resistor(x - w / 2, y_top - l, w, l, bottom_net, top_net)
            for pin, net in ((bottom, bottom_net), (top, top_net)):
                if net in (first, last):
                    ends[net] = pin
                else:
                    joints.setdefault(net, []).append(pin)
        for index, net in enumerate(names[1:-1]):
            self.bus(net, links[index], joints[net])
        return ends

    def cap(self, x, y, size, top_net, bottom_net):
        """MIM from (x, y) to (x + size, y + size)."""
        cell = self.pcell("cmim", {"w": f"{size}u", "l": f"{size}u"})
        self.place(cell, x, y)
        self.claim("m5", x - 0.6, y - 0.6, x + size + 0.6, y + size + 0.6, bottom_net)
        self.claim("tm1", x + 0.34, y + 0.34, x + size - 0.34, y + size - 0.34, top_net)
        return {"x": x, "y": y, "size": size, "top": top_net, "bottom": bottom_net}

    def cap_top(self, cap, x, y):
        """Top plate strap out to (x, y), down to metal4 there."""
        inner = (cap["x"] + 0.34, cap["y"] + 0.34, cap["x"] + cap["size"] - 0.34, cap["y"] + cap["size"] - 0.34)
        self.strap("tm1", inner, x, y, TOP_PAD, cap["top"])
        self.via(x, y, "m4", "tm1", cap["top"])
        return Pin(x, y, "m4")

    def cap_bottom(self, cap, x, y):
        outer = (cap["x"] - 0.6, cap["y"] - 0.6, cap["x"] + cap["size"] + 0.6, cap["y"] + cap["size"] + 0.6)
        self.strap("m5", outer, x, y, M5_TOP_PAD, cap["bottom"])
        self.via(x, y, "m4", "m5", cap["bottom"])
        return Pin(x, y, "m4")

    def strap(self, layer, box, x, y, width, net):
        x0, y0, x1, y1 = box
        half = width / 2
        if x0 + half <= x <= x1 - half:
            self.rect(layer, x - half, min(y, y0 + 1), x + half, max(y, y1 - 1), net)
        elif y0 + half <= y <= y1 - half:
            self.rect(layer, min(x, x0 + 1), y - half, max(x, x1 - 1), y + half, net)
        else:
            raise ValueError(f"strap to ({x}, {y}) leaves the plate's side")

    def mos(self, spec, x, y, fingers=None, width=None):
        """MOS with its active from (x, y), gates contacted on a bar below the active.

        Returns the gate, drain strap and source strap as (y, x_low, x_high), drains on odd strips."""
        fingers = fingers or spec["fingers"]
        width = width or spec["w"]
        finger = width / fingers
        length = spec["l"]
        cell = self.pcell(spec["device"], {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)})
        self.place(cell, x, y)
        pitch = length + 0.38
        strips = [x + 0.15 + k * pitch for k in range(fingers + 1)]
        gates = [x + 0.34 + length / 2 + k * pitch for k in range(fingers)]

        # gate bar
        self.rect("gatpoly", x + 0.34, y - 0.58, x + 0.34 + length + (fingers - 1) * pitch, y - 0.18)
        for gate in gates:
            count = max(1, int((length - 0.14) // 0.34))
            span = (count - 1) * 0.34
            for index in range(count):
                cx = gate - span / 2 + index * 0.34
                self.rect("cont", cx - 0.08, y - 0.46, cx + 0.08, y - 0.30)
        return {"strips": strips, "gates": gates, "finger": finger, "y": y,
                "bar": (y - 0.51, y - 0.25, x + 0.34, x + 0.34 + length + (fingers - 1) * pitch)}

    def mos_wire(self, device, gate, drain, source):
        y = device["y"]
        finger = device["finger"]
        y_bar0, y_bar1, x_bar0, x_bar1 = device["bar"]
        self.rect("m1", x_bar0, y_bar0, x_bar1, y_bar1, gate)
        strips = device["strips"]
        for k, strip in enumerate(strips):
            self.claim("m1", strip - 0.08, y, strip + 0.08, y + finger, drain if k % 2 else source)
        drains, sources = strips[1::2], strips[0::2]
        y_drain, y_source = y + 0.5, y + finger - 0.5
        for strip in drains:
            self.via(strip, y_drain, "m1", "m2", drain)
        for strip in sources:
            self.via(strip, y_source, "m1", "m2", source)
        self.hwire("m2", min(drains), max(drains), y_drain, drain)
        self.hwire("m2", min(sources), max(sources), y_source, source)
        return {"gate": (y - 0.38, "m1"), "drain": (y_drain, "m2"), "source": (y_source, "m2")}

    def mos_dummy(self, device, net):
        """Every terminal on one net, which LVS drops as a shorted dummy."""
        y = device["y"]
        y_bar0, y_bar1, x_bar0, x_bar1 = device["bar"]
        strips = device["strips"]
        self.rect("m1", min(strips) - 0.08, y_bar0, max(strips) + 0.08, y_bar1, net)
        for strip in strips:
            self.rect("m1", strip - 0.08, y_bar1 - 0.01, strip + 0.08, y + device["finger"], net)

    def tap(self, x, y, net, kind="ptap1"):
        """A 1 um substrate (ptap1) or well (ntap1) tie, centred on (x, y)."""
        cell = self.pcell(kind, {"w": "1u", "l": "1u"})
        self.place(cell, x - 0.5, y - 0.5)
        self.claim("m1", x - 0.42, y - 0.47, x + 0.42, y + 0.47, net)
        return Pin(x, y, "m1")

    # checks

    def latchup(self):
        """Every part of N+ active outside the n-well within LATCHUP um of a substrate tie.

        The distance is Euclidean, from each point of the active, as the kit's rule LU.b states
        it; a tie is p+ active outside the n-well."""
        def layer(name):
            number, datatype = LAYERS[name]
            return self.top.get_polygons(layer=number, datatype=datatype)

        activ, psd, nwell = layer("activ"), layer("psd"), layer("nwell")
        n_active = gdstk.boolean(gdstk.boolean(activ, psd + layer("nsdblock"), "not"), nwell, "not")
        ties = gdstk.boolean(gdstk.boolean(activ, psd, "and"), nwell, "not")
        reach = gdstk.offset(ties, LATCHUP, join="round", tolerance=1e-3) if ties else []
        faults = []
        for part in gdstk.boolean(n_active, reach, "not"):
            if part.area() > 1e-6:
                (x0, y0), (x1, y1) = part.bounding_box()
                faults.append(f"latch-up: N+ active {x0:.3f},{y0:.3f},{x1:.3f},{y1:.3f} "
                              f"is over {LATCHUP} um from a substrate tie")
        return faults

    def check(self):
        """Shorts and spacing between nets, and gaps within a net, on every metal."""
        faults = []
        for metal, shapes in self.shapes.items():
            space = SPACE[metal] - 1e-6
            shapes = sorted(shapes)
            for i, (ax0, ay0, ax1, ay1, anet) in enumerate(shapes):
                for bx0, by0, bx1, by1, bnet in shapes[i + 1:]:
                    if bx0 >= ax1 + space:
                        break
                    if anet == bnet:
                        continue
                    dx = max(bx0 - ax1, ax0 - bx1, 0.0)
                    dy = max(by0 - ay1, ay0 - by1, 0.0)
                    if (dx * dx + dy * dy) ** 0.5 < space:
                        faults.append(f"{metal}: {anet} {ax0:.3f},{ay0:.3f},{ax1:.3f},{ay1:.3f} "
                                      f"near {bnet} {bx0:.3f},{by0:.3f},{bx1:.3f},{by1:.3f}")
            nets = {}
            for x0, y0, x1, y1, net in shapes:
                nets.setdefault(net, []).append(gdstk.rectangle((x0, y0), (x1, y1)))
            for net, rects in nets.items():
                pieces = gdstk.boolean(rects, [], "or")
                grown = [gdstk.offset(piece, space / 2) for piece in pieces]
                for i in range(len(grown)):
                    for j in range(i + 1, len(grown)):
                        if gdstk.boolean(grown[i], grown[j], "and"):
                            box = pieces[i].bounding_box()
                            faults.append(f"{metal}: {net} has a gap under {SPACE[metal]} near {box}")
        return faults


def draw():
    d = Drawing()

    # detector array: rf (a), dummy (b) and reference (c) devices in common centroid
    columns = [-12.0, -4.0, 4.0, 12.0]
    rows = [(10.0, "abba"), (0.0, "cccc"), (-10.0, "baab")]
    kinds = {"a": ("DETN", "brf", "erf"), "b": ("DETP", "bdum", "edum"), "c": ("IREF", "IREF", "eref")}
    collector_track = {(0, "DETN"): 14.3, (0, "DETP"): 15.2, (1, "IREF"): 4.3,
                       (2, "DETP"): -4.8, (2, "DETN"): -5.7}
    base_track = {(0, "brf"): 6.1, (0, "bdum"): 5.2, (1, "IREF"): -3.9,
                  (2, "brf"): -13.85, (2, "bdum"): -14.75}
    emitter_track = {(0, "erf"): 10.45, (0, "edum"): 9.55, (1, "eref"): 0.0,
                     (2, "erf"): -9.55, (2, "edum"): -10.45}
    spines = {"DETN": -16.0, "brf": -17.0, "erf": -18.0, "eref": -19.0,
              "DETP": 16.0, "bdum": 17.0, "edum": 18.0, "IREF": 19.0}

    tracks = {}
    for row, (y, pattern) in enumerate(rows):
        for x, kind in zip(columns, pattern):
            collector, base, emitter = kinds[kind]
            d.npn(x, y, collector, base, emitter)
            yc = collector_track[(row, collector)]
            d.rect("m1", x - 0.15, y + 1.02, x + 0.15, yc + 0.15, collector)
            d.via(x, yc, "m1", "m2", collector)
            tracks.setdefault(("m2", yc, collector), []).append(x)
            yb = base_track[(row, base)]
            d.rect("m1", x - 0.15, yb - 0.15, x + 0.15, y - 1.01, base)
            d.via(x, yb, "m1", "m2", base)
            tracks.setdefault(("m2", yb, base), []).append(x)
            ye = emitter_track[(row, emitter)]
            d.via(x, ye, "m2", "m3", emitter)
            tracks.setdefault(("m3", ye, emitter), []).append(x)
    for (layer, y, net), xs in tracks.items():
        x_spine = spines[net]
        d.hwire(layer, min(xs + [x_spine]), max(xs + [x_spine]), y, net)
        d.via(x_spine, y, layer, "m4", net)

    # rf coupling capacitor left of the array, the rf input on its top plate
    coupling = d.cap(-31.5, -4.75, 9.5, "RFIN", "brf")
    d.rect("tm1", -44.0, -2.0, -30.0, 2.0, "RFIN")
    d.label("tm1", -43.0, 0.0, "RFIN", half=0.8)
    d.cap_bottom(coupling, -17.0, 0.0)

    # dummy base bypass right of the array
    bypass = d.cap(22.1, -13.0, 26.0, "bdum", "VSS")
    d.cap_top(bypass, 17.0, -8.0)
    bypass_ground = d.cap_bottom(bypass, 35.0, -15.0)

    # degeneration in two segments a resistor, interdigitated about the base feeds; both ends of
    # each degeneration resistor are at the top, next to its emitter spine and the ground bus
    y_top = -21.0
    rbr = d.resistor(-4.75, y_top - 9.5, 0.5, 9.5, "IREF", "brf")
    rbd = d.resistor(4.25, y_top - 9.5, 0.5, 9.5, "IREF", "bdum")
    segment = 37.5 / 2
    y_link = y_top - segment - 1.0
    rer2 = d.chain([-10.5, 10.5], y_top, 1.0, segment, "erf", "VSS", True, [y_link])
    red = d.chain([7.5, -7.5], y_top, 1.0, segment, "edum", "VSS", True, [y_link - 0.7])
    rer = d.chain([-1.5, 1.5], y_top, 1.0, segment, "eref", "VSS", True, [y_link - 1.4])
    d.bus("eref", -16.0, [rer["eref"]], reach=[spines["eref"]])
    d.bus("erf", -17.0, [rer2["erf"]], reach=[spines["erf"]])
    d.bus("edum", -17.0, [red["edum"]], reach=[spines["edum"]])
    # the base ends face the array, so that the rf base node stays short
    d.bus("brf", -18.0, [rbr[1]], reach=[spines["brf"]])
    d.bus("bdum", -18.0, [rbd[1]], reach=[spines["bdum"]])
    d.bus("IREF", -32.0, [rbr[0], rbd[0]], reach=[spines["IREF"]])

    # emitter bypass capacitors, their ground plates joined to the rail and to the dummy bypass
    emitter_rf = d.cap(-32.15, -41.0, 18.3, "erf", "VSS")
    emitter_dummy = d.cap(13.85, -41.0, 18.3, "edum", "VSS")
    d.cap_top(emitter_rf, -18.0, -19.3)
    d.cap_top(emitter_dummy, 18.0, -19.3)
    d.cap_bottom(emitter_rf, -40.0, -30.0)
    d.rect("m5", 29.69, -22.5, 30.31, -13.2, "VSS")

    d.spine("brf", spines["brf"], -18.0, 6.1)
    d.spine("bdum", spines["bdum"], -18.0, 5.2)
    d.spine("erf", spines["erf"], -19.3, 10.45)
    d.spine("edum", spines["edum"], -19.3, 9.55)
    d.spine("eref", spines["eref"], -16.0, 0.0)
    d.spine("IREF", spines["IREF"], -32.0, 4.3)
    d.label("m4", spines["IREF"], 2.0, "IREF")

    # ground bus above the degeneration, substrate ties below it
    y_ground = -19.6
    ties = [d.tap(x, y_link - 2.4, "VSS") for x in (-13.0, 13.0)]
    d.bus("VSS", y_ground, [rer2["VSS"], red["VSS"], rer["VSS"], bypass_ground] + ties, reach=[-40.0])
    d.label("m3", -38.0, y_ground, "VSS")

    # output capacitors and the common-mode bypass above the array
    out_n = d.cap(-36.15, 20.0, 18.3, "DETN", "VSS")
    middle = d.cap(-13.0, 20.0, 26.0, "top", "VSS")
    out_p = d.cap(17.85, 20.0, 18.3, "DETP", "VSS")
    d.cap_top(out_n, -16.0, 24.0)
    d.cap_top(out_p, 16.0, 24.0)
    top_tap = d.cap_top(middle, 0.0, 47.4)
    d.rect("m5", -40.3, 18.6, 36.75, 19.4, "VSS")
    d.via(-40.0, 19.0, "m4", "m5", "VSS")

    # resistor bank, every pair in common centroid about x = 0 and tops aligned; the detector
    # output spines pass between the load segments at x = -16 and 16
    load = PREAMP["load"]
    rails = {"VDD": 48.5, "VSS": -49.0}
    if LOAD["segments"] != 4 or COMMON["segments"] != 4 or load["segments"] != 8:
        raise SystemExit("the resistor bank placement is written for 4, 4 and 8 segments")
    y_a = 48.1
    y_res = y_a + 4.2 + max(LOAD["l"], COMMON["l"], load["l"])
    y_b = y_res + 1.0
    load_p = d.chain([22.0, 10.0, -10.0, -22.0], y_res, LOAD["w"], LOAD["l"], "DETP", "top", False,
                     [y_b, y_a + 0.7, y_b])
    load_n = d.chain([-19.0, -13.0, 13.0, 19.0], y_res, LOAD["w"], LOAD["l"], "DETN", "top", False,
                     [y_b + 0.7, y_a + 1.4, y_b + 0.7])
    common = d.chain([-6.5, -2.5, 2.5, 6.5], y_res, COMMON["w"], COMMON["l"], "top", "VDD", False,
                     [y_b, y_a + 2.1, y_b])
    d.bus("top", y_a, [load_p["top"], load_n["top"], common["top"], top_tap])
    d.bus("DETP", y_a + 0.7, [load_p["DETP"]], reach=[spines["DETP"]])
    d.bus("DETN", y_a + 0.7, [load_n["DETN"]], reach=[spines["DETN"]])
    d.bus("VDD", y_a + 2.8, [common["VDD"]], reach=[rails["VDD"]])

    # preamplifier loads outside them, interdigitated in pairs of segments; both signal ends are
    # on the left and both supply ends on the right, next to the rail
    p_order = [-25.0, -34.0, -37.0, -46.0, 46.0, 37.0, 34.0, 25.0]
    n_order = [-28.0, -31.0, -40.0, -43.0, 43.0, 40.0, 31.0, 28.0]
    pre_p = d.chain(p_order, y_res, load["w"], load["l"], "PREP", "VDD", True,
                    [y_a, y_b + 1.4, y_a, y_b + 2.8, y_a, y_b + 1.4, y_a])
    pre_n = d.chain(n_order, y_res, load["w"], load["l"], "PREN", "VDD", True,
                    [y_a + 0.7, y_b + 2.1, y_a + 0.7, y_b + 3.5, y_a + 0.7, y_b + 2.1, y_a + 0.7])
    d.bus("VDD", y_b + 0.7, [pre_p["VDD"], pre_n["VDD"]], reach=[rails["VDD"]])
    d.label("m4", rails["VDD"], y_a + 10.0, "VDD")

    x_prep, x_pren = -21.0, 21.0
    x_n1p, x_n1n = -18.0, 18.0
    x_cs, x_vbn, x_top = 19.0, -20.0, 0.0

    def row(spec, y, halves, tie, tap_kind, middle=1.0):
        """Halves left to right with a one-finger dummy at each end and a tie beyond it.

        halves holds (gate, drain, source, pin xs as offsets from the device) for each half,
        and middle is the gap at the centre of the row."""
        finger = spec["w"] / spec["fingers"]
        width = spec["fingers"] * (spec["l"] + 0.38) + 0.3
        dummy_width = spec["l"] + 0.38 + 0.3
        half_count = len(halves) // 2
        x0 = -(half_count * width + (half_count - 1) * 1.0 + middle / 2)
        pins = []
        for index, (gate, drain, source, offsets) in enumerate(halves):
            x = x0 + index * (width + 1.0) + (middle - 1.0 if index >= half_count else 0.0)
            device = d.mos(spec, x, y)
            terminals = d.mos_wire(device, gate, drain, source)
            pins.append({name: Pin(x + offset, terminals[name][0], terminals[name][1])
                         for name, offset in zip(("gate", "drain", "source"), offsets)})
        ties = []
        for x in (x0 - 1.0 - dummy_width, -x0 + 1.0):
            dummy = d.mos(spec, x, y, fingers=1, width=finger)
            d.mos_dummy(dummy, tie)
            x_tap = x - 1.2 if x < 0 else x + dummy_width + 1.2
            ties.append(d.tap(x_tap, y + 1.0, tie, tap_kind))
            outer = dummy["strips"][0] if x < 0 else dummy["strips"][-1]
            d.rect("m1", min(x_tap, outer), y + 0.7, max(x_tap, outer), y + 1.0, tie)
        extent = -x0 + 2.0 + dummy_width + 1.2
        return pins, ties, extent, finger

    def mirrored(offsets, spec):
        width = spec["fingers"] * (spec["l"] + 0.38) + 0.3
        return tuple(width - offset for offset in offsets)

    # bleeds in one well, p n n p, with a well tie at the centre on the inner sources (latch-up,
    # 20 um at most to a tie); pins are placed clear of the spines at +-16 and +-21
    bleed = PREAMP["bleed"]
    y_bus = y_b + 4.9
    y_bleed = y_bus + 2.8
    left = (2.44, 4.44, 8.94)
    bleeds, bleed_ties, bleed_extent, bleed_finger = row(
        bleed, y_bleed,
        [("VBL", "PREP", "VDD", left), ("VBL", "PREN", "VDD", left),
         ("VBL", "PREN", "VDD", mirrored(left, bleed)), ("VBL", "PREP", "VDD", mirrored(left, bleed))],
        "VDD", "ntap1", middle=2.6)
    d.tap(0.0, y_bleed + 1.0, "VDD", "ntap1")
    d.rect("m1", -1.45, y_bleed + 0.85, 1.45, y_bleed + 1.15, "VDD")
    d.rect("nwell", -bleed_extent - 0.74, y_bleed - 0.9, bleed_extent + 0.74, y_bleed + bleed_finger + 0.31)
    d.bus("PREP", y_bus, [pre_p["PREP"]], reach=[x_prep])
    d.bus("PREN", y_bus + 0.7, [pre_n["PREN"]], reach=[x_pren])
    d.bus("VBL", y_bus + 1.4, [pin["gate"] for pin in bleeds])
    d.label("m3", bleeds[0]["gate"].x + 1.0, y_bus + 1.4, "VBL")

    y_f = y_bleed + bleed_finger + 0.7
    d.bus("VDD", y_f, [pin["source"] for pin in bleeds] + bleed_ties, reach=[rails["VDD"]])
    d.bus("PREP", y_f + 0.7, [bleeds[0]["drain"], bleeds[3]["drain"]], reach=[x_prep])
    d.bus("PREN", y_f + 1.4, [bleeds[1]["drain"], bleeds[2]["drain"]], reach=[x_pren])

    # cascodes b a a b, their gates on the detector loads' common node
    cascode = PREAMP["cascode"]
    y_cascode = y_f + 3.5
    cascodes, _, _, cascode_finger = row(
        cascode, y_cascode,
        [("top", "PREP", "n1p", (1.34, 2.53, 0.15)), ("top", "PREN", "n1n", (1.34, 2.53, 0.15)),
         ("top", "PREN", "n1n", (1.34, 2.53, 0.15)), ("top", "PREP", "n1p", (1.34, 2.53, 0.15))],
        "VSS", "ptap1")
    d.bus("top", y_f + 2.1, [pin["gate"] for pin in cascodes], reach=[x_top])
    d.spine("top", x_top, y_a, y_f + 2.1)

    # preamplifier pair as a cross-quad between dummies
    pair = PREAMP["pair"]
    finger = pair["w"] / pair["fingers"]
    pair_width = pair["fingers"] * (pair["l"] + 0.38) + 0.3
    dummy_width = pair["l"] + 0.38 + 0.3
    x_left = -(pair_width + 0.5)
    x_right = 0.5
    x_dummy_left = x_left - 1.0 - dummy_width
    x_dummy_right = x_right + pair_width + 1.0
    y_g = y_cascode + cascode_finger + 0.7
    y_lower = y_g + 5.1
    y_upper = y_lower + finger + 4.83
    pins = {}
    for y_row, names in ((y_lower, ("b2", "a2")), (y_upper, ("a1", "b1"))):
        for x, name in zip((x_left, x_right), names):
            device = d.mos(pair, x, y_row)
            gate, drain = ("DETP", "n1n") if name[0] == "a" else ("DETN", "n1p")
            terminals = d.mos_wire(device, gate, drain, "cs")
            pins[name] = (device, terminals)
        for x in (x_dummy_left, x_dummy_right):
            dummy = d.mos(pair, x, y_row, fingers=1, width=finger)
            d.mos_dummy(dummy, "VSS")
            x_tap = x - 1.2 if x < 0 else x + dummy_width + 1.2
            d.tap(x_tap, y_row + 1.0, "VSS", "ptap1")
            outer = dummy["strips"][0] if x < 0 else dummy["strips"][-1]
            d.rect("m1", min(x_tap, outer), y_row + 0.7, max(x_tap, outer), y_row + 1.0, "VSS")

    def pin(name, terminal, x):
        device, terminals = pins[name]
        y, layer = terminals[terminal]
        return Pin(x, y, layer)

    def gate_x(name, index):
        return pins[name][0]["gates"][index]

    # cascode outputs and sources, and the lower pair row, share the channels between them
    b_side = [cascodes[0], cascodes[3]]
    a_side = [cascodes[1], cascodes[2]]
    d.bus("PREP", y_g, [one["drain"] for one in b_side], reach=[x_prep])
    d.bus("PREN", y_g + 0.7, [one["drain"] for one in a_side], reach=[x_pren])
    d.bus("n1p", y_g + 1.4, [one["source"] for one in b_side] + [pin("b2", "drain", gate_x("b2", 2))],
          reach=[x_n1p])
    d.bus("n1n", y_g + 2.1, [one["source"] for one in a_side] + [pin("a2", "drain", gate_x("a2", 1))],
          reach=[x_n1n])
    d.bus("DETN", y_g + 2.8, [pin("b2", "gate", gate_x("b2", 0))], reach=[spines["DETN"]])
    d.bus("DETP", y_g + 3.5, [pin("a2", "gate", gate_x("a2", 3))], reach=[spines["DETP"]])

    y_c = y_lower + finger + 0.7
    d.bus("cs", y_c, [pin("b2", "source", gate_x("b2", 1)), pin("a2", "source", gate_x("a2", 2))],
          reach=[x_cs])
    d.bus("DETP", y_c + 0.7, [pin("a1", "gate", gate_x("a1", 0))], reach=[spines["DETP"]])
    d.bus("DETN", y_c + 1.4, [pin("b1", "gate", gate_x("b1", 3))], reach=[spines["DETN"]])
    d.bus("n1n", y_c + 2.1, [pin("a1", "drain", gate_x("a1", 2))], reach=[x_n1n])
    d.bus("n1p", y_c + 2.8, [pin("b1", "drain", gate_x("b1", 1))], reach=[x_n1p])
    d.spine("PREP", x_prep, y_bus, y_g)
    d.spine("PREN", x_pren, y_bus + 0.7, y_g + 0.7)
    d.spine("n1p", x_n1p, y_g + 1.4, y_c + 2.8)
    d.spine("n1n", x_n1n, y_g + 2.1, y_c + 2.1)
    d.spine("DETN", spines["DETN"], -5.7, y_c + 1.4)
    d.spine("DETP", spines["DETP"], -4.8, y_c + 0.7)
    d.label("m4", x_prep, y_bus + 3.0, "PREP")
    d.label("m4", x_pren, y_bus + 3.0, "PREN")
    d.label("m4", spines["DETN"], 30.0, "DETN")
    d.label("m4", spines["DETP"], 30.0, "DETP")

    # thick-oxide tail units in rows above the pair, each row between its gate and ground channels
    tail = PREAMP["tail"]
    tail_finger = tail["w"] / tail["fingers"]
    tail_width = tail["fingers"] * (tail["l"] + 0.38) + 0.3
    per_row = tail["count"] // tail["rows"]
    x_tail0 = -(per_row * tail_width + (per_row - 1) * 1.0) / 2
    # substrate ties sit over the units' centres, where no other pin of a ground channel lies
    tie_xs = [x_tail0 + unit * (tail_width + 1.0) + tail_width / 2 for unit in range(per_row)]
    y_channel = y_upper + finger + 0.8
    cs_first = [pin("a1", "source", gate_x("a1", 1)), pin("b1", "source", gate_x("b1", 2))]
    ground_pins = []
    for index in range(tail["rows"]):
        y_tail = y_channel + 2.0 if index == 0 else y_channel + 2.7
        cs_pins = list(cs_first) if index == 0 else []
        gate_pins = []
        source_pins = []
        for unit in range(per_row):
            x = x_tail0 + unit * (tail_width + 1.0)
            device = d.mos(tail, x, y_tail)
            terminals = d.mos_wire(device, "VBN", "cs", "VSS")
            cs_pins.append(Pin(device["strips"][1], terminals["drain"][0], "m2"))
            gate_pins.append(Pin(device["gates"][0], terminals["gate"][0], "m1"))
            source_pins.append(Pin(device["gates"][-1], terminals["source"][0], "m2"))
        d.rect("thickox", x_tail0 - 0.27, y_tail - 0.9, -x_tail0 + 0.27, y_tail + tail_finger + 0.52)
        gate_y = y_channel + 0.7 if index == 0 else y_channel + 1.4
        d.bus("cs", y_channel, cs_pins, reach=[x_cs])
        d.bus("VBN", gate_y, gate_pins, reach=[x_vbn])
        if index == 0:
            d.label("m3", gate_pins[0].x + 1.0, gate_y, "VBN")
            y_first = y_channel
        y_last = y_channel
        y_channel = y_tail + tail_finger + 1.2
        ground_pins.append((y_channel, source_pins))
        if index < tail["rows"] - 1:
            # ties between two rows too, because those above the last row alone are over 20 um
            # from parts of the lower row (latch-up); each tie's active keeps 0.5 um from the
            # thick oxide below it (0.27 um at least)
            y_tie = y_tail + tail_finger + 0.52 + 0.5 + 0.5
            for x in tie_xs:
                d.tap(x, y_tie, "VSS")
                d.via(x, y_channel, "m1", "m3", "VSS")
        y_channel += 0.7
    d.spine("cs", x_cs, y_c, y_last)
    d.spine("VBN", x_vbn, y_first + 0.7, y_last + 1.4)

    taps = [d.tap(x, ground_pins[-1][0] + 1.4, "VSS") for x in tie_xs]
    ground_pins[-1][1].extend(taps)
    for y, source_pins in ground_pins:
        d.bus("VSS", y, source_pins, reach=[rails["VSS"]])

    # supply rails up the sides; the ground rail steps out past the load bank at the output caps
    d.spine("VDD", rails["VDD"], y_a + 2.8, y_f)
    d.spine("VSS", -40.0, -30.0, 19.0)
    d.hwire("m3", rails["VSS"], -40.0, 19.0, "VSS")
    d.via(-40.0, 19.0, "m3", "m4", "VSS")
    d.via(rails["VSS"], 19.0, "m3", "m4", "VSS")
    d.spine("VSS", rails["VSS"], 19.0, ground_pins[-1][0])

    return d


def main():
    d = draw()
    faults = d.check() + d.latchup()
    for fault in faults:
        print(fault, file=sys.stderr)
    if faults:
        raise SystemExit(f"{len(faults)} faults in the drawing")
    out = BUILD / "core.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    d.library.write_gds(str(out))
    print(f"wrote {out.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
