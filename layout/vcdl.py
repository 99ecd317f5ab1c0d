#!/usr/bin/env python3
import sys

import gdstk

GRID = 0.005
PITCH = 13.6
CELLS = 8

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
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
LVTN = (125, 44)
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16)}

# cut, cut size and landing pad (side) on the metal above, from li (level 0) to met4
METALS = [LI, MET1, MET2, MET3, MET4]
CUTS = [(MCON, 0.17), (VIA1, 0.15), (VIA2, 0.2), (VIA3, 0.2)]
PADS = [0.17, 0.32, 0.37, 0.5, 0.5]


def snap(value):
    return round(value / GRID) * GRID


class Frame:
    """Draws in (x, u), where y = base + sign * u, so one half of the cell can be mirrored."""

    def __init__(self, cell, base=0.0, sign=1):
        self.cell, self.base, self.sign = cell, base, sign

    def box(self, layer, x0, u0, x1, u1):
        y0, y1 = self.base + self.sign * u0, self.base + self.sign * u1
        corner0 = (snap(min(x0, x1)), snap(min(y0, y1)))
        corner1 = (snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.add(gdstk.rectangle(corner0, corner1, layer=layer[0], datatype=layer[1]))

    def cuts(self, layer, size, space, x0, u0, x1, u1):
        step = size + space
        nx = max(1, int((x1 - x0 - size) / step + 1e-6) + 1)
        nu = max(1, int((u1 - u0 - size) / step + 1e-6) + 1)
        left = snap((x0 + x1 - (nx - 1) * step - size) / 2)
        bottom = snap((u0 + u1 - (nu - 1) * step - size) / 2)
        for i in range(nx):
            for j in range(nu):
                x, u = left + i * step, bottom + j * step
                self.box(layer, x, u, x + size, u + size)

    def stack(self, x, u, low, high):
        for level in range(low, high):
            cut, size = CUTS[level]
            self.box(cut, x - size / 2, u - size / 2, x + size / 2, u + size / 2)
        for level in range(max(low, 1), high + 1):
            half = PADS[level] / 2
            self.box(METALS[level], x - half, u - half, x + half, u + half)

    def pin(self, layer, name, x0, u0, x1, u1):
        self.box(layer, x0, u0, x1, u1)
        self.box(PIN[layer], x0, u0, x1, u1)
        y = self.base + self.sign * (u0 + u1) / 2
        self.cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap(y)), layer=PIN[layer][0], texttype=PIN[layer][1]))


# CORE ROWS (y = 0 at the middle of the gap between PMOS and NMOS)
SD = 0.29  # source or drain: 0.055 to the gate, licon, 0.065 of diffusion
GATES = [1.0, 1.0 + PITCH / 2]
NODES = [gate + 0.29 for gate in GATES]  # drain contact column: x, then out
FINGER = 0.15 + SD  # gate to gate across the shared drain
P_DIFF = (0.5, 3.23)  # finger width 2.73
N_DIFF = (-1.55, -0.5)  # finger width 1.05
NTAP = (3.5, 3.91)
PTAP = (-2.23, -1.82)
VDDL_RAIL = (3.46, 3.95)
VSS_RAIL = (-2.27, -1.78)
WELL_TOP = 4.09
LVTN_ROW = (N_DIFF[0] - 0.18, N_DIFF[1] + 0.18)  # lvtn around the NMOS gates
IMPLANT_END = 0.125  # nsd.5a, psd.5a: implant past the end of a tap strip
NTAP_NSDM = (P_DIFF[1] + 0.135, NTAP[1] + 0.125)  # nsdm row of the n-tap strip
PTAP_PSDM = (PTAP[0] - 0.125, N_DIFF[0] - 0.135)  # psdm row of the p-tap strip

# HALF ROWS (u measured away from the core)
VC_RAIL = (0.73, 1.03)
VAR_DIFF = (1.48, 2.92)
VARACTOR_L = 3.8
VAR_WELL = (1.3, 3.1)
SW_TAP = (3.45, 3.86)
SW_TAP_PSDM = (VAR_DIFF[1] + 0.125, 3.995)  # psdm row of the switch row's p-tap strip
SW_VSS = (3.415, 3.895)
SW_DIFF = (4.13, 4.86)
SW_GATE = (4.42, 4.57)
SW_DRAIN = 4.71
B_RAILS = [(5.19, 5.49), (5.69, 5.99), (6.19, 6.49)]
UNIT = 2.39  # along the line
UNIT_HEIGHT = 2.49
UNIT_GAP = 0.84  # units on one plate
PLATE_GAP = 1.5  # capm to capm of another plate: 1.34 to its met3, 0.14 margin
MARGIN = 0.14
ROWS = [5.14, 5.14 + UNIT_HEIGHT + PLATE_GAP]  # capm bottom of the lower and upper bank rows
BANK_LEFT = 0.76
STRAP = ROWS[0] + UNIT_HEIGHT + PLATE_GAP / 2  # node strap on met4, in the gap between the bank rows


