"""Combiner core layout: kit PCells from klayout, placed and wired with gdstk, symmetric about x = 0."""
import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# layer numbers of the kit
ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}
TEXT = 25

# bank bits: unit cap side, switch width and fingers, as in the schematic
BITS = {0: (7.3, 8, 2), 1: (10.3, 16, 4), 2: (14.6, 32, 8), 3: (20.6, 64, 16)}
FIXED_SIDE = 19.9

DEVICES = {
    "switch": ("nmos", {"w": "8u", "l": "0.13u", "ng": "2"}),
    "tail": ("nmos", {"w": "150u", "l": "0.26u", "ng": "75"}),
    "diode": ("nmos", {"w": "2u", "l": "0.26u", "ng": "1"}),
    # each PMOS of the pair is six of these, so the two interleave
    "pairpiece": ("pmos", {"w": "8u", "l": "0.13u", "ng": "2"}),
    "pulldown": ("nmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
    "pullup": ("pmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
    "ptap": ("ptap1", {"w": "1u", "l": "1u"}),
    "ntap": ("ntap1", {"w": "1u", "l": "1u"}),
    "cfix": ("cmim", {"w": f"{FIXED_SIDE}u", "l": f"{FIXED_SIDE}u"}),
}
for bit, (side, width, fingers) in BITS.items():
    DEVICES[f"bank{bit}"] = ("nmos", {"w": f"{width}u", "l": "0.13u", "ng": str(fingers)})
    DEVICES[f"cap{bit}"] = ("cmim", {"w": f"{side}u", "l": f"{side}u"})


def pitch(length):
    """Finger pitch of a kit MOSFET PCell."""
    return length + 0.38


def active_width(fingers, length=0.13):
    return fingers * pitch(length) + 0.30


def stripe(index, length=0.13):
    """Centre x of source/drain stripe `index`, from the device's left edge."""
    return 0.15 + index * pitch(length)


def finger(index, length=0.13):
    """Left x of gate finger `index`."""
    return 0.34 + index * pitch(length)


class Drawing:
    def __init__(self, library, devices):
        self.top = library.new_cell("combiner")
        self.devices = devices

    def rect(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                     layer=layer[0], datatype=layer[1]))

    def place(self, name, x, y, mirror=False):
        # mirror flips the cell about its own y axis: (u, v) lands at (x - u, y + v)
        if mirror:
            self.top.add(gdstk.Reference(self.devices[name], (x, y), rotation=3.141592653589793, x_reflection=True))
        else:
            self.top.add(gdstk.Reference(self.devices[name], (x, y)))

    def via(self, x, y, low, high):
        """Via stack from metal `low` to metal `high` centred at (x, y), with pads that meet the kit's enclosures."""
        for level in range(low, high):
            # pads of Metal2 to Metal4 are 0.39 um square to meet the minimum metal area on their own
            cut, pad_low, pad_high = {5: (0.42, 0.62, 1.64), 6: (0.90, 1.90, 2.00)}.get(level, (0.19, 0.39, 0.39))
            if level == 1:
                pad_low = 0.29
            if level == 4:
                pad_high = 0.62
            self.rect(VIA[level], x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
            self.rect(METAL[level], x - pad_low / 2, y - pad_low / 2, x + pad_low / 2, y + pad_low / 2)
            self.rect(METAL[level + 1], x - pad_high / 2, y - pad_high / 2, x + pad_high / 2, y + pad_high / 2)

    def stripe_via(self, x, y, high=2):
        """Via1 (and up) on a 0.16 um source/drain stripe, widened to enclose the cut."""
        self.rect(METAL[1], x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.via(x, y, 1, high)

    def label(self, text, metal, x, y):
        layer = METAL[metal]
        self.top.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=TEXT))


def make_devices(work):
    spec = {key: {"pcell": pcell, "params": params} for key, (pcell, params) in DEVICES.items()}
    spec_path, gds_path = work / "combiner_devices.json", work / "combiner_devices.gds"
    spec_path.write_text(json.dumps(spec, indent=1))
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    environment = dict(os.environ, KLAYOUT_PATH=f"{pdk}/ihp-sg13g2/libs.tech/klayout")
    subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout/pcells.py"), "-rd", f"spec={spec_path}",
                    "-rd", f"out={gds_path}"], check=True, env=environment)
    cells = {cell.name: cell for cell in gdstk.read_gds(str(gds_path)).cells}
    if missing := sorted(set(DEVICES) - set(cells)):
        raise SystemExit(f"klayout wrote no cell for {missing}")
    for cell in cells.values():
        cell.remove(*cell.labels)
    return cells


