# Integrator layout

import os
import pathlib
import sys
from collections import defaultdict

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent

# SG13G2 layers
# KLayout runs this script with no search path of its own: find sg13g2.py beside it
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from sg13g2 import (write_gds, ACTIV, GATPOLY, CONT, METAL1, METAL2, PSD, VIA1, VIA2, METAL3, METAL3_PIN, METAL3_LABEL,
                     NWELL, THICK_OXIDE, VIA3, METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1)  # noqa: E402

GRID = 0.005

# Plate nets of the feedback capacitors, top plate first
PLATES = {
    "CF2A": ("CFS", "CFI"),
    "CF2B": ("CFS", "CFI"),
    "CF": ("SUM", "INT"),
    "CF2C": ("CFS", "CFI"),
    "CF2D": ("CFS", "CFI"),
}

# Column from the bottom up. MIM.g allows 5625 um2 in one MIM, so every
# 81.6 um square unit is drawn as two 81.6 x 40.8 um halves in parallel.
COLUMN = ["CF2D", "CF2C", "CF", "CF2B", "CF2A"]
CAP_W = 81.6
HALF_L = 40.8
MIM_EDGE = 0.6
PLATE_INSET = 0.48
HALF_PITCH = HALF_L + 2 * MIM_EDGE + 1.0
COLUMN_Y = 5.0
TAB_OFFSET = 12.0
TAB = 2.0
EDGE_STRIP = 4.0

# Miller capacitor and zero resistor
CC_SIZE = 57.7
CC_ORIGIN = (126.0, 10.0)
RZ_ORIGIN = (190.5, 34.0)
CC_INT_Y = 26.0

# Vertical tracks: the plate buses beside the column, the amplifier's nets and
# supplies on the left, the switch controls on the right, away from SUM
BUS_WIDTH = 1.6
TRUNK_WIDTH = 0.6
SUPPLY_WIDTH = 2.0
TRUNKS = {
    "SUM": (88.0, BUS_WIDTH), "INT": (91.0, BUS_WIDTH), "CFS": (94.0, BUS_WIDTH), "CFI": (97.0, BUS_WIDTH),
    "REF": (99.6, TRUNK_WIDTH), "INN": (101.0, TRUNK_WIDTH), "X": (102.4, TRUNK_WIDTH),
    "D2": (103.8, TRUNK_WIDTH), "TAIL": (105.2, TRUNK_WIDTH), "IB": (106.6, TRUNK_WIDTH),
    "VSSA": (108.8, SUPPLY_WIDTH), "VDDA": (111.6, SUPPLY_WIDTH),
    "RSTH": (160.0, TRUNK_WIDTH), "RSTB": (161.4, TRUNK_WIDTH), "GH": (162.8, TRUNK_WIDTH),
    "GB": (164.2, TRUNK_WIDTH),
}
PORTS = ["SUM", "INN", "REF", "INT", "RSTH", "GH", "IB", "VDDA", "VSSA"]
BAND_LEFT = 114.0

# Transistor rows, in um
END = 0.34
DIFFUSION = 0.38
CONTACT = 0.16
CONTACT_PITCH = 0.36
STRIP = 0.16
ENDCAP = 0.18
BAR_GAP = 0.3
BAR = 0.3
VIA = 0.19
PAD_X = 0.26
PAD_Y = 0.30
LINE = 0.3
LINE_PITCH = 0.8
RING_GAP = 1.2
TIE = 0.36
TIE_METAL = 0.3
WELL_EDGE = 0.62
OXIDE_EDGE = 0.7
DEVICE_GAP = 1.5
BAND_GAP = 2.5


