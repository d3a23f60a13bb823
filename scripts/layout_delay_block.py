#!/usr/bin/env python3
import argparse
import itertools
import math
import pathlib

import gdstk

# device sizes, which lvs holds to the delay_block netlist
INVERTER = {
    "fingers": 2,
    "n": {"width": 7.2, "length": 0.15, "flavour": "lvt"},
    "p": {"width": 72.0, "length": 0.15, "flavour": "hvt"},
}
SWITCHES = [
    {"fingers": 1, "n": {"width": 0.5, "length": 0.25, "flavour": "lvt"}, "p": {"width": 0.5, "length": 0.5, "flavour": "lvt"}},
    {"fingers": 1, "n": {"width": 0.84, "length": 0.25, "flavour": "lvt"}, "p": {"width": 0.84, "length": 0.5, "flavour": "lvt"}},
    {"fingers": 1, "n": {"width": 1.68, "length": 0.25, "flavour": "lvt"}, "p": {"width": 1.68, "length": 0.5, "flavour": "lvt"}},
    {"fingers": 1, "n": {"width": 3.36, "length": 0.25, "flavour": "lvt"}, "p": {"width": 3.36, "length": 0.5, "flavour": "lvt"}},
]
RESISTOR = {"width": 1.41, "length": 3.8, "count": 3}
MIM_SIDE = 2.0
FIXED_UNITS = 0
BANK_UNITS = [1, 2, 4, 8]

# layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RESISTOR = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
HVTP = (78, 44)
LVTN = (125, 44)
LABEL = {MET2: (69, 5)}
MARKER = {"lvt": LVTN, "hvt": HVTP, "svt": None}

# floorplan
GRID = 0.005
GAP = 1.2              # between the n and p diffusions of a stack
CONTACT_REGION = 0.29  # source or drain between two gates
STRIP = 0.23           # met1 on a source or drain, the narrowest that encloses its mcons
HEAD = 2.08            # resistor head beyond the body, as the kit's generator draws it
STRAP = 0.4            # met2 straps and code buses
RAIL = 0.6
BUS_PITCH = 0.8
TRACK = 0.3            # met4 tracks of the capacitor array
TRACK_PITCH = 0.8
ROW_GAP = 1.0
EDGE = 1.5             # capacitors to the left and right edges
JOG_PITCH = 0.9


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def centred(self, layer, x, y, width, height=None):
        height = width if height is None else height
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def cuts(self, layer, size, space, x0, y0, x1, y1):
        """As many cuts as fit in the box, centred in it. Returns the centres of the rows."""
        pitch = size + space
        columns = max(1, int((x1 - x0 + space) / pitch + 1e-6))
        rows = max(1, int((y1 - y0 + space) / pitch + 1e-6))
        left = (x0 + x1 - columns * pitch + space) / 2
        bottom = (y0 + y1 - rows * pitch + space) / 2
        for column in range(columns):
            for row in range(rows):
                self.box(layer, left + column * pitch, bottom + row * pitch,
                         left + column * pitch + size, bottom + row * pitch + size)
        return [bottom + row * pitch + size / 2 for row in range(rows)]

    def label(self, layer, text, x, y):
        number, texttype = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))


# contacts and vias

def mcon(canvas, x, y):
    canvas.centred(MCON, x, y, 0.17)
    canvas.centred(LI, x, y, 0.33)
    canvas.centred(MET1, x, y, 0.29)


def via1(canvas, x, y, met1_width=0.32):
    canvas.centred(VIA1, x, y, 0.15)
    canvas.centred(MET1, x, y, met1_width, 0.32)
    canvas.centred(MET2, x, y, 0.32)


def via2(canvas, x, y):
    canvas.centred(VIA2, x, y, 0.2)
    canvas.centred(MET2, x, y, 0.37)
    canvas.centred(MET3, x, y, 0.5)


def via3(canvas, x, y):
    canvas.centred(VIA3, x, y, 0.2)
    canvas.centred(MET3, x, y, 0.5)
    canvas.centred(MET4, x, y, 0.5)


def poly_contact(canvas, x, y):
    canvas.centred(LICON, x, y, 0.17)
    canvas.centred(POLY, x, y, 0.33)
    canvas.centred(NPC, x, y, 0.37)
    mcon(canvas, x, y)


# transistors

def pitch_of(stack):
    return max(stack["n"]["length"], stack["p"]["length"]) + CONTACT_REGION