# switch row: stacks from left to right; each is (tank node, top gate, bottom gate)
ARMS = {"a": ("n1", "ph0", "ph2"), "a'": ("n1", "ph2", "ph0"), "b": ("n1", "ph2", "ph4"), "b'": ("n1", "ph4", "ph2"),
        "c": ("n1", "ph4", "ph0"), "c'": ("n1", "ph0", "ph4"), "d": ("n2", "ph1", "ph3"), "d'": ("n2", "ph3", "ph1"),
        "e": ("n2", "ph3", "ph5"), "e'": ("n2", "ph5", "ph3"), "f": ("n2", "ph5", "ph1"), "f'": ("n2", "ph1", "ph5")}
# n1 and n2 alternate, and the right half mirrors the left with the other stack of each arm
ROW = ["a", "d", "b", "e", "c", "f", "f'", "c'", "e'", "b'", "d'", "a'"]

SWITCH_PITCH = 2.0
ROW_LEFT = -(23 * SWITCH_PITCH + active_width(2)) / 2
PHASE_Y = {f"ph{index}": 5.2 + 0.8 * index for index in range(6)}
TRUNK_Y = {"n1": 10.6, "n2": 12.0}
PHASE_LEFT = -31.0
VSS_Y = -8.5
PAIR_Y, PIECE_PITCH = 15.0, 1.6
VDD_TAP_Y = PAIR_Y + 5.7
BANK_Y = PAIR_Y + 10.0
N2_BUS = (BANK_Y + 6.0, BANK_Y + 8.2)
CAP_Y = BANK_Y + 10.0
CAP_GAP = 3.0
TOP_X = {"n1": -3.0, "n2": 3.0}


def switches(draw):
    for slot, arm in enumerate(ROW):
        node, top_gate, bottom_gate = ARMS[arm]
        left = ROW_LEFT + 2 * slot * SWITCH_PITCH
        # the top device sits on the outer side of its stack, so both halves of the row are mirror images
        top_x, bottom_x = (left, left + SWITCH_PITCH) if slot < 6 else (left + SWITCH_PITCH, left)
        for x, gate in ((top_x, top_gate), (bottom_x, bottom_gate)):
            draw.place("switch", x, 0)
            draw.rect(GATPOLY, x + finger(0), 4.18, x + finger(1) + 0.13, 4.48)
            draw.rect(CONT, x + 0.58, 4.25, x + 0.74, 4.41)
            # every gate's stub climbs past all six trunks, so each phase carries the same wire
            draw.rect(METAL[1], x + 0.53, 4.20, x + 0.79, max(PHASE_Y.values()) + 0.145)
            draw.via(x + 0.66, PHASE_Y[gate], 1, 2)
        drain = top_x + stripe(1)
        draw.stripe_via(drain, 3.3, 3)
        draw.rect(METAL[3], drain - 0.1, 3.155, drain + 0.1, TRUNK_Y[node] + 0.145)
        draw.via(drain, TRUNK_Y[node], 3, 4)
        tail = bottom_x + stripe(1)
        draw.stripe_via(tail, 0.65)
        draw.rect(METAL[2], tail - 0.1, -2.75, tail + 0.1, 0.65)
        # the middle node of the stack: the outer stripes of both devices, joined below the row
        for x in (top_x, bottom_x):
            for index in (0, 2):
                draw.rect(METAL[1], x + stripe(index) - 0.08, -0.72, x + stripe(index) + 0.08, 0)
        draw.rect(METAL[1], left + 0.07, -0.72, left + SWITCH_PITCH + 1.25, -0.46)
    right = -ROW_LEFT
    draw.rect(METAL[2], ROW_LEFT, 0.4, right, 0.9)
    # grounded tracks above and below the trunks give the outer phases the neighbours of the inner ones
    for y in (min(PHASE_Y.values()) - 0.8, max(PHASE_Y.values()) + 0.8):
        draw.rect(METAL[2], PHASE_LEFT, y - 0.2, 28.2, y + 0.2)
        for side in (-1, 1):
            draw.via(side * 28.0, y, 2, 3)
    for phase, y in PHASE_Y.items():
        draw.rect(METAL[2], PHASE_LEFT, y - 0.2, right + 0.5, y + 0.2)
        # every phase enters from the left edge
        draw.label(phase, 2, PHASE_LEFT + 0.3, y)
    for node, y in TRUNK_Y.items():
        draw.rect(METAL[4], ROW_LEFT, y - 0.4, right, y + 0.4)