class Device:
    """A row of fingers with shared diffusions, one more diffusion net than gates."""

    def __init__(self, name, width, length, gates, nets):
        assert len(nets) == len(gates) + 1
        self.name, self.width, self.length = name, width, length
        self.gates, self.nets = gates, nets

    def span(self):
        count = len(self.gates)
        return count * self.length + (count - 1) * DIFFUSION + 2 * END

    def gate_left(self, index):
        return END + index * (self.length + DIFFUSION)

    def diffusion_x(self, index):
        if index == 0:
            return 0.07 + CONTACT / 2
        if index == len(self.gates):
            return self.span() - 0.07 - CONTACT / 2
        return self.gate_left(index - 1) + self.length + DIFFUSION / 2


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, cell):
        self.cell = cell
        self.layout = cell.layout()
        self.taps = defaultdict(list)

    def shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*layer))

    def box(self, layer, left, bottom, right, top):
        left, right = sorted((snap(left), snap(right)))
        bottom, top = sorted((snap(bottom), snap(top)))
        self.shapes(layer).insert(db.DBox(left, bottom, right, top))

    def rect(self, layer, x, y, width, height):
        x, y = snap(x), snap(y)
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, text, x, y):
        self.shapes(layer).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def vias(self, layer, left, bottom, right, top, size, space, margin):
        """Fill a box with a centred via array."""
        pitch = size + space
        columns = max(1, int((right - left - 2 * margin + space) / pitch + 1e-6))
        rows = max(1, int((top - bottom - 2 * margin + space) / pitch + 1e-6))
        x0 = (left + right) / 2 - (columns - 1) * pitch / 2
        y0 = (bottom + top) / 2 - (rows - 1) * pitch / 2
        for column in range(columns):
            for row in range(rows):
                self.rect(layer, x0 + column * pitch, y0 + row * pitch, size, size)

    def via1(self, x, y):
        self.rect(METAL1, x, y, PAD_X, PAD_Y)
        self.rect(VIA1, x, y, VIA, VIA)

    def tap(self, net, x, y, line=True):
        """Join an M2 line at y to the net's trunk, recording the trunk's reach."""
        trunk_x, _ = TRUNKS[net]
        if line:
            self.box(METAL2, min(x, trunk_x - 0.25), y - LINE / 2, max(x, trunk_x + 0.25), y + LINE / 2)
        self.rect(VIA2, trunk_x, y, VIA, VIA)
        self.taps[net].append(y)

    def place(self, name, params, x, y):
        pcell = self.layout.create_cell(name, "SG13_dev", params)
        if pcell is None:
            raise SystemExit(f"PCell {name} is not available; run under klayout with KLAYOUT_PATH set")
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(snap(x), snap(y))))
        return pcell.dbbox()


def runs(gates):
    """Group adjacent fingers with one gate net: [(first, last, net)]."""
    groups = []
    for index, net in enumerate(gates):
        if groups and groups[-1][2] == net:
            groups[-1][1] = index
        else:
            groups.append([index, index, net])
    return groups