def finger_pair(frame, gate, bottom, top):
    frame.box(DIFF, gate - SD, bottom, gate + FINGER + 0.15 + SD, top)
    for left in (gate - 0.225, gate + 0.205, gate + FINGER + 0.205):
        frame.cuts(LICON, 0.17, 0.17, left, bottom + 0.06, left + 0.17, top - 0.06)


def draw_core(cell):
    core = Frame(cell)

    # RAILS, TAPS, WELL AND IMPLANTS
    core.box(NWELL, 0, P_DIFF[0] - 0.18, PITCH, WELL_TOP)
    core.box(PSDM, 0, P_DIFF[0] - 0.125, PITCH, P_DIFF[1] + 0.135)
    core.box(NSDM, 0, NTAP_NSDM[0], PITCH, NTAP_NSDM[1])
    core.box(NSDM, 0, N_DIFF[0] - 0.135, PITCH, N_DIFF[1] + 0.125)
    core.box(PSDM, 0, PTAP_PSDM[0], PITCH, PTAP_PSDM[1])
    core.box(LVTN, 0, LVTN_ROW[0], PITCH, LVTN_ROW[1])
    for tap, rail in ((NTAP, VDDL_RAIL), (PTAP, VSS_RAIL)):
        core.box(TAP, 0, tap[0], PITCH, tap[1])
        core.box(LI, 0, tap[0], PITCH, tap[1])
        core.cuts(LICON, 0.17, 0.17, 0.1, tap[0], PITCH - 0.1, tap[1])
        core.cuts(MCON, 0.17, 0.19, 0.1, tap[0], PITCH - 0.1, tap[1])
        core.box(MET1, 0, rail[0], PITCH, rail[1])

    # INVERTERS: two fingers about a shared drain, gates joined by a poly bar in the gap
    for gate, node in zip(GATES, NODES):
        finger_pair(core, gate, *P_DIFF)
        finger_pair(core, gate, *N_DIFF)
        for finger in (gate, gate + FINGER):
            core.box(POLY, finger, N_DIFF[0] - 0.13, finger + 0.15, P_DIFF[1] + 0.13)
        core.box(POLY, gate - 0.38, -0.165, gate + FINGER + 0.15, 0.165)
        core.box(LICON, gate - 0.3, -0.085, gate - 0.13, 0.085)
        core.box(NPC, gate - 0.4, -0.185, gate - 0.03, 0.185)
        core.box(LI, gate - 0.3, -0.175, gate - 0.13, 0.175)
        core.box(MCON, gate - 0.3, -0.085, gate - 0.13, 0.085)
        for source in (gate - 0.225, gate + FINGER + 0.205):
            core.box(LI, source, P_DIFF[0] - 0.02, source + 0.17, NTAP[0] + 0.1)
            core.box(LI, source, PTAP[1] - 0.1, source + 0.17, N_DIFF[1] + 0.02)
        core.box(LI, node - 0.085, N_DIFF[0] - 0.02, node + 0.085, P_DIFF[1] + 0.02)

    # NODE X: drain of inverter one to the gate of inverter two
    x_node, out_node = NODES
    core.box(MCON, x_node - 0.085, -0.085, x_node + 0.085, 0.085)
    core.box(MET1, x_node - 0.145, -0.115, x_node + 0.145, 0.115)
    core.box(MET1, x_node, -0.07, GATES[1] - 0.215, 0.07)
    core.box(MET1, GATES[1] - 0.36, -0.16, GATES[1] - 0.07, 0.16)
    core.stack(x_node, P_DIFF[1] - 0.17, 0, 2)

    # NODE OUT: to the right edge, where the next cell's input starts
    core.stack(out_node, 0, 0, 2)
    core.box(MET2, out_node, -0.07, PITCH, 0.07)
    core.stack(out_node, N_DIFF[0] + 0.145, 0, 2)

    # INPUT: from the left edge to the gate of inverter one
    in_x = GATES[0] - 0.215
    core.box(MET1, in_x - 0.16, -0.16, in_x + 0.16, 0.16)
    core.box(VIA1, in_x - 0.075, -0.075, in_x + 0.075, 0.075)
    core.box(MET2, in_x - 0.16, -0.13, in_x + 0.16, 0.13)
    core.box(MET2, 0, -0.07, in_x, 0.07)
    return (P_DIFF[1] - 0.17, N_DIFF[0] + 0.145)


