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
VIA3 = (49, 0)
METAL4 = (50, 0)
NWELL = (31, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}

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
M4_WIDTH = 0.20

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

# First tracks of the periphery rows, in order
SHIELDED_TRACKS = ["VDD", "RBL", "RBLB", "VSS"]
# Nets that take the first tracks, so that their stubs stay short
SHORT_TRACKS = {"RBL", "RBLB", "WBL", "WBLB"}
# Column nets reached at the foot only
FOOT_NETS = {"WBL", "WBLB", "WCS"}
TAP_GAP = 0.40               # a tap's implant stays clear of the other type's active

# Bitcell constants
PAD = 0.30                  # active under a contact
SD_GATE = 0.23              # contact centre to gate edge along a strip
SERIES_SPACE = 0.25         # gate space on a strip of one width
HEAD_GAP = 0.23             # active edge to the centre of a gate contact beside it
CONT_GATE_ACTIV = 0.14
GATE_SPACE = 0.18
PSD_GATE = 0.30
PSD_NACTIV = 0.18
NWELL_PTAP = 0.24
TAP_ROW_HEIGHT = 0.84       # a substrate tap 0.36 um from the cells' active on both sides
TAP_ROWS = (0, 8)           # tap rows below these bitcell rows, so that no device is 20 um from a tie
RAIL_SLOT = 0.42            # Metal2 rail pitch
PULL_UP_PLACE = 0.745       # implant 0.30 beyond the gate and 0.18 from the centre tap
GROUND_PLACE = 1.25         # Metal4 ground rails, 0.35 um clear of the write bitline's Metal2
SUPPLY_PLACE = 0.55         # Metal4 supply rails, clear of the column-select rail on the centre line
VGND_PLACE = 3.25           # off the rail pitch: next to the read bitline it loaded it by 15 fF
WRITE_PLACE = 1.80          # write and pull-down strips from the centre line, on a rail slot
VIA_PAD_LENGTH = 0.43       # Metal1 under a via, for the minimum area
M2_PAD_LENGTH = 0.74        # Metal2 under a via, for the minimum area
CELL_WIDTH = 7.00           # set by the sense-amplifier row
RAIL_GAP = 0.10             # between the last bitcell and the periphery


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

    def __init__(self, name, elements, width, rails, lines, join=()):
        self.name = name
        self.elements = elements
        self.width = width
        self.rails = rails
        self.lines = lines
        self.join = set(join)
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

        # track of every net, left-edge packing
        spans = {}
        for x, net, _ in stubs:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net, x in self.rails:
            if net in spans or net in self.join:
                low, high = spans.get(net, (x, x))
                spans[net] = (min(low, x), max(high, x))
        for net in self.lines:
            spans[net] = (0.0, self.width)

        # Sandwich the read bitlines between full supply tracks in the periphery rows. Their pair
        # crosses over there, so one of them would otherwise run beside SAE or PRE_B alone and take a
        # kick from it that the other does not.
        fixed = SHIELDED_TRACKS
        for net in fixed:
            if net in ("VDD", "VSS"):
                spans[net] = (0.0, self.width)
        tracks = []
        order = [net for net in fixed if net in spans]
        order += sorted((key for key in spans if key not in order),
                        key=lambda name: (name not in SHORT_TRACKS, spans[name][0], name))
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
            y = self.track_y[net]
            rect(cell, METAL1, x - M1_WIDTH / 2, y, x + M1_WIDTH / 2, y_top)
            pad = VIA_SIZE / 2 + VIA1_M1
            rect(cell, METAL1, x - pad, y - VIA_SIZE / 2 - M1_ENDCAP, x + pad, y + VIA_SIZE / 2 + M1_ENDCAP)
            square(cell, VIA1, x, y, VIA_SIZE)

        # rails through the cell, tied to their tracks
        for net, x in self.rails:
            rect(cell, METAL3, x - M3_WIDTH / 2, self.bottom, x + M3_WIDTH / 2, self.top)
            if net in self.track_y:
                square(cell, VIA2, x, self.track_y[net], VIA_SIZE)

        # line labels at the left edge
        for net in self.lines:
            self.pins.append((net, METAL2, 0.15, self.track_y[net]))
        return self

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


