#!/usr/bin/env python3
"""Bitline column layout."""

import argparse
import re
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
OUTPUT = ROOT / "build" / "gds" / "column.gds"
ROWS = 16

# GDS layers of SG13G2
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# Rules used below, in um
GRID = 0.005
CONT_SIZE = 0.16
CONT_SPACE = 0.18
CONT_ACTIV = 0.07
CONT_POLY = 0.07
POLY_ENDCAP = 0.18
ACTIV_SPACE = 0.21
NWELL_PACTIV = 0.31
NWELL_NACTIV = 0.31
PSD_PACTIV = 0.18
M1_WIDTH = 0.16
M1_ENDCAP = 0.05
VIA_SIZE = 0.19
VIA1_M1 = 0.01
M2_WIDTH = 0.20
M3_WIDTH = 0.20

# Layout constants of the row cells
CONTACT_OFFSET = 0.355      # gate edge to the centre of a source or drain contact
STACK_SPACE = 0.50          # poly space between gates that share a diffusion, with the width step in its middle
DIFF_END = CONT_SIZE / 2 + CONT_ACTIV
HEAD_Y = -0.27              # centre of the gate contact below the active
HEAD_SIZE = CONT_SIZE + 2 * CONT_POLY
TRACK_TOP = -0.70
TRACK_PITCH = 0.42
MIN_TRACK = 0.80            # length that meets the Metal2 minimum area
TAP_SIZE = 0.36
WELL_GAP = NWELL_PACTIV + NWELL_NACTIV + 0.03
RAIL_PITCH = 0.42

# Column-wide nets on Metal3, each over a terminal of its own on the given side of the centre (+1 right,
# -1 left, 0 either). The nets beside the read bitlines get a rail on both sides, so that RBL and RBLB
# see the same neighbours.
RAIL_NETS = [("RBL", 0), ("RBLB", 0), ("WBL", 0), ("WBLB", 0), ("VGND", -1), ("VGND", 1),
             ("WCS", -1), ("WCS", 1), ("VSS", -1), ("VSS", 1), ("VDD", 0)]
# Ground rails over the outer taps, away from VGND
OUTER_RAILS = {"VSS"}
# First tracks of the periphery rows, in order
SHIELDED_TRACKS = ["VDD", "RBL", "RBLB", "VSS"]
# Nets that take the first tracks, so that their stubs stay short
SHORT_TRACKS = {"RBL", "RBLB", "WBL", "WBLB"}
TAP_GAP = 0.40               # a tap's implant stays clear of the other type's active


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class Device:
    def __init__(self, name, drain, gate, source, bulk, model, width, length):
        self.name = name
        self.drain, self.gate, self.source, self.bulk = drain, gate, source, bulk
        self.model = model
        self.width = width
        self.length = length

    @property
    def pmos(self):
        return "pmos" in self.model


def microns(value):
    scale = {"u": 1.0, "n": 1e-3}
    if value[-1] in scale:
        return float(value[:-1]) * scale[value[-1]]
    return float(value) * 1e6


def read_devices(block):
    """Devices of a subcircuit in cells/BLOCK.sp, sizes in um."""
    devices = {}
    text = (CELLS / f"{block}.sp").read_text()
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if not fields or not fields[0].upper().startswith("XM"):
            continue
        sizes = dict(re.findall(r"(\w+)=([^\s]+)", " ".join(fields[6:])))
        width, length = microns(sizes["w"]), microns(sizes["l"])
        devices[fields[0]] = Device(fields[0], *fields[1:5], fields[5], width, length)
    if not devices:
        raise SystemExit(f"no devices found in cells/{block}.sp")
    return devices