def draw_varactor(half, node, tap_left):
    if tap_left:
        tap = (node - 0.205, node + 0.205)
        diff = (tap[1] + 0.27, tap[1] + 0.27 + 2 * SD + VARACTOR_L)
        border = tap[1] + 0.135
        nplus, pplus = (tap[0] - 0.135, border), (border, diff[1] + 0.135)
    else:
        tap = (node - 0.205, node + 0.205)
        diff = (tap[0] - 0.27 - 2 * SD - VARACTOR_L, tap[0] - 0.27)
        border = tap[0] - 0.135
        nplus, pplus = (border, tap[1] + 0.135), (diff[0] - 0.135, border)
    gate = (diff[0] + SD, diff[1] - SD)
    well = (min(tap[0], diff[0]) - 0.18, max(tap[1], diff[1]) + 0.18)

    half.box(NWELL, well[0], VAR_WELL[0], well[1], VAR_WELL[1])
    half.box(NSDM, nplus[0], VAR_DIFF[0] - 0.135, nplus[1], VAR_DIFF[1] + 0.125)
    half.box(PSDM, pplus[0], VAR_DIFF[0] - 0.135, pplus[1], VAR_DIFF[1] + 0.125)
    half.box(TAP, tap[0], VAR_DIFF[0], tap[1], VAR_DIFF[1])
    half.box(DIFF, diff[0], VAR_DIFF[0], diff[1], VAR_DIFF[1])

    # gate, contacted under the vc rail outside the well
    half.box(POLY, gate[0], VAR_DIFF[0] - 0.13, gate[1], VAR_DIFF[1] + 0.13)
    contacts = [snap(x) for x in (gate[0] + 0.6, (gate[0] + gate[1]) / 2, gate[1] - 0.6)]
    half.box(NPC, contacts[0] - 0.185, 0.7, contacts[-1] + 0.185, 1.07)
    for x in contacts:
        half.box(POLY, x - 0.135, 0.72, x + 0.135, VAR_DIFF[0] - 0.13)
        half.box(LICON, x - 0.085, 0.8, x + 0.085, 0.97)
        half.box(LI, x - 0.085, 0.71, x + 0.085, 1.06)
        half.box(MCON, x - 0.085, 0.8, x + 0.085, 0.97)

    # source and drain on vss, tied up to the switch row's tap
    for left in (diff[0] + 0.065, diff[1] - 0.235):
        half.cuts(LICON, 0.17, 0.17, left, VAR_DIFF[0] + 0.06, left + 0.17, VAR_DIFF[1] - 0.06)
        half.box(LI, left, VAR_DIFF[0] - 0.02, left + 0.17, SW_TAP[0] + 0.1)

    # well tie on the node
    half.cuts(LICON, 0.17, 0.17, node - 0.085, VAR_DIFF[0] + 0.12, node + 0.085, VAR_DIFF[1] - 0.12)
    half.box(LI, node - 0.085, VAR_DIFF[0] + 0.04, node + 0.085, VAR_DIFF[1] - 0.04)


def draw_switch(half, width, left, bit, stub):
    half.box(DIFF, left, SW_DIFF[0], left + width, SW_DIFF[1])
    half.cuts(LICON, 0.17, 0.17, left + 0.06, 4.195, left + width - 0.06, 4.365)
    half.cuts(LICON, 0.17, 0.17, left + 0.06, 4.625, left + width - 0.06, 4.795)
    half.box(LI, left - 0.02, SW_TAP[0], left + width + 0.02, 4.365)
    half.box(LI, left - 0.02, 4.625, left + width + 0.02, 4.795)

    # gate contact, then met1 up to its band rail
    contact = left - 0.285
    half.box(POLY, contact - 0.135, SW_GATE[0], left + width + 0.13, SW_GATE[1])
    half.box(POLY, contact - 0.135, 4.33, contact + 0.135, 4.66)
    half.box(NPC, contact - 0.185, 4.31, contact + 0.185, 4.68)
    half.box(LICON, contact - 0.085, 4.41, contact + 0.085, 4.58)
    half.box(LI, contact - 0.085, 4.32, contact + 0.085, 4.67)
    half.box(MCON, contact - 0.085, 4.41, contact + 0.085, 4.58)
    rail = sum(B_RAILS[bit]) / 2
    half.box(MET1, contact - 0.13, 4.35, contact + 0.13, rail + 0.16)
    half.box(VIA1, contact - 0.075, rail - 0.075, contact + 0.075, rail + 0.075)

    # drain up to its bottom plate
    half.stack(stub, SW_DRAIN, 0, 3)