def via_stack(cell, x, levels, metal2, metal3):
    """Via1, Via2 and Via3 at x and the given heights, on Metal2 and Metal3 pads spanning the given ranges."""
    for layer, y in zip((VIA1, VIA2, VIA3), levels):
        square(cell, layer, x, y, VIA_SIZE)
    rect(cell, METAL2, x - M2_WIDTH / 2, metal2[0], x + M2_WIDTH / 2, metal2[1])
    rect(cell, METAL3, x - M3_WIDTH / 2, metal3[0], x + M3_WIDTH / 2, metal3[1])


def strip(cell, x, bottom, devices):
    """Vertical stack of devices from the bottom up, gates horizontal. Returns contact and gate places."""
    y = bottom + DIFF_END
    contacts = [y]
    gates = []
    y += SD_GATE
    for index, device in enumerate(devices):
        gates.append((y, y + device.length))
        y += device.length
        if index < len(devices) - 1:
            y += SERIES_SPACE if device.width == devices[index + 1].width else STACK_SPACE
    y += SD_GATE
    contacts.append(y)
    top = y + DIFF_END

    # active in one piece per gate, stepping in width half way between gates
    edges = [bottom] + [(gates[index][1] + gates[index + 1][0]) / 2 for index in range(len(gates) - 1)] + [top]
    for device, low, high in zip(devices, edges, edges[1:]):
        rect(cell, ACTIV, x - device.width / 2, low, x + device.width / 2, high)
    for cy, device in zip(contacts, [devices[0], devices[-1]]):
        if device.width < PAD:
            rect(cell, ACTIV, x - PAD / 2, cy - PAD / 2, x + PAD / 2, cy + PAD / 2)
        square(cell, CONT, x, cy, CONT_SIZE)
    return contacts, gates, top


