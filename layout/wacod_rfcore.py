import argparse
import math
import pathlib

import gdstk

# LAYERS
POLY = 5
CONT = 6
EXTBLOCK = 111
METAL = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67, 6: 126}
VIA = {1: 19, 2: 29, 3: 49, 4: 66, 5: 125}
PIN_TEXT = 25

CUT = 0.19
CUT_PITCH = 0.48   # V1.b1 and alike: arrays over 3 by 3 need 0.29 um
PAD = 0.4


# DRAWING HELPERS
class Drawing:
    def __init__(self, name, pcells, parent=None):
        if parent is None:
            self.library = gdstk.Library(name, unit=1e-6, precision=1e-9)
            self.variants = {}
        else:
            self.library = parent.library
            self.variants = parent.variants
        self.top = self.library.new_cell(name)
        self.pcells = pcells
        self.pins = []

    def part(self, name):
        return Drawing(name, self.pcells, parent=self)

    def add(self, part, x, y, labels=()):
        self.top.add(gdstk.Reference(part.top, (x, y)))
        for text, level, u, v in part.pins:
            if text in labels:
                self.pin(text, level, x + u, y + v)

    def variant(self, name):
        if name not in self.variants:
            source = gdstk.read_gds(str(self.pcells / f"{name}.gds"))
            cell = source.top_level()[0]
            cell.name = "pc_" + name
            self.library.add(cell)
            self.variants[name] = cell
        return self.variants[name]

    def place(self, name, x, y, mirror=False, rotation=0):
        # mirror flips about the device's own y axis
        if mirror:
            reference = gdstk.Reference(self.variant(name), (x, y), rotation=math.pi + rotation, x_reflection=True)
        else:
            reference = gdstk.Reference(self.variant(name), (x, y), rotation=rotation)
        self.top.add(reference)
        return Frame(x, y, mirror, rotation)

    def box(self, layer, x0, y0, x1, y1, datatype=0):
        self.top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                     layer=layer, datatype=datatype))

    def metal(self, level, x0, y0, x1, y1):
        self.box(METAL[level], x0, y0, x1, y1)

    def cuts(self, level, x0, y0, x1, y1, margin=0.1):
        """Fill a box with cuts of via level (1 is Via1) and return how many."""
        x0, x1 = min(x0, x1) + margin, max(x0, x1) - margin
        y0, y1 = min(y0, y1) + margin, max(y0, y1) - margin
        columns = max(1, int((x1 - x0 - CUT) / CUT_PITCH + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - CUT) / CUT_PITCH + 1e-6) + 1)
        left = (x0 + x1) / 2 - ((columns - 1) * CUT_PITCH + CUT) / 2
        bottom = (y0 + y1) / 2 - ((rows - 1) * CUT_PITCH + CUT) / 2
        for column in range(columns):
            for row in range(rows):
                x = round(left + column * CUT_PITCH, 3)
                y = round(bottom + row * CUT_PITCH, 3)
                self.box(VIA[level], x, y, x + CUT, y + CUT)
        return columns * rows

    def stack(self, x, y, low, high, width=PAD, height=PAD):
        """Vias from metal low to metal high centred on (x, y), with a pad on every metal."""
        for level in range(low, high + 1):
            w, h = (width, height) if level == low else (max(width, PAD), max(height, PAD))
            self.metal(level, x - w / 2, y - h / 2, x + w / 2, y + h / 2)
        for level in range(low, high):
            self.cuts(level, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def pin(self, text, level, x, y):
        self.pins.append((text, level, x, y))
        self.top.add(gdstk.Label(text, (x, y), layer=METAL[level], texttype=PIN_TEXT))


class Frame:
    """Maps a placed variant's own coordinates to the top cell."""

    def __init__(self, x, y, mirror, rotation):
        self.x, self.y, self.mirror, self.rotation = x, y, mirror, rotation

    def point(self, u, v):
        if self.mirror:
            u = -u
        c, s = round(math.cos(self.rotation)), round(math.sin(self.rotation))
        return self.x + c * u - s * v, self.y + s * u + c * v

    def rect(self, u0, v0, u1, v1):
        (x0, y0), (x1, y1) = self.point(u0, v0), self.point(u1, v1)
        return min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)


def symmetric(drawing, level, x0, y0, x1, y1):
    """A box and its image about x = 0."""
    drawing.metal(level, x0, y0, x1, y1)
    drawing.metal(level, -x1, y0, -x0, y1)


# PAIR
# Q1 and Q2 are mirror images about x = 0 with their pSD edges touching; every route of one
# is the image of the other's.
BASE_X = 11.15     # base drops and isolation resistors, outside the tank capacitor's ground strap
SENSE_HEAD_BARS = 8  # extra contact bars on each head of the sense resistor


def rsil_heads(drawing, frame, length, width):
    """Extra contact bars on both heads of an rsil, with Metal1 over them; returns the pad boxes.

    The bars sit at a 0.44 um pitch because contact bars need 0.28 um between them (CntB.b).
    """
    pads = []
    for sign, edge in ((1, length + 0.35), (-1, -0.35)):
        far = edge + sign * 0.44 * SENSE_HEAD_BARS
        drawing.box(POLY, *frame.rect(0, edge - sign * 0.01, width, far))
        drawing.box(EXTBLOCK, *frame.rect(-0.18, edge, width + 0.18, far + sign * 0.18))
        for bar in range(SENSE_HEAD_BARS):
            near = edge + sign * (0.21 + 0.44 * bar)
            drawing.box(CONT, *frame.rect(0.07, near, width - 0.07, near + sign * 0.16))
        start = edge - sign * 0.28
        pads.append(frame.rect(0.02, start, width - 0.02, far + sign * 0.25))
    for box in pads:
        drawing.metal(1, *box)
    return pads