class Band:
    """Rows of one kind side by side in a tie ring, rails below and gate lines above."""

    def __init__(self, name, kind, well, devices):
        self.name, self.kind, self.well, self.devices = name, kind, well, devices
        self.rails = list(dict.fromkeys(net for device in devices for net in device.nets))
        self.lines = list(dict.fromkeys(net for device in devices for net in device.gates))
        if well not in self.rails:
            raise SystemExit(f"band {name}: no rail on its tie net {well}")
        self.height = max(device.width for device in devices)
        self.rail_y = {net: -LINE_PITCH * (k + 1) for k, net in enumerate(self.rails)}
        self.line_y = {net: self.height + 1.3 + LINE_PITCH * k for k, net in enumerate(self.lines)}
        self.offsets, x = [], 0.0
        for device in devices:
            self.offsets.append(x)
            x += device.span() + DEVICE_GAP
        self.inner = (-RING_GAP, min(self.rail_y.values()) - LINE_PITCH,
                      x - DEVICE_GAP + RING_GAP, max(self.line_y.values()) + LINE_PITCH)
        margin = TIE + OXIDE_EDGE
        self.extent = (self.inner[0] - margin, self.inner[1] - margin, self.inner[2] + margin, self.inner[3] + margin)

    def size(self):
        return self.extent[2] - self.extent[0], self.extent[3] - self.extent[1]

    def draw(self, draw, bottom):
        dx, dy = BAND_LEFT - self.extent[0], bottom - self.extent[1]
        self.origin = (dx, dy)
        vias = defaultdict(list)
        for device, offset in zip(self.devices, self.offsets):
            self.draw_device(draw, device, dx + offset, dy, vias)
        self.draw_ring(draw, dx, dy, vias)

        # Join every rail and gate line to its trunk
        for (net, y), xs in sorted(vias.items()):
            far = max(xs) + 0.25 if TRUNKS[net][0] < min(xs) else min(xs) - 0.25
            draw.tap(net, far, y)
        return dy + self.extent[3]

    def draw_device(self, draw, device, x0, y0, vias):
        width, length = device.width, device.length
        top = y0 + width
        draw.box(ACTIV, x0, y0, x0 + device.span(), top)

        # Contact every diffusion and run its strip down to the rail
        count = int((width - 0.14 - CONTACT) / CONTACT_PITCH + 1e-6) + 1
        for index, net in enumerate(device.nets):
            x = x0 + device.diffusion_x(index)
            for k in range(count):
                draw.rect(CONT, x, y0 + width / 2 + (k - (count - 1) / 2) * CONTACT_PITCH, CONTACT, CONTACT)
            rail = y0 + self.rail_y[net]
            draw.box(METAL1, x - STRIP / 2, rail - PAD_Y / 2, x + STRIP / 2, top)
            draw.via1(x, rail)
            vias[net, rail].append(x)

        # Draw the fingers up to a contacted poly bar for each run of one gate net
        for index in range(len(device.gates)):
            left = x0 + device.gate_left(index)
            draw.box(GATPOLY, left, y0 - ENDCAP, left + length, top + BAR_GAP + BAR)
        for first, last, net in runs(device.gates):
            left = x0 + device.gate_left(first)
            right = x0 + device.gate_left(last) + length
            middle = top + BAR_GAP + BAR / 2
            draw.box(GATPOLY, left, top + BAR_GAP, right, top + BAR_GAP + BAR)
            contacts = int((right - left - 0.14 - CONTACT) / CONTACT_PITCH + 1e-6) + 1
            for k in range(contacts):
                draw.rect(CONT, (left + right) / 2 + (k - (contacts - 1) / 2) * CONTACT_PITCH, middle, CONTACT, CONTACT)
            draw.box(METAL1, left, middle - 0.13, right, middle + 0.13)
            line = y0 + self.line_y[net]
            centre = snap((left + right) / 2)
            draw.box(METAL1, centre - PAD_X / 2, middle, centre + PAD_X / 2, line + PAD_Y / 2)
            draw.via1(centre, line)
            vias[net, line].append(centre)

        # Cover a PMOS row with p+ implant, bars included
        if self.kind == "p":
            draw.box(PSD, x0 - 0.18, y0 - 0.4, x0 + device.span() + 0.18, top + BAR_GAP + BAR + 0.3)

    def draw_ring(self, draw, dx, dy, vias):
        left, bottom, right, top = (value + shift for value, shift in zip(self.inner, (dx, dy, dx, dy)))
        sides = [(left - TIE, bottom - TIE, left, top + TIE), (right, bottom - TIE, right + TIE, top + TIE),
                 (left, bottom - TIE, right, bottom), (left, top, right, top + TIE)]
        for side in sides:
            draw.box(ACTIV, *side)
            if self.kind == "n":
                draw.box(PSD, side[0] - 0.05, side[1] - 0.05, side[2] + 0.05, side[3] + 0.05)

        # Contact the ring every micron along each side
        half = TIE / 2
        for x in (left - half, right + half):
            draw.box(METAL1, x - TIE_METAL / 2, bottom - half - TIE_METAL / 2, x + TIE_METAL / 2, top + half + TIE_METAL / 2)
            steps = int((top - bottom + TIE) / 1.0)
            for k in range(steps + 1):
                draw.rect(CONT, x, bottom - half + k * (top - bottom + TIE) / max(steps, 1), CONTACT, CONTACT)
        for y in (bottom - half, top + half):
            draw.box(METAL1, left - half, y - TIE_METAL / 2, right + half, y + TIE_METAL / 2)
            steps = int((right - left) / 1.0)
            for k in range(1, steps):
                draw.rect(CONT, left + k * (right - left) / steps, y, CONTACT, CONTACT)

        # Tie the ring to its net where the rail crosses the left side
        rail = dy + self.rail_y[self.well]
        draw.rect(VIA1, left - half, rail, VIA, VIA)
        vias[self.well, rail].append(left - half)

        # Add the well and the thick oxide
        if self.kind == "p":
            edge = TIE + WELL_EDGE
            draw.box(NWELL, left - edge, bottom - edge, right + edge, top + edge)
        edge = TIE + OXIDE_EDGE
        draw.box(THICK_OXIDE, left - edge, bottom - edge, right + edge, top + edge)