def draw_unit(half, x, u, upper):
    half.box(CAPM, x, u, x + UNIT, u + UNIT_HEIGHT)
    middle = x + UNIT / 2
    row = u + 0.14 if upper else u + UNIT_HEIGHT - 0.34
    for left in (middle - 0.3, middle + 0.1):
        half.box(VIA3, left, row, left + 0.2, row + 0.2)
    reach = row + 0.265 if upper else row - 0.065
    half.box(MET4, middle - 0.365, reach, middle + 0.365, STRAP)
    return middle


def draw_half(cell, base, sign, node, tap_left, core_end):
    half = Frame(cell, base, sign)

    # NODE UP FROM THE CORE, WELL TIE AND STACK TO MET4
    tie = 2.2
    core_u = (core_end - base) * sign
    half.box(MET2, node - 0.07, core_u, node + 0.07, tie)
    half.stack(node, tie, 0, 4)

    # VARACTOR AND VC RAIL
    draw_varactor(half, node, tap_left)
    half.box(MET1, 0.2, VC_RAIL[0], PITCH - 0.2, VC_RAIL[1])

    # SWITCH ROW: tap and vss strap, three switches, band rails
    half.box(PSDM, 0, SW_TAP_PSDM[0], PITCH, SW_TAP_PSDM[1])
    half.box(NSDM, 0, SW_TAP_PSDM[1], PITCH, SW_DIFF[1] + 0.135)
    half.box(TAP, 0, SW_TAP[0], PITCH, SW_TAP[1])
    half.box(LI, 0, SW_TAP[0], PITCH, SW_TAP[1])
    half.cuts(LICON, 0.17, 0.17, 0.1, SW_TAP[0], PITCH - 0.1, SW_TAP[1])
    half.cuts(MCON, 0.17, 0.19, 0.1, SW_TAP[0], PITCH - 0.1, SW_TAP[1])
    half.box(MET1, 0, SW_VSS[0], PITCH, SW_VSS[1])
    for low, high in B_RAILS:
        half.box(MET2, 0, low, PITCH, high)

    step = UNIT + UNIT_GAP
    bit1 = [BANK_LEFT, BANK_LEFT + step]
    bit0 = bit1[1] + UNIT + PLATE_GAP
    bit2 = [BANK_LEFT + i * step for i in range(4)]
    strip = snap(bit0 + UNIT + 1.34 + 0.11)
    sx1 = (0.84, 3.15, 1, bit1[0] + UNIT + UNIT_GAP / 2)
    sx0 = (0.42, 8.02, 0, 8.23)
    sx2 = (1.68, 11.03, 2, strip + 0.15)
    for width, left, bit, stub in (sx1, sx0, sx2):
        draw_switch(half, width, left, bit, stub)

    # BANK: met3 plates on the switches, capm top plates joined on met4
    lower, upper = ROWS
    half.box(MET3, sx1[3] - 0.25, SW_DRAIN, sx1[3] + 0.25, lower)
    half.box(MET3, sx0[3] - 0.25, SW_DRAIN, sx0[3] + 0.25, lower)
    half.box(MET3, strip, SW_DRAIN, strip + 0.3, upper)
    half.box(MET3, bit1[0] - MARGIN, lower - MARGIN, bit1[1] + UNIT + MARGIN, lower + UNIT_HEIGHT + MARGIN)
    half.box(MET3, bit0 - MARGIN, lower - MARGIN, bit0 + UNIT + MARGIN, lower + UNIT_HEIGHT + MARGIN)
    half.box(MET3, bit2[0] - MARGIN, upper - MARGIN, bit2[3] + UNIT + MARGIN, upper + UNIT_HEIGHT + MARGIN)
    middles = [draw_unit(half, x, lower, False) for x in bit1 + [bit0]]
    middles += [draw_unit(half, x, upper, True) for x in bit2]

    # Magic sees no shield between met4 and met3 under a capm, so every um2 of met4 over a plate
    # would count as node-to-switch coupling. The node's met4 therefore runs beside the plates.
    spine = min((BANK_LEFT - MARGIN - 0.37, (bit1[1] + UNIT + bit0) / 2), key=lambda x: abs(x - node))
    half.box(MET4, min(node, spine) - 0.15, tie - 0.15, max(node, spine) + 0.15, tie + 0.15)
    half.box(MET4, spine - 0.15, tie - 0.15, spine + 0.15, STRAP + 0.15)
    half.box(MET4, min(middles + [spine - 0.15]), STRAP - 0.15, max(middles), STRAP + 0.15)