def draw_pair(drawing, labels):
    q1 = drawing.place("npn_nx2", -5.2, 0)
    drawing.place("npn_nx2", 5.2, 0, mirror=True)

    # EMITTERS: one Metal2 plate across both emitter bars
    e0 = q1.rect(-0.925, -0.785, 2.775, 0.77)
    drawing.metal(2, e0[0], e0[1], -e0[0], e0[3])

    # COLLECTORS: Metal1 bars joined, lifted to Metal3 along their length
    c0 = q1.rect(-0.925, 1.02, 2.775, 1.46)
    drawing.metal(1, c0[0], c0[1], -c0[0], c0[3])
    drawing.metal(2, c0[0], c0[1], -c0[0], c0[3])
    drawing.metal(3, c0[0], c0[1], -c0[0], 5.2)
    drawing.cuts(1, c0[0], c0[1], -c0[0], c0[3], margin=0.12)
    drawing.cuts(2, c0[0], c0[1], -c0[0], c0[3], margin=0.12)

    # BASES: Via1 on the bars, out to the sides on Metal2 below the emitter plate
    b0 = q1.rect(-0.975, -1.26, 2.825, -1.02)
    for side in (-1, 1):
        drawing.box(VIA[1], side * 4.6 - 0.095, -1.235, side * 4.6 + 0.095, -1.045)
        drawing.box(VIA[1], side * 5.8 - 0.095, -1.235, side * 5.8 + 0.095, -1.045)
    symmetric(drawing, 2, -BASE_X - 0.2, -1.24, -4.45, -1.04)
    symmetric(drawing, 2, -BASE_X - 0.2, -2.2, -BASE_X + 0.2, -1.04)
    drawing.pin("b1", 2, -BASE_X, -1.6)
    drawing.pin("b2", 2, BASE_X, -1.6)

    # SENSE RESISTOR
    # Rs = 16.2 ohm drawn. Contacts and vias in series, counted with Magic's 15 ohm a contact
    # and 9 ohm a Via1: 9 contact bars of 11 cuts on each head, 0.15 ohm a head; 64 Via1 on the
    # emitter side, 0.14 ohm; the ground side stays on Metal1. 0.44 ohm in all, under 3 % of Rs.
    rs = drawing.place("rsil_sense", -2.0, -17.0)
    top, bottom = rsil_heads(drawing, rs, 8.0, 4.0)
    drawing.metal(2, top[0], top[1], top[2], e0[3])
    vias = drawing.cuts(1, top[0], top[1], top[2], top[3])

    # GROUND: Metal1 plate under the resistor, with the substrate tap
    drawing.place("ptap", -0.39, bottom[1] - 1.8)
    drawing.pin("vss", 1, 3.5, bottom[1] - 1.2)

    # TANK CAPACITOR: top plate out on TopMetal1 to a Metal5 island over the collectors
    cap = drawing.place("cmim_tank", -7.0, 6.6)
    drawing.box(METAL[6], -4.0, 3.7, 4.0, 7.2)
    for level in (3, 4, 5):
        drawing.metal(level, -4.0, 3.9, 4.0, 5.1)
    for column in range(8):
        x = -3.2 + 0.84 * column
        drawing.box(VIA[5], x, 4.29, x + 0.42, 4.71)
    drawing.cuts(3, -4.0, 3.9, 4.0, 5.1)
    drawing.cuts(4, -4.0, 3.9, 4.0, 5.1)

    # bottom plate to ground down the left side on Metal4
    plate = cap.rect(-0.6, -0.6, 14.6, 14.6)
    drawing.metal(5, -10.0, plate[1], plate[0] + 0.3, plate[3])
    drawing.metal(4, -10.0, plate[1], -8.2, plate[3])
    drawing.cuts(4, -10.0, plate[1], -8.2, plate[3])
    ground = (-10.0, bottom[1] - 2.5, 5.0, bottom[3])
    drawing.metal(1, *ground)
    drawing.metal(4, -10.0, ground[1], -8.2, plate[1])
    for level in (1, 2, 3):
        drawing.metal(level, -10.0, ground[1], -8.2, ground[1] + 2.0)
        drawing.cuts(level, -10.0, ground[1], -8.2, ground[1] + 2.0)

    # DAMPING RESISTOR: tank at its lower head, vdd at its upper
    rt = drawing.place("rppd_damp", 10.0, 2.6)
    lower = rt.rect(0.02, -0.43, 0.98, -0.13)
    upper = rt.rect(0.02, 1.33, 0.98, 1.63)
    drawing.metal(3, -c0[0] - 0.5, 1.4, 11.0, 2.6)
    drawing.stack(10.5, lower[1] + 0.15, 1, 3, width=0.9, height=0.3)
    drawing.metal(3, 10.0, lower[1], 11.0, 2.6)
    drawing.stack(10.5, upper[1] + 0.15, 1, 2, width=0.9, height=0.3)
    drawing.pin("tank", 2, 0.0, 1.24)
    if labels:
        drawing.pin("vdd", 2, 10.5, upper[1] + 0.15)
        drawing.pin("sense", 2, 0.0, -2.0)
    return {"plate": plate, "ground": ground, "sense_vias": vias}