class Element:
    """One row element: a series stack of devices sharing diffusion, or a well tap."""

    def __init__(self, devices=None, tap=None, flip=False):
        self.devices = devices or []
        self.tap = tap
        self.flip = flip
        self.x = 0.0

    @property
    def pmos(self):
        return self.tap == "VDD" or (self.devices and self.devices[0].pmos)

    @property
    def low(self):
        if self.tap:
            return 0.0
        return min(0.0, *(device.width / 2 - DIFF_END for device in self.devices))

    @property
    def width(self):
        if self.tap:
            return TAP_SIZE
        gates = sum(device.length for device in self.devices)
        return 2 * (CONTACT_OFFSET + DIFF_END) + gates + STACK_SPACE * (len(self.devices) - 1)

    def terminals(self):
        """Nets along the stack from left to right: contact, gate, ..., gate, contact."""
        if self.tap:
            return [("tap", self.tap)]
        nets = []
        first, rest = self.devices[0], self.devices[1:]
        if rest:
            shared = {rest[0].drain, rest[0].source}
            outer = first.source if first.drain in shared else first.drain
        else:
            outer = first.drain
        current = outer
        for device in self.devices:
            nets.append(("contact", current))
            nets.append(("gate", device.gate))
            current = device.source if current == device.drain else device.drain
        nets.append(("contact", current))
        nets = [nets[0]] + [net for net in nets[1:-1] if net[0] == "gate"] + [nets[-1]]
        return nets[::-1] if self.flip else nets