def tail(draw):
    width = active_width(75, 0.26)
    left, bottom = -width / 2, -4.0
    draw.place("tail", left, bottom)
    for index in range(76):
        x = left + stripe(index, 0.26)
        draw.stripe_via(x, bottom + (1.5 if index % 2 else 0.5))
    draw.rect(METAL[2], left, bottom + 1.25, left + width, bottom + 1.75)
    draw.rect(METAL[2], -25.9, bottom + 0.25, 25.9, bottom + 0.75)
    for side in (-1, 1):
        draw.rect(METAL[2], side * 25.55, bottom + 0.25, side * 25.85, VSS_Y - 0.145)
        draw.via(side * 25.7, VSS_Y, 1, 2)

    # gates joined below the tail; the diode's gate meets the same poly bar on the axis
    draw.rect(GATPOLY, left + finger(0, 0.26) - 0.1, bottom - 0.48, left + finger(74, 0.26) + 0.36, bottom - 0.18)
    for index in range(75):
        x = left + finger(index, 0.26) + 0.13
        draw.rect(CONT, x - 0.08, bottom - 0.41, x + 0.08, bottom - 0.25)
    draw.rect(METAL[1], left + finger(0, 0.26) - 0.05, bottom - 0.46, left + finger(74, 0.26) + 0.31, bottom - 0.20)
    draw.label("ib", 1, -20.0, bottom - 0.33)

    diode_left, diode_top = -0.47, bottom - 0.7
    draw.place("diode", diode_left, diode_top - 2.0)
    draw.rect(GATPOLY, -0.13, diode_top + 0.18, 0.13, bottom - 0.48)
    draw.rect(METAL[1], diode_left + 0.71, diode_top, diode_left + 0.87, bottom - 0.46)
    draw.rect(METAL[1], diode_left + 0.07, VSS_Y + 0.42, diode_left + 0.23, diode_top - 2.0)

    for index in range(15):
        draw.place("ptap", -28.5 + 4 * index, VSS_Y - 0.5)
    draw.rect(METAL[1], -28.92, VSS_Y - 0.42, 28.92, VSS_Y + 0.42)
    draw.label("vss", 1, 0.0, VSS_Y)