def finger_width(stack, kind):
    return stack[kind]["width"] / stack["fingers"]


def stack_span(stack):
    return stack["fingers"] * pitch_of(stack) + CONTACT_REGION


def diffusion_column(canvas, x, y0, y1):
    """Licons, li, mcons and met1 on one source or drain. Returns the extent of its met1."""
    canvas.cuts(LICON, 0.17, 0.17, x - 0.085, y0 + 0.07, x + 0.085, y1 - 0.07)
    canvas.box(LI, x - 0.085, y0 - 0.01, x + 0.085, y1 + 0.01)
    rows = canvas.cuts(MCON, 0.17, 0.19, x - 0.085, y0 + 0.07, x + 0.085, y1 - 0.07)
    bottom, top = rows[0] - 0.145, rows[-1] + 0.145
    canvas.box(MET1, x - STRIP / 2, bottom, x + STRIP / 2, top)
    return bottom, top


def mos(canvas, kind, device, x_start, y0, y1, fingers, pitch):
    """Diffusion, gates with their end caps, implants and contacts. Returns strips, gates and met1 extents."""
    strips = [x_start + index * pitch for index in range(fingers + 1)]
    gates = [x + pitch / 2 for x in strips[:-1]]
    x0, x1 = strips[0] - CONTACT_REGION / 2, strips[-1] + CONTACT_REGION / 2
    canvas.box(DIFF, x0, y0, x1, y1)
    canvas.box(NSDM if kind == "n" else PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    marker = MARKER[device["flavour"]]
    if marker:
        canvas.box(marker, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    for x in gates:
        canvas.box(POLY, x - device["length"] / 2, y0 - 0.15, x + device["length"] / 2, y1 + 0.15)
    extents = [diffusion_column(canvas, x, y0, y1) for x in strips]
    return strips, gates, extents


def gate_bar(canvas, gates, length, y_edge, below):
    """Poly bar joining the gates past the diffusion edge, contacted in its middle. Returns the contact."""
    sign = -1 if below else 1
    near, far = y_edge + sign * 0.25, y_edge + sign * 0.58
    middle = (gates[0] + gates[-1]) / 2
    left = min(gates[0] - length / 2, middle - 0.165)
    right = max(gates[-1] + length / 2, middle + 0.165)
    canvas.box(POLY, left, near, right, far)
    for x in gates:
        canvas.box(POLY, x - length / 2, y_edge, x + length / 2, near)
    y = (near + far) / 2
    poly_contact(canvas, middle, y)
    return middle, y


# capacitor array

def assign_units(columns, rows, groups):
    """Columns of units, each listed top row first, filled column by column.

    The fill puts the fewest groups in any one column, then keeps the small groups low, because
    every group's track runs down from its highest unit and its wiring adds to that bit's weight.
    """
    counts = dict(groups)
    best = None
    for order in itertools.permutations(groups):
        slots = [name for name, count in order for _ in range(count)]
        slots += [None] * (columns * rows - len(slots))
        for upward in (False, True):
            grid = [slots[column * rows:(column + 1) * rows] for column in range(columns)]
            if upward:
                grid = [column[::-1] for column in grid]
            worst = max(len({name for name in column if name}) for column in grid)
            height = {}
            for column in grid:
                for index, name in enumerate(column):
                    if name:
                        height[name] = max(height.get(name, 0), rows - index)
            cost = (worst, sum(height[name] / counts[name] for name in height))
            if best is None or cost < best[0]:
                best = (cost, grid)
    return best[0][0], best[1]


def runs_of(column):
    """(group, rows) for each run of one group in a column listed bottom row first, lowest run first."""
    runs = []
    for row, name in enumerate(column):
        if name is None:
            continue
        if runs and runs[-1][0] == name and runs[-1][1][-1] == row - 1:
            runs[-1][1].append(row)
        else:
            runs.append((name, [row]))
    return runs


def place_landings(tracks, ranges):
    """A jog row for every group and the x where it drops to its switch.

    A drop runs down past the jog rows below its own, so it keeps clear of the tracks that end on
    those rows. The order of the rows is searched for the drops nearest the middle of their ranges.
    """
    best = None
    for order in itertools.permutations(ranges):
        row_of = {name: index for index, name in enumerate(order)}
        placed = {}
        cost = 0
        for name in order[::-1]:
            low, high = ranges[name]
            blocked = [x for other in order if row_of[other] < row_of[name] for x, _ in tracks[other]]
            blocked += list(placed.values())
            own = [x for x, _ in tracks[name]]
            candidates = [low + step * 0.05 for step in range(int((high - low) / 0.05) + 1)]
            candidates += [x for x in own if low <= x <= high]
            candidates = [x for x in candidates if all(abs(x - other) >= TRACK_PITCH for other in blocked)
                          and all(abs(x - other) >= TRACK_PITCH or abs(x - other) < 1e-6 for other in own)]
            if not candidates:
                break
            middle = (low + high) / 2
            placed[name] = min(candidates, key=lambda x: abs(x - middle))
            cost += abs(placed[name] - middle)
        else:
            if best is None or cost < best[0]:
                best = (cost, row_of, placed)
    if best is None:
        raise SystemExit("no order of the jog rows leaves room for every drop to its switch")
    return best[1], best[2]


def draw(out):
    canvas = Canvas("delay_block")
    n_top, p_bottom = -GAP / 2, GAP / 2
    stacks = [INVERTER] + SWITCHES
    n_deepest = max(finger_width(stack, "n") for stack in stacks)
    p_tallest = max(finger_width(stack, "p") for stack in stacks)

    # x positions
    x_inverter = 1.6
    inverter_right = x_inverter + stack_span(INVERTER) - CONTACT_REGION / 2
    x_resistor = inverter_right + 1.6
    resistor_length = RESISTOR["length"] + 2 * HEAD
    x_switch = [x_resistor + resistor_length + 2.2]
    for switch in SWITCHES[:-1]:
        x_switch.append(x_switch[-1] + stack_span(switch) + 1.2)
    devices_right = x_switch[-1] + stack_span(SWITCHES[-1]) - CONTACT_REGION / 2

    # capacitor array, one ring of dummies around the units, over the switches
    groups = [("node", FIXED_UNITS)] + [(f"bank{bit}", count) for bit, count in enumerate(BANK_UNITS)]
    groups = [(name, count) for name, count in groups if count]
    active = sum(count for _, count in groups)
    columns = math.ceil(math.sqrt(active))
    rows = math.ceil(active / columns)
    tracks_per_channel, grid = assign_units(columns, rows, groups)
    channel = 0.4 + tracks_per_channel * TRACK_PITCH
    column_pitch = MIM_SIDE + channel
    row_pitch = MIM_SIDE + ROW_GAP
    array_width = (columns + 2) * column_pitch - channel
    # capm.11 keeps every unit 1.34 um from the vss strap at the left edge, which is unrelated metal3
    width = snap(max(2 * EDGE + 1.4 + array_width, devices_right + 1.0))
    x_array = width - EDGE - array_width

    # y positions, with in, tap and node at 0
    resistor_height = RESISTOR["count"] * RESISTOR["width"] + (RESISTOR["count"] - 1) * 0.4
    y_ptap = min(n_top - n_deepest - 1.1, -resistor_height / 2 - 1.45)
    y_tune = [y_ptap - RAIL / 2 - 0.2 - STRAP / 2 - bit * BUS_PITCH for bit in range(4)]
    y_ntap = max(p_bottom + p_tallest + 1.1, resistor_height / 2 + 1.9)
    y_tune_b = [y_ntap + RAIL / 2 + 0.2 + STRAP / 2 + bit * BUS_PITCH for bit in range(4)]
    y_bank = p_bottom + 0.15
    y_jog = y_tune_b[-1] + 1.0
    capm_bottom = y_jog + (len(groups) - 1) * JOG_PITCH + 0.25 + 1.6
    array_top = capm_bottom + (rows + 2) * row_pitch - ROW_GAP
    well_top = y_ntap + 0.6

    # supply and code buses
    canvas.box(MET2, 0, y_ptap - RAIL / 2, width, y_ptap + RAIL / 2)
    canvas.box(MET2, 0, y_ntap - RAIL / 2, width, y_ntap + RAIL / 2)
    canvas.label(MET2, "vss", 0.3, y_ptap)
    canvas.label(MET2, "vdd", 0.3, y_ntap)
    for bit in range(4):
        canvas.box(MET2, 0, y_tune[bit] - STRAP / 2, width, y_tune[bit] + STRAP / 2)
        canvas.box(MET2, 0, y_tune_b[bit] - STRAP / 2, width, y_tune_b[bit] + STRAP / 2)
        canvas.label(MET2, f"tune{bit}", 0.3, y_tune[bit])
        canvas.label(MET2, f"tune{bit}_b", 0.3, y_tune_b[bit])

    # well and substrate ties along the whole cell
    for y, implant in ((y_ptap, PSDM), (y_ntap, NSDM)):
        canvas.box(TAP, 0.4, y - 0.205, width - 0.4, y + 0.205)
        canvas.box(implant, 0.275, y - 0.33, width - 0.275, y + 0.33)
        canvas.cuts(LICON, 0.17, 0.17, 0.52, y - 0.085, width - 0.52, y + 0.085)
        canvas.box(LI, 0.44, y - 0.165, width - 0.44, y + 0.165)

    # inverter, gates contacted between the n and p fingers
    n_width, p_width = finger_width(INVERTER, "n"), finger_width(INVERTER, "p")
    pitch = pitch_of(INVERTER)
    strips, gates, _ = mos(canvas, "n", INVERTER["n"], x_inverter, n_top - n_width, n_top, INVERTER["fingers"], pitch)
    mos(canvas, "p", INVERTER["p"], x_inverter, p_bottom, p_bottom + p_width, INVERTER["fingers"], pitch)
    for x in gates:
        canvas.box(POLY, x - INVERTER["n"]["length"] / 2, n_top, x + INVERTER["n"]["length"] / 2, 0)
        canvas.box(POLY, x - INVERTER["p"]["length"] / 2, 0, x + INVERTER["p"]["length"] / 2, p_bottom)
        canvas.centred(LICON, x, 0, 0.17)
    canvas.box(POLY, gates[0] - 0.165, -0.165, gates[-1] + 0.165, 0.165)
    canvas.box(NPC, gates[0] - 0.185, -0.185, gates[-1] + 0.185, 0.185)
    x_in = x_inverter - 0.45
    canvas.box(LI, x_in - 0.165, -0.165, gates[-1] + 0.165, 0.165)
    mcon(canvas, x_in, 0)
    via1(canvas, x_in, 0)
    canvas.box(MET2, 0, -STRAP / 2, x_in + 0.16, STRAP / 2)
    canvas.label(MET2, "in", 0.3, 0)
    for x in strips[1::2]:
        canvas.box(MET1, x - STRIP / 2, n_top - n_width + 0.05, x + STRIP / 2, p_bottom + p_width - 0.05)
        via1(canvas, x, 0, 0.29)
    for x in strips[0::2]:
        canvas.box(MET1, x - STRIP / 2, y_ptap - 0.16, x + STRIP / 2, n_top - 0.2)
        canvas.box(MET1, x - STRIP / 2, p_bottom + 0.2, x + STRIP / 2, y_ntap + 0.16)
        for y in (y_ptap, y_ntap):
            mcon(canvas, x, y)
            via1(canvas, x, y, 0.29)
    canvas.box(NWELL, 0, p_bottom - 0.18, inverter_right + 0.3, well_top)

    # the pmos fingers are longer than the 15 um that lu.3 allows from a well tie, so a tie runs beside them
    canvas.box(TAP, 0.4, p_bottom + 0.2, 0.81, y_ntap)
    canvas.box(NSDM, 0.275, p_bottom + 0.075, 0.935, y_ntap)
    canvas.cuts(LICON, 0.17, 0.17, 0.52, p_bottom + 0.32, 0.69, y_ntap - 0.3)
    canvas.box(LI, 0.44, p_bottom + 0.28, 0.77, y_ntap)

    # stage resistor, bodies stacked between shared heads
    resistor_right = x_resistor + resistor_length
    slots = int((RESISTOR["width"] - 0.16 + 0.52) / 0.71 + 1e-6)
    heads = (x_resistor, resistor_right - HEAD - 0.08)
    for index in range(RESISTOR["count"]):
        y0 = -resistor_height / 2 + index * (RESISTOR["width"] + 0.4)
        y1 = y0 + RESISTOR["width"]
        canvas.box(POLY, x_resistor, y0, resistor_right, y1)
        canvas.box(POLY_RESISTOR, x_resistor + HEAD, y0, resistor_right - HEAD, y1)
        for slot in range(slots):
            y = (y0 + y1) / 2 + (slot - (slots - 1) / 2) * 0.71
            canvas.box(LICON, x_resistor + 0.08, y - 0.095, x_resistor + HEAD, y + 0.095)
            canvas.box(LICON, resistor_right - HEAD, y - 0.095, resistor_right - 0.08, y + 0.095)
        for left in heads:
            canvas.box(LI, left, y0, left + HEAD + 0.08, y1)
            canvas.cuts(MCON, 0.17, 0.19, left + 0.1, y0 + 0.1, left + HEAD - 0.02, y1 - 0.1)
    for left in heads:
        canvas.box(MET1, left + 0.02, -resistor_height / 2 + 0.04, left + HEAD + 0.06, resistor_height / 2 - 0.04)
    for layer, grow in ((RPM, 0.2), (PSDM, 0.11), (NPC, 0.095)):
        half = resistor_height / 2 + grow
        if layer == RPM:
            half = max(half, 0.635)
        canvas.box(layer, x_resistor - grow, -half, resistor_right + grow, half)
    left_head, right_head = x_resistor + HEAD / 2, resistor_right - HEAD / 2
    via1(canvas, left_head, 0)
    via1(canvas, right_head, 0)
    canvas.box(MET2, strips[1] - 0.2, -STRAP / 2, left_head + 0.2, STRAP / 2)
    canvas.label(MET2, "tap", (strips[1] + left_head) / 2, 0)
    canvas.box(MET2, right_head - 0.2, -STRAP / 2, width, STRAP / 2)
    canvas.label(MET2, "node", width - 0.3, 0)
    canvas.box(NWELL, 0, resistor_height / 2 + 1.4, width, well_top)
    for x in (x_resistor + 1.0, x_resistor + resistor_length / 2, resistor_right - 1.0):
        for y in (y_ptap, y_ntap):
            mcon(canvas, x, y)
            via1(canvas, x, y)

    # bank switches, n below and p above with shared source and drain strips
    bank_span = {}
    for bit, switch in enumerate(SWITCHES):
        pitch = pitch_of(switch)
        n_width, p_width = finger_width(switch, "n"), finger_width(switch, "p")
        strips, n_gates, n_extents = mos(canvas, "n", switch["n"], x_switch[bit], n_top - n_width, n_top,
                                         switch["fingers"], pitch)
        _, p_gates, p_extents = mos(canvas, "p", switch["p"], x_switch[bit], p_bottom, p_bottom + p_width,
                                    switch["fingers"], pitch)
        for x, n_extent, p_extent in zip(strips, n_extents, p_extents):
            canvas.box(MET1, x - STRIP / 2, n_extent[0], x + STRIP / 2, p_extent[1])
        x, y = gate_bar(canvas, n_gates, switch["n"]["length"], n_top - n_width, below=True)
        canvas.box(MET1, x - 0.145, y_tune[bit] - 0.16, x + 0.145, y)
        via1(canvas, x, y_tune[bit])
        x, y = gate_bar(canvas, p_gates, switch["p"]["length"], p_bottom + p_width, below=False)
        canvas.box(MET1, x - 0.145, y, x + 0.145, y_tune_b[bit] + 0.16)
        via1(canvas, x, y_tune_b[bit])
        for x in strips[0::2]:
            via1(canvas, x, 0, 0.29)
        bank_span[bit] = (strips[0] - CONTACT_REGION / 2, strips[-1] + CONTACT_REGION / 2, strips[1::2])
    well_left = x_switch[0] - CONTACT_REGION / 2 - 0.3
    canvas.box(NWELL, well_left, p_bottom - 0.18, width, well_top)

    # well tie over the switches, which sit far below the vdd rail
    y_tie = p_bottom + max(finger_width(switch, "p") for switch in SWITCHES) + 1.0
    canvas.box(TAP, well_left + 0.2, y_tie - 0.205, width - 0.4, y_tie + 0.205)
    canvas.box(NSDM, well_left + 0.075, y_tie - 0.33, width - 0.275, y_tie + 0.33)
    canvas.cuts(LICON, 0.17, 0.17, well_left + 0.32, y_tie - 0.085, width - 0.52, y_tie + 0.085)
    canvas.box(LI, well_left + 0.28, y_tie - 0.165, width - 0.44, y_tie + 0.165)

    # bank strips down to their straps
    for bit in range(len(SWITCHES)):
        for x in bank_span[bit][2]:
            via1(canvas, x, y_bank, 0.29)

    # capacitor units, each dummy's top plate tied to the bottom plate in the gap below it
    units = {}
    for column in range(columns + 2):
        for row in range(rows + 2):
            x = x_array + column * column_pitch
            y = capm_bottom + row * row_pitch
            inner = 0 < column <= columns and 0 < row <= rows
            name = grid[column - 1][rows - row] if inner else None
            canvas.box(CAPM, x, y, x + MIM_SIDE, y + MIM_SIDE)
            canvas.box(MET4, x, y, x + MIM_SIDE, y + MIM_SIDE)
            canvas.cuts(VIA3, 0.2, 0.2, x + 0.14, y + 0.14, x + MIM_SIDE - 0.14, y + MIM_SIDE - 0.14)
            if name is None:
                canvas.box(MET4, x + MIM_SIDE / 2 - 0.2, y - 0.465, x + MIM_SIDE / 2 + 0.2, y)
                canvas.centred(VIA3, x + MIM_SIDE / 2, y - 0.3, 0.2)
            else:
                units[column, row] = (x, y)

    # bottom plates as a comb, so that no track runs over a plate
    for column in range(columns + 2):
        x = x_array + column * column_pitch
        canvas.box(MET3, x - 0.2, capm_bottom - 0.6, x + MIM_SIDE + 0.2, array_top + 0.2)
    canvas.box(MET3, 0.5, array_top + 0.2, width - 0.5, array_top + 1.0)
    canvas.box(MET3, 0.5, y_ptap - 0.25, EDGE, array_top + 1.0)
    via2(canvas, 0.9, y_ptap)

    # top plates to tracks in the channel right of their column, the lowest run nearest
    tracks = {name: [] for name, _ in groups}
    for column in range(1, columns + 1):
        for index, (name, run) in enumerate(runs_of(grid[column - 1][::-1])):
            x_track = x_array + column * column_pitch + MIM_SIDE + 0.4 + TRACK / 2 + index * TRACK_PITCH
            top = 0
            for row in run:
                x, y = units[column, row + 1]
                centre = y + MIM_SIDE / 2
                canvas.box(MET4, x + MIM_SIDE, centre - TRACK / 2, x_track + TRACK / 2, centre + TRACK / 2)
                top = max(top, centre + TRACK / 2)
            tracks[name].append((x_track, top))

    # jog rows below the array, then down to the switches
    ranges = {f"bank{bit}": bank_span[bit][:2] for bit in range(len(SWITCHES))}
    if FIXED_UNITS:
        ranges["node"] = (right_head + 0.6, width - 0.6)
    row_of, landing = place_landings(tracks, ranges)
    for name, row in row_of.items():
        y_row = y_jog + row * JOG_PITCH
        x_drop = landing[name]
        y_drop = 0 if name == "node" else y_bank
        xs = [x for x, _ in tracks[name]] + [x_drop]
        canvas.box(MET3, min(xs) - 0.25, y_row - 0.25, max(xs) + 0.25, y_row + 0.25)
        for x, top in tracks[name]:
            canvas.box(MET4, x - TRACK / 2, y_row - 0.25, x + TRACK / 2, top)
            via3(canvas, x, y_row)
        if all(abs(x_drop - x) > 1e-6 for x, _ in tracks[name]):
            via3(canvas, x_drop, y_row)
        canvas.box(MET4, x_drop - TRACK / 2, y_drop - 0.25, x_drop + TRACK / 2, y_row + 0.25)
        via3(canvas, x_drop, y_drop)
        via2(canvas, x_drop, y_drop)
        if name != "node":
            xs = list(bank_span[int(name[4:])][2]) + [x_drop]
            canvas.box(MET2, min(xs) - 0.25, y_bank - STRAP / 2, max(xs) + 0.25, y_bank + STRAP / 2)

    # origin at the lower left corner
    bottom = snap(y_tune[-1] - STRAP / 2)
    for polygon in canvas.cell.polygons:
        polygon.translate(0, -bottom)
    for label in canvas.cell.labels:
        label.origin = (label.origin[0], snap(label.origin[1] - bottom))
    library = gdstk.Library("delay_block", unit=1e-6, precision=1e-9)
    library.add(canvas.cell)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    height = array_top + 1.0 - bottom
    dummies = (columns + 2) * (rows + 2) - active
    print(f"{out}: {width:.2f} x {height:.2f} um, {active} capacitor units and {dummies} dummies")


def main():
    parser = argparse.ArgumentParser(description="draw the delay stage")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/layout/delay_block.gds"))
    draw(parser.parse_args().out)


if __name__ == "__main__":
    main()
