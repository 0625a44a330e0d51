#!/usr/bin/env python3
"""Comparator layout"""

import argparse
import pathlib
from collections import defaultdict

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent

# SG13G2 layers
from sg13g2 import (write_gds, ACTIV, GATPOLY, CONT, METAL1, METAL2, PSD, VIA1, VIA2, METAL3, NWELL, THICK_OXIDE)

PIN = 2
LABEL = 25

# Minimum spacing between different nets, checked before the kit's deck
SPACING = {GATPOLY: 0.18, METAL1: 0.22, METAL2: 0.21, METAL3: 0.21}

# Drawn sizes in um
DIFFUSION = 0.54
CONTACT = 0.16
CONTACT_PITCH = 0.34
STRIP = 0.26
HEAD = 0.42
HEAD_CONTACT = 0.27
ENDCAP = 0.18
VIA = 0.19
PAD = 0.26
PAD_LENGTH = 0.36
TRACK = 0.26
TRUNK = 0.28
TIE = 0.42
WELL_MARGIN = 0.62

# Rows, bottom of the active area and its height
TAIL_Y, TAIL_W = 1.2, 2.0
QUAD_Y = (4.1, 9.8)
QUAD_W = 5.0
LATCH_N_Y, LATCH_W = 16.4, 4.0
LATCH_P_Y = 21.9
PRECHARGE_Y, PRECHARGE_W = 26.6, 1.0
DIGITAL_P_TOP = 30.6
DIGITAL_N_Y = 33.4
BOTTOM_TIE_Y = 0.0
WELL_TIE_Y = 28.7
TOP_TIE_Y = 35.0
WELL_BOTTOM = 21.1
WELL_TOP = 31.25

# Routing levels
CROSS_LOW, CROSS_HIGH = 20.8, 21.4
CLOCK_Y = PRECHARGE_Y + PRECHARGE_W + 0.33
STACK_Y = 27.1
GATE_Y = 31.2
JUMPER_Y = 31.9
LATCH_LOW, LATCH_HIGH = 32.5, 33.05

# Trunk positions from the axis
PAIR_TRUNK = 3.3
INPUT_TRUNK = 4.0
SIDE_TIE = 4.9
WELL_HALF = 7.0