def pair(draw):
    """The cross-coupled PMOS pair as twelve 8 um pieces, ABBA ABBA ABBA: A is the n1 device, B the n2 device."""
    order = "ABBAABBAABBA"
    drain_of, gate_of = {"A": "n1", "B": "n2"}, {"A": "n2", "B": "n1"}
    strap_y = {"vdd": PAIR_Y + 0.55, "n1": PAIR_Y + 1.85, "n2": PAIR_Y + 3.15}
    gate_y = {"n2": PAIR_Y - 1.0, "n1": PAIR_Y - 1.8}
    left = -(11 * PIECE_PITCH + active_width(2)) / 2
    for slot, device in enumerate(order):
        x = left + slot * PIECE_PITCH
        draw.place("pairpiece", x, PAIR_Y)
        for index in (0, 2):
            draw.stripe_via(x + stripe(index), strap_y["vdd"])
        draw.stripe_via(x + stripe(1), strap_y[drain_of[device]])
        draw.rect(GATPOLY, x + finger(0) - 0.1, PAIR_Y - 0.48, x + finger(1) + 0.23, PAIR_Y - 0.18)
        draw.rect(CONT, x + 0.58, PAIR_Y - 0.41, x + 0.74, PAIR_Y - 0.25)
        gate = gate_y[gate_of[device]]
        draw.rect(METAL[1], x + 0.53, gate - 0.145, x + 0.79, PAIR_Y - 0.20)
        draw.via(x + stripe(1), gate, 1, 2)
    right = -left
    for node, y in strap_y.items():
        extra = 0.64 if node == "vdd" else 0.0
        draw.rect(METAL[2], left - extra, y - 0.25, right + extra, y + 0.25)
    for y in gate_y.values():
        draw.rect(METAL[2], left, y - 0.2, right, y + 0.2)

    # each strap and gate line drops to its trunk on a column that the switch row leaves free
    drops = [(-5.0, strap_y["n1"], "n1"), (5.0, strap_y["n2"], "n2"), (-1.0, gate_y["n2"], "n2"), (1.0, gate_y["n1"], "n1")]
    for x, y, node in drops:
        draw.via(x, y, 2, 3)
        draw.rect(METAL[3], x - 0.1, TRUNK_Y[node] - 0.145, x + 0.1, y + 0.145)
        draw.via(x, TRUNK_Y[node], 3, 4)

    # well taps above the pair, at least 1.5 um apart for their buried layers
    for x in (-9.5, -6.5, -3.5, -0.5, 2.5, 5.5, 8.5):
        draw.place("ntap", x, VDD_TAP_Y - 0.5)
    draw.rect(METAL[1], -10.2, VDD_TAP_Y - 0.42, 10.2, VDD_TAP_Y + 0.42)
    draw.rect(NWELL, -10.4, PAIR_Y - 0.9, 10.4, VDD_TAP_Y + 1.0)
    draw.label("vdd", 1, 0.0, VDD_TAP_Y)
    supply_x = right + 0.64 - 0.1
    for side in (-1, 1):
        x = side * supply_x
        draw.rect(METAL[2], x - 0.1, strap_y["vdd"], x + 0.1, VDD_TAP_Y)
        draw.via(x, VDD_TAP_Y, 1, 3)
        draw.rect(METAL[3], x - 0.1, VDD_TAP_Y, x + 0.1, BANK_Y + 4.7)
        draw.via(x, BANK_Y + 4.7, 2, 3)
        draw.rect(METAL[3], side * 27.9, VSS_Y, side * 28.1, BANK_Y - 1.15)
        draw.via(side * 28.0, VSS_Y, 1, 3)
        draw.via(side * 28.0, BANK_Y - 1.15, 2, 3)


def inverter(draw, inner, side, gate_via_x):
    """Pull-down and pull-up of one bank plate, drawn as an inverter with its source side facing the bit's switch.

    inner: x of the edge facing the switch; side: -1 left of the switch, +1 right. Returns the x of its output."""
    y0 = BANK_Y
    nmos_y, pmos_y, middle = y0 + 0.2, y0 + 1.5, y0 + 1.0

    def at(u):
        return inner + side * u

    def span(u0, u1):
        return sorted((at(u0), at(u1)))

    mirror = side < 0
    draw.place("pulldown", inner, nmos_y, mirror=mirror)
    draw.place("pullup", inner, pmos_y, mirror=mirror)

    # one gate for both, contacted on the side facing the switch
    gate = span(0.34, 0.47)
    draw.rect(GATPOLY, gate[0], nmos_y + 0.48, gate[1], pmos_y - 0.18)
    pad = span(-0.24, 0.47)
    draw.rect(GATPOLY, pad[0], middle - 0.15, pad[1], middle + 0.15)
    cut = span(-0.17, -0.01)
    draw.rect(CONT, cut[0], middle - 0.08, cut[1], middle + 0.08)
    metal = span(-0.28, 0.08)
    draw.rect(METAL[1], metal[0], middle - 0.13, metal[1], middle + 0.13)
    gate_x = at(-0.1)
    draw.via(gate_x, middle, 1, 2)
    draw.rect(METAL[2], gate_x - 0.1, y0 - 0.43, gate_x + 0.1, middle)
    draw.rect(METAL[2], min(gate_x, gate_via_x) - 0.1, y0 - 0.43, max(gate_x, gate_via_x) + 0.1, y0 - 0.23)

    drain = span(0.58, 0.74)
    drain_x = (drain[0] + drain[1]) / 2
    draw.rect(METAL[1], drain[0], nmos_y, drain[1], y0 + 2.85)
    draw.stripe_via(drain_x, y0 + 2.85)

    source = span(0.07, 0.23)
    source_x = (source[0] + source[1]) / 2
    draw.rect(METAL[1], source[0], y0 - 1.0, source[1], nmos_y)
    draw.place("ptap", source_x - 0.5, y0 - 1.65)
    draw.via(source_x, y0 - 1.15, 1, 2)
    draw.rect(METAL[1], source[0], pmos_y + 0.3, source[1], y0 + 4.7 + 0.145)
    draw.via(source_x, y0 + 4.7, 1, 2)

    # the well tap sits between the inverter and the switch
    tap = span(-1.5, -0.5)
    draw.place("ntap", tap[0], pmos_y - 0.35)
    joint = span(-0.9, 0.23)
    draw.rect(METAL[1], joint[0], pmos_y, joint[1], pmos_y + 0.3)
    well = span(-1.74, 1.12)
    draw.rect(NWELL, well[0], pmos_y - 0.59, well[1], pmos_y + 0.89)
    return drain_x