class Bitcell:
    """Bitcell with vertical device strips and horizontal gates, drawn as two mirrored halves.

    Places along x are given as distances from the centre line (u), positive outwards.
    """

    def __init__(self, devices, width):
        self.devices = devices
        self.width = width
        self.center = width / 2
        self.cell = gdstk.Cell("bitcell")
        self.rails = [("WCS", self.center)]
        self.supplies = []

    def x(self, side, u):
        return self.center + side * u

    def box(self, layer, side, u0, y0, u1, y1):
        x0, x1 = sorted((self.x(side, u0), self.x(side, u1)))
        rect(self.cell, layer, x0, y0, x1, y1)

    def dot(self, layer, side, u, y, size):
        square(self.cell, layer, self.x(side, u), y, size)

    def draw(self):
        devices = self.devices
        cell = self.cell

        # strips of the left half (the right half is its mirror)
        pull_up, pull_down = devices["XMP1"], devices["XMN1"]
        write = [devices["XMW2"], devices["XMW1"]]
        read = [devices["XMR2"], devices["XMR1"]]
        widest_write = max(device.width for device in write)
        u_pull_up = PULL_UP_PLACE
        u_well = u_pull_up + PAD / 2 + NWELL_PACTIV
        u_write = WRITE_PLACE
        u_read = snap(u_write + 2 * RAIL_SLOT)
        if u_write - max(widest_write, PAD) / 2 < u_well + NWELL_NACTIV:
            raise SystemExit("write strip inside the well spacing")

        # vertical places from the device lengths
        bottom = 0.15
        self.strips = {}
        for side in (-1, 1):
            x_pull_up = self.x(side, u_pull_up)
            self.strips[side] = {
                "pull_up": strip(cell, x_pull_up, bottom, [pull_up]),
                "pull_down": strip(cell, self.x(side, u_write), bottom, [pull_down]),
            }
        down_contacts, down_gates, down_top = self.strips[-1]["pull_down"]
        gate_center = sum(down_gates[0]) / 2
        read_bottom = gate_center - read[0].length / 2 - SD_GATE - DIFF_END
        write_bottom = down_top + ACTIV_SPACE
        for side in (-1, 1):
            self.strips[side]["read"] = strip(cell, self.x(side, u_read), read_bottom, read)
            self.strips[side]["write"] = strip(cell, self.x(side, u_write), write_bottom, write)
        tops = [entry[2] for entry in self.strips[-1].values()]
        self.height = snap(max(tops) + 0.18)

        # well tap on the centre line, shared by both pull-ups
        up_contacts = self.strips[-1]["pull_up"][0]
        rect(cell, ACTIV, self.center - TAP_SIZE / 2, up_contacts[1] - TAP_SIZE / 2,
             self.center + TAP_SIZE / 2, up_contacts[1] + TAP_SIZE / 2)
        square(cell, CONT, self.center, up_contacts[1], CONT_SIZE)

        # well and implant, continued through the mirrored neighbours
        rect(cell, NWELL, self.center - u_well, -0.2, self.center + u_well, self.height + 0.2)
        inner = min(u_pull_up - PAD / 2 - PSD_PACTIV, u_pull_up - pull_up.width / 2 - PSD_GATE)
        outer = max(u_pull_up + PAD / 2 + PSD_PACTIV, u_pull_up + pull_up.width / 2 + PSD_GATE)
        if inner - TAP_SIZE / 2 < PSD_NACTIV:
            raise SystemExit("pull-up implant too close to the well tap")
        for side in (-1, 1):
            self.box(PSD, side, inner, -0.05, outer, self.height + 0.05)

        for side in (-1, 1):
            self.draw_half(side, u_pull_up, u_write, u_read)
        self.draw_cross(u_pull_up)

        # word lines on Metal3 across the cell
        for net, y in (("RWL", self.rwl_y), ("WWL", self.wwl_y)):
            rect(cell, METAL3, 0, y - M3_WIDTH / 2, self.width, y + M3_WIDTH / 2)
            for side in (-1, 1):
                self.dot(VIA2, side, self.u_head, y, VIA_SIZE)
        self.pins = [("RWL", METAL3, 0.15, self.rwl_y), ("WWL", METAL3, 0.15, self.wwl_y)]

        # column rails on Metal2 and supply rails on Metal4, abutting from cell to cell
        for net, x in self.rails:
            rect(cell, METAL2, x - M2_WIDTH / 2, 0, x + M2_WIDTH / 2, self.height)
        for net, x in self.supplies:
            rect(cell, METAL4, x - M4_WIDTH / 2, 0, x + M4_WIDTH / 2, self.height)
        return self

    def draw_half(self, side, u_pull_up, u_write, u_read):
        strips = self.strips[side]
        bitline, read_bitline = ("WBL", "RBL") if side < 0 else ("WBLB", "RBLB")
        up_contacts, up_gates, _ = strips["pull_up"]
        down_contacts, down_gates, _ = strips["pull_down"]
        read_contacts, read_gates, _ = strips["read"]
        write_contacts, write_gates, _ = strips["write"]
        devices = self.devices
        pull_up = devices["XMP1"]
        read = [devices["XMR2"], devices["XMR1"]]
        write = [devices["XMW2"], devices["XMW1"]]
        read_width = max(device.width for device in read)

        # storage gate: pull-up gate, then a bar under the write strip through the pull-down to the read device
        up_outer = u_pull_up + pull_up.width / 2 + POLY_ENDCAP
        self.box(GATPOLY, side, u_pull_up - pull_up.width / 2 - POLY_ENDCAP, up_gates[0][0], up_outer, up_gates[0][1])
        read_inner = u_read - read_width / 2
        read_outer = u_read + read_width / 2 + POLY_ENDCAP
        bar_step = read_inner - POLY_ENDCAP
        self.box(GATPOLY, side, up_outer - 0.05, down_gates[0][0], bar_step, down_gates[0][1])
        self.box(GATPOLY, side, bar_step, read_gates[0][0], read_outer, read_gates[0][1])

        # read word-line gate and its head between the read strip and the pull-down
        self.u_head = u_head = snap(read_inner - HEAD_GAP)
        self.rwl_y = rwl_y = sum(read_gates[1]) / 2
        self.box(GATPOLY, side, u_head - HEAD_SIZE / 2, read_gates[1][0], read_outer, read_gates[1][1])
        self.box(GATPOLY, side, u_head - HEAD_SIZE / 2, rwl_y - HEAD_SIZE / 2, u_head + HEAD_SIZE / 2, rwl_y + HEAD_SIZE / 2)
        self.dot(CONT, side, u_head, rwl_y, CONT_SIZE)

        # write word-line gate, head on the outer side at the same place as the read one
        self.wwl_y = wwl_y = sum(write_gates[1]) / 2
        outer_write = u_write + write[1].width / 2
        if u_head - CONT_SIZE / 2 - outer_write < CONT_GATE_ACTIV:
            raise SystemExit("write word-line head too close to the write strip")
        self.box(GATPOLY, side, u_write - write[1].width / 2 - POLY_ENDCAP, write_gates[1][0], u_head, write_gates[1][1])
        self.box(GATPOLY, side, u_head - HEAD_SIZE / 2, wwl_y - HEAD_SIZE / 2, u_head + HEAD_SIZE / 2, wwl_y + HEAD_SIZE / 2)
        self.dot(CONT, side, u_head, wwl_y, CONT_SIZE)

        # column-select gate, head on the inner side
        wcs_y = sum(write_gates[0]) / 2
        u_select = snap(u_write - write[0].width / 2 - HEAD_GAP)
        if u_select - HEAD_SIZE / 2 - up_outer < GATE_SPACE:
            raise SystemExit("column-select head too close to the pull-up gate")
        self.box(GATPOLY, side, u_select, write_gates[0][0], u_write + write[0].width / 2 + POLY_ENDCAP, write_gates[0][1])
        self.box(GATPOLY, side, u_select - HEAD_SIZE / 2, wcs_y - HEAD_SIZE / 2, u_select + HEAD_SIZE / 2, wcs_y + HEAD_SIZE / 2)
        self.dot(CONT, side, u_select, wcs_y, CONT_SIZE)

        # rails over their own terminals, the ground rail on Metal4 so that it loads no bitline
        u_vgnd = VGND_PLACE
        u_ground = GROUND_PLACE
        self.rails += [("VGND", self.x(side, u_vgnd)), (read_bitline, self.x(side, u_read)),
                       (bitline, self.x(side, u_write))]
        self.supplies.append(("VSS", self.x(side, u_ground)))

        # virtual ground: read strip foot to its rail
        pad = VIA_SIZE / 2 + VIA1_M1
        y = read_contacts[0]
        self.box(METAL1, side, u_read - CONT_SIZE / 2 - M1_ENDCAP, y - pad, u_vgnd + pad + M1_ENDCAP, y + pad)
        self.dot(VIA1, side, u_vgnd, y, VIA_SIZE)

        # read bitline: via on the contact
        y = read_contacts[1]
        self.box(METAL1, side, u_read - pad, y - VIA_PAD_LENGTH / 2, u_read + pad, y + VIA_PAD_LENGTH / 2)
        self.dot(VIA1, side, u_read, y, VIA_SIZE)

        # word-line heads up to Metal2 pads
        for y in (rwl_y, wwl_y):
            self.box(METAL1, side, u_head - pad, y - VIA_PAD_LENGTH / 2, u_head + pad, y + VIA_PAD_LENGTH / 2)
            self.dot(VIA1, side, u_head, y, VIA_SIZE)
            self.box(METAL2, side, u_head - M2_WIDTH / 2, y - M2_PAD_LENGTH / 2, u_head + M2_WIDTH / 2, y + M2_PAD_LENGTH / 2)

        # write bitline: via on the top contact
        y = write_contacts[1]
        self.box(METAL1, side, u_write - pad, y - VIA_PAD_LENGTH / 2, u_write + pad, y + VIA_PAD_LENGTH / 2)
        self.dot(VIA1, side, u_write, y, VIA_SIZE)

        # pull-down source up to the ground rail, its Metal3 pad shared with the mirrored neighbour
        y = down_contacts[0]
        self.box(METAL1, side, u_ground - pad - M1_ENDCAP, y - pad, u_write + CONT_SIZE / 2 + M1_ENDCAP, y + pad)
        via_stack(self.cell, self.x(side, u_ground), [y, y, y], (0, M2_PAD_LENGTH),
                  (y - M2_PAD_LENGTH / 2, y + M2_PAD_LENGTH / 2))

        # column select head, joined to the other half over the centre line
        self.box(METAL1, side, 0, wcs_y - M1_WIDTH / 2, u_select + CONT_SIZE / 2 + M1_ENDCAP, wcs_y + M1_WIDTH / 2)
        self.wcs_y = wcs_y

        # storage node: pull-down, write strip foot and pull-up drain
        node_y = down_contacts[1]
        half = M1_WIDTH / 2
        self.box(METAL1, side, u_write - half, node_y - 0.13, u_write + half, write_contacts[0] + CONT_SIZE / 2 + M1_ENDCAP)
        self.box(METAL1, side, u_pull_up - half, node_y - half, u_write + half, node_y + half)
        self.box(METAL1, side, u_pull_up - half, up_contacts[0] - CONT_SIZE / 2 - M1_ENDCAP, u_pull_up + half, node_y + half)
        self.node_y = node_y
        self.pull_up_range = up_gates[0]

    def draw_cross(self, u_pull_up):
        """Join each storage node to the gates of the other half, over the centre line."""
        half = M1_WIDTH / 2
        pad = VIA_SIZE / 2 + VIA1_M1
        head_pad = CONT_SIZE / 2 + M1_ENDCAP
        low_y = self.node_y
        high_y = snap(low_y + 0.41)
        u_cross = TAP_SIZE / 2 + CONT_GATE_ACTIV + 0.01

        # Q from the left node to a head on the right pull-up gate
        self.box(GATPOLY, 1, u_cross - HEAD_SIZE / 2, low_y - HEAD_SIZE / 2, u_pull_up, low_y + HEAD_SIZE / 2)
        self.dot(CONT, 1, u_cross, low_y, CONT_SIZE)
        self.box(METAL1, 1, -(u_pull_up - half), low_y - half, u_cross + CONT_SIZE / 2, low_y + half)
        self.box(METAL1, 1, u_cross - CONT_SIZE / 2, low_y - head_pad, u_cross + CONT_SIZE / 2, low_y + head_pad)

        # QB from the right node, up and over to a head on the left pull-up gate
        self.box(GATPOLY, -1, u_cross - HEAD_SIZE / 2, high_y - HEAD_SIZE / 2, u_pull_up, high_y + HEAD_SIZE / 2)
        self.dot(CONT, -1, u_cross, high_y, CONT_SIZE)
        self.box(METAL1, 1, u_pull_up - half, low_y, u_pull_up + half, high_y + half)
        self.box(METAL1, 1, -(u_cross + CONT_SIZE / 2), high_y - half, u_pull_up + half, high_y + half)
        self.box(METAL1, -1, u_cross - CONT_SIZE / 2, high_y - head_pad, u_cross + CONT_SIZE / 2, high_y + head_pad)
        if high_y + HEAD_SIZE / 2 > self.pull_up_range[1]:
            raise SystemExit("cross-coupling head beyond the pull-up gate")

        # column-select rail via, wide rather than tall to stay clear of the cross-coupling heads
        rect(self.cell, METAL1, self.center - VIA_SIZE / 2 - M1_ENDCAP, self.wcs_y - pad,
             self.center + VIA_SIZE / 2 + M1_ENDCAP, self.wcs_y + pad)
        square(self.cell, VIA1, self.center, self.wcs_y, VIA_SIZE)

        # pull-up sources and the well tap on one supply bar, up to a supply rail on each side
        y = self.strips[-1]["pull_up"][0][1]
        rect(self.cell, METAL1, self.center - u_pull_up - half, y - 0.13, self.center + u_pull_up + half, y + 0.13)
        via_y = self.height - 0.22
        for side in (-1, 1):
            x = self.x(side, SUPPLY_PLACE)
            via_stack(self.cell, x, [y, via_y, via_y], (y - M2_PAD_LENGTH / 2, y + M2_PAD_LENGTH / 2),
                      (self.height - M2_PAD_LENGTH / 2, self.height + M2_PAD_LENGTH / 2))
            self.supplies.append(("VDD", x))