def draw_dcell(library):
    cell = library.new_cell("dcell")
    x_end, out_end = draw_core(cell)
    draw_half(cell, WELL_TOP, 1, NODES[0], True, x_end)
    draw_half(cell, VSS_RAIL[0], -1, NODES[1], False, out_end)
    return cell


def draw_line(library, dcell):
    top = library.new_cell("vcdl")
    for i in range(CELLS):
        top.add(gdstk.Reference(dcell, (i * PITCH, 0)))
    line = Frame(top)
    end = CELLS * PITCH
    halves = [Frame(top, WELL_TOP, 1), Frame(top, VSS_RAIL[0], -1)]

    # CONTROL RAILS: bridged at every junction but the midpoint
    for half in halves:
        for i in range(1, CELLS):
            if i != CELLS // 2:
                half.box(MET1, i * PITCH - 0.3, VC_RAIL[0], i * PITCH + 0.3, VC_RAIL[1])

    # LEFT END: vc1 and vss spines on met3
    spines = [("vc1", -1.2, VC_RAIL, 0.3), ("vss", -2.05, SW_VSS, 0.05)]
    for name, x, rail, reach in spines:
        for half in halves:
            half.box(MET1, x - 0.25, rail[0], reach, rail[1])
            half.stack(x, sum(rail) / 2, 1, 3)
        line.pin(MET3, name, x - 0.25, VSS_RAIL[0] - rail[1], x + 0.25, WELL_TOP + rail[1])
    line.box(MET1, -2.3, VSS_RAIL[0], 0.05, VSS_RAIL[1])
    line.stack(-2.05, sum(VSS_RAIL) / 2, 1, 3)

    # RIGHT END: band, vss and vc2 spines on met3, clear of cell eight's bank
    for bit, rail in enumerate(B_RAILS):
        x = end + 0.9 + 0.85 * bit
        for half in halves:
            half.box(MET2, end - 0.05, rail[0], x + 0.185, rail[1])
            half.stack(x, sum(rail) / 2, 2, 3)
        line.pin(MET3, f"b{bit}", x - 0.25, VSS_RAIL[0] - rail[1], x + 0.25, WELL_TOP + rail[1])
    spines = [("vss", end + 3.45, SW_VSS, end - 0.05), ("vc2", end + 4.3, VC_RAIL, end - 0.3)]
    for name, x, rail, reach in spines:
        for half in halves:
            half.box(MET1, reach, rail[0], x + 0.25, rail[1])
            half.stack(x, sum(rail) / 2, 1, 3)
        line.pin(MET3, name, x - 0.25, VSS_RAIL[0] - rail[1], x + 0.25, WELL_TOP + rail[1])
    line.box(MET1, end - 0.05, VSS_RAIL[0], end + 3.7, VSS_RAIL[1])
    line.stack(end + 3.45, sum(VSS_RAIL) / 2, 1, 3)

    # WELL END: the vddl tap strip runs to both ends of the line
    line.box(NWELL, -0.2, P_DIFF[0] - 0.18, 0, WELL_TOP)
    line.box(NWELL, end, P_DIFF[0] - 0.18, end + 0.2, WELL_TOP)

    # IMPLANT ENDS: the implant rows of the tap strips go on past both ends of the line
    for x0, x1 in ((-IMPLANT_END, 0), (end, end + IMPLANT_END)):
        line.box(NSDM, x0, NTAP_NSDM[0], x1, NTAP_NSDM[1])
        line.box(PSDM, x0, PTAP_PSDM[0], x1, PTAP_PSDM[1])
        for half in halves:
            half.box(PSDM, x0, SW_TAP_PSDM[0], x1, SW_TAP_PSDM[1])

    # SIGNAL PORTS AND SUPPLY
    line.pin(MET2, "in", -0.4, -0.07, 0.3, 0.07)
    line.pin(MET2, "mid", CELLS // 2 * PITCH - 0.3, -0.07, CELLS // 2 * PITCH + 0.3, 0.07)
    line.pin(MET2, "out", end - 0.3, -0.07, end + 0.4, 0.07)
    line.pin(MET1, "vddl", 0.5, VDDL_RAIL[0], 2.5, VDDL_RAIL[1])
    return top


def main(path):
    library = gdstk.Library("vcdl", unit=1e-6, precision=1e-9)
    draw_line(library, draw_dcell(library))
    library.write_gds(path)


if __name__ == "__main__":
    main(sys.argv[1])