def stack_tab(draw, x_plate, x_end, y, net, top_plate):
    """Take a plate out to the net's bus on Metal4, from TopMetal1 or from Metal5."""
    island = x_plate + 1.0
    if top_plate:
        draw.box(TOPMETAL1, x_plate - MIM_EDGE - PLATE_INSET - 0.5, y - TAB / 2, island + 2.7, y + TAB / 2)
        draw.box(METAL5, island, y - TAB / 2, island + 3.0, y + TAB / 2)
        for x in (island + 0.7, island + 1.8):
            draw.rect(TOPVIA1, x, y, 0.42, 0.42)
    else:
        draw.box(METAL5, x_plate - 0.5, y - TAB / 2, island + 3.0, y + TAB / 2)
    draw.vias(VIA4, island, y - TAB / 2, island + 3.0, y + TAB / 2, VIA, 0.29, 0.1)
    trunk_x, width = TRUNKS[net]
    draw.box(METAL4, island, y - TAB / 2, trunk_x + width / 2, y + TAB / 2)
    draw.vias(VIA3, trunk_x - width / 2, y - TAB / 2, trunk_x + width / 2, y + TAB / 2, VIA, 0.29, 0.1)
    draw.taps[net].append(y)


def draw_column(draw):
    """Draw the feedback capacitors as one column of halves, with dummy edges."""
    plate_right = CAP_W + 2 * MIM_EDGE
    centres = defaultdict(list)
    for index, unit in enumerate(COLUMN):
        top_net, bottom_net = PLATES[unit]
        for half in range(2):
            base = COLUMN_Y + (2 * index + half) * HALF_PITCH
            draw.place("cmim", {"w": f"{CAP_W}u", "l": f"{HALF_L}u"}, MIM_EDGE, base + MIM_EDGE)
            centre = base + HALF_L / 2 + MIM_EDGE
            stack_tab(draw, plate_right, None, centre + TAB_OFFSET, top_net, top_plate=True)
            stack_tab(draw, plate_right, None, centre - TAB_OFFSET, bottom_net, top_plate=False)
            centres[unit].append(centre)

    # Put plate strips without MIM beyond both end units, tied to VSSA
    for bottom in (COLUMN_Y - 1.0 - EDGE_STRIP, COLUMN_Y + 2 * len(COLUMN) * HALF_PITCH):
        inset = MIM_EDGE + PLATE_INSET
        draw.box(METAL5, 0, bottom, plate_right, bottom + EDGE_STRIP)
        draw.box(TOPMETAL1, inset, bottom + inset, plate_right - inset, bottom + EDGE_STRIP - inset)
        for x in (10.0, 40.0, 70.0):
            draw.rect(TOPVIA1, x, bottom + EDGE_STRIP / 2, 0.42, 0.42)
        stack_tab(draw, plate_right, None, bottom + EDGE_STRIP / 2, "VSSA", top_plate=False)
    return centres