def draw_tap_row(bitcell):
    """Substrate taps on both ground rails and a well tap on the supply rail, between two bitcell rows."""
    cell = gdstk.Cell("column_tap")
    height = TAP_ROW_HEIGHT
    y = height / 2
    center = bitcell.center
    pad = VIA_SIZE / 2 + VIA1_M1
    well = PULL_UP_PLACE + PAD / 2 + NWELL_PACTIV
    u_tap = WRITE_PLACE
    if u_tap - TAP_SIZE / 2 - well < NWELL_PTAP:
        raise SystemExit("substrate tap too close to the well")

    span = (0, height)

    # substrate taps beside the ground rails
    for side in (-1, 1):
        x_tap = center + side * u_tap
        x_rail = center + side * GROUND_PLACE
        rect(cell, ACTIV, x_tap - TAP_SIZE / 2, y - TAP_SIZE / 2, x_tap + TAP_SIZE / 2, y + TAP_SIZE / 2)
        rect(cell, PSD, x_tap - TAP_SIZE / 2 - PSD_PACTIV, y - TAP_SIZE / 2 - PSD_PACTIV,
             x_tap + TAP_SIZE / 2 + PSD_PACTIV, y + TAP_SIZE / 2 + PSD_PACTIV)
        square(cell, CONT, x_tap, y, CONT_SIZE)
        low, high = sorted((x_tap, x_rail))
        rect(cell, METAL1, low - pad - M1_ENDCAP, y - pad, high + pad + M1_ENDCAP, y + pad)
        via_stack(cell, x_rail, [y, y, y], span, span)

    # well tap between the supply rails, with the well carried through
    rect(cell, NWELL, center - well, 0, center + well, height)
    rect(cell, ACTIV, center - TAP_SIZE / 2, y - TAP_SIZE / 2, center + TAP_SIZE / 2, y + TAP_SIZE / 2)
    square(cell, CONT, center, y, CONT_SIZE)
    rect(cell, METAL1, center - SUPPLY_PLACE - pad - M1_ENDCAP, y - pad, center + SUPPLY_PLACE + pad + M1_ENDCAP, y + pad)
    for side in (-1, 1):
        via_stack(cell, center + side * SUPPLY_PLACE, [y, y, y], span, span)

    # rails carried through
    for net, x in bitcell.rails:
        rect(cell, METAL2, x - M2_WIDTH / 2, 0, x + M2_WIDTH / 2, height)
    for net, x in bitcell.supplies:
        rect(cell, METAL4, x - M4_WIDTH / 2, 0, x + M4_WIDTH / 2, height)
    return cell