# DAC
# Unit fingers (0.3u x 2u) in a 9 by 11 common-centroid array with a dummy at each row end.
# Every row has a Metal1 vss rail and a Metal2 gate rail below it and one Metal3 track a drain
# net above it; the tracks end on Metal4 trunks at the array's right.
UNIT_PITCH = 3.2
ROW_PITCH = 6.2
ROWS, COLUMNS = 9, 11
DRAINS = ["t0", "t1", "t2", "t3", "t4", "t5", "idac"]
FINGERS = {"t1": 2, "t2": 4, "t3": 8, "t4": 16, "t5": 32, "idac": 36}
TRUNK_X = 42.0
TRUNK_PITCH = 0.9


def track_y(index):
    return 1.3 + 0.55 * index


def centroid_plan():
    """Drain net of every active unit: bit 0 at the centre, every other net in point-symmetric pairs."""
    centre = (ROWS // 2, COLUMNS // 2)
    plan = {centre: "t0"}
    pairs = [(r, c) for r in range(ROWS) for c in range(COLUMNS) if (r, c) < (ROWS - 1 - r, COLUMNS - 1 - c)]
    pairs.sort(key=lambda cell: ((cell[0] - centre[0]) ** 2 + (cell[1] - centre[1]) ** 2, cell))
    given = {net: 0 for net in FINGERS}
    for cell in pairs:
        # the net furthest behind its share takes the next pair, so each spreads from the centre out
        net = min(FINGERS, key=lambda n: (given[n] / FINGERS[n], -FINGERS[n]))
        given[net] += 2
        plan[cell] = net
        plan[(ROWS - 1 - cell[0], COLUMNS - 1 - cell[1])] = net
    return plan


def unit_gate(drawing, x, y):
    """Poly pad and contact under a unit's gate; returns the pad centre."""
    drawing.box(POLY, x + 1.19, y - 0.75, x + 1.49, y - 0.17)
    drawing.box(CONT, x + 1.26, y - 0.68, x + 1.42, y - 0.52)
    drawing.metal(1, x + 1.19, y - 0.75, x + 1.49, y - 0.45)
    return x + 1.34, y - 0.6


def draw_unit_array(drawing):
    plan = centroid_plan()
    right = (COLUMNS + 1) * UNIT_PITCH + 2.68
    trunk_top = (ROWS - 1) * ROW_PITCH + track_y(len(DRAINS) - 1) + 0.3
    for row in range(ROWS):
        y = row * ROW_PITCH
        drawing.metal(1, -1.0, y - 1.5, right, y - 1.0)
        drawing.metal(2, 0.0, y - 0.8, TRUNK_X + 6 * TRUNK_PITCH + 0.4, y - 0.4)
        for index, net in enumerate(DRAINS):
            x_end = TRUNK_X + index * TRUNK_PITCH + 0.4
            drawing.metal(3, 0.0, y + track_y(index), x_end, y + track_y(index) + 0.3)
            drawing.cuts(3, x_end - 0.4, y + track_y(index), x_end, y + track_y(index) + 0.3, margin=0.05)
        drawing.stack(TRUNK_X + 6 * TRUNK_PITCH + 0.2, y - 0.6, 2, 4)
        # substrate taps under the rail keep every finger within the 20 um of LU.b
        for x in (0.8, 20.0, 39.2):
            drawing.place("ptap", x, y - 2.42)
            drawing.metal(1, x + 0.14, y - 2.33, x + 0.64, y - 1.4)
        for column in range(COLUMNS + 2):
            x = column * UNIT_PITCH
            drawing.place("nmos_unit", x, y)
            gate = unit_gate(drawing, x, y)
            drawing.metal(1, x, y - 1.5, x + 0.3, y + 0.3)
            net = plan.get((row, column - 1)) if 0 < column <= COLUMNS else None
            if net is None:
                # dummy: gate and drain to the vss rail
                drawing.metal(1, x + 1.19, y - 1.5, x + 1.49, y - 0.45)
                drawing.metal(1, x + 2.38, y - 1.5, x + 2.68, y + 0.3)
                continue
            drawing.box(VIA[1], gate[0] - 0.095, gate[1] - 0.095, gate[0] + 0.095, gate[1] + 0.095)
            top = y + track_y(DRAINS.index(net)) + 0.35
            drawing.metal(1, x + 2.38, y, x + 2.68, y + 1.0)
            drawing.box(VIA[1], x + 2.435, y + 0.655, x + 2.625, y + 0.845)
            drawing.metal(2, x + 2.33, y + 0.55, x + 2.73, top)
            drawing.cuts(2, x + 2.33, top - 0.4, x + 2.73, top)
    drawing.metal(1, -1.0, -1.5, -0.5, (ROWS - 1) * ROW_PITCH - 1.0)
    for index in range(len(DRAINS)):
        x = TRUNK_X + index * TRUNK_PITCH
        drawing.metal(4, x, -50.0 if index < 6 else -16.0, x + 0.4, trunk_top)
    return plan


# PERIPHERY
# Twelve rows going up, two a bit: inverter A with switch xmn (gate e), then inverter C with
# switch xmp (gate d). Switch sources reach the t trunks on Metal1 below the array.
PERIPHERY_Y = -50.0
PERIPHERY_PITCH = 4.0
SWITCH_X = 49.0
ON_X, OP_X = SWITCH_X + 1.3, SWITCH_X + 2.1
NMOS_X = SWITCH_X + 3.6
PMOS_X = NMOS_X + 2.5
VSS_X = NMOS_X - 0.8
VDD_X = PMOS_X + 1.6
SWITCHES = {0: "nmos_step", 1: "nmos_step", 2: "nmos_step", 3: "nmos_step", 4: "nmos_step4", 5: "nmos_step5"}
SWITCH_W = {0: 0.5, 1: 0.5, 2: 0.5, 3: 0.5, 4: 1.0, 5: 2.0}


def inverter_gate(drawing, x, y):
    drawing.box(POLY, x + 0.34, y - 0.75, x + 0.47, y - 0.17)
    drawing.box(POLY, x + 0.34, y - 0.75, x + 0.64, y - 0.45)
    drawing.box(CONT, x + 0.41, y - 0.68, x + 0.57, y - 0.52)


def draw_periphery(drawing):
    top = PERIPHERY_Y + 11 * PERIPHERY_PITCH + 1.0
    for row in range(12):
        bit, second = divmod(row, 2)
        y = PERIPHERY_Y + row * PERIPHERY_PITCH
        width = SWITCH_W[bit]

        # switch: source to its t trunk, drain to op or on, gate pad above
        drawing.place(SWITCHES[bit], SWITCH_X, y)
        trunk = TRUNK_X + bit * TRUNK_PITCH
        drawing.metal(1, trunk, y - 0.05, SWITCH_X + 0.23, y + 0.35)
        drawing.stack(trunk + 0.2, y + 0.15, 1, 4)
        drain_x = OP_X if second else ON_X
        drawing.metal(1, SWITCH_X + 0.58, y - 0.05, drain_x + 0.2, y + 0.35)
        drawing.stack(drain_x, y + 0.15, 1, 3)
        drawing.box(POLY, SWITCH_X + 0.34, y + width + 0.17, SWITCH_X + 0.47, y + width + 0.75)
        drawing.box(POLY, SWITCH_X + 0.34, y + width + 0.45, SWITCH_X + 0.64, y + width + 0.75)
        drawing.box(CONT, SWITCH_X + 0.41, y + width + 0.52, SWITCH_X + 0.57, y + width + 0.68)
        drawing.metal(1, SWITCH_X + 0.34, y + width + 0.45, SWITCH_X + 0.64, y + width + 0.75)
        drawing.box(VIA[1], SWITCH_X + 0.395, y + width + 0.505, SWITCH_X + 0.585, y + width + 0.695)

        # inverter: NMOS source left to vss, PMOS source right to vdd, drains bridged
        drawing.place("nmos_inv", NMOS_X, y)
        drawing.place("pmos_inv", PMOS_X, y)
        inverter_gate(drawing, NMOS_X, y)
        inverter_gate(drawing, PMOS_X, y)
        drawing.metal(1, VSS_X, y - 0.05, NMOS_X + 0.23, y + 0.35)
        drawing.metal(1, PMOS_X + 0.58, y - 0.05, VDD_X + 0.4, y + 0.35)
        drawing.metal(1, NMOS_X + 0.58, y, PMOS_X + 0.23, y + 0.3)
        drawing.metal(1, NMOS_X + 0.34, y - 0.75, PMOS_X + 0.64, y - 0.45)

        # output up to the switch gate on Metal2
        drawing.box(VIA[1], NMOS_X + 0.805, y + 0.055, NMOS_X + 0.995, y + 0.245)
        drawing.metal(2, NMOS_X + 0.7, y - 0.05, NMOS_X + 1.1, y + width + 0.8)
        drawing.metal(2, SWITCH_X + 0.29, y + width + 0.4, NMOS_X + 1.1, y + width + 0.8)
        if not second:
            drawing.place("ptap", VSS_X, y + 1.5)
            drawing.metal(1, VSS_X, y + 1.59, VSS_X + 0.4, y + 2.19)
            drawing.place("ntap", PMOS_X - 0.1, y + 1.4)
            drawing.metal(1, PMOS_X - 0.02, y + 1.7, VDD_X + 0.4, y + 2.1)
        if second:
            # inverter C takes e from inverter A in the row below
            drawing.metal(1, NMOS_X + 1.4, y - PERIPHERY_PITCH, NMOS_X + 1.7, y - 0.45)
        else:
            drawing.box(VIA[1], PMOS_X + 0.395, y - 0.695, PMOS_X + 0.585, y - 0.505)
            drawing.metal(2, PMOS_X + 0.29, y - 0.8, VDD_X + 1.6, y - 0.4)
            drawing.pin(f"c{bit}", 2, VDD_X + 1.4, y - 0.6)

    # RAILS AND WELL
    drawing.metal(1, VSS_X, PERIPHERY_Y - 0.5, VSS_X + 0.4, -1.9)
    drawing.metal(1, -1.0, -2.3, VSS_X + 0.4, -1.9)
    drawing.metal(1, VDD_X, PERIPHERY_Y - 3.0, VDD_X + 0.4, top)
    drawing.box(31, PMOS_X - 0.5, PERIPHERY_Y - 3.5, PMOS_X + 1.4, top)
    drawing.place("ntap", PMOS_X - 0.1, PERIPHERY_Y - 2.8)
    drawing.metal(1, PMOS_X, PERIPHERY_Y - 2.6, VDD_X + 0.4, PERIPHERY_Y - 2.0)
    for x in (ON_X, OP_X):
        drawing.metal(3, x - 0.2, PERIPHERY_Y - 0.05, x + 0.2, 2.0)
    drawing.pin("vdd", 1, VDD_X + 0.2, top - 0.5)


def draw_dac(drawing):
    draw_unit_array(drawing)
    draw_periphery(drawing)

    # the isolation resistors to b1 and b2 sit beside the pair (draw_rfcore)

    # HOLD CAPACITOR: top plate on TopMetal1 to the idac trunk, bottom plate to the vss trunk
    drawing.place("cmim_hold", 2.0, -24.0)
    drawing.box(METAL[6], 19.0, -16.0, TRUNK_X + 6 * TRUNK_PITCH + 1.4, -14.36)
    island = (TRUNK_X + 6 * TRUNK_PITCH, -15.8, TRUNK_X + 6 * TRUNK_PITCH + 1.2, -14.56)
    drawing.metal(5, *island)
    drawing.metal(4, *island)
    drawing.cuts(4, *island)
    cx = (island[0] + island[2]) / 2
    drawing.box(VIA[5], cx - 0.21, -15.39, cx + 0.21, -14.97)
    drawing.metal(5, -2.5, -24.6, 1.7, -5.4)
    for level in (1, 2, 3, 4):
        drawing.metal(level, -2.5, -24.6, -0.5, -5.4)
        drawing.cuts(level, -2.5, -24.6, -0.5, -5.4)
    drawing.metal(1, -1.0, -24.6, -0.5, -1.0)
    drawing.pin("vss", 1, -0.75, -3.0)
    drawing.pin("idac", 2, TRUNK_X + 2.0, -0.6)


# DETECTOR
# Devices in one row below a channel of Metal3 tracks, one track a net; the capacitors in one
# row above it. Device pins rise to their tracks on Metal2, capacitor plates drop on Metal4.
# Each group sits under or beside its own capacitors, and the ring's four switches share one layout.
# vss tracks between the pairs keep each net of a pair beside the same neighbours
NETS = ["vss", "vdd", "sense", "sm", "sd", "slp", "rin_p", "rin_n", "vcm", "vss", "det_p", "det_n", "vss",
        "g_p", "vss", "g_n", "vss", "vgb", "lo_p", "lo_n", "le", "vss", "lb1", "vss", "lb2", "vss",
        "idet", "ler", "rf_p", "rf_n"]
TRACK_Y = 1.0
TRACK_PITCH = 0.8
CAP_Y = 25.0
DEVICE_TOP = -1.0
RPPD_HEAD = (0.13, 0.43)
RHIGH_HEAD = (0.15, 0.41)
INPUT_GAP = 4.0              # um added each side of the limiter's input capacitors
RING_FINGER = 3.0            # um, each of the two fingers of a 6u ring switch
# The limiter's bases share one track span, so that each sees the same neighbours and crossings.
# The gate and LO nets keep their own spans: a shared span added 2 to 4 fF to each and lagged the drive.
MATCHED = [("lb1", "lb2")]


class Channel:
    def __init__(self, drawing):
        self.drawing = drawing
        self.reach = {}

    def y(self, net):
        return TRACK_Y + TRACK_PITCH * NETS.index(net) + 0.2

    def touch(self, net, x):
        low, high = self.reach.get(net, (x, x))
        self.reach[net] = (min(low, x), max(high, x))

    def rise(self, net, x, y):
        """Metal2 from (x, y) up to the track of net."""
        self.drawing.metal(2, x - 0.2, y - 0.2, x + 0.2, self.y(net))
        self.drawing.stack(x, self.y(net), 2, 3)
        self.touch(net, x)

    def drop(self, net, x, y):
        """Metal4 from (x, y) down to the track of net."""
        self.drawing.metal(4, x - 0.2, self.y(net), x + 0.2, y + 0.2)
        self.drawing.stack(x, self.y(net), 3, 4)
        self.touch(net, x)

    def draw(self):
        for first, second in MATCHED:
            span = (min(self.reach[first][0], self.reach[second][0]), max(self.reach[first][1], self.reach[second][1]))
            self.reach[first] = self.reach[second] = span
        for net, (low, high) in self.reach.items():
            self.drawing.metal(3, low - 0.2, self.y(net) - 0.2, high + 0.2, self.y(net) + 0.2)

        # SHIELDS: each spans its neighbours and joins the first vss track on Metal4 at the left
        shields = [index for index, net in enumerate(NETS) if net == "vss"][1:]
        for index in shields:
            y = TRACK_Y + TRACK_PITCH * index + 0.2
            low = min(self.reach[NETS[index - 1]][0], self.reach[NETS[index + 1]][0], -2.0)
            high = max(self.reach[NETS[index - 1]][1], self.reach[NETS[index + 1]][1])
            self.drawing.metal(3, low - 0.2, y - 0.2, high + 0.2, y + 0.2)
            self.drawing.stack(-2.0, y, 3, 4)
        self.drawing.stack(-2.0, self.y("vss"), 3, 4)
        self.drawing.metal(4, -2.2, self.y("vss"), -1.8, TRACK_Y + TRACK_PITCH * shields[-1] + 0.2)


def resistor(drawing, channel, name, x, width, length, head, lower, upper, right=False):
    """A vertical resistor whose top sits at DEVICE_TOP; returns the x after it.

    The lower head rises left of the body, or right of it with right=True.
    """
    y = DEVICE_TOP - length - head[1]
    drawing.place(name, x, y)
    side = (x + 0.02, x + width + 1.0) if right else (x - 1.0, x + width - 0.02)
    for v0, v1, (left, end) in ((-head[1], -head[0], side), (length + head[0], length + head[1], (x + 0.02, x + width - 0.02))):
        drawing.cuts(1, x + 0.02, y + v0, x + width - 0.02, y + v1, margin=0.04)
        drawing.metal(2, left, y + v0, end, y + v1)
    channel.rise(lower, x + width + 0.8 if right else x - 0.8, y - head[1] + 0.2)
    channel.rise(upper, x + width / 2, y + length + head[0] + 0.2)
    return x + width + (3.0 if right else 2.0)


def npn(drawing, channel, x, mirror, collector, base, emitter):
    """An npn13G2 Nx=1: emitter out to one side, base to the other, collector straight up."""
    y = DEVICE_TOP - 4.8
    frame = drawing.place("npn_nx1", x, y, mirror=mirror)
    drawing.metal(1, *frame.rect(-0.2, 1.01, 0.2, 4.4))
    drawing.cuts(1, *frame.rect(-0.2, 4.0, 0.2, 4.4))
    drawing.metal(1, *frame.rect(0.975, -1.26, 2.7, -1.02))
    drawing.metal(1, *frame.rect(2.3, -1.34, 2.7, -0.94))
    drawing.cuts(1, *frame.rect(2.3, -1.34, 2.7, -0.94))
    drawing.metal(2, *frame.rect(-2.7, -0.785, -0.925, 0.77))
    channel.rise(collector, *frame.point(0.0, 4.2))
    channel.rise(base, *frame.point(2.5, -1.14))
    channel.rise(emitter, *frame.point(-2.5, -0.585))
    return frame


def tap(drawing, channel, x):
    y = DEVICE_TOP - 0.8
    drawing.place("ptap", x, y)
    drawing.cuts(1, x + 0.14, y + 0.09, x + 0.64, y + 0.69)
    channel.rise("vss", x + 0.39, y + 0.39)
    return x + 2.0


def ring_switch(drawing, channel, x, gate, drain, source):
    """A 6u ng=2 switch: source strips outside joined above, drain strip in the middle, gate below."""
    finger = RING_FINGER
    y = DEVICE_TOP - finger - 0.5
    drawing.place("nmos_ring", x, y)
    for u in (0.34, 0.85):
        drawing.box(POLY, x + u, y - 0.75, x + u + 0.13, y - 0.17)
    drawing.box(POLY, x + 0.34, y - 0.75, x + 0.98, y - 0.45)
    drawing.box(CONT, x + 0.58, y - 0.68, x + 0.74, y - 0.52)
    drawing.metal(1, x - 0.8, y - 0.75, x + 0.98, y - 0.45)
    drawing.cuts(1, x - 0.8, y - 0.75, x - 0.4, y - 0.45, margin=0.05)
    channel.rise(gate, x - 0.6, y - 0.6)
    for u in (0.07, 1.09):
        drawing.metal(1, x + u, y + finger, x + u + 0.16, y + finger + 0.5)
    drawing.metal(1, x + 0.07, y + finger + 0.2, x + 2.0, y + finger + 0.5)
    drawing.cuts(1, x + 1.6, y + finger + 0.2, x + 2.0, y + finger + 0.5, margin=0.05)
    channel.rise(source, x + 1.8, y + finger + 0.35)
    middle = finger / 2
    drawing.metal(1, x + 0.51, y + middle - 0.2, x + 0.81, y + middle + 0.2)
    drawing.cuts(1, x + 0.51, y + middle - 0.2, x + 0.81, y + middle + 0.2, margin=0.05)
    channel.rise(drain, x + 0.66, y + middle)
    return x + 4.0


def replica(drawing, channel, x):
    """Diode-connected replica switch: drain and gate to vgb, source to vcm."""
    y = DEVICE_TOP - 1.75
    drawing.place("nmos_step4", x, y)
    drawing.box(POLY, x + 0.34, y + 1.17, x + 0.47, y + 1.75)
    drawing.box(POLY, x + 0.34, y + 1.45, x + 0.64, y + 1.75)
    drawing.box(CONT, x + 0.41, y + 1.52, x + 0.57, y + 1.68)
    drawing.metal(1, x + 0.34, y + 1.45, x + 0.74, y + 1.75)
    drawing.metal(1, x + 0.58, y + 1.0, x + 0.74, y + 1.75)
    drawing.cuts(1, x + 0.34, y + 1.45, x + 0.74, y + 1.75, margin=0.05)
    channel.rise("vgb", x + 0.49, y + 1.6)
    drawing.metal(1, x - 0.8, y - 0.05, x + 0.23, y + 0.35)
    drawing.cuts(1, x - 0.8, y - 0.05, x - 0.4, y + 0.35, margin=0.05)
    channel.rise("vcm", x - 0.6, y + 0.15)
    return x + 3.0


def capacitor(drawing, channel, name, x, size, top, bottom):
    """A MIM whose top plate comes out on TopMetal1 to a Metal5 island below its bottom left corner."""
    y = CAP_Y
    drawing.place(name, x, y)
    drawing.box(METAL[6], x + 0.6, y - 3.05, x + 2.35, y + 1.5)
    island = (x + 0.65, y - 3.0, x + 1.85, y - 1.8)
    drawing.metal(5, *island)
    drawing.metal(4, *island)
    drawing.box(VIA[5], x + 1.04, y - 2.61, x + 1.46, y - 2.19)
    drawing.cuts(4, *island)
    channel.drop(top, x + 1.25, y - 2.4)
    # bottom plate through a Metal5 tab at its lower right corner
    tab = (x + size - 1.5, y - 1.6, x + size + 0.6, y - 0.5)
    drawing.metal(5, *tab)
    drawing.metal(4, *tab)
    drawing.cuts(4, *tab)
    channel.drop(bottom, x + size - 0.9, y - 1.2)
    return x + size + 4.0


def draw_detector(drawing):
    channel = Channel(drawing)

    # DELAY AND SENSE COUPLING
    x = 0.0
    x = capacitor(drawing, channel, "cmim_hold", x, 18.0, "slp", "vss")
    x = capacitor(drawing, channel, "cmim_delay", x, 8.94, "sm", "vss")
    x = capacitor(drawing, channel, "cmim_delay", x, 8.94, "sd", "vss")
    x = capacitor(drawing, channel, "cmim_sense", x, 25.8, "sd", "rin_p")
    x = capacitor(drawing, channel, "cmim_sense", x, 25.8, "slp", "rin_n")
    ring_x = x
    x = 1.0
    x = tap(drawing, channel, x)
    x = resistor(drawing, channel, "rppd_feed", x, 0.5, 5.0, RPPD_HEAD, "sense", "slp")
    x = resistor(drawing, channel, "rppd_delay", x, 8.56, 0.5, RPPD_HEAD, "sense", "sm")
    x = resistor(drawing, channel, "rppd_delay", x, 8.56, 0.5, RPPD_HEAD, "sm", "sd")
    x = tap(drawing, channel, x)

    # GATE BIAS
    x = replica(drawing, channel, x + 1.0)
    x = resistor(drawing, channel, "rhigh_rail", x, 0.5, 2.6, RHIGH_HEAD, "vgb", "vdd")
    x = tap(drawing, channel, x)

    # RING
    # g_n's switches first, as its capacitor comes first. A tap each side of the four keeps every
    # part of their fingers within the 20 um of LU.b: the gate bias's tap is some 68 um away.
    x = max(x, ring_x - 4.0)
    tap(drawing, channel, x - 2.8)
    for gate, drain, source in (("g_n", "rin_p", "det_n"), ("g_n", "rin_n", "det_p"),
                                ("g_p", "rin_p", "det_p"), ("g_p", "rin_n", "det_n")):
        x = ring_switch(drawing, channel, x, gate, drain, source)
    # the ring's input resistors beside the switches, so that rin_p and rin_n stay short
    x = resistor(drawing, channel, "rhigh_ring", x, 0.5, 7.4, RHIGH_HEAD, "vcm", "rin_p")
    x = resistor(drawing, channel, "rhigh_ring", x, 0.5, 7.4, RHIGH_HEAD, "vcm", "rin_n")
    x = tap(drawing, channel, x)
    x = resistor(drawing, channel, "rhigh_gate", x + 1.0, 0.5, 1.85, RHIGH_HEAD, "g_p", "vgb")
    x = resistor(drawing, channel, "rhigh_gate", x, 0.5, 1.85, RHIGH_HEAD, "g_n", "vgb")

    # LIMITER
    # the gate capacitors sit over the pair, lo_n's to the left of lo_p's
    x = tap(drawing, channel, x)
    x = resistor(drawing, channel, "rppd_load", x + 1.0, 1.0, 1.45, RPPD_HEAD, "lo_n", "vdd")
    npn(drawing, channel, x + 3.5, False, "lo_n", "lb1", "le")
    npn(drawing, channel, x + 11.5, True, "lo_p", "lb2", "le")
    x = resistor(drawing, channel, "rppd_load", x + 16.5, 1.0, 1.45, RPPD_HEAD, "lo_p", "vdd")
    x = tap(drawing, channel, x)
    x = resistor(drawing, channel, "rppd_tail", x + 1.0, 2.3, 0.5, RPPD_HEAD, "vss", "le")
    # the bases' feeds are mirror images, so that each base's rise has one idet rise beside it
    x = resistor(drawing, channel, "rppd_feed", x, 0.5, 5.0, RPPD_HEAD, "lb1", "idet")
    x = resistor(drawing, channel, "rppd_feed", x, 0.5, 5.0, RPPD_HEAD, "lb2", "idet", right=True)
    npn(drawing, channel, x + 3.5, False, "idet", "idet", "ler")
    x += 8.0
    x = tap(drawing, channel, x)
    x = resistor(drawing, channel, "rppd_bias", x + 1.0, 0.5, 20.6, RPPD_HEAD, "vss", "ler")
    tap(drawing, channel, x)

    # CAPACITORS OF THE GATES, LIMITER AND FILTER
    x = ring_x
    x = capacitor(drawing, channel, "cmim_gate_bias", x, 10.0, "vgb", "vss")
    x = capacitor(drawing, channel, "cmim_gate", x, 14.1, "lo_n", "g_n")
    x = capacitor(drawing, channel, "cmim_gate", x, 14.1, "lo_p", "g_p")
    # wider gaps each side of the input capacitors keep lo_p and idet off rf_p and rf_n
    x = capacitor(drawing, channel, "cmim_input", x + INPUT_GAP, 8.2, "rf_p", "lb1")
    x = capacitor(drawing, channel, "cmim_input", x, 8.2, "rf_n", "lb2")
    x = capacitor(drawing, channel, "cmim_bias", x + INPUT_GAP, 20.0, "idet", "vss")
    x = capacitor(drawing, channel, "cmim_filter", x, 43.2, "det_p", "vss")
    capacitor(drawing, channel, "cmim_filter", x, 43.2, "det_n", "vss")

    # PORTS at the left ends of their tracks; vss, vdd and sense continue left in the core
    for net in ("vss", "vdd", "sense"):
        channel.touch(net, -3.0)
    for net in ("vss", "vdd", "sense", "rf_p", "rf_n", "det_p", "det_n", "vcm", "idet",
                "g_p", "g_n", "rin_p", "rin_n"):
        low, high = channel.reach[net]
        drawing.pin(net, 3, low, channel.y(net))
    channel.draw()
    return {net: (-3.0, channel.y(net)) for net in ("vss", "vdd", "sense")}


# RF CORE
DAC_X = -75.0
ISO_TOP = -1.9           # the isolation resistors' upper heads end here, under the base drops
ISO_LENGTH = 9.3
DAC_LABELS = ["vdd", "idac"] + [f"c{bit}" for bit in range(6)]
DET_X = 22.0
DET_LABELS = ["rf_p", "rf_n", "det_p", "det_n", "vcm", "idet", "g_p", "g_n", "rin_p", "rin_n"]


def draw_rfcore(drawing):
    ground = draw_pair(drawing, labels=False)["ground"]
    dac = drawing.part("wacod_rfcore_dac")
    draw_dac(dac)
    drawing.add(dac, DAC_X, 0.0, labels=DAC_LABELS)

    # ISOLATION RESISTORS
    # The DAC's resistors to b1 and b2 are mirror images under the base drops, so that the bases
    # carry only short and equal wiring. The long routes from the DAC reach their far heads,
    # where the resistor's ohms keep their capacitance off the RF path.
    low = ISO_TOP - ISO_LENGTH - RPPD_HEAD[1]
    drawing.place("rppd_iso", -BASE_X - 0.25, low)
    drawing.place("rppd_iso", BASE_X + 0.25, low, mirror=True)
    for x in (-BASE_X, BASE_X):
        drawing.stack(x, low + ISO_LENGTH + 0.28, 1, 2, width=0.4, height=0.3)
    far = low - 0.28

    # op on Metal2 to the left resistor
    op_x, on_x = DAC_X + OP_X, DAC_X + ON_X
    drawing.metal(3, op_x - 0.2, 1.6, op_x + 0.2, 2.6)
    drawing.stack(op_x, 2.4, 2, 3)
    drawing.metal(2, op_x - 0.2, 2.2, -14.8, 2.6)
    drawing.metal(2, -15.2, far - 0.2, -14.8, 2.6)
    drawing.metal(2, -15.2, far - 0.2, -BASE_X + 0.2, far + 0.2)
    drawing.stack(-BASE_X, far, 1, 2, width=0.4, height=0.3)

    # on over op on Metal3 and Metal4, then under the pair on Metal5 to the right resistor
    drawing.metal(3, on_x - 0.2, 1.6, on_x + 0.2, 3.6)
    drawing.metal(3, on_x - 0.2, 3.2, -13.3, 3.6)
    drawing.stack(-13.5, 3.4, 3, 4)
    drawing.metal(4, -13.7, far - 2.2, -13.3, 3.6)
    drawing.stack(-13.5, far - 2.0, 4, 5)
    drawing.metal(5, -13.7, far - 2.2, BASE_X + 0.2, far - 1.8)
    drawing.metal(5, BASE_X - 0.2, far - 2.2, BASE_X + 0.2, far + 0.2)
    drawing.stack(BASE_X, far, 1, 5, width=0.4, height=0.3)

    # vss from the periphery trunk to the ground plate on Metal2
    vss_x = DAC_X + VSS_X + 0.2
    drawing.stack(vss_x, -20.0, 1, 2)
    drawing.metal(2, vss_x, -20.2, ground[0] + 1.0, -19.8)
    drawing.stack(ground[0] + 0.8, -20.0, 1, 2)

    # vdd from the periphery trunk to the damping resistor on Metal3
    vdd_x = DAC_X + VDD_X + 0.2
    drawing.stack(vdd_x, -5.2, 1, 3)
    drawing.metal(3, vdd_x - 0.2, -5.4, 12.4, -5.0)
    drawing.metal(3, 12.0, -5.4, 12.4, 4.68)
    drawing.stack(12.2, 4.48, 2, 3)
    drawing.metal(2, 10.5, 4.28, 12.4, 4.68)

    # DETECTOR: sense, vdd and vss on Metal4 up to the left ends of their tracks
    detector = drawing.part("wacod_rfcore_det")
    ends = draw_detector(detector)
    drawing.add(detector, DET_X, 0.0, labels=DET_LABELS)
    drawing.pin("sense", 2, 0.0, -2.0)
    sense_x, vdd_x, vss_x = 15.0, 16.0, 17.0
    drawing.stack(5.5, 0.0, 2, 4)
    drawing.metal(4, 5.3, -0.2, sense_x + 0.2, 0.2)
    drawing.stack(12.2, -5.2, 3, 4)
    drawing.metal(4, 12.0, -5.4, vdd_x + 0.2, -5.0)
    drawing.stack(ground[2] - 0.5, ground[1] + 0.5, 1, 2)
    drawing.metal(2, ground[2] - 0.7, ground[1] + 0.3, vss_x + 0.2, ground[1] + 0.7)
    drawing.stack(vss_x, ground[1] + 0.5, 2, 4)
    for x, (low, y), bottom in ((sense_x, ends["sense"], 0.0), (vdd_x, ends["vdd"], -5.2),
                                (vss_x, ends["vss"], ground[1] + 0.5)):
        drawing.metal(4, x - 0.2, bottom - 0.2, x + 0.2, y + 0.2)
        drawing.stack(x, y, 3, 4)
        drawing.metal(3, x - 0.2, y - 0.2, DET_X + low, y + 0.2)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--pcells", default="build/layout/pcells")
    parser.add_argument("--out", default="build/layout/wacod_rfcore.gds")
    parser.add_argument("--part", default="rfcore", choices=["rfcore", "pair", "dac", "detector"])
    arguments = parser.parse_args()

    name = "wacod_rfcore" if arguments.part == "rfcore" else "wacod_" + arguments.part
    drawing = Drawing(name, pathlib.Path(arguments.pcells))
    if arguments.part == "rfcore":
        draw_rfcore(drawing)
    elif arguments.part == "pair":
        draw_pair(drawing, labels=True)
    elif arguments.part == "dac":
        draw_dac(drawing)
    elif arguments.part == "detector":
        draw_detector(drawing)

    pathlib.Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    drawing.library.write_gds(arguments.out)


if __name__ == "__main__":
    main()