def draw_miller(draw):
    """Draw CC with its bottom plate to INT and its top plate through RZ to X."""
    x, y = CC_ORIGIN
    draw.place("cmim", {"w": f"{CC_SIZE}u", "l": f"{CC_SIZE}u"}, x, y)
    draw.place("rppd", {"w": "1u", "l": "11u", "b": "0"}, *RZ_ORIGIN)

    # Take the bottom plate left to the INT bus
    left = x - MIM_EDGE
    draw.box(METAL5, left - 3.0, CC_INT_Y - TAB / 2, left + 0.5, CC_INT_Y + TAB / 2)
    draw.vias(VIA4, left - 3.0, CC_INT_Y - TAB / 2, left, CC_INT_Y + TAB / 2, VIA, 0.29, 0.1)
    trunk_x, width = TRUNKS["INT"]
    draw.box(METAL4, trunk_x - width / 2, CC_INT_Y - TAB / 2, left, CC_INT_Y + TAB / 2)
    draw.vias(VIA3, trunk_x - width / 2, CC_INT_Y - TAB / 2, trunk_x + width / 2, CC_INT_Y + TAB / 2, VIA, 0.29, 0.1)
    draw.taps["INT"].append(CC_INT_Y)

    # Take the top plate right to the resistor's upper end
    terminal_x = RZ_ORIGIN[0] + 0.5
    z_y, x_y = RZ_ORIGIN[1] + 11.28, RZ_ORIGIN[1] - 0.28
    plate_right = x + CC_SIZE + MIM_EDGE
    island = plate_right + 1.0
    draw.box(TOPMETAL1, x + CC_SIZE - PLATE_INSET - 0.5, z_y - TAB / 2, island + 2.7, z_y + TAB / 2)
    draw.box(METAL5, island, z_y - TAB / 2, island + 3.0, z_y + TAB / 2)
    for tv_x in (island + 0.7, island + 1.8):
        draw.rect(TOPVIA1, tv_x, z_y, 0.42, 0.42)
    draw.vias(VIA4, island, z_y - TAB / 2, island + 3.0, z_y + TAB / 2, VIA, 0.29, 0.1)
    draw.box(METAL4, island, z_y - TAB / 2, terminal_x + 0.6, z_y + TAB / 2)
    draw.rect(VIA3, terminal_x, z_y, VIA, VIA)
    draw.rect(METAL3, terminal_x, z_y, 0.6, 0.6)
    draw.rect(VIA2, terminal_x, z_y, VIA, VIA)
    draw.rect(METAL2, terminal_x, z_y, 0.6, 0.6)
    draw.rect(VIA1, terminal_x, z_y, VIA, VIA)

    # Run the lower end to the X trunk
    draw.rect(VIA1, terminal_x, x_y, VIA, VIA)
    draw.tap("X", terminal_x + 0.25, x_y)


def draw_trunks(draw):
    """Draw each net's vertical trunk over the reach of its taps, and label the ports."""
    for net, ys in sorted(draw.taps.items()):
        x, width = TRUNKS[net]
        bottom, top = min(ys) - 1.0, max(ys) + 1.0
        draw.box(METAL3, x - width / 2, bottom, x + width / 2, top)
        if net in PORTS:
            draw.box(METAL3_PIN, x - width / 2, top - 1.0, x + width / 2, top)
            draw.label(METAL3_LABEL, net, x, top - 0.5)
    missing = [port for port in PORTS if port not in draw.taps]
    if missing:
        raise SystemExit(f"ports without a trunk: {' '.join(missing)}")


def chain(*groups):
    return [net for group in groups for net in group]


def bands():
    # Amplifier: load pair and second stage, input quad, PMOS mirrors and clamp
    load = Device("XM3/XM4", 5.0, 5.0, ["D2"] * 4, ["X", "VSSA", "D2", "VSSA", "X"])
    second = Device("XM5", 9.0, 1.0, ["X"] * 2, ["VSSA", "INT", "VSSA"])
    quad = Device("XM1/XM2", 3.75, 3.0, chain(["TAIL"], ["REF"] * 2, ["INN"] * 4, ["REF"] * 2, ["TAIL"]),
                  ["TAIL", "TAIL", "X", "TAIL", "D2", "TAIL", "D2", "TAIL", "X", "TAIL", "TAIL"])
    mirror = Device("XM6/XMT/XMB", 10.0, 2.0, ["IB"] * 23,
                    chain(["INT", "VDDA"] * 5, ["TAIL", "VDDA", "IB", "VDDA", "TAIL", "VDDA"], ["INT", "VDDA"] * 4))
    clamp = Device("XMC", 10.0, 1.0, ["D2"], ["X", "VSSA"])

    # Integrator switches, SUM side first
    switches = [
        Device("XMS", 7.0, 0.5, ["RSTH"], ["INT", "SUM"]),
        Device("XMD", 3.5, 0.5, ["RSTB"], ["SUM", "SUM"]),
        Device("XMGS", 10.0, 0.5, ["GH"] * 2, ["CFS", "SUM", "CFS"]),
        Device("XMGN", 10.0, 0.5, ["GH"] * 2, ["CFI", "INT", "CFI"]),
        Device("XMHS", 1.0, 0.5, ["GB"], ["CFS", "REF"]),
        Device("XMHI", 1.0, 0.5, ["GB"], ["CFI", "REF"]),
        Device("XMIN", 1.0, 0.5, ["RSTH"], ["RSTB", "VSSA"]),
        Device("XMGBN", 1.0, 0.5, ["GH"], ["GB", "VSSA"]),
    ]
    pswitches = [
        Device("XMGP", 10.0, 0.5, ["GB"] * 4, ["INT", "CFI", "INT", "CFI", "INT"]),
        Device("XMIP", 2.0, 0.5, ["RSTH"], ["RSTB", "VDDA"]),
        Device("XMGBP", 2.0, 0.5, ["GH"], ["GB", "VDDA"]),
    ]
    amplifier = [Band("load", "n", "VSSA", [load, second]), Band("input", "p", "TAIL", [quad]),
                 Band("mirror", "p", "VDDA", [mirror, clamp])]
    integrator = [Band("switch", "n", "VSSA", switches), Band("pswitch", "p", "VDDA", pswitches)]
    return amplifier, integrator


