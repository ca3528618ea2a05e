"""Draws the twelve-cell delay section of the tapped line and its replica on SKY130.

Usage: python layout/delay_section.py OUT.gds
"""

import sys

import gdstk

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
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
RPM = (86, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
BOUNDARY = (235, 4)
TEXT = {MET1: (68, 5), MET2: (69, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16)}

GRID = 0.005
CELLS = 12
PITCH = 9.4          # cell pitch, set by the three loads and the MIM capacitor
WIDTH = CELLS * PITCH
RESERVE = 12.0       # free strip above the section for the replica gain loop

# DEVICES
TAIL_W, TAIL_L, TAIL_UNITS = 2.0, 0.5, 4   # four bias units a side under one gate, as in cgm_bias
PAIR_W, PAIR_L = 3.0, 0.15
VAR_W, VAR_L = 8.9, 0.5
LOAD_W, LOAD_L = 1.0, 5.05
COMMON_W, COMMON_L = 2.0, 7.0
DEGEN_W, DEGEN_L = 1.0, 2.6
MIM_SIDE = 6.5

# COLUMNS OF THE LEFT HALF (the right half is mirrored about the cell centre)
CENTRE = PITCH / 2
DRAIN_X = 2.96       # pair drain up to its load, one vertical met1 line
SOURCE_X = 3.4       # pair source and tail drain
STUB_X = 3.85        # pair gate up to its input track
VAR_X = 1.3          # varactor beside the loads, so that the drain line ends at the load
VAR_SD = 0.42        # varactor contacts a little wider apart than the other devices

# ROWS
TAIL_Y = 2.0
TAIL_H = TAIL_UNITS * TAIL_W + (TAIL_UNITS - 1) * 0.27
DEGEN_Y = TAIL_Y + TAIL_H + 0.65   # precision resistor 0.525 um clear of n+ diffusion, 0.48 um of gate poly
PAIR_Y = DEGEN_Y + DEGEN_W + 0.65
TRACK = PAIR_Y + PAIR_W + 0.8
TRACK_Y = {("even", "left"): TRACK, ("odd", "left"): TRACK + 0.6, ("even", "right"): TRACK + 1.2,
           ("odd", "right"): TRACK + 1.8}
COMMON_Y = TRACK + 2.4
VDD_Y = (COMMON_Y, COMMON_Y + 1.0)
LOAD_Y0 = COMMON_Y + COMMON_L - LOAD_L   # loads end level with the common resistor
VAR_Y = LOAD_Y0 + 1.33                   # varactor gate contact beside the load's lower head
VCTRL_Y = VAR_Y + 4.5
WELL = 2.045         # varactor well either side of a cell boundary
ISLAND_Y = 10.4      # top plate's way down, 1.34 um clear of the MIM
BOTTOM_Y = 9.55      # bottom plate's way down
NBIAS_Y = (1.42, 1.78)
TAIL_GATE_Y = TAIL_Y - 0.4
VSS_Y = (0.0, 0.8)

cell = gdstk.Cell("delay_section")


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def box(layer, x, y, half_x, half_y):
    rect(layer, x - half_x, y - half_y, x + half_x, y + half_y)


def cuts(layer, x0, y0, x1, y1, size, space, margin):
    """An array of square cuts centred in a rectangle."""
    pitch = size + space
    nx = max(1, int((x1 - x0 - 2 * margin - size) // pitch) + 1)
    ny = max(1, int((y1 - y0 - 2 * margin - size) // pitch) + 1)
    sx = (x0 + x1 - (nx - 1) * pitch) / 2
    sy = (y0 + y1 - (ny - 1) * pitch) / 2
    for i in range(nx):
        for j in range(ny):
            box(layer, sx + i * pitch, sy + j * pitch, size / 2, size / 2)


def strip(x, y0, y1, metal=True):
    """A source or drain strip: licons, li and, with metal, mcons and met1."""
    cuts(LICON, x - 0.085, y0, x + 0.085, y1, 0.17, 0.17, 0.1)
    rect(LI, x - 0.085, y0, x + 0.085, y1)
    if metal:
        cuts(MCON, x - 0.085, y0, x + 0.085, y1, 0.17, 0.19, 0.06)
        rect(MET1, x - 0.13, y0, x + 0.13, y1)


def via1(x, y):
    box(VIA1, x, y, 0.075, 0.075)
    box(MET1, x, y, 0.13, 0.17)
    box(MET2, x, y, 0.13, 0.17)


def via2(x, y):
    box(VIA2, x, y, 0.1, 0.1)
    box(MET2, x, y, 0.2, 0.2)
    box(MET3, x, y, 0.2, 0.2)


def mosfet(gate_x, y0, width, length, source_x, drain_x, gate_y, metal_source=True, metal_gate=True,
           li_across=False, units=1):
    """A transistor with a vertical gate and its contact pad above or below the diffusion. Units are
    separate diffusions of 'width' in a column under the one gate, wired in parallel."""
    half = length / 2
    pad = max(half, 0.165)
    sd = max(abs(source_x - gate_x), abs(drain_x - gate_x)) - half + 0.145
    for unit in range(units):
        bottom = y0 + unit * (width + 0.27)
        rect(DIFF, gate_x - half - sd, bottom, gate_x + half + sd, bottom + width)
        strip(source_x, bottom, bottom + width, metal_source)
        strip(drain_x, bottom, bottom + width)
    width = units * width + (units - 1) * 0.27
    rect(LI, source_x - 0.085, y0, source_x + 0.085, y0 + width)
    rect(LI, drain_x - 0.085, y0, drain_x + 0.085, y0 + width)
    rect(POLY, gate_x - half, y0 - 0.13, gate_x + half, y0 + width + 0.13)
    up = 1 if gate_y > y0 else -1
    edge = y0 + width if up > 0 else y0
    rect(POLY, gate_x - half, edge, gate_x + half, edge + 0.11 * up)
    rect(POLY, gate_x - pad, edge + 0.11 * up, gate_x + pad, gate_y + 0.165 * up)
    box(LICON, gate_x, gate_y, 0.085, 0.085)
    box(NPC, gate_x, gate_y, 0.185, 0.185)
    box(LI, gate_x, gate_y, *((0.165, 0.085) if li_across else (0.085, 0.165)))
    if metal_gate:
        box(MCON, gate_x, gate_y, 0.085, 0.085)
        box(MET1, gate_x, gate_y, 0.13, 0.2)


def resistor(x, y0, width, length, vertical=True):
    """A high_po resistor as the kit draws it: a body of 'length' between two heads of 2.08 um, each with
    its licon slots, li, mcons and met1. Returns the li spans of the two heads along the length."""
    head = 2.08
    slots = max(1, int((width - 0.16 + 0.52) // 0.71))
    first = -(slots - 1) * 0.71 / 2

    def draw(layer, a0, b0, a1, b1):
        if vertical:
            rect(layer, x + a0, y0 + b0, x + a1, y0 + b1)
        else:
            rect(layer, y0 + b0, x + a0, y0 + b1, x + a1)

    total = length + 2 * head
    half = width / 2
    draw(POLY, -half, 0, half, total)
    draw(POLYRES, -half, head, half, head + length)
    draw(RPM, -half - 0.2, -0.2, half + 0.2, total + 0.2)
    draw(NPC, -half - 0.095, -0.095, half + 0.095, total + 0.095)
    draw(PSDM, -half - 0.11, -0.11, half + 0.11, total + 0.11)
    heads = []
    for start, stop in ((0, head), (head + length, total)):
        slot = (head + length, head + length + 2.0) if start else (head - 2.0, head)
        for i in range(slots):
            centre = first + i * 0.71
            draw(LICON, centre - 0.095, slot[0], centre + 0.095, slot[1])
        li = (start, stop + 0.08) if not start else (start - 0.08, stop)
        draw(LI, -half, li[0], half, li[1])
        columns = max(1, int((width - 0.2 - 0.17) // 0.36) + 1)
        for i in range(columns):
            a = -(columns - 1) * 0.36 / 2 + i * 0.36
            for j in range(6):
                b = li[0] + 0.09 + 0.085 + j * 0.36
                draw(MCON, a - 0.085, b - 0.085, a + 0.085, b + 0.085)
        draw(MET1, -half + 0.05, li[0] + 0.025, half - 0.05, li[1] - 0.025)
        heads.append((li[0], li[1]))
    return heads


# RAILS AND SHARED LINES
def rails():
    rect(TAP, 0.1, 0.2, WIDTH - 0.1, 0.61)
    rect(PSDM, -0.025, 0.075, WIDTH + 0.025, 0.735)
    rect(LI, 0.1, 0.2, WIDTH - 0.1, 0.61)
    cuts(LICON, 0.1, 0.2, WIDTH - 0.1, 0.61, 0.17, 0.17, 0.12)
    cuts(MCON, 0.1, 0.2, WIDTH - 0.1, 0.61, 0.17, 0.19, 0.12)
    rect(MET1, 0.0, VSS_Y[0], WIDTH, VSS_Y[1])
    rect(MET2, 0.0, NBIAS_Y[0], WIDTH, NBIAS_Y[1])
    rect(MET2, 0.0, VCTRL_Y - 0.2, WIDTH, VCTRL_Y + 0.2)
    rect(MET2, 0.0, VDD_Y[0], WIDTH, VDD_Y[1])

    # Substrate taps beside the pairs, on straps from the vss rail between the cells
    for index in range(CELLS + 1):
        x = min(max(index * PITCH, 0.35), WIDTH - 0.35)
        rect(MET1, x - 0.15, VSS_Y[1] - 0.1, x + 0.15, PAIR_Y + PAIR_W)
        rect(TAP, x - 0.2, PAIR_Y, x + 0.2, PAIR_Y + PAIR_W)
        rect(PSDM, x - 0.325, PAIR_Y - 0.125, x + 0.325, PAIR_Y + PAIR_W + 0.125)
        strip(x, PAIR_Y, PAIR_Y + PAIR_W)

    # Varactor wells across the cell boundaries, each tied to vctrl by a tap on the boundary
    for index in range(CELLS + 1):
        x = min(max(index * PITCH, 0.26), WIDTH - 0.26)
        rect(NWELL, max(index * PITCH - WELL, -0.13), VAR_Y - 0.6, min(index * PITCH + WELL, WIDTH + 0.13),
             VAR_Y + VAR_W + 0.6)
        rect(TAP, x - 0.205, VAR_Y, x + 0.205, VAR_Y + VAR_W)
        rect(NSDM, x - 0.33, VAR_Y - 0.125, x + 0.33, VAR_Y + VAR_W + 0.125)
        strip(x, VAR_Y, VAR_Y + VAR_W)
        via1(x, VCTRL_Y)


# ONE CELL
def half_cell(mirror_x):
    """The devices of one half. mirror_x maps a local x of the left half to the section."""
    X = mirror_x

    # Tail
    gate = SOURCE_X - 0.145 - TAIL_L / 2
    source = gate - TAIL_L / 2 - 0.145
    mosfet(X(gate), TAIL_Y, TAIL_W, TAIL_L, X(source), X(SOURCE_X), TAIL_GATE_Y, metal_source=False,
           units=TAIL_UNITS)
    tail_x = sorted((X(source - 0.145), X(SOURCE_X + 0.145)))
    rect(NSDM, tail_x[0] - 0.125, TAIL_Y - 0.125, tail_x[1] + 0.125, TAIL_Y + TAIL_H + 0.125)
    rect(LI, X(source) - 0.085, VSS_Y[0] + 0.2, X(source) + 0.085, TAIL_Y)
    via1(X(gate), TAIL_GATE_Y)

    # Pair
    gate = SOURCE_X - 0.145 - PAIR_L / 2
    mosfet(X(gate), PAIR_Y, PAIR_W, PAIR_L, X(SOURCE_X), X(DRAIN_X), PAIR_Y + PAIR_W + 0.275, metal_gate=False,
           li_across=True)
    pair_x = sorted((X(DRAIN_X - 0.145), X(SOURCE_X + 0.145)))
    rect(NSDM, pair_x[0] - 0.125, PAIR_Y - 0.125, pair_x[1] + 0.125, PAIR_Y + PAIR_W + 0.125)
    rect(LVTN, X(gate) - PAIR_L / 2 - 0.18, PAIR_Y - 0.18, X(gate) + PAIR_L / 2 + 0.18, PAIR_Y + PAIR_W + 0.18)
    pad_y = PAIR_Y + PAIR_W + 0.275
    rect(LI, X(gate), pad_y - 0.085, X(STUB_X + 0.085), pad_y + 0.085)
    box(MCON, X(STUB_X), pad_y, 0.085, 0.085)
    box(MET1, X(STUB_X), pad_y, 0.13, 0.16)
    rect(MET1, X(SOURCE_X) - 0.13, TAIL_Y, X(SOURCE_X) + 0.13, PAIR_Y + PAIR_W)

    # Varactor
    mosfet(X(VAR_X), VAR_Y, VAR_W, VAR_L, X(VAR_X - VAR_SD), X(VAR_X + VAR_SD), VAR_Y - 0.33)
    var_x = sorted((X(VAR_X - VAR_SD - 0.145), X(VAR_X + VAR_SD + 0.145)))
    rect(MET1, X(VAR_X), VAR_Y - 0.46, X(DRAIN_X), VAR_Y - 0.2)
    implant = sorted((*var_x, X(DRAIN_X - LOAD_W / 2 - 0.11)))   # joins the loads' psdm
    rect(PSDM, implant[0] - 0.125, VAR_Y - 0.125, implant[2] + 0.125, VAR_Y + VAR_W + 0.125)
    for x in (VAR_X - VAR_SD, VAR_X + VAR_SD):
        via1(X(x), VCTRL_Y)

    # Drain line from the pair to the load
    rect(MET1, X(DRAIN_X) - 0.13, PAIR_Y, X(DRAIN_X) + 0.13, LOAD_Y0 + 1.0)


def delay_cell(index):
    x0 = index * PITCH
    mirrored = index % 2 == 1
    left = lambda x: x0 + x
    right = lambda x: x0 + PITCH - x
    half_cell(left)
    half_cell(right)

    # Degeneration resistor across the two sources
    resistor(DEGEN_Y + DEGEN_W / 2, x0 + CENTRE - DEGEN_L / 2 - 2.08, DEGEN_W, DEGEN_L, vertical=False)

    # Loads and the common resistor, their upper heads joined
    for x in (x0 + DRAIN_X, x0 + PITCH - DRAIN_X):
        resistor(x, LOAD_Y0, LOAD_W, LOAD_L)
    heads = resistor(x0 + CENTRE, COMMON_Y, COMMON_W, COMMON_L)
    for x in (x0 + CENTRE - 0.6, x0 + CENTRE, x0 + CENTRE + 0.6):
        via1(x, (VDD_Y[0] + VDD_Y[1]) / 2)
    block = (x0 + DRAIN_X - LOAD_W / 2, x0 + PITCH - DRAIN_X + LOAD_W / 2)
    rect(PSDM, block[0] - 0.11, COMMON_Y - 0.11, block[1] + 0.11, LOAD_Y0 + LOAD_L + 4.16 + 0.11)
    rect(NPC, block[0] - 0.095, COMMON_Y - 0.095, block[1] + 0.095, LOAD_Y0 + LOAD_L + 4.16 + 0.095)
    top = heads[1]
    rect(MET1, x0 + DRAIN_X - LOAD_W / 2 + 0.05, COMMON_Y + top[0] + 0.025, x0 + PITCH - DRAIN_X + LOAD_W / 2 - 0.05,
         COMMON_Y + top[1] - 0.025)

    # Input and output tracks: a cell's outputs leave on the tracks of its own parity
    parity = "odd" if mirrored else "even"
    previous = "even" if mirrored else "odd"
    for side, X in (("left", left), ("right", right)):
        via1(X(STUB_X), TRACK_Y[(previous, side)])
        rect(MET1, X(STUB_X) - 0.13, PAIR_Y + PAIR_W + 0.275, X(STUB_X) + 0.13, TRACK_Y[(previous, side)])
        via1(X(DRAIN_X), TRACK_Y[(parity, side)])
        y = TRACK_Y[(parity, side)]
        if index < CELLS - 1:
            ends = sorted((X(DRAIN_X), X(STUB_X) + PITCH))
            rect(MET2, ends[0] - 0.13, y - 0.15, ends[1] + 0.13, y + 0.15)
        else:
            rect(MET2, X(DRAIN_X) - 0.13, y - 0.15, WIDTH, y + 0.15)
        if index == 0:
            y = TRACK_Y[(previous, side)]
            rect(MET2, 0.0, y - 0.15, X(STUB_X) + 0.13, y + 0.15)

    # MIM capacitor between the sources, top plate on sp
    top_x = x0 + (PITCH - SOURCE_X if mirrored else SOURCE_X)
    bottom_x = x0 + (SOURCE_X if mirrored else PITCH - SOURCE_X)
    cap = (x0 + CENTRE - MIM_SIDE / 2, 2.2, x0 + CENTRE + MIM_SIDE / 2, 2.2 + MIM_SIDE)
    rect(CAPM, *cap)
    rect(MET3, cap[0] - 0.14, cap[1] - 0.14, cap[2] + 0.14, cap[3] + 0.14)
    rect(MET3, bottom_x - 0.3, cap[3], bottom_x + 0.3, BOTTOM_Y + 0.35)
    cuts(VIA3, cap[0] + 0.25, cap[1] + 0.25, cap[2] - 0.25, cap[3] - 0.25, 0.2, 0.2, 0.1)
    rect(MET4, cap[0] + 0.2, cap[1] + 0.2, cap[2] - 0.2, cap[3] - 0.2)
    rect(MET4, top_x - 0.3, cap[3] - 0.2, top_x + 0.3, ISLAND_Y + 0.35)
    rect(MET3, top_x - 0.3, ISLAND_Y - 0.35, top_x + 0.3, ISLAND_Y + 0.35)
    box(VIA3, top_x, ISLAND_Y, 0.1, 0.1)
    for x, y in ((top_x, ISLAND_Y), (bottom_x, BOTTOM_Y)):
        via2(x, y)
        via1(x, y)


def labels():
    ports = [("vss", MET1, 0.4, sum(VSS_Y) / 2), ("nbias", MET2, 0.4, sum(NBIAS_Y) / 2),
             ("vctrl", MET2, 0.4, VCTRL_Y), ("vdd", MET2, 0.4, sum(VDD_Y) / 2),
             ("inp", MET2, 0.4, TRACK_Y[("odd", "left")]), ("inn", MET2, 0.4, TRACK_Y[("odd", "right")]),
             ("outp", MET2, WIDTH - 0.4, TRACK_Y[("odd", "left")]),
             ("outn", MET2, WIDTH - 0.4, TRACK_Y[("odd", "right")])]
    for name, layer, x, y in ports:
        box(PIN[layer], x, y, 0.1, 0.1)
        cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def main(path):
    rails()
    for index in range(CELLS):
        delay_cell(index)
    labels()
    rect(BOUNDARY, 0.0, 0.0, WIDTH, VAR_Y + VAR_W + 0.6 + RESERVE)
    library = gdstk.Library("koltap", unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(path)


if __name__ == "__main__":
    main(sys.argv[1])