class RowCell:
    """A row of device stacks with its horizontal Metal2 tracks below and Metal3 rails through it."""

    def __init__(self, name, elements, width, rails, lines):
        self.name = name
        self.elements = elements
        self.width = width
        self.rails = rails
        self.split = rails is None
        self.lines = lines
        self.cell = gdstk.Cell(name)
        self.track_y = {}
        self.pins = []

    def draw(self):
        cell = self.cell
        top_width = max([TAP_SIZE] + [device.width for element in self.elements for device in element.devices])
        self.top = snap(top_width + NWELL_PACTIV + 0.02)
        stubs = []

        # devices and taps
        for element in self.elements:
            stubs += self.draw_element(element)

        # wells and implants of the p-type groups
        self.draw_wells()

        # rails over a terminal of their own net where none is given
        if self.rails is None:
            self.rails = []
            for net, side in RAIL_NETS:
                outer = -1 if net in OUTER_RAILS else 1
                places = sorted((outer * abs(x - self.width / 2), x) for x, name, _ in stubs
                                if name == net and (x - self.width / 2) * side >= 0)
                free = [x for _, x in places if all(abs(x - other) >= RAIL_PITCH for _, other in self.rails)]
                if not free:
                    raise SystemExit(f"no place for the {net} rail")
                self.rails.append((net, free[0]))

        # track of every net, left-edge packing
        spans = {}
        for x, net, _ in stubs:
            key = self.key(net, x)
            low, high = spans.get(key, (x, x))
            spans[key] = (min(low, x), max(high, x))
        for net, x in self.rails:
            key = self.key(net, x)
            if key in spans or (not self.split and len([name for name, _ in self.rails if name == net]) > 1):
                low, high = spans.get(key, (x, x))
                spans[key] = (min(low, x), max(high, x))
        for net in self.lines:
            spans[net] = (0.0, self.width)

        # Sandwich the read bitlines between full supply tracks in the periphery rows. Their pair
        # crosses over there, so one of them would otherwise run beside SAE or PRE_B alone and take a
        # kick from it that the other does not.
        fixed = [] if self.split else SHIELDED_TRACKS
        for net in fixed:
            if net in ("VDD", "VSS"):
                spans[net] = (0.0, self.width)
        tracks = []
        order = [net for net in fixed if net in spans]
        order += sorted((key for key in spans if key not in order),
                        key=lambda name: (self.net(name) not in SHORT_TRACKS, spans[name][0], str(name)))
        for key in order:
            low, high = spans[key]
            if key not in self.lines and not (key in fixed and key in ("VDD", "VSS")):
                extra = max(0.25, (MIN_TRACK - (high - low)) / 2)
                low, high = low - extra, high + extra
            for index, end in enumerate(tracks):
                if key not in fixed and low > end + 0.22:
                    tracks[index] = high
                    break
            else:
                index = len(tracks)
                tracks.append(self.width + 1 if key in fixed else high)
            y = TRACK_TOP - index * TRACK_PITCH
            self.track_y[key] = y
            rect(cell, METAL2, low, y - M2_WIDTH / 2, high, y + M2_WIDTH / 2)
        self.bottom = snap(TRACK_TOP - (len(tracks) - 1) * TRACK_PITCH - 0.25)

        # stubs down to the tracks
        for x, net, y_top in stubs:
            y = self.track_y[self.key(net, x)]
            rect(cell, METAL1, x - M1_WIDTH / 2, y, x + M1_WIDTH / 2, y_top)
            pad = VIA_SIZE / 2 + VIA1_M1
            rect(cell, METAL1, x - pad, y - VIA_SIZE / 2 - M1_ENDCAP, x + pad, y + VIA_SIZE / 2 + M1_ENDCAP)
            square(cell, VIA1, x, y, VIA_SIZE)

        # rails through the cell, tied to their tracks
        for net, x in self.rails:
            rect(cell, METAL3, x - M3_WIDTH / 2, self.bottom, x + M3_WIDTH / 2, self.top)
            if self.key(net, x) in self.track_y:
                square(cell, VIA2, x, self.track_y[self.key(net, x)], VIA_SIZE)

        # line labels at the left edge
        for net in self.lines:
            self.pins.append((net, METAL2, 0.15, self.track_y[net]))
        return self

    def key(self, net, x):
        """Track of a net at x: a net with rails on both sides of a bitcell gets one track on each side."""
        sides = {x > self.width / 2 for name, x in self.rails if name == net}
        if self.split and len(sides) > 1:
            return (net, x > self.width / 2)
        return net

    @staticmethod
    def net(key):
        return key[0] if isinstance(key, tuple) else key

    def draw_element(self, element):
        cell = self.cell
        stubs = []
        x = element.x
        if element.tap:
            rect(cell, ACTIV, x, 0, x + TAP_SIZE, TAP_SIZE)
            center = x + TAP_SIZE / 2
            square(cell, CONT, center, TAP_SIZE / 2, CONT_SIZE)
            stubs.append((center, element.tap, TAP_SIZE / 2 + CONT_SIZE / 2 + M1_ENDCAP))
            if element.tap == "VSS":
                rect(cell, PSD, x - PSD_PACTIV, -PSD_PACTIV, x + TAP_SIZE + PSD_PACTIV, self.top)
            return stubs

        devices = element.devices[::-1] if element.flip else element.devices
        right = x + element.width
        terminals = element.terminals()
        contact_x = [x + DIFF_END, right - DIFF_END]
        pad_height = CONT_SIZE + 2 * CONT_ACTIV

        # active in one piece per gate, so that a stack can join devices of different widths
        gate_left = contact_x[0] + CONTACT_OFFSET
        for index, device in enumerate(devices):
            start = x if index == 0 else gate_left - STACK_SPACE / 2
            end = right if index == len(devices) - 1 else gate_left + device.length + STACK_SPACE / 2
            rect(cell, ACTIV, start, 0, end, device.width)
            gate_left += device.length + STACK_SPACE

        # source and drain contacts, on pads where the device is narrower than a contact
        for cx, device, (_, net) in zip(contact_x, [devices[0], devices[-1]], [terminals[0], terminals[-1]]):
            width = device.width
            if width < pad_height:
                rect(cell, ACTIV, cx - DIFF_END, width / 2 - pad_height / 2, cx + DIFF_END, width / 2 + pad_height / 2)
            count = max(1, int((width - 2 * CONT_ACTIV - CONT_SIZE) / (CONT_SIZE + CONT_SPACE)) + 1)
            contact_y = [width / 2 + (index - (count - 1) / 2) * (CONT_SIZE + CONT_SPACE) for index in range(count)]
            for cy in contact_y:
                square(cell, CONT, cx, cy, CONT_SIZE)
            y_top = max(contact_y) + CONT_SIZE / 2 + M1_ENDCAP
            rect(cell, METAL1, cx - M1_WIDTH / 2, min(contact_y) - CONT_SIZE / 2 - M1_ENDCAP, cx + M1_WIDTH / 2, y_top)
            stubs.append((cx, net, y_top))

        # gates with their contact heads below the active
        gate_left = contact_x[0] + CONTACT_OFFSET
        for device, (_, net) in zip(devices, terminals[1:-1]):
            length = device.length
            center = gate_left + length / 2
            rect(cell, GATPOLY, gate_left, HEAD_Y, gate_left + length, device.width + POLY_ENDCAP)
            head = max(length, HEAD_SIZE)
            rect(cell, GATPOLY, center - head / 2, HEAD_Y - HEAD_SIZE / 2, center + head / 2, HEAD_Y + HEAD_SIZE / 2)
            square(cell, CONT, center, HEAD_Y, CONT_SIZE)
            y_top = HEAD_Y + CONT_SIZE / 2 + M1_ENDCAP
            stubs.append((center, net, y_top))
            gate_left += length + STACK_SPACE
        return stubs

    def draw_wells(self):
        groups = []
        for element in self.elements:
            if element.pmos:
                if groups and groups[-1][-1] is self.previous(element):
                    groups[-1].append(element)
                else:
                    groups.append([element])
        for group in groups:
            left = group[0].x - NWELL_PACTIV
            right = group[-1].x + group[-1].width + NWELL_PACTIV
            low = min(element.low for element in group)
            rect(self.cell, NWELL, left, low - NWELL_PACTIV, right, self.top)

            # one implant over each run of devices between taps
            runs = [[]]
            for element in group:
                if element.tap:
                    runs.append([])
                else:
                    runs[-1].append(element)
            for run in filter(None, runs):
                rect(self.cell, PSD, run[0].x - PSD_PACTIV, HEAD_Y - HEAD_SIZE / 2 - PSD_PACTIV,
                     run[-1].x + run[-1].width + PSD_PACTIV, self.top)

    def previous(self, element):
        index = self.elements.index(element)
        return self.elements[index - 1] if index else None