class Drawing:
    def __init__(self, cell):
        self.cell = cell
        self.layout = cell.layout()
        self.nets = defaultdict(lambda: defaultdict(db.Region))

    def layer(self, layer):
        return self.layout.layer(*layer)

    def box(self, layer, net, left, bottom, right, top):
        left, right = sorted((left, right))
        bottom, top = sorted((bottom, top))
        shape = db.DBox(left, bottom, right, top)
        self.cell.shapes(self.layer(layer)).insert(shape)
        if net is not None and layer in SPACING:
            self.nets[layer][net].insert(shape.to_itype(self.layout.dbu))

    def square(self, layer, net, x, y, size):
        self.box(layer, net, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def hline(self, layer, net, x0, x1, y, width=TRACK, extend=0.15):
        self.box(layer, net, min(x0, x1) - extend, y - width / 2, max(x0, x1) + extend, y + width / 2)

    def vline(self, layer, net, x, y0, y1, width=TRACK, extend=0.15):
        self.box(layer, net, x - width / 2, min(y0, y1) - extend, x + width / 2, max(y0, y1) + extend)

    def via1(self, net, x, y):
        self.square(VIA1, net, x, y, VIA)
        self.box(METAL1, net, x - PAD / 2, y - PAD_LENGTH / 2, x + PAD / 2, y + PAD_LENGTH / 2)
        self.box(METAL2, net, x - 0.28, y - TRACK / 2, x + 0.28, y + TRACK / 2)

    def via2(self, net, x, y):
        self.square(VIA2, net, x, y, VIA)
        self.box(METAL2, net, x - 0.28, y - TRACK / 2, x + 0.28, y + TRACK / 2)
        self.box(METAL3, net, x - TRUNK / 2, y - 0.2, x + TRUNK / 2, y + 0.2)

    def stack(self, net, x, y):
        self.via1(net, x, y)
        self.via2(net, x, y)

    def gate_contact(self, net, x, y):
        self.square(CONT, net, x, y, CONTACT)
        self.square(GATPOLY, net, x, y, CONTACT + 0.14)
        self.box(METAL1, net, x - PAD / 2, y - PAD_LENGTH / 2, x + PAD / 2, y + PAD_LENGTH / 2)

    def pin(self, layer, net, x, y, size=0.2):
        self.square((layer[0], PIN), None, x, y, size)
        self.cell.shapes(self.layer((layer[0], LABEL))).insert(db.DText(net, db.DTrans(x, y)))

    def check(self):
        """Return the shorts and spacing faults between different nets."""
        faults = []
        for layer, nets in self.nets.items():
            grown = {net: region.merged().sized(round(SPACING[layer] / 2 / self.layout.dbu) - 1)
                     for net, region in nets.items()}
            names = sorted(grown)
            for index, first in enumerate(names):
                for second in names[index + 1:]:
                    overlap = grown[first] & grown[second]
                    if not overlap.is_empty():
                        box = overlap.bbox().to_dtype(self.layout.dbu)
                        faults.append(f"{layer[0]}/{layer[1]} {first} and {second} at {box}")
        return faults


def mos(draw, left, bottom, width, parts, head=None, pmos=False):
    """Draw one active strip of fingers, parts from left to right.

    A part is ("sd", net), ("sd", net, size, contact x) or ("gate", net, length).
    An sd net of None gets no contacts. Returns the x of every part's centre.
    """
    x = left
    top = bottom + width
    centres = []
    for part in parts:
        size = part[2] if len(part) > 2 else DIFFUSION
        centre = x + size / 2
        if part[0] == "sd" and part[1] is not None:
            column = part[3] if len(part) > 3 else centre
            count = max(1, int((width - 0.24 - CONTACT) / CONTACT_PITCH + 1e-9) + 1)
            span = (count - 1) * CONTACT_PITCH + CONTACT
            first = bottom + (width - span) / 2
            for k in range(count):
                draw.square(CONT, part[1], column, first + k * CONTACT_PITCH + CONTACT / 2, CONTACT)
            reach = max(span / 2 + 0.05, PAD_LENGTH / 2)
            middle = first + span / 2
            draw.box(METAL1, part[1], column - STRIP / 2, middle - reach, column + STRIP / 2, middle + reach)
            centre = column
        elif part[0] == "gate":
            low = bottom - (HEAD if head == "bottom" else ENDCAP)
            high = top + (HEAD if head == "top" else ENDCAP)
            draw.box(GATPOLY, part[1], x, low, x + size, high)
            if head is not None:
                draw.gate_contact(part[1], centre, top + HEAD_CONTACT if head == "top" else bottom - HEAD_CONTACT)
        centres.append(centre)
        x += size
    draw.box(ACTIV, None, left, bottom, x, top)
    if pmos:
        draw.box(PSD, None, left - 0.18, bottom - 0.4, x + 0.18, top + 0.4)
    return centres


def mirrored(draw, inner, bottom, width, parts, head=None, pmos=False):
    """Draw parts, listed from the axis outward, on both sides of x = 0.

    Nets are pairs (left, right), and a contact column is given as its distance
    from the axis. Returns the centres' distances from the axis.
    """
    length = sum(part[2] if len(part) > 2 else DIFFUSION for part in parts)
    for side in (-1, 1):
        chosen = []
        for part in parts:
            net = None if part[1] is None else part[1][0 if side < 0 else 1]
            extra = tuple(part[2:3]) + tuple(side * u for u in part[3:4])
            chosen.append((part[0], net) + extra)
        if side < 0:
            centres = mos(draw, -inner - length, bottom, width, chosen[::-1], head, pmos)[::-1]
        else:
            centres = mos(draw, inner, bottom, width, chosen, head, pmos)
    return centres


def both(a, b):
    return (a, b)


def substrate_tie(draw, left, bottom, right, top):
    draw.box(ACTIV, None, left, bottom, right, top)
    draw.box(PSD, None, left - 0.03, bottom - 0.03, right + 0.03, top + 0.03)
    draw.box(METAL1, "VSSA", left, bottom, right, top)
    contacts(draw, "VSSA", left, bottom, right, top)


def well_tie(draw, left, bottom, right, top):
    draw.box(ACTIV, None, left, bottom, right, top)
    draw.box(METAL1, "VDDA", left, bottom, right, top)
    contacts(draw, "VDDA", left, bottom, right, top)


def contacts(draw, net, left, bottom, right, top):
    """Fill a tie with contacts, 0.13 um in from its edges."""
    columns = max(1, int((right - left - 0.26 - CONTACT) / CONTACT_PITCH) + 1)
    rows = max(1, int((top - bottom - 0.26 - CONTACT) / CONTACT_PITCH) + 1)
    x0 = (left + right) / 2 - (columns - 1) * CONTACT_PITCH / 2
    y0 = (bottom + top) / 2 - (rows - 1) * CONTACT_PITCH / 2
    for i in range(columns):
        for j in range(rows):
            draw.square(CONT, net, x0 + i * CONTACT_PITCH, y0 + j * CONTACT_PITCH, CONTACT)


def draw_input_stage(draw):
    # Draw the clocked tail, gates joined below it
    tail = mos(draw, -1.26, TAIL_Y, TAIL_W,
               [("sd", "VSSA"), ("gate", "CLKH", 0.45), ("sd", "tail"), ("gate", "CLKH", 0.45), ("sd", "VSSA")],
               head="bottom")
    clock_y = TAIL_Y - HEAD_CONTACT
    draw.hline(METAL1, "CLKH", tail[1], tail[3], clock_y, width=PAD, extend=PAD / 2)
    draw.stack("CLKH", 0.0, clock_y)
    for x in (tail[0], tail[4]):
        draw.vline(METAL1, "VSSA", x, BOTTOM_TIE_Y + TIE / 2, TAIL_Y + TAIL_W / 2, width=STRIP, extend=0)

    # Draw the input quad, A B over B A, with a dummy at each end of both rows
    rows = [("x", "INP", "INN", "y"), ("y", "INN", "INP", "x")]
    quad = []
    for (left_drain, left_gate, right_gate, right_drain), bottom, head in zip(rows, QUAD_Y, ("bottom", "top")):
        quad.append(mos(draw, -1.81, bottom, QUAD_W,
                        [("sd", left_drain), ("gate", left_gate, 1.0), ("sd", "tail"),
                         ("gate", right_gate, 1.0), ("sd", right_drain)], head=head))
        dummy = mirrored(draw, 2.11, bottom, QUAD_W,
                         [("sd", both("VSSA", "VSSA")), ("gate", both("VSSA", "VSSA"), 1.0),
                          ("sd", both("VSSA", "VSSA"))], head=head)
        pad_y = bottom - HEAD_CONTACT if head == "bottom" else bottom + QUAD_W + HEAD_CONTACT
        for side in (-1, 1):
            draw.hline(METAL1, "VSSA", side * dummy[0], side * SIDE_TIE, pad_y, width=PAD, extend=PAD / 2)
            for distance in (dummy[0], dummy[2]):
                draw.vline(METAL1, "VSSA", side * distance, pad_y, bottom + QUAD_W / 2, width=STRIP, extend=0)
    lower, upper = quad
    draw.vline(METAL1, "tail", 0.0, TAIL_Y + 0.3, QUAD_Y[1] + QUAD_W - 0.1, width=STRIP, extend=0)

    # Route the gates of the lower row to the input trunks
    input_low = QUAD_Y[0] - HEAD_CONTACT
    draw.via1("INP", lower[1], input_low)
    draw.via1("INN", lower[3], input_low)
    draw.hline(METAL2, "INP", lower[1], -INPUT_TRUNK, input_low)
    draw.hline(METAL2, "INN", lower[3], INPUT_TRUNK, input_low)
    draw.via2("INP", -INPUT_TRUNK, input_low)
    draw.via2("INN", INPUT_TRUNK, input_low)

    # Route the gates of the upper row over it, INP a level higher
    input_high = QUAD_Y[1] + QUAD_W + HEAD_CONTACT
    input_higher = input_high + 0.6
    draw.vline(METAL1, "INP", upper[3], input_high, input_higher, width=PAD)
    draw.via1("INP", upper[3], input_higher)
    draw.via1("INN", upper[1], input_high)
    draw.hline(METAL2, "INN", upper[1], INPUT_TRUNK, input_high)
    draw.hline(METAL2, "INP", upper[3], -INPUT_TRUNK, input_higher)
    draw.via2("INN", INPUT_TRUNK, input_high)
    draw.via2("INP", -INPUT_TRUNK, input_higher)
    for side, net, high in ((-1, "INP", input_higher), (1, "INN", input_high)):
        draw.vline(METAL3, net, side * INPUT_TRUNK, input_low, high, width=TRUNK, extend=0.2)

    # Take x and y to their trunks, each once short and once across the quad
    levels = {"lower": (6.0, 11.7), "upper": (7.2, 12.9)}
    draw.via1("x", lower[0], levels["upper"][0])
    draw.hline(METAL2, "x", lower[0], -PAIR_TRUNK, levels["upper"][0])
    draw.via2("x", -PAIR_TRUNK, levels["upper"][0])
    draw.via1("y", lower[4], levels["lower"][0])
    draw.hline(METAL2, "y", lower[4], PAIR_TRUNK, levels["lower"][0])
    draw.via2("y", PAIR_TRUNK, levels["lower"][0])
    draw.via1("x", upper[4], levels["lower"][1])
    draw.hline(METAL2, "x", upper[4], -PAIR_TRUNK, levels["lower"][1])
    draw.via2("x", -PAIR_TRUNK, levels["lower"][1])
    draw.via1("y", upper[0], levels["upper"][1])
    draw.hline(METAL2, "y", upper[0], PAIR_TRUNK, levels["upper"][1])
    draw.via2("y", PAIR_TRUNK, levels["upper"][1])
    return quad


def draw_latch(draw):
    # Draw the latch as two inverters, NMOS and PMOS on one gate line each
    nmos = mirrored(draw, 0.50, LATCH_N_Y, LATCH_W,
                    [("sd", both("outa", "outb")), ("gate", both("outb", "outa"), 1.0), ("sd", both("x", "y"))])
    pmos = mirrored(draw, 0.50, LATCH_P_Y, LATCH_W,
                    [("sd", both("outa", "outb")), ("gate", both("outb", "outa"), 1.0), ("sd", both("VDDA", "VDDA"))],
                    pmos=True)
    drain, gate, source = nmos
    for side, net in ((-1, "outb"), (1, "outa")):
        draw.box(GATPOLY, net, side * (gate - 0.5), LATCH_N_Y - ENDCAP, side * (gate + 0.5), LATCH_P_Y + LATCH_W + ENDCAP)

    # Draw the precharge devices beside a wide VDDA diffusion. Its contacts
    # line up with the latch's VDDA strip, which then runs straight to the well tie.
    shared = 2.58 - 1.49
    mirrored(draw, 0.50, PRECHARGE_Y, PRECHARGE_W,
             [("sd", both("outa", "outb")), ("gate", both("CLKH", "CLKH"), 0.45),
              ("sd", both("VDDA", "VDDA"), shared, source), ("gate", both("CLKH", "CLKH"), 0.45),
              ("sd", both("x", "y"))], pmos=True)
    precharge_drain = 0.50 + 2 * DIFFUSION + 2 * 0.45 + shared - DIFFUSION / 2
    for side in (-1, 1):
        draw.box(GATPOLY, "CLKH", side * 1.04, CLOCK_Y - 0.15, side * 3.03, CLOCK_Y + 0.15)
        draw.gate_contact("CLKH", side * 1.265, CLOCK_Y)
        draw.via1("CLKH", side * 1.265, CLOCK_Y)
    draw.hline(METAL2, "CLKH", -1.265, 1.265, CLOCK_Y)
    draw.via2("CLKH", 0.0, CLOCK_Y)
    draw.vline(METAL3, "CLKH", 0.0, TAIL_Y - HEAD_CONTACT, CLOCK_Y, width=TRUNK, extend=0.2)

    # Join each drain column from the latch NMOS to the precharge device
    for side, net in ((-1, "outa"), (1, "outb")):
        draw.vline(METAL1, net, side * drain, LATCH_N_Y + 0.1, PRECHARGE_Y + PRECHARGE_W - 0.1, width=STRIP, extend=0)
        draw.vline(METAL1, "VDDA", side * source, LATCH_P_Y + 0.1, WELL_TIE_Y + 0.1, width=STRIP, extend=0)

    # Cross-couple the latch, outb on the lower level
    for side, net, y in ((-1, "outb", CROSS_LOW), (1, "outa", CROSS_HIGH)):
        draw.gate_contact(net, side * gate, y)
        draw.via1(net, side * gate, y)
        draw.via1(net, -side * drain, y)
        draw.hline(METAL2, net, side * gate, -side * drain, y)

    # Take x and y to their trunks, and run the trunks up from the quad
    for side, net in ((-1, "x"), (1, "y")):
        draw.via1(net, side * source, LATCH_N_Y + LATCH_W / 2)
        draw.hline(METAL2, net, side * source, side * PAIR_TRUNK, LATCH_N_Y + LATCH_W / 2)
        draw.via2(net, side * PAIR_TRUNK, LATCH_N_Y + LATCH_W / 2)
        draw.stack(net, side * precharge_drain, STACK_Y)
        draw.vline(METAL3, net, side * PAIR_TRUNK, 6.0, STACK_Y, width=TRUNK, extend=0.2)

    # Lift outa and outb to metal 3 for the buffers
    for side, net in ((-1, "outa"), (1, "outb")):
        draw.stack(net, side * drain, STACK_Y)
        draw.vline(METAL3, net, side * drain, STACK_Y, GATE_Y, width=TRUNK, extend=0.2)
    return drain


def draw_logic(draw, drain):
    # Draw the buffers and the SR latch, PMOS below and NMOS above
    p_bottom, n_bottom = DIGITAL_P_TOP - 1.0, DIGITAL_N_Y
    first_p = mirrored(draw, 0.0, DIGITAL_P_TOP - 0.5, 0.5,
                       [("sd", both("VDDA", "VDDA"), DIFFUSION / 2, 0.0), ("gate", both("outa", "outb"), 0.45),
                        ("sd", both("sa", "sb"))], pmos=True)
    mirrored(draw, 0.0, n_bottom, 0.5,
             [("sd", both("VSSA", "VSSA"), DIFFUSION / 2, 0.0), ("gate", both("outa", "outb"), 0.45),
              ("sd", both("sa", "sb"))])
    second = mirrored(draw, 1.76, p_bottom, 1.0,
                      [("sd", both("VDDA", "VDDA")), ("gate", both("sa", "sb"), 0.45), ("sd", both("san", "sbn"))],
                      pmos=True)
    mirrored(draw, 1.76, n_bottom, 1.0,
             [("sd", both("VSSA", "VSSA")), ("gate", both("sa", "sb"), 0.45), ("sd", both("san", "sbn"))])
    nand = mirrored(draw, 3.79, p_bottom, 1.0,
                    [("sd", both("VDDA", "VDDA")), ("gate", both("san", "sbn"), 0.45), ("sd", both("Q", "qb")),
                     ("gate", both("qb", "Q"), 0.45), ("sd", both("VDDA", "VDDA"))], pmos=True)
    mirrored(draw, 3.79, n_bottom, 1.0,
             [("sd", both("Q", "qb")), ("gate", both("san", "sbn"), 0.45), ("sd", None),
              ("gate", both("qb", "Q"), 0.45), ("sd", both("VSSA", "VSSA"))])

    # Run the gate lines from the PMOS to the NMOS row
    for side in (-1, 1):
        pick = 0 if side < 0 else 1
        lines = [(first_p[1], ("outa", "outb"), DIGITAL_P_TOP - 0.5, n_bottom + 0.5),
                 (second[1], ("sa", "sb"), p_bottom, n_bottom + 1.0),
                 (nand[1], ("san", "sbn"), p_bottom, n_bottom + 1.0),
                 (nand[3], ("qb", "Q"), p_bottom, n_bottom + 1.0)]
        for u, nets, low, high in lines:
            draw.box(GATPOLY, nets[pick], side * (u - 0.225), low - ENDCAP, side * (u + 0.225), high + ENDCAP)
            draw.gate_contact(nets[pick], side * u, GATE_Y)

    # Join the stage outputs and feed the next stage's gate
    for side in (-1, 1):
        pick = 0 if side < 0 else 1
        buffered, inverted, held = ("sa", "sb")[pick], ("san", "sbn")[pick], ("Q", "qb")[pick]
        draw.vline(METAL1, buffered, side * first_p[2], DIGITAL_P_TOP - 0.4, n_bottom + 0.4, width=STRIP, extend=0)
        draw.hline(METAL1, buffered, side * first_p[2], side * second[1], GATE_Y, width=STRIP, extend=0.13)
        draw.vline(METAL1, inverted, side * second[2], p_bottom + 0.1, n_bottom + 0.9, width=STRIP, extend=0)
        draw.hline(METAL1, inverted, side * second[2], side * nand[1], GATE_Y, width=STRIP, extend=0.13)
        draw.vline(METAL1, held, side * nand[2], p_bottom + 0.9, JUMPER_Y, width=STRIP, extend=0.13)
        draw.vline(METAL1, held, side * nand[0], JUMPER_Y, n_bottom + 0.1, width=STRIP, extend=0.13)
        draw.hline(METAL1, held, side * nand[0], side * nand[2], JUMPER_Y, width=STRIP, extend=0.13)

        # Bring outa or outb down from metal 3 onto the first gate
        net = ("outa", "outb")[pick]
        draw.via2(net, side * drain, GATE_Y)
        draw.via1(net, side * first_p[1], GATE_Y)
        draw.hline(METAL2, net, side * drain, side * first_p[1], GATE_Y)

    # Cross-couple the SR latch, Q on the upper level
    for side, net, level in ((-1, "Q", LATCH_HIGH), (1, "qb", LATCH_LOW)):
        jumper = side * nand[1]
        draw.vline(METAL1, net, jumper, JUMPER_Y, level, width=PAD)
        draw.via1(net, jumper, level)
        far = -side * nand[3]
        draw.vline(METAL1, net, far, GATE_Y, level, width=PAD)
        draw.via1(net, far, level)
        draw.hline(METAL2, net, jumper, far, level)

    # Take every source to its rail
    for side in (-1, 1):
        for u in (second[0], nand[0], nand[4]):
            draw.vline(METAL1, "VDDA", side * u, WELL_TIE_Y + 0.2, p_bottom + 0.5, width=STRIP, extend=0)
        for u in (second[0], nand[4]):
            draw.vline(METAL1, "VSSA", side * u, n_bottom + 0.5, TOP_TIE_Y + 0.2, width=STRIP, extend=0)
    draw.vline(METAL1, "VDDA", 0.0, WELL_TIE_Y + 0.2, DIGITAL_P_TOP - 0.25, width=STRIP, extend=0)
    draw.vline(METAL1, "VSSA", 0.0, n_bottom + 0.25, TOP_TIE_Y + 0.2, width=STRIP, extend=0)

    # Merge the implant over the PMOS row
    half = nand[4] + DIFFUSION / 2
    draw.box(PSD, None, -half - 0.18, p_bottom - 0.4, half + 0.18, DIGITAL_P_TOP + 0.4)
    return nand


def draw_ties(draw, half):
    # Draw the substrate ties and rails, and the well tie across the NWell
    substrate_tie(draw, -SIDE_TIE - 0.2, BOTTOM_TIE_Y, SIDE_TIE + 0.2, BOTTOM_TIE_Y + TIE)
    for side in (-1, 1):
        substrate_tie(draw, side * SIDE_TIE - 0.2, BOTTOM_TIE_Y + TIE, side * SIDE_TIE + 0.2, 20.0)
    substrate_tie(draw, -half, TOP_TIE_Y, half, TOP_TIE_Y + TIE)

    # Join the top tie to the bottom one in metal, outside the NWell
    outside = half + 0.9
    for side in (-1, 1):
        draw.box(METAL1, "VSSA", side * SIDE_TIE, 19.4, side * (outside + 0.2), 19.8)
        draw.box(METAL1, "VSSA", side * (outside - 0.2), 19.4, side * (outside + 0.2), TOP_TIE_Y + TIE)
        draw.box(METAL1, "VSSA", side * half, TOP_TIE_Y, side * outside, TOP_TIE_Y + TIE)
    well_tie(draw, -half, WELL_TIE_Y, half, WELL_TIE_Y + 0.4)
    draw.box(NWELL, None, -half - 0.7, WELL_BOTTOM, half + 0.7, WELL_TOP)


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell = layout.create_cell("comparator")
    draw = Drawing(cell)

    # Draw the stages from the tail up
    draw_input_stage(draw)
    drain = draw_latch(draw)
    nand = draw_logic(draw, drain)
    half = nand[4] + DIFFUSION / 2
    draw_ties(draw, half)

    # Label the ports
    draw.pin(METAL3, "CLKH", 0.0, TAIL_Y - HEAD_CONTACT)
    draw.pin(METAL3, "INP", -INPUT_TRUNK, 8.0)
    draw.pin(METAL3, "INN", INPUT_TRUNK, 8.0)
    draw.pin(METAL2, "Q", 0.0, LATCH_HIGH)
    draw.pin(METAL1, "VSSA", 0.0, BOTTOM_TIE_Y + TIE / 2)
    draw.pin(METAL1, "VDDA", 0.0, WELL_TIE_Y + 0.2)

    # Cover the cell with thick oxide
    box = cell.dbbox()
    draw.box(THICK_OXIDE, None, box.left - 0.4, box.bottom - 0.4, box.right + 0.4, box.top + 0.4)

    faults = draw.check()
    for fault in faults:
        print(f"fault: {fault}")
    box = cell.dbbox()
    print(f"cell comparator: {box.width():.2f} x {box.height():.2f} um")

    write_gds(layout, path, "layout/comparator.py")
    return 1 if faults else 0


def main():
    parser = argparse.ArgumentParser(description="Draw the StrongARM comparator.")
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "build" / "layout" / "comparator.gds")
    raise SystemExit(build(parser.parse_args().output))


if __name__ == "__main__":
    main()