def build(output):
    bitcell = read_devices("bitcell")
    precharge = read_devices("precharge")
    keeper = read_devices("keeper")
    sense_amp = read_devices("sense_amp")
    vgnd_driver = read_devices("vgnd_driver")

    width = CELL_WIDTH
    cell_bit = Bitcell(bitcell, width).draw()
    center = width / 2

    # Write bitlines and the column select are reached at the foot of the column only, so they stop
    # at the last bitcell and load no periphery track.
    rails = [(net, x) for net, x in cell_bit.rails + cell_bit.supplies if net not in FOOT_NETS]

    # keeper pair with its well tap
    keep_left = Element([keeper["XMP1"]])
    keep_right = Element([keeper["XMP2"]])
    mirror_pair(keep_left, keep_right, center, ACTIV_SPACE / 2 + 0.2)
    keep_tap = Element(tap="VDD")
    keep_tap.x = snap(keep_right.x + keep_right.width + TAP_GAP)
    keep_row = [keep_left, keep_right, keep_tap]

    # precharge pair, equaliser and well tap
    pre_left = Element([precharge["XMP1"]])
    pre_right = Element([precharge["XMP2"]])
    mirror_pair(pre_left, pre_right, center, ACTIV_SPACE / 2 + 0.2)
    equaliser = Element([precharge["XMP3"]])
    equaliser.x = snap(pre_left.x - ACTIV_SPACE - equaliser.width)
    pre_tap = Element(tap="VDD")
    pre_tap.x = snap(pre_right.x + pre_right.width + 0.30)
    pre_row = [equaliser, pre_left, pre_right, pre_tap]

    # virtual-ground leg between its taps
    vgnd_row = [Element(tap="VSS"), Element([vgnd_driver["XMN1"]]), Element([vgnd_driver["XMP1"]]), Element(tap="VDD")]
    pack(vgnd_row, start=0.4)

    # sense amplifier pair and its footer
    sense_left = Element([sense_amp["XMN1"]])
    sense_right = Element([sense_amp["XMN2"]])
    mirror_pair(sense_left, sense_right, center, ACTIV_SPACE / 2 + 0.2)
    footer = Element([sense_amp["XMN3"]])
    footer.x = snap(sense_left.x - ACTIV_SPACE - footer.width)
    sense_tap = Element(tap="VSS")
    sense_tap.x = snap(sense_right.x + sense_right.width + TAP_GAP)
    sense_row = [footer, sense_left, sense_right, sense_tap]

    for row in (keep_row, pre_row, vgnd_row, sense_row):
        if row[0].x < 0.2 or row[-1].x + row[-1].width > width - 0.2:
            raise SystemExit("a periphery row does not fit in the bitcell width")
    periphery = [RowCell("column_keeper", keep_row, width, rails, []).draw(),
                 RowCell("column_precharge", pre_row, width, rails, ["PRE_B"]).draw(),
                 RowCell("column_vgnd", vgnd_row, width, rails, ["RDEN"], join=["VGND"]).draw(),
                 RowCell("column_sense", sense_row, width, rails, ["SAE"]).draw()]

    # column: mirrored bitcell pairs, then the periphery rows
    library = gdstk.Library("kunzite", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("column")
    height = cell_bit.height
    pins = []
    base = 0.0
    tap_row = draw_tap_row(cell_bit)
    for row in range(ROWS):
        if row in TAP_ROWS:
            top.add(gdstk.Reference(tap_row, (0, base)))
            base = snap(base + TAP_ROW_HEIGHT)
        mirrored = row % 2 == 1
        origin_y = snap(base + height if mirrored else base)
        top.add(gdstk.Reference(cell_bit.cell, (0, origin_y), x_reflection=mirrored))
        for net, layer, px, py in cell_bit.pins:
            pins.append((f"{net}{row}", layer, px, origin_y - py if mirrored else origin_y + py))
        base = snap(base + height)

    # Metal2 rails of the cells up to the Metal3 rails of the periphery, over a gap that keeps the
    # lowest periphery track clear of the rail ends
    gap = RAIL_GAP
    for net, x in cell_bit.rails:
        if net not in FOOT_NETS:
            square(top, VIA2, x, base - 0.15, VIA_SIZE)
    for net, x in cell_bit.supplies:
        if net == "VDD":
            square(top, VIA3, x, base - 0.15, VIA_SIZE)
    for net, x in rails:
        rect(top, METAL3, x - M3_WIDTH / 2, base - 0.15 - VIA_SIZE / 2 - M1_ENDCAP, x + M3_WIDTH / 2, base + gap)
    base = snap(base + gap)

    for index, row_cell in enumerate(periphery):
        last = index == len(periphery) - 1
        origin_y = snap(base + row_cell.top if last else base - row_cell.bottom)
        top.add(gdstk.Reference(row_cell.cell, (0, origin_y), x_reflection=last))
        pins += [(net, layer, px, origin_y - py if last else origin_y + py) for net, layer, px, py in row_cell.pins]
        base = snap(base + row_cell.top - row_cell.bottom)
    total = base

    # rail labels near the foot of the column
    for group, layer in ((cell_bit.rails, METAL2), (cell_bit.supplies, METAL4)):
        for net in dict(group):
            x = min(x for name, x in group if name == net)
            pins.append((net, layer, x, 0.6))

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