def pack(elements, start=0.0):
    """Place elements left to right, with the well spacing where the type changes."""
    x = start
    for index, element in enumerate(elements):
        if index:
            before = elements[index - 1]
            gap = WELL_GAP if before.pmos != element.pmos else ACTIV_SPACE
            if before.pmos == element.pmos and (before.tap or element.tap):
                gap = TAP_GAP
            x += gap
        element.x = snap(x)
        x = element.x + element.width
    return x


def mirror_pair(left, right, center, offset):
    """Place two elements mirrored about the centre line, offset from it by their inner edges."""
    left.x = snap(center - offset - left.width)
    right.x = snap(center + offset)
    right.flip = not left.flip


def build(output):
    bitcell = read_devices("bitcell")
    precharge = read_devices("precharge")
    keeper = read_devices("keeper")
    sense_amp = read_devices("sense_amp")
    vgnd_driver = read_devices("vgnd_driver")

    # bitcell: write and read stacks outside, latch inside, pull-ups around the well tap
    left = [Element(tap="VSS"),
            Element([bitcell["XMW1"], bitcell["XMW2"]]),
            Element([bitcell["XMR1"], bitcell["XMR2"]]),
            Element([bitcell["XMN1"]], flip=True),
            Element([bitcell["XMP1"]], flip=True)]
    right = [Element([bitcell["XMP2"]]),
             Element([bitcell["XMN2"]]),
             Element([bitcell["XMR4"], bitcell["XMR3"]]),
             Element([bitcell["XMW4"], bitcell["XMW3"]]),
             Element(tap="VSS")]
    middle = Element(tap="VDD")
    elements = left + [middle] + right
    width = snap(pack(elements, start=0.25) + 0.25)

    cell_rows = RowCell("bitcell", elements, width, None, ["WWL", "RWL"]).draw()
    rails = cell_rows.rails
    center = width / 2

    # precharge, keeper and virtual-ground leg
    keep_left = Element([keeper["XMP1"]])
    keep_right = Element([keeper["XMP2"]])
    pre_left = Element([precharge["XMP1"]])
    pre_right = Element([precharge["XMP2"]])
    mirror_pair(keep_left, keep_right, center, ACTIV_SPACE / 2 + 0.2)
    mirror_pair(pre_left, pre_right, center, ACTIV_SPACE / 2 + 0.2 + keep_left.width + ACTIV_SPACE)
    equaliser = Element([precharge["XMP3"]])
    vgnd_up = Element([vgnd_driver["XMP1"]])
    vgnd_down = Element([vgnd_driver["XMN1"]])
    ptap = Element(tap="VSS")
    ntap = Element(tap="VDD")
    equaliser.x = snap(pre_left.x - ACTIV_SPACE - equaliser.width)
    vgnd_up.x = snap(equaliser.x - ACTIV_SPACE - vgnd_up.width)
    vgnd_down.x = snap(vgnd_up.x - WELL_GAP - vgnd_down.width)
    ptap.x = snap(vgnd_down.x - TAP_GAP - TAP_SIZE)
    outer = [ptap, vgnd_down, vgnd_up, equaliser]
    ntap.x = snap(pre_right.x + pre_right.width + 0.30)
    upper = outer + [pre_left, keep_left, keep_right, pre_right, ntap]
    if upper[0].x < 0.2 or ntap.x + TAP_SIZE > width - 0.2:
        raise SystemExit("precharge row does not fit in the bitcell width")
    cell_upper = RowCell("column_pullup", upper, width, rails, ["PRE_B", "RDEN"]).draw()

    # sense amplifier pair and its footer
    sense_left = Element([sense_amp["XMN1"]])
    sense_right = Element([sense_amp["XMN2"]])
    mirror_pair(sense_left, sense_right, center, ACTIV_SPACE / 2 + 0.2)
    footer = Element([sense_amp["XMN3"]])
    footer.x = snap(sense_left.x - ACTIV_SPACE - footer.width)
    ptap_left = Element(tap="VSS")
    ptap_left.x = snap(footer.x - TAP_GAP - TAP_SIZE)
    ptap_right = Element(tap="VSS")
    ptap_right.x = snap(sense_right.x + sense_right.width + TAP_GAP)
    lower = [ptap_left, footer, sense_left, sense_right, ptap_right]
    cell_sense = RowCell("column_sense", lower, width, rails, ["SAE"]).draw()

    # column: mirrored bitcell pairs, then the pull-ups and the sense amplifier
    library = gdstk.Library("kunzite", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("column")
    height = cell_rows.top - cell_rows.bottom
    pins = []
    base = 0.0
    for row in range(ROWS):
        mirrored = row % 2 == 1
        origin_y = snap(base + cell_rows.top if mirrored else base - cell_rows.bottom)
        top.add(gdstk.Reference(cell_rows.cell, (0, origin_y), x_reflection=mirrored))
        for net, layer, px, py in cell_rows.pins:
            pins.append((f"{net}{row}", layer, px, origin_y - py if mirrored else origin_y + py))
        base = snap(base + height)
    origin_y = snap(base - cell_upper.bottom)
    top.add(gdstk.Reference(cell_upper.cell, (0, origin_y)))
    pins += [(net, layer, px, origin_y + py) for net, layer, px, py in cell_upper.pins]
    base = snap(base + cell_upper.top - cell_upper.bottom)
    origin_y = snap(base + cell_sense.top)
    top.add(gdstk.Reference(cell_sense.cell, (0, origin_y), x_reflection=True))
    pins += [(net, layer, px, origin_y - py) for net, layer, px, py in cell_sense.pins]
    total = snap(base + cell_sense.top - cell_sense.bottom)

    # rail labels near the foot of the column
    for net in dict(rails):
        x = min(x for name, x in rails if name == net)
        pins.append((net, METAL3, x, 0.6))

    # port labels on metal
    for name, layer, px, py in pins:
        size = 0.2
        rect(top, PIN[layer], px - size / 2, py - size / 2, px + size / 2, py + size / 2)
        top.add(gdstk.Label(name, (snap(px), snap(py)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))
        top.add(gdstk.Label(name, (snap(px), snap(py)), layer=PIN[layer][0], texttype=PIN[layer][1]))

    library.add(top, *top.dependencies(True))
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)
    print(f"wrote {output.relative_to(ROOT)}: {width:.2f} um x {total:.2f} um, "
          f"bitcell {width:.2f} um x {height:.2f} um")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    build(parser.parse_args().output)