def centroid_report(centres, bands_drawn):
    """Print the centroid offsets of the matched groups."""
    reference = sum(centres["CF"]) / len(centres["CF"])
    low_gain = [y for unit in COLUMN if unit != "CF" for y in centres[unit]]
    print(f"CF2 centroid offset from CF: {sum(low_gain) / len(low_gain) - reference:+.3f} um (y)")
    for band in bands_drawn:
        for device in band.devices:
            if device.name not in ("XM1/XM2", "XM3/XM4"):
                continue
            fingers = defaultdict(list)
            for index, gate in enumerate(device.gates):
                drains = {device.nets[index], device.nets[index + 1]}
                owner = "X" if "X" in drains else "D2" if "D2" in drains else None
                if owner:
                    fingers[owner].append(device.gate_left(index) + device.length / 2)
            a, b = (sum(fingers[key]) / len(fingers[key]) for key in ("X", "D2"))
            print(f"{device.name}: {len(fingers['X'])} + {len(fingers['D2'])} fingers, "
                  f"centroid offset {a - b:+.3f} um (x)")


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell = layout.create_cell("integrator")
    draw = Drawing(cell)

    # Place the capacitor column, CC and RZ, then flatten the PCells
    centres = draw_column(draw)
    draw_miller(draw)
    cell.flatten(True)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 0 or info.layer == 63:
            cell.shapes(index).clear()
    print(f"column: {len(COLUMN)} units of two {CAP_W} x {HALF_L} um halves, CC {CC_SIZE} um square")

    # Stack the amplifier above CC, and centre the switches on CF
    amplifier, integrator = bands()
    bottom = CC_ORIGIN[1] + CC_SIZE + MIM_EDGE + BAND_GAP
    for band in amplifier:
        bottom = band.draw(draw, bottom) + BAND_GAP
    cf_centre = sum(centres["CF"]) / 2
    bottom = max(bottom, cf_centre - integrator[0].size()[1] / 2)
    for band in integrator:
        bottom = band.draw(draw, bottom) + BAND_GAP
    for band in amplifier + integrator:
        width, height = band.size()
        print(f"band {band.name:8s} {width:6.2f} x {height:5.2f} um at y {band.origin[1] + band.extent[1]:6.2f}, "
              f"{len(band.rails)} rails, {len(band.lines)} gate lines")

    draw_trunks(draw)
    centroid_report(centres, amplifier + integrator)
    box = cell.dbbox()
    print(f"cell integrator: {box.width():.2f} x {box.height():.2f} um")
    if box.width() > 200.0:
        raise SystemExit(f"cell is {box.width():.2f} um wide, over the 200 um column")

    write_gds(layout, path, "layout/integrator.py")


# Take the output from -rd output=PATH when run under klayout
target = globals().get("output") or os.environ.get("INTEGRATOR_GDS") or str(ROOT / "build" / "layout" / "integrator.gds")
build(pathlib.Path(target))