def bank_slice(draw, bit, centre):
    """The bit's switch on the pair's centre line, an inverter on either side. Returns the plates' via x."""
    side_length, _, fingers = BITS[bit]
    width = active_width(fingers)
    left, right = centre - width / 2, centre + width / 2
    y0 = BANK_Y
    draw.place(f"bank{bit}", left, y0)
    for index in range(fingers + 1):
        draw.stripe_via(left + stripe(index), y0 + (1.15 if index % 2 else 2.85))
    draw.rect(METAL[2], left, y0 + 2.6, right, y0 + 3.1)
    draw.rect(METAL[2], left, y0 + 0.9, right + 0.695, y0 + 1.4)
    # the right plate's strap steps up to the left one's height, so both leave the slice alike
    draw.via(right + 0.5, y0 + 1.15, 2, 3)
    draw.rect(METAL[3], right + 0.4, y0 + 1.15, right + 0.6, y0 + 2.85)
    draw.via(right + 0.5, y0 + 2.85, 2, 3)

    draw.rect(GATPOLY, left + finger(0) - 0.1, y0 - 0.48, left + finger(fingers - 1) + 0.23, y0 - 0.18)
    for index in range(fingers):
        x = left + finger(index) + 0.065
        draw.rect(CONT, x - 0.08, y0 - 0.41, x + 0.08, y0 - 0.25)
    draw.rect(METAL[1], left - 0.8, y0 - 0.46, right + 0.8, y0 - 0.20)
    draw.label(f"tank{bit}", 1, centre, y0 - 0.33)
    plates = {}
    for side, edge in ((-1, left), (1, right)):
        gate_via = edge + side * 0.6
        draw.via(gate_via, y0 - 0.33, 1, 2)
        output = inverter(draw, edge + side * 3.0, side, gate_via)
        plate = centre + side * (CAP_GAP / 2 + side_length / 2)
        start = right + 0.305 if side > 0 else min(plate, output) - 0.145
        end = max(plate, output) + 0.145 if side > 0 else left
        draw.rect(METAL[2], start, y0 + 2.6, end, y0 + 3.1)
        draw.via(plate, y0 + 2.85, 2, 5)
        plates[side] = plate
    return plates


def cap(draw, name, left, node_top, node_bottom):
    """A MIM with its top plate led to its bus and, for a fixed cap, its bottom plate to the other bus."""
    side = FIXED_SIDE if name == "cfix" else BITS[int(name[3:])][0]
    draw.place(name, left, CAP_Y)
    centre = left + side / 2
    stub = min(side - 1.0, 4.0)
    n1_bus = n1_bus_y()
    if node_top == "n1":
        draw.rect(METAL[6], centre - stub / 2, CAP_Y + side - 1.0, centre + stub / 2, n1_bus[0] + 0.1)
    else:
        draw.rect(METAL[6], centre - stub / 2, N2_BUS[1] - 0.1, centre + stub / 2, CAP_Y + 1.0)
    if node_bottom == "n2":
        draw.rect(METAL[5], centre - 0.5, N2_BUS[0] + 0.4, centre + 0.5, CAP_Y)
        draw.via(centre, (N2_BUS[0] + N2_BUS[1]) / 2, 5, 6)
    elif node_bottom == "n1":
        draw.rect(METAL[5], centre - 0.5, CAP_Y + side, centre + 0.5, n1_bus[1] - 0.4)
        draw.via(centre, sum(n1_bus) / 2, 5, 6)
    return node_top, centre


def n1_bus_y():
    tallest = max(FIXED_SIDE, *(side for side, _, _ in BITS.values()))
    low = CAP_Y + tallest + 2.6
    return low, low + 2.2


def bank(draw):
    """Cap row from the left: bit 2, bit 1, the fixed pair on the axis, bit 0, bit 3. Each bit's n1 plate is on its left."""
    fixed = [("cfix", -CAP_GAP / 2 - FIXED_SIDE, "n1", "n2"), ("cfix", CAP_GAP / 2, "n2", "n1")]
    stubs = {"n1": [], "n2": []}
    for name, left, top, bottom in fixed:
        node, centre = cap(draw, name, left, top, bottom)
        stubs[node].append(centre)
        stubs[bottom].append(centre)
    edges = {-1: -CAP_GAP / 2 - FIXED_SIDE - CAP_GAP, 1: CAP_GAP / 2 + FIXED_SIDE + CAP_GAP}
    for bit, side in ((1, -1), (2, -1), (0, 1), (3, 1)):
        length = BITS[bit][0]
        span = 2 * length + CAP_GAP
        centre = edges[side] + side * span / 2
        edges[side] += side * (span + CAP_GAP)
        plates = bank_slice(draw, bit, centre)
        for plate_side, top in ((-1, "n1"), (1, "n2")):
            left = centre + plate_side * (CAP_GAP / 2 + length / 2) - length / 2
            node, stub = cap(draw, f"cap{bit}", left, top, None)
            stubs[node].append(stub)
            draw.rect(METAL[5], plates[plate_side] - 0.5, BANK_Y + 2.85 - 0.31, plates[plate_side] + 0.5, CAP_Y)
    low, high = edges[-1] + CAP_GAP - 0.6, edges[1] - CAP_GAP + 0.6
    draw.rect(METAL[2], low, BANK_Y - 1.3, high, BANK_Y - 1.0)
    draw.rect(METAL[2], low, BANK_Y + 4.45, high, BANK_Y + 4.95)
    for node, (bottom, top) in (("n1", n1_bus_y()), ("n2", N2_BUS)):
        draw.rect(METAL[6], min(stubs[node]) - 2.0, bottom, max(stubs[node]) + 2.0, top)


def tank_nodes(draw):
    """n1 and n2 run on TopMetal2 from their trunks past both buses to the top edge, toward the coil.

    Both lines have the same length, so each crosses the other's bus once."""
    buses = {"n1": sum(n1_bus_y()) / 2, "n2": sum(N2_BUS) / 2}
    bottom, top = min(TRUNK_Y.values()) - 1.0, n1_bus_y()[1] + 1.0
    for node, x in TOP_X.items():
        draw.via(x, TRUNK_Y[node], 4, 7)
        draw.via(x, buses[node], 6, 7)
        draw.rect(METAL[7], x - 1.0, bottom, x + 1.0, top)
        draw.label(node, 7, x, top - 1.0)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default="build/gds/combiner.gds")
    parser.add_argument("--png", default="doc/combiner_layout.png")
    args = parser.parse_args()
    gds = ROOT / args.gds
    gds.parent.mkdir(parents=True, exist_ok=True)

    library = gdstk.Library("combiner", unit=1e-6, precision=1e-9)
    devices = make_devices(gds.parent)
    for cell in devices.values():
        library.add(cell)
    draw = Drawing(library, devices)
    switches(draw)
    tail(draw)
    pair(draw)
    bank(draw)
    tank_nodes(draw)
    library.write_gds(str(gds))
    if args.png:
        plot(draw.top, ROOT / args.png)


COLOURS = {ACTIV: "#3a8d3a", GATPOLY: "#c03030", NWELL: "#d8d0a0", METAL[1]: "#4060c0", METAL[2]: "#9050b0",
           METAL[3]: "#20a0a0", METAL[4]: "#c08020", METAL[5]: "#808080", (36, 0): "#e0a0c0", METAL[6]: "#b04040",
           METAL[7]: "#404040"}


def plot(top, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    flat = top.copy("flat").flatten()
    figure, axes = plt.subplots(figsize=(9, 5.2), dpi=110)
    for layer, colour in COLOURS.items():
        shapes = [polygon.points for polygon in flat.polygons if (polygon.layer, polygon.datatype) == layer]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.45))
    for label in top.labels:
        axes.text(*label.origin, label.text, fontsize=5, ha="center", va="center")
    (x0, y0), (x1, y1) = flat.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("combiner core, build/gds/combiner.gds (layout/combiner.py)", fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


if __name__ == "__main__":
    sys.exit(main())
