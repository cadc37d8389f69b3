import datetime
import math
import sys
from pathlib import Path

import gdstk

GRID = 0.005
TEXT, PIN = 5, 16

LAYER = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "rpm": (86, 20),
    "lvtn": (125, 44),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
}

METALS = ["li1", "met1", "met2", "met3", "met4"]

# cut between a metal and the next one up: layer, size, space, margin to both metals
CUTS = {
    "li1": ("mcon", 0.17, 0.19, 0.06),
    "met1": ("via1", 0.15, 0.17, 0.085),
    "met2": ("via2", 0.20, 0.20, 0.085),
    "met3": ("via3", 0.20, 0.20, 0.09),
}

# MOS row pitches
SD = 0.28            # source or drain stripe between two gates
END = 0.29           # diffusion beyond the outer gates
STRIPE = 0.26        # met1 source and drain stripe, wide enough for via1
BAND_GAP = 0.34      # diffusion edge to gate bar: endcap 0.13 and poly space 0.21
BAND = 0.35          # gate bar height
TAP_GAP = 0.20       # gate bar to tap
TAP = 0.41           # tap height, licon with 0.12 above and below


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1, datatype=None):
    layer_number, drawing = LAYER[layer]
    rect = (snap(x0), snap(y0), snap(x1), snap(y1))
    cell.add(gdstk.rectangle(rect[:2], rect[2:], layer_number,
                             drawing if datatype is None else datatype))
    return rect


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    """Centre an array of square cuts in a region; returns the array's extent."""
    pitch = size + space
    nx = max(1, math.floor((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, math.floor((y1 - y0 - size) / pitch + 1e-6) + 1)
    # Round the centring offset down, so the first margin is never below the one asked for.
    left = x0 + math.floor((x1 - x0 - nx * pitch + space) / 2 / GRID + 1e-6) * GRID
    bottom = y0 + math.floor((y1 - y0 - ny * pitch + space) / 2 / GRID + 1e-6) * GRID
    for i in range(nx):
        for j in range(ny):
            box(cell, layer, left + i * pitch, bottom + j * pitch,
                left + i * pitch + size, bottom + j * pitch + size)
    return (snap(left), snap(bottom), snap(left + nx * pitch - space), snap(bottom + ny * pitch - space))


def via_stack(cell, x0, y0, x1, y1, bottom="li1", top="met4"):
    """Metal on every level from bottom to top over the rectangle, with cut arrays between."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for lower in levels:
        box(cell, lower, x0, y0, x1, y1)
        if lower != top:
            layer, size, space, margin = CUTS[lower]
            cuts(cell, layer, x0 + margin, y0 + margin, x1 - margin, y1 - margin, size, space)
    return (snap(x0), snap(y0), snap(x1), snap(y1))


def label(cell, text, layer, rect, pin=True):
    """Port label at the centre of a rectangle of metal, with a pin shape over it.

    With pin=False the label is plain text, which names an inner net for probes
    without making it a port.
    """
    layer_number = LAYER[layer][0]
    if pin:
        box(cell, layer, *rect, datatype=PIN)
    centre = ((rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2)
    cell.add(gdstk.Label(text, centre, layer=layer_number, texttype=PIN if pin else TEXT))


def tap(cell, kind, x0, y0, x1, y1):
    """Substrate tap (kind "p") or well tap (kind "n"); returns its met1."""
    box(cell, "tap", x0, y0, x1, y1)
    box(cell, "psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cuts(cell, "licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.17)
    box(cell, "li1", x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)
    cuts(cell, "mcon", x0 + 0.10, y0 + 0.10, x1 - 0.10, y1 - 0.10, 0.17, 0.19)
    return box(cell, "met1", x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)


def gate_contact(cell, x0, x1, centre):
    """Poly bar or pad with licons, li1 and met1 along it; returns the met1."""
    box(cell, "poly", x0, centre - BAND / 2, x1, centre + BAND / 2)
    cuts(cell, "licon", x0 + 0.08, centre - 0.085, x1 - 0.08, centre + 0.085, 0.17, 0.17)
    if x1 - x0 < 0.35:
        # A lone pad: li1 and met1 run along the gate to meet their minimum areas.
        middle = (x0 + x1) / 2
        box(cell, "li1", middle - 0.085, centre - 0.175, middle + 0.085, centre + 0.175)
        box(cell, "mcon", middle - 0.085, centre - 0.085, middle + 0.085, centre + 0.085)
        return box(cell, "met1", middle - 0.115, centre - 0.185, middle + 0.115, centre + 0.185)
    box(cell, "li1", x0, centre - 0.085, x1, centre + 0.085)
    cuts(cell, "mcon", x0 + 0.06, centre - 0.085, x1 - 0.06, centre + 0.085, 0.17, 0.19)
    return box(cell, "met1", x0, centre - 0.145, x1, centre + 0.145)


def mos(cell, kind, w, l, nf=1, gates=None, x=0.0, y=0.0, with_tap=True):
    """Row of nf gate fingers over one diffusion, gates vertical, lower left of the diffusion at (x, y).

    gates holds a letter for each finger: "t" joins the poly bar above the row,
    "b" the bar below, and "d" gets a pad of its own (a dummy) beside whichever
    bar does not reach it. Returns met1 rectangles (x0, y0, x1, y1): "sd", the
    nf + 1 source and drain stripes from the left, the "top" and "bottom" bars
    (None if unused), the "dummy" pads from the left and the "tap" (None
    without one). "fingers" holds the poly's (x0, x1) of each finger.
    """
    gates = gates or "t" * nf
    assert len(gates) == nf and set(gates) <= set("tbd")
    finger_width = snap(w / nf)
    pitch = l + SD
    length = 2 * END + nf * l + (nf - 1) * SD
    top_centre = y + finger_width + BAND_GAP + BAND / 2
    bottom_centre = y - BAND_GAP - BAND / 2
    implant, tap_kind = ("nsdm", "p") if kind == "n" else ("psdm", "n")

    # DIFFUSION AND WELL
    box(cell, "diff", x, y, x + length, y + finger_width)
    box(cell, implant, x - 0.125, y - 0.125, x + length + 0.125, y + finger_width + 0.125)
    tap_top = bottom_centre - BAND / 2 - TAP_GAP
    if kind == "p":
        well_bottom = (tap_top - TAP if with_tap else y) - 0.18
        box(cell, "nwell", x - 0.18, well_bottom, x + length + 0.18, y + finger_width + 0.18)

    # GATE BARS
    fingers = [(x + END + i * pitch, x + END + i * pitch + l) for i in range(nf)]
    terminals = {"top": None, "bottom": None, "dummy": [], "fingers": fingers}
    spans = {}
    used = set()
    for side, centre in (("t", top_centre), ("b", bottom_centre)):
        members = [fingers[i] for i in range(nf) if gates[i] == side]
        if not members:
            continue
        x0, x1 = members[0][0], members[-1][1]
        if x1 - x0 < 0.35:
            middle = (x0 + x1) / 2
            x0, x1 = middle - 0.175, middle + 0.175
        spans[side] = (x0, x1)
        used.add(side)
        terminals["top" if side == "t" else "bottom"] = gate_contact(cell, x0, x1, centre)

    # FINGERS
    for i, (x0, x1) in enumerate(fingers):
        low, high = y - 0.13, y + finger_width + 0.13
        side = gates[i]
        if side == "d":
            middle = (x0 + x1) / 2
            free = [s for s in "tb" if not (s in spans and spans[s][0] <= middle <= spans[s][1])]
            assert free, f"dummy finger {i} sits under both gate bars"
            side = free[0]
            used.add(side)
            centre = top_centre if side == "t" else bottom_centre
            half = max(l, 0.27) / 2
            terminals["dummy"].append(gate_contact(cell, middle - half, middle + half, centre))
        if side == "t":
            high = top_centre + BAND / 2
        elif side == "b":
            low = bottom_centre - BAND / 2
        box(cell, "poly", x0, low, x1, high)
    for side in used:
        centre = top_centre if side == "t" else bottom_centre
        box(cell, "npc", x, centre - 0.185, x + length, centre + 0.185)

    # SOURCE AND DRAIN STRIPES
    stripes = []
    for k in range(nf + 1):
        middle = x + END - 0.14 + k * pitch
        extent = cuts(cell, "licon", middle - 0.085, y + 0.06, middle + 0.085,
                      y + finger_width - 0.06, 0.17, 0.17)
        li_bottom, li_top = extent[1] - 0.08, extent[3] + 0.08
        box(cell, "li1", middle - 0.085, li_bottom, middle + 0.085, li_top)
        extent = cuts(cell, "mcon", middle - 0.085, li_bottom, middle + 0.085, li_top, 0.17, 0.19)
        stripes.append(box(cell, "met1", middle - STRIPE / 2, extent[1] - 0.06,
                           middle + STRIPE / 2, extent[3] + 0.06))
    terminals["sd"] = stripes

    # TAP
    terminals["tap"] = None
    if with_tap:
        terminals["tap"] = tap(cell, tap_kind, x, tap_top - TAP, x + length, tap_top)
    return terminals


def strap(cell, stripes, y0, y1):
    """met2 across a row of met1 stripes, with a via1 on each stripe listed; returns the met2."""
    left = min(s[0] for s in stripes)
    right = max(s[2] for s in stripes)
    centre = (y0 + y1) / 2
    for stripe in stripes:
        middle = (stripe[0] + stripe[2]) / 2
        cuts(cell, "via1", middle - 0.075, y0 + 0.085, middle + 0.075, y1 - 0.085, 0.15, 0.17)
    return box(cell, "met2", left, centre - (y1 - y0) / 2, right, centre + (y1 - y0) / 2)


def stripe_via(cell, stripe, y0, y1):
    """via1 on a met1 source or drain stripe between y0 and y1."""
    middle = (stripe[0] + stripe[2]) / 2
    cuts(cell, "via1", middle - 0.075, y0 + 0.085, middle + 0.075, y1 - 0.085, 0.15, 0.17)


def bar_via(cell, bar):
    """via1 on a gate bar's met1; a lone pad is widened first, being too narrow for via1."""
    centre = (bar[1] + bar[3]) / 2
    middle = (bar[0] + bar[2]) / 2
    half = max((bar[2] - bar[0]) / 2, 0.175)
    box(cell, "met1", middle - half, centre - 0.145, middle + half, centre + 0.145)
    cuts(cell, "via1", middle - half + 0.085, centre - 0.075, middle + half - 0.085, centre + 0.075, 0.15, 0.17)


def mim(cell, w, l, x=0.0, y=0.0):
    """sky130_fd_pr__cap_mim_m3_1 with capm from (x, y) to (x + w, y + l).

    Returns "top" (met4 over capm, the first terminal in LVS) and "bottom", a
    met3 landing left of the plate that clears capm for via3.
    """
    box(cell, "met3", x - 1.5, y - 0.3, x + w + 0.3, y + l + 0.3)
    box(cell, "capm", x, y, x + w, y + l)
    cuts(cell, "via3", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2, 0.2, 0.2)
    top = box(cell, "met4", x, y, x + w, y + l)
    return {"top": top, "bottom": (snap(x - 1.5), snap(y - 0.3), snap(x - 0.3), snap(y + l + 0.3))}


def res_high_po(cell, w, l, x=0.0, y=0.0):
    """sky130_fd_pr__res_high_po along x, body from (x, y) to (x + l, y + w).

    Returns met1 "a" (left head) and "b" (right head) and "box", the extent of
    RPM; the body terminal is the substrate, so a ptap must be near.
    """
    head = 2.08            # poly beyond the body; Magic wants 2.16 of contact region, 0.08 of it inside
    box(cell, "poly", x - head, y, x + l + head, y + w)
    box(cell, "polyres", x, y, x + l, y + w)
    box(cell, "npc", x - head - 0.095, y - 0.095, x + l + head + 0.095, y + w + 0.095)
    box(cell, "psdm", x - head - 0.11, y - 0.11, x + l + head + 0.11, y + w + 0.11)
    extent = box(cell, "rpm", x - head - 0.2, y - 0.2, x + l + head + 0.2, y + w + 0.2)

    # Resistor contacts are 0.19 by 2.0 slots, 0.52 apart, ending at the body.
    slots = max(1, math.floor((w - 0.16 + 0.52) / 0.71 + 1e-6))
    first = y + math.floor((w - slots * 0.71 + 0.52) / 2 / GRID + 1e-6) * GRID
    heads = {}
    for name, start in (("a", x - head), ("b", x + l)):
        slot_start = start + 0.08 if name == "a" else start
        for k in range(slots):
            box(cell, "licon", slot_start, first + k * 0.71, slot_start + 2.0, first + k * 0.71 + 0.19)
        li_start = start if name == "a" else start - 0.08
        box(cell, "li1", li_start, y, li_start + 2.16, y + w)
        cuts(cell, "mcon", li_start + 0.06, y + 0.06, li_start + 2.10, y + w - 0.06, 0.17, 0.19)
        heads[name] = box(cell, "met1", li_start, y, li_start + 2.16, y + w)
    heads["box"] = extent
    return heads


# OKEMIX TCAP
# CT units are larger than CB's to centre the network on the coils' window
# (doc/balun.md); every unit sits in its own slot of one pitch.
TCAP_UNITS = {"rfm": 21.1, "rfb": 20.6, "rfa": 20.6}
TCAP_PITCH = 22.6

# slot (column, row) of every unit, rows counted from the bottom; the star sits
# on the top edge between columns 2 and 3
TCAP_GROUPS = {
    "rfm": [(0, 3), (1, 3), (2, 3), (0, 2), (1, 2), (2, 2),
            (3, 3), (4, 3), (5, 3), (3, 2), (4, 2), (5, 2)],
    "rfb": [(3, 1), (4, 1), (5, 1), (2, 0), (3, 0), (4, 0), (5, 0)],
    "rfa": [(0, 1), (1, 1), (0, 0), (1, 0)],
}
TCAP_UNIT = max(TCAP_UNITS.values())


def okemix_tcap(cell):
    columns, rows = 6, 4
    width = columns * TCAP_PITCH - (TCAP_PITCH - TCAP_UNIT)
    height = rows * TCAP_PITCH - (TCAP_PITCH - TCAP_UNIT)

    # UNITS AND TOP PLATES
    for net, slots in TCAP_GROUPS.items():
        unit = TCAP_UNITS[net]
        for column, row in slots:
            mim(cell, unit, unit, column * TCAP_PITCH, row * TCAP_PITCH)
            # join each unit's met4 to its right and upper neighbours of the same net
            if (column + 1, row) in slots:
                box(cell, "met4", column * TCAP_PITCH + unit - 1, row * TCAP_PITCH,
                    (column + 1) * TCAP_PITCH + 1, row * TCAP_PITCH + unit)
            if (column, row + 1) in slots:
                box(cell, "met4", column * TCAP_PITCH, row * TCAP_PITCH + unit - 1,
                    column * TCAP_PITCH + unit, (row + 1) * TCAP_PITCH + 1)

    # CT STAR
    # The two halves meet only at the star on the top edge, so each half has
    # its own short feed from the coil junction.
    left_inner = 2 * TCAP_PITCH + TCAP_UNITS["rfm"]
    right_inner = 3 * TCAP_PITCH
    star = box(cell, "met4", left_inner - 4, height - 10, right_inner + 4, height + 6)

    # BOTTOM PLATES AND LOCAL VSS
    box(cell, "met3", -2.0, -8.0, width + 0.5, height + 0.5)
    ptap = tap(cell, "p", 0, -7.5, width, -7.5 + TAP)
    for k in range(12):
        x0 = 4 + k * (width - 8) / 11 - 1.0
        via_stack(cell, x0, ptap[1], x0 + 2.0, ptap[3], "met1", "met3")
    vss = box(cell, "met3", -2.0, -8.0, width + 0.5, -4.0)

    # PORTS
    label(cell, "rfm", "met4", (star[0], height, star[2], star[3]))
    label(cell, "rfa", "met4", (0, 0, TCAP_UNITS["rfa"], TCAP_UNITS["rfa"]))
    label(cell, "rfb", "met4", (5 * TCAP_PITCH, 0, 5 * TCAP_PITCH + TCAP_UNITS["rfb"], TCAP_UNITS["rfb"]))
    label(cell, "vss", "met3", vss)


# OKEMIX BIAS
BIAS_W_FINGER = 8.5
BIAS_L_GATE = 0.5
BIAS_TAIL_FINGERS = 46
BIAS_ISLAND_GAP = 0.3     # diffusion break between islands

# horizontal bands over the 8.5 um stripes, from the bottom of the diffusion
BIAS_TB_BAND = (0.0, 2.35)
BIAS_VSS_BAND = (2.65, 5.85)
BIAS_TA_BAND = (6.15, 8.5)
BIAS_TB_BAR = (-2.5, 2.35)
BIAS_VSS_LANE = (2.75, 5.75)
BIAS_TA_BAR = (6.15, 11.0)
BIAS_GATE_LINE = (8.87, 9.5)  # nb on met1 over the top gate bar and on met2 above it
BIAS_TAP_Y = (-(BAND_GAP + BAND + TAP_GAP + TAP), -(BAND_GAP + BAND + TAP_GAP))

# power-down row above the tails, gate bars at the bottom
BIAS_PD_Y = 10.5                  # diffusion bottom
BIAS_PD_GAP = 2.0                 # diffusion to diffusion
BIAS_PDB_LINE = (9.7, 10.3)       # met2 over the gate bars
BIAS_IB_LINE = (11.6, 12.4)       # met3
BIAS_NBI_LINE = (13.0, 13.6)      # met2
BIAS_NBI_X = (22.2, 22.7)         # met2 down to the resistor head
BIAS_HOLD_BAND = (15.0, 17.0)     # XMua and XMub drain straps
BIAS_HOLD_X = 48.0                # XMua diffusion left edge; XMub is its mirror image
BIAS_RISER_Y = -2.3               # foot of the ta and tb risers
BIAS_PD_TAP = (21.0, 22.0)
BIAS_VSS_RAIL = (22.5, 23.4)      # met3, the cap's bottom plate carried along the top
BIAS_VDD_RAIL = (21.0, 23.4)      # met4


def island_length(nf):
    return 2 * END + nf * BIAS_L_GATE + (nf - 1) * SD


def via_row(cell, cut, x0, x1, y0, y1):
    """Cut array where two metals overlap, with the kit's margin."""
    size, space, margin = {"via1": (0.15, 0.17, 0.085), "via2": (0.20, 0.20, 0.085),
                           "via3": (0.20, 0.20, 0.09)}[cut]
    cuts(cell, cut, x0 + margin, y0 + margin, x1 - margin, y1 - margin, size, space)


def tail_island(cell, x, mirrored):
    """Half of each tail on the nb bar, in drain pairs A B A B from the outer end.

    Counted from the outer end, even stripes are drains (A on 0 mod 4, B on
    2 mod 4) and odd ones sources, so the two end stripes are the drains of a
    single A and a single B finger. The right island is the left one mirrored.
    """
    row = mos(cell, "n", BIAS_TAIL_FINGERS * BIAS_W_FINGER, BIAS_L_GATE, BIAS_TAIL_FINGERS, x=x, with_tap=False)
    sd = row["sd"]
    count = len(sd)
    drains = {"a": [], "b": []}
    sources = []
    for k, stripe in enumerate(sd):
        position = count - 1 - k if mirrored else k
        if position % 2:
            sources.append(stripe)
        else:
            drains["a" if position % 4 == 0 else "b"].append(stripe)

    # SOURCES TO THE TAP
    for stripe in sources:
        box(cell, "met1", stripe[0], BIAS_TAP_Y[1] - 0.1, stripe[2], stripe[1] + 0.2)

    # STRAPS
    straps = {"a": strap(cell, drains["a"], *BIAS_TA_BAND), "b": strap(cell, drains["b"], *BIAS_TB_BAND)}

    # GATE LINE
    bar = row["top"]
    box(cell, "met1", bar[0], BIAS_GATE_LINE[0], bar[2], BIAS_GATE_LINE[1])
    via_row(cell, "via1", bar[0], bar[2], *BIAS_GATE_LINE)
    return row, straps, sources


def dummy_island(cell, x):
    """One finger with its gate, source, drain and the tap all on VSS."""
    row = mos(cell, "n", BIAS_W_FINGER, BIAS_L_GATE, 1, gates="b", x=x, with_tap=False)
    left, right = row["sd"]
    box(cell, "met1", left[0], BIAS_TAP_Y[1] - 0.1, right[2], left[1] + 0.2)
    return row


def reference_island(cell, x):
    """The reference between an SREF dummy and an IB dummy, both shorted."""
    row = mos(cell, "n", 3 * BIAS_W_FINGER, BIAS_L_GATE, 3, gates="dbd", x=x, with_tap=False)
    sd = row["sd"]
    pad_sref, pad_ib = row["dummy"]

    # DUMMY GATES ONTO THEIR OWN STRIPES
    box(cell, "met1", sd[0][0], sd[0][3] - 0.2, sd[1][2], pad_sref[3])
    box(cell, "met1", sd[2][0], sd[2][3] - 0.2, sd[3][2], pad_ib[3])

    # DIODE, DRAIN DOWN TO THE GATE BAR
    bar = row["bottom"]
    box(cell, "met1", bar[0], bar[1], sd[2][2], bar[3])
    box(cell, "met1", sd[2][0], bar[1], sd[2][2], sd[2][1] + 0.2)
    return row


def pd_device(cell, kind, w, l, nf, x, sources):
    """Transistor of the power-down row, gate bar below; the stripes listed in sources rise to its own tap.

    A pfet gets one nwell over the device and its tap. Returns mos's terminals.
    """
    row = mos(cell, kind, w, l, nf, gates="b" * nf, x=x, y=BIAS_PD_Y, with_tap=False)
    sd = row["sd"]
    x0, x1 = sd[0][0] - 0.02, sd[-1][2] + 0.02
    if kind == "p":
        ntap = tank_well_tap(cell, x0, x1, *BIAS_PD_TAP)
        box(cell, "nwell", x0 - 0.18, BIAS_PD_Y - 0.18, x1 + 0.18, BIAS_PD_TAP[1] + 0.18)
        via_stack(cell, *ntap, "met1", "met4")
    else:
        ptap = tap(cell, "p", x0, BIAS_PD_TAP[0], x1, BIAS_PD_TAP[1])
        stack = via_stack(cell, *ptap, "met1", "met3")
        box(cell, "met3", stack[0], stack[1], stack[2], BIAS_VSS_RAIL[0] + 0.1)
    for k in sources:
        box(cell, "met1", sd[k][0], sd[k][3] - 0.2, sd[k][2], BIAS_PD_TAP[0] + 0.1)
    return row


def okemix_bias(cell):
    # FILTER CAPACITOR AND RESISTOR
    # The resistor shares the row's tap for its body. The capacitor sits above
    # it, its bottom plate being the VSS edge of the cell, high enough that the
    # met3 of the head stacks keeps 1.34 um from capm.
    res = res_high_po(cell, 1.41, 20, x=2.28, y=0.1)
    cap = mim(cell, 20, 20, x=1.5, y=3.1)

    # ROW
    x = 25.0
    dummy_left = dummy_island(cell, x)
    x += island_length(1) + BIAS_ISLAND_GAP
    tail_left, straps_left, sources_left = tail_island(cell, x, mirrored=False)
    x += island_length(BIAS_TAIL_FINGERS) + BIAS_ISLAND_GAP
    reference = reference_island(cell, x)
    axis = snap(x + island_length(3) / 2)
    x += island_length(3) + BIAS_ISLAND_GAP
    tail_right, straps_right, sources_right = tail_island(cell, x, mirrored=True)
    x += island_length(BIAS_TAIL_FINGERS) + BIAS_ISLAND_GAP
    dummy_right = dummy_island(cell, x)
    row_left = dummy_left["sd"][0][0] - 0.02
    row_right = dummy_right["sd"][1][2] + 0.02
    tails_left = tail_left["sd"][0][0] - 0.02
    tails_right = tail_right["sd"][-1][2] + 0.02

    # IMPLANTS AND TAP
    # One nsdm and one top npc over the whole row, so that the island breaks
    # leave no implant slivers.
    box(cell, "nsdm", row_left - 0.125, -0.125, row_right + 0.125, BIAS_W_FINGER + 0.125)
    top_centre = BIAS_W_FINGER + BAND_GAP + BAND / 2
    box(cell, "npc", row_left, top_centre - 0.185, row_right, top_centre + 0.185)
    tap(cell, "p", 0.0, BIAS_TAP_Y[0], row_right, BIAS_TAP_Y[1])

    # TAIL DRAINS
    ta = box(cell, "met3", tails_left, BIAS_TA_BAR[0], tails_right, BIAS_TA_BAR[1])
    tb = box(cell, "met3", tails_left, BIAS_TB_BAR[0], tails_right, BIAS_TB_BAR[1])
    for straps in (straps_left, straps_right):
        via_row(cell, "via2", straps["a"][0], straps["a"][2], *BIAS_TA_BAND)
        via_row(cell, "via2", straps["b"][0], straps["b"][2], *BIAS_TB_BAND)

    # VSS
    vss_left = strap(cell, sources_left, *BIAS_VSS_BAND)
    vss_right = strap(cell, sources_right, *BIAS_VSS_BAND)
    box(cell, "met3", cap["top"][2], BIAS_VSS_LANE[0], row_right, BIAS_VSS_LANE[1])
    for metal2 in (vss_left, vss_right):
        via_row(cell, "via2", metal2[0], metal2[2], *BIAS_VSS_LANE)

    # NB
    head_nb = via_stack(cell, *res["a"], "met1", "met4")
    top = cap["top"]
    box(cell, "met4", head_nb[0], head_nb[1], head_nb[2], top[1] + 0.4)
    gate_stack = via_stack(cell, top[2] + 1.5, BIAS_GATE_LINE[0], top[2] + 2.5, BIAS_GATE_LINE[0] + 1.0, "met2", "met4")
    box(cell, "met4", top[2] - 0.5, gate_stack[1], gate_stack[2], gate_stack[3])
    box(cell, "met2", gate_stack[0], BIAS_GATE_LINE[0], tail_right["top"][2], BIAS_GATE_LINE[1])

    # POWER-DOWN ROW
    # The source-node pull-ups are mirror images about the reference, as the
    # tail halves are, so ta and tb see the same devices.
    pitch = BIAS_PD_GAP
    x = 25.0
    nb_pull = pd_device(cell, "n", 1, 0.15, 1, x, [1])
    x = nb_pull["sd"][-1][2] + pitch
    inverter_n = pd_device(cell, "n", 1, 0.15, 1, x, [1])
    x = inverter_n["sd"][-1][2] + pitch
    inverter_p = pd_device(cell, "p", 2, 0.15, 1, x, [1])
    x = inverter_p["sd"][-1][2] + pitch
    # Both devices of the transmission gate are lvt, under one lvtn box.
    gate_p = pd_device(cell, "p", 10, 0.5, 1, x, [])
    start = x
    x = gate_p["sd"][-1][2] + pitch
    gate_n = pd_device(cell, "n", 2, 0.15, 1, x, [])
    box(cell, "lvtn", start - 0.25, BIAS_PD_Y - 0.25, gate_n["sd"][-1][2] + 0.27, BIAS_PD_Y + 10 + 0.25)
    x = gate_n["sd"][-1][2] + pitch
    clamp = pd_device(cell, "p", 20, 0.15, 2, x, [0, 2])
    hold_length = 2 * END + 4 * 0.15 + 3 * SD
    holds = [pd_device(cell, "p", 40, 0.15, 4, x, [0, 2, 4])
             for x in (BIAS_HOLD_X, snap(2 * axis - BIAS_HOLD_X - hold_length))]
    x = snap(reference["sd"][0][0] - 0.7 - (2 * END + 10 * 0.15 + 9 * SD))
    switch = pd_device(cell, "n", 100, 0.15, 10, x, range(0, 11, 2))
    source_pull = pd_device(cell, "p", 1, 0.15, 1, snap(x - pitch - (2 * END + 0.15)), [0])

    # PD
    pd = box(cell, "met1", nb_pull["bottom"][0], nb_pull["bottom"][1], gate_p["bottom"][2], nb_pull["bottom"][3])

    # PDB
    pdb = box(cell, "met2", inverter_n["sd"][0][0], BIAS_PDB_LINE[0], holds[1]["bottom"][2], BIAS_PDB_LINE[1])
    for device in (gate_n, clamp, *holds, source_pull, switch):
        bar_via(cell, device["bottom"])
    for device in (inverter_n, inverter_p):
        stripe = device["sd"][0]
        stripe_via(cell, stripe, stripe[1], stripe[1] + 0.4)
        box(cell, "met2", stripe[0] - 0.02, BIAS_PDB_LINE[1] - 0.1, stripe[2] + 0.02, stripe[1] + 0.4)

    # NB PULL-DOWN
    stripe = nb_pull["sd"][0]
    stripe_via(cell, stripe, stripe[1], stripe[1] + 0.4)
    box(cell, "met2", stripe[0] - 0.02, BIAS_GATE_LINE[1] - 0.1, stripe[2] + 0.02, stripe[1] + 0.4)

    # SREF
    sd = reference["sd"]
    riser = box(cell, "met1", sd[0][0], sd[0][3] - 0.2, sd[0][0] + 0.5, BIAS_PD_Y + 0.8)
    drains = [switch["sd"][k] for k in range(1, 11, 2)]
    foot = min(s[1] for s in drains)
    for stripe in drains + [source_pull["sd"][1]]:
        stripe_via(cell, stripe, foot, foot + 0.5)
    cuts(cell, "via1", riser[0] + 0.1, foot + 0.085, riser[2] - 0.1, foot + 0.415, 0.15, 0.17)
    box(cell, "met2", source_pull["sd"][1][0], foot, riser[2], foot + 0.5)

    # IB
    # The reference drain rises on met1 beside the reference switch and runs
    # left on met3 to the clamp and the transmission gate.
    riser = box(cell, "met1", sd[3][2] - 0.5, sd[3][3] - 0.2, sd[3][2], BIAS_IB_LINE[1])
    via_stack(cell, riser[0], BIAS_IB_LINE[0], riser[2], BIAS_IB_LINE[1], "met1", "met3")
    ib = box(cell, "met3", gate_p["sd"][1][0] - 0.2, BIAS_IB_LINE[0], riser[2], BIAS_IB_LINE[1])
    for stripes in ((gate_p["sd"][1], gate_n["sd"][0]), (clamp["sd"][1],)):
        for stripe in stripes:
            stripe_via(cell, stripe, BIAS_IB_LINE[0] - 0.3, BIAS_IB_LINE[0] + 0.2)
        metal2 = box(cell, "met2", stripes[0][0] - 0.2, BIAS_IB_LINE[0] - 0.3, stripes[-1][2] + 0.2, BIAS_IB_LINE[1])
        via_row(cell, "via2", metal2[0], metal2[2], *BIAS_IB_LINE)

    # NBI
    # Both outer stripes of the transmission gate join at the foot, and the
    # pfet's runs on along the top of the inverter to the resistor head.
    left, right = gate_p["sd"][0], gate_n["sd"][1]
    foot = max(left[1], right[1])
    for stripe in (left, right):
        stripe_via(cell, stripe, foot, foot + 0.45)
    box(cell, "met2", left[0] - 0.02, foot, right[2] + 0.02, foot + 0.45)
    stripe_via(cell, left, *BIAS_NBI_LINE)
    box(cell, "met2", BIAS_NBI_X[0], BIAS_NBI_LINE[0], left[2] + 0.02, BIAS_NBI_LINE[1])
    head = via_stack(cell, *res["b"], "met1", "met2")
    box(cell, "met2", BIAS_NBI_X[0], head[1], BIAS_NBI_X[1], BIAS_NBI_LINE[1])

    # TA AND TB
    # Each pull-up drains on a met4 riser that crosses both tail bars and lands
    # on its own, so the two source nodes see the same wiring.
    for hold, bar in zip(holds, (ta, tb)):
        metal2 = strap(cell, hold["sd"][1::2], *BIAS_HOLD_BAND)
        via_stack(cell, metal2[0], metal2[1], metal2[2], metal2[3], "met2", "met4")
        box(cell, "met4", metal2[0], BIAS_RISER_Y, metal2[2], metal2[3])
        via_row(cell, "via3", metal2[0], metal2[2], max(bar[1], BIAS_RISER_Y), bar[3])

    # RAILS
    box(cell, "met3", cap["bottom"][0], BIAS_VSS_RAIL[0], row_right, BIAS_VSS_RAIL[1])
    vdd = box(cell, "met4", top[2] + 2.5, BIAS_VDD_RAIL[0], row_right, BIAS_VDD_RAIL[1])

    # PORTS
    label(cell, "ib", "met3", ib)
    label(cell, "nb", "met4", top)
    label(cell, "ta", "met3", ta)
    label(cell, "tb", "met3", tb)
    label(cell, "pd", "met1", pd)
    label(cell, "pdb", "met2", pdb)
    label(cell, "vdd", "met4", vdd)
    label(cell, "vss", "met3", cap["bottom"])


# OKEMIX QUAD
QUAD_W, QUAD_L, QUAD_NF = 56, 0.15, 8
QUAD_FINGER = QUAD_W / QUAD_NF
QUAD_SOURCE = {"1": "sa", "2": "sa", "3": "sb", "4": "sb"}
QUAD_DRAIN = {"1": "ifp", "4": "ifp", "2": "ifn", "3": "ifn"}
QUAD_GATE = {"1": "t", "3": "t", "2": "b", "4": "b"}      # top bar gp, bottom bar gn
QUAD_PAIR_SWAP = {"1": "2", "2": "1", "3": "4", "4": "3"}

# Every switch has its centroid at the row centre and half its fingers with the
# source on the left, and the row read from the right is the row read from the
# left with M1 and M2, M3 and M4 exchanged. The two switches of a pair then sit
# at mirror-image places with the same neighbours, and pair A holds both end
# fingers. check_order holds the row to these rules when it is drawn.
QUAD_BLOCK = "1432"
QUAD_ORDER = 2 * QUAD_BLOCK + 4 * QUAD_BLOCK[::-1] + 2 * QUAD_BLOCK

# FLOORPLAN (um)
QUAD_BANDS = ("ifp", "sa", "sb", "ifn")   # straps across the row, from the bottom
QUAD_LEFT = ("ifp", "sa")                 # exits to the left; the others exit to the right
QUAD_BAND_GAP = 0.30
QUAD_RING_GAP = 1.00                      # diffusion end to the side of the ptap ring
QUAD_DUMMY_GAP = 0.08                     # diffusion end to the dummy poly
QUAD_RING = 0.41
QUAD_EXIT = 10.0                          # |x| of the far end of every source and drain exit
QUAD_GATE_HALF = 1.0                      # gp and gn straps on the axis
QUAD_TAB = 4.40                           # |y| of the met3 tab under each MIM
QUAD_CAP = 30.0
QUAD_CAP_Y = 6.0                          # |y| of the MIM's capm edge nearest the row
QUAD_RES_W, QUAD_RES_L = 1.41, 40.0
QUAD_RES_Y = 37.3                         # |y| of the resistor body edge nearest the row
QUAD_VDD_X = (20.0, 22.0)
QUAD_HOLD = (17.6, 8.0)                   # lower left of the gp hold's diffusion; the gn hold is its mirror image


def stripe_nets(order=QUAD_ORDER):
    """Net of each stripe between and beside the fingers, from the left."""
    nets = [QUAD_SOURCE[order[0]]]
    for device in order:
        ends = (QUAD_SOURCE[device], QUAD_DRAIN[device])
        assert nets[-1] in ends, f"a finger of M{device} cannot sit on {nets[-1]}"
        nets.append(ends[1] if nets[-1] == ends[0] else ends[0])
    return nets


def check_order(order=QUAD_ORDER):
    nets = stripe_nets(order)
    centre = (len(order) - 1) / 2
    for device in "1234":
        places = [i for i, d in enumerate(order) if d == device]
        assert len(places) == QUAD_NF
        assert abs(sum(places) / QUAD_NF - centre) < 1e-9, f"M{device} is off centre"
        assert sum(nets[i] == QUAD_SOURCE[device] for i in places) == QUAD_NF // 2, f"M{device} is not balanced"
    assert all(QUAD_PAIR_SWAP[a] == b for a, b in zip(order, reversed(order)))


def quad_hold(cell):
    """The gp hold beside its MIM, its gate led down to the row's axis on met2."""
    x, y = QUAD_HOLD
    hold = mos(cell, "p", 4, 0.15, 1, gates="b", x=x, y=y, with_tap=False)
    drain, source = hold["sd"]
    ntap = tank_well_tap(cell, x, x + 1.8, y + 4.6, y + 5.6)
    box(cell, "nwell", x - 0.18, y - 0.18, x + 1.98, y + 5.78)

    # DRAIN TO THE PLATE
    edge = QUAD_CAP / 2
    pad = via_stack(cell, edge + 1.5, y + 1.5, edge + 2.3, y + 2.5, "met1", "met3")
    box(cell, "met1", pad[0], pad[1], drain[2], pad[3])
    box(cell, "met3", edge, pad[1], pad[2], pad[3])

    # SOURCE AND TAP TO VDD
    stripe_via(cell, source, y + 2.8, y + 3.4)
    box(cell, "met2", source[0] - 0.02, y + 2.8, QUAD_VDD_X[0], y + 3.4)
    stack = via_stack(cell, *ntap, "met1", "met2")
    box(cell, "met2", stack[0], stack[1], QUAD_VDD_X[0], stack[3])

    # GATE
    bar = hold["bottom"]
    bar_via(cell, bar)
    middle = (bar[0] + bar[2]) / 2
    return box(cell, "met2", middle - 0.175, 0.0, middle + 0.175, bar[3])


def okemix_quad(cell):
    check_order()
    nets = stripe_nets()

    # ROW
    gates = "".join(QUAD_GATE[d] for d in QUAD_ORDER)
    length = 2 * 0.29 + len(gates) * QUAD_L + (len(gates) - 1) * 0.28
    x = snap(-length / 2)
    row = mos(cell, "n", QUAD_W * 4, QUAD_L, len(gates), gates=gates, x=x, y=-QUAD_FINGER / 2, with_tap=False)
    sd = row["sd"]
    bar = {1: row["top"], -1: row["bottom"]}

    # DUMMIES
    # The dummies are poly on field beside the diffusion, tied to VSS. A dummy
    # finger on the diffusion would need its gate, source and drain on sa for
    # LVS to drop it, and Magic then counts the whole sa diffusion on it again.
    inner = snap(row["top"][3] + 0.03 + 0.2)
    for sign in (1, -1):
        x0 = snap(x - QUAD_DUMMY_GAP - QUAD_L if sign > 0 else -x + QUAD_DUMMY_GAP)
        middle = x0 + QUAD_L / 2
        centre = (bar[sign][1] + bar[sign][3]) / 2
        pad = gate_contact(cell, middle - 0.135, middle + 0.135, centre)
        low, high = sorted((-sign * (QUAD_FINGER / 2 + 0.13), centre))
        box(cell, "poly", x0, low, x0 + QUAD_L, high)
        box(cell, "npc", middle - 0.235, centre - 0.185, middle + 0.235, centre + 0.185)
        low, high = sorted((pad[3] if sign > 0 else pad[1], sign * (inner + 0.1)))
        box(cell, "met1", pad[0], low, pad[2], high)

    # SOURCE AND DRAIN STRAPS
    bottom, ceiling = sd[0][1], sd[0][3]
    band = int((ceiling - bottom - 3 * QUAD_BAND_GAP) / 4 / GRID + 1e-6) * GRID
    start = snap(bottom + (ceiling - bottom - 4 * band - 3 * QUAD_BAND_GAP) / 2)
    ports = {}
    for j, net in enumerate(QUAD_BANDS):
        y0 = snap(start + j * (band + QUAD_BAND_GAP))
        y1 = snap(y0 + band)
        for stripe, name in zip(sd, nets):
            if name == net:
                middle = (stripe[0] + stripe[2]) / 2
                cuts(cell, "via1", middle - 0.075, y0 + 0.085, middle + 0.075, y1 - 0.085, 0.15, 0.17)
        x0, x1 = (-QUAD_EXIT, sd[-1][2]) if net in QUAD_LEFT else (sd[0][0], QUAD_EXIT)
        for layer in ("met2", "met3"):
            box(cell, layer, x0, y0, x1, y1)
        cuts(cell, "via2", x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085, 0.20, 0.20)
        end = x0 if net in QUAD_LEFT else x1 - 1.0
        ports[net] = (snap(end), y0, snap(end + 1.0), y1)

    # PTAP RING
    side = snap(x - QUAD_RING_GAP)
    ring = tap(cell, "p", side - QUAD_RING, -inner - QUAD_RING, -side + QUAD_RING, -inner)
    tap(cell, "p", side - QUAD_RING, inner, -side + QUAD_RING, inner + QUAD_RING)
    for x0, x1 in ((side - QUAD_RING, side), (-side, -side + QUAD_RING)):
        tap(cell, "p", x0, -inner, x1, inner)
        # Carry li1 and met1 of the sides into the strips, to leave no notch at the corners.
        for layer in ("li1", "met1"):
            box(cell, layer, x0 + 0.04, -inner - QUAD_RING + 0.04, x1 - 0.04, inner + QUAD_RING - 0.04)

    # GATE STRAPS AND MIMS
    plates = {}
    for sign, bar in ((1, row["top"]), (-1, row["bottom"])):
        cuts(cell, "via1", -QUAD_GATE_HALF + 0.085, bar[1] + 0.07, QUAD_GATE_HALF - 0.085, bar[3] - 0.07, 0.15, 0.17)
        near = QUAD_CAP_Y - 0.3
        y0, y1 = sorted((bar[1] if sign > 0 else bar[3], sign * near))
        box(cell, "met2", -QUAD_GATE_HALF, y0, QUAD_GATE_HALF, y1)
        y0, y1 = sorted((sign * QUAD_TAB, sign * near))
        box(cell, "met3", -QUAD_GATE_HALF, y0, QUAD_GATE_HALF, y1)
        y0, y1 = sorted((sign * (QUAD_TAB + 0.1), sign * (near - 0.1)))
        cuts(cell, "via2", -QUAD_GATE_HALF + 0.085, y0, QUAD_GATE_HALF - 0.085, y1, 0.20, 0.20)
        plates[sign] = mim(cell, QUAD_CAP, QUAD_CAP, x=-QUAD_CAP / 2, y=QUAD_CAP_Y if sign > 0 else -QUAD_CAP_Y - QUAD_CAP)

    # BIAS RESISTORS
    # Head a meets the MIM's bottom plate at the landing's outer edge, which is
    # far enough from capm for unrelated met3.
    heads_b = []
    for sign in (1, -1):
        heads = res_high_po(cell, QUAD_RES_W, QUAD_RES_L, x=-QUAD_RES_L / 2, y=QUAD_RES_Y if sign > 0 else -QUAD_RES_Y - QUAD_RES_W)
        a = heads["a"]
        via_stack(cell, *a, "met1", "met3")
        landing = plates[sign]["bottom"]
        edge = landing[3] - 1.0 if sign > 0 else landing[1]
        box(cell, "met3", a[0], min(a[1], edge), a[2], max(a[3], edge + 1.0))
        box(cell, "met3", a[0], edge, landing[0], edge + 1.0)
        heads_b.append(via_stack(cell, *heads["b"], "met1", "met2"))
    box(cell, "met2", QUAD_VDD_X[0], heads_b[1][1], QUAD_VDD_X[1], heads_b[0][3])

    # GATE HOLDS
    upper = gdstk.Cell("okemix_quad_hold")
    gate = quad_hold(upper)
    for polygon in upper.polygons:
        cell.add(polygon.copy())
        cell.add(polygon.copy().mirror((0, 0), (1, 0)))

    # PORTS
    label(cell, "lop", "met4", plates[1]["top"])
    label(cell, "lon", "met4", plates[-1]["top"])
    for net in QUAD_BANDS:
        label(cell, net, "met3", ports[net])
    label(cell, "pdb", "met2", (gate[0], -0.5, gate[2], 0.5))
    label(cell, "vdd", "met2", (QUAD_VDD_X[0], -0.5, QUAD_VDD_X[1], 0.5))
    label(cell, "vss", "met1", ring)


# OKEMIX TANK
TANK_CAP = 47.6                 # MIM side, w = l = 47.6
TANK_CAP_INNER = -24.0          # left MIM's capm edge nearest the axis
TANK_CAP_Y = 1.5                # MIM capm bottom
TANK_RING = 1.0                 # ptap strip width
TANK_RES_W = 5.73
TANK_RES_X = TANK_CAP_INNER + 5.08   # body start of both left resistors: heads on IFP side by side
TANK_L_LIN, TANK_L_GAIN = 0.95, 4.45

TANK_Y_L = 12.0                 # XMl diffusion bottom
TANK_Y_G = TANK_Y_L + 13.4           # XMg diffusion bottom
TANK_FW = 10.0                  # XMl finger width
TANK_FW_GAIN = 20.0             # XMg finger width
TANK_Y_INV = TANK_Y_G + TANK_FW_GAIN + 4.7     # tank_inverter pfet diffusion bottom
TANK_RING_TOP = TANK_Y_INV + 3.8     # above the MIM top, set by the inverter
TANK_STRAP = 2.0                # met2 source and drain straps on the switches
TANK_EXIT = 4.0                 # met2 exit from a tank_switch to its resistor head
TANK_EXIT_W = 1.2               # vertical part of the exit, beside the fingers
TANK_EXIT_GAP = 0.3             # from the outer stripe's diffusion end
TANK_VDD_X = 3.0                # the two met3 VDD lines
TANK_TOP = TANK_RING_TOP + TANK_RING + 0.7


def tank_well_tap(cell, x0, x1, y0, y1):
    box(cell, "nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    return tap(cell, "n", x0, y0, x1, y1)


def tank_switch(cell, w, nf, y, exits):
    """pfet tank_switch centred on the axis; adds (x, y) of its left exit end to exits."""
    length = 2 * 0.29 + nf * 0.15 + (nf - 1) * 0.28
    x = snap(-length / 2)
    row = mos(cell, "p", w, 0.15, nf, x=x, y=y, with_tap=False)
    sd = row["sd"]
    bottom, top = sd[0][1], sd[0][3]
    left = strap(cell, sd[0::2], bottom, bottom + TANK_STRAP)
    right = strap(cell, sd[1::2], top - TANK_STRAP, top)
    centre = snap(y + w / nf / 2)
    # EXITS
    # The even stripes leave along the bottom to the left and the odd ones along
    # the top to the right, each turning to mid-finger height, so both sides of the
    # virtual ground get straps of the same length and width.
    outer = snap(x - TANK_EXIT_GAP)
    box(cell, "met2", outer - TANK_EXIT_W, left[1], left[0], left[3])
    box(cell, "met2", outer - TANK_EXIT_W, left[1], outer, centre + TANK_EXIT / 2)
    box(cell, "met2", -right[2], right[1], -(outer - TANK_EXIT_W), right[3])
    box(cell, "met2", -outer, centre - TANK_EXIT / 2, -(outer - TANK_EXIT_W), right[3])
    exits.append((outer - TANK_EXIT_W, centre))

    # WELL TAP
    ntap = tank_well_tap(cell, x, -x, y - 2.2, y - 1.0)
    box(cell, "nwell", x - 0.18, y - 1.5, -x + 0.18, y)
    for sign in (-1, 1):
        via_stack(cell, sign * TANK_VDD_X - 0.5, ntap[1], sign * TANK_VDD_X + 0.5, ntap[3], "met1", "met3")

    # A second tap strip above the gate bar keeps tall fingers within the 15 um
    # latch-up reach of an n-tap (LU.3).
    finger = w / nf
    if finger > TANK_FW:
        low = snap(y + finger + BAND_GAP + BAND + 0.5)
        ntap = tank_well_tap(cell, x, -x, low, low + 1.2)
        box(cell, "nwell", x - 0.18, y + finger, -x + 0.18, low)
        for sign in (-1, 1):
            via_stack(cell, sign * TANK_VDD_X - 0.5, ntap[1], sign * TANK_VDD_X + 0.5, ntap[3], "met1", "met3")
    return row


def tank_half(cell, exits):
    """IFP side, mirrored for IFN."""
    plates = mim(cell, TANK_CAP, TANK_CAP, x=TANK_CAP_INNER - TANK_CAP, y=TANK_CAP_Y)

    # BOTTOM PLATE TO THE VSS STRIPS
    landing = plates["bottom"]
    for y0, y1 in ((0.0, TANK_RING), (TANK_RING_TOP, TANK_RING_TOP + TANK_RING)):
        via_stack(cell, landing[0], y0 + 0.04, landing[2], y1 - 0.04, "met1", "met3")
        box(cell, "met3", landing[0], min(y0 + 0.04, landing[1]), landing[2], max(y1 - 0.04, landing[3]))

    # PTAP BESIDE THE RESISTORS
    x0, x1 = TANK_CAP_INNER + 1.0, TANK_CAP_INNER + 1.0 + TANK_RING
    tap(cell, "p", x0, TANK_RING + 0.5, x1, TANK_RING_TOP - 0.5)
    box(cell, "met1", x0 + 0.04, 0.5, x1 - 0.04, TANK_RING + 1.0)
    box(cell, "met1", x0 + 0.04, TANK_RING_TOP - 1.0, x1 - 0.04, TANK_RING_TOP + 0.5)
    # Fill psdm across the gaps to the strips (psdm.1 wants 0.38).
    box(cell, "psdm", x0 - 0.125, TANK_RING - 0.1, x1 + 0.125, TANK_RING + 0.6)
    box(cell, "psdm", x0 - 0.125, TANK_RING_TOP - 0.6, x1 + 0.125, TANK_RING_TOP + 0.1)

    # RESISTORS
    heads_a = []
    for (exit_x, centre), l in zip(exits, (TANK_L_LIN, TANK_L_GAIN)):
        heads = res_high_po(cell, TANK_RES_W, l, x=TANK_RES_X, y=snap(centre - TANK_RES_W / 2))
        a, b = heads["a"], heads["b"]
        heads_a.append(via_stack(cell, *a, "met1", "met4"))
        via_stack(cell, *b, "met1", "met2")
        box(cell, "met2", b[0], centre - TANK_EXIT / 2, exit_x, centre + TANK_EXIT / 2)

    # IF STRAP
    top = plates["top"]
    strap4 = box(cell, "met4", top[2] - 1.0, min(h[1] for h in heads_a),
                 max(h[2] for h in heads_a), max(h[3] for h in heads_a))
    return strap4


def tank_inverter(cell):
    y = TANK_Y_INV
    p = mos(cell, "p", 2, 0.15, 1, x=-1.33, y=y, with_tap=False)
    n = mos(cell, "n", 1, 0.15, 1, x=0.6, y=y + 1.0, with_tap=False)

    # GATES
    # The nfet sits 1 um higher so both gate bars line up for one met1 bar.
    gate = box(cell, "met1", p["top"][0], p["top"][1], n["top"][2], p["top"][3])
    mode_pad = via_stack(cell, -0.3, gate[1], 0.3, gate[1] + 0.63, "met1", "met3")

    # DRAINS
    drain = box(cell, "met1", p["sd"][1][0], y + 1.2, n["sd"][0][2], y + 1.8)
    modeb = via_stack(cell, -0.3, drain[1], 0.3, drain[3], "met1", "met2")

    # SOURCES AND TAPS
    ntap = tank_well_tap(cell, -3.6, -0.6, y - 1.6, y - 0.8)
    box(cell, "nwell", -1.51, y - 1.0, -0.42, y)
    box(cell, "met1", p["sd"][0][0], ntap[1], p["sd"][0][2], p["sd"][0][1] + 0.5)
    ptap = tap(cell, "p", 0.6, y - 1.6, 2.4, y - 0.8)
    box(cell, "met1", n["sd"][1][0], ptap[1], n["sd"][1][2], n["sd"][1][1] + 0.5)
    via_stack(cell, -TANK_VDD_X - 0.5, ntap[1], -TANK_VDD_X + 0.5, ntap[3], "met1", "met3")
    box(cell, "met1", 2.0, ptap[1], 2.36, TANK_RING_TOP + 0.5)
    return mode_pad, modeb


def okemix_tank(top):
    exits = []
    lin = tank_switch(top, 400, 40, TANK_Y_L, exits)
    gain = tank_switch(top, 40 * TANK_FW_GAIN, 40, TANK_Y_G, exits)
    # Bridge the two wells, which are too close to stand apart.
    well = lin["fingers"][0][0] - END - 0.18
    box(top, "nwell", well, TANK_Y_L + TANK_FW, -well, TANK_Y_G - 2.2)
    box(top, "nwell", -3.78, TANK_Y_INV - 3.0, -0.42, TANK_Y_INV - 1.6)

    left = gdstk.Cell("okemix_tank_half")
    strap4 = tank_half(left, exits)
    for polygon in left.polygons:
        top.add(polygon.copy())
        top.add(polygon.copy().mirror((0, 0), (0, 1)))


    # VSS STRIPS
    edge = TANK_CAP_INNER - TANK_CAP - 1.5
    bottom_strip = tap(top, "p", edge, 0.0, -edge, TANK_RING)
    tap(top, "p", edge, TANK_RING_TOP, -edge, TANK_RING_TOP + TANK_RING)

    # The IF current of the two MIMs returns from plate to plate, so their bottom
    # plates are joined across the axis on wide met3 below the switches.
    box(top, "met3", TANK_CAP_INNER + 0.3, TANK_CAP_Y - 0.3, -TANK_CAP_INNER - 0.3, TANK_Y_L - 3.5)


    # MODE AND MODEB
    mode_pad, modeb = tank_inverter(top)
    bar = lin["top"]
    low = via_stack(top, -0.3, bar[1], 0.3, bar[1] + 0.53, "met1", "met3")
    box(top, "met3", -0.3, low[1], 0.3, TANK_TOP)
    bar = gain["top"]
    pad = via_stack(top, -0.3, bar[1], 0.3, bar[1] + 0.53, "met1", "met2")
    box(top, "met2", -0.25, pad[1], 0.25, modeb[3])


    # VDD
    vdd = []
    for sign in (-1, 1):
        vdd.append(box(top, "met3", sign * TANK_VDD_X - 0.5, TANK_Y_L - 2.2 + 0.04, sign * TANK_VDD_X + 0.5, TANK_TOP))


    # PORTS
    label(top, "ifp", "met4", strap4)
    label(top, "ifn", "met4", (-strap4[2], strap4[1], -strap4[0], strap4[3]))
    label(top, "mode", "met3", (-0.3, TANK_TOP - 0.5, 0.3, TANK_TOP))
    label(top, "vdd", "met3", (vdd[0][0], TANK_TOP - 0.5, vdd[0][2], TANK_TOP))
    label(top, "vss", "met1", bottom_strip)


# OKEMIX BUF
BUF_FINGER = 10.0
BUF_L_FOLLOWER, BUF_L_SINK = 0.25, 1.0

# Finger pairs around a shared source (followers) or drain (sinks), from the
# left, between one dummy at each end. Read from the right, the row is the same
# with p and n exchanged, and both sides have their centroid on the axis.
BUF_PAIRS = "pnpnnnpppnpn"

# FLOORPLAN (um)
BUF_Y_SINK, BUF_Y_FOLLOWER = 0.0, 12.5    # diffusion bottoms
BUF_BAND_GAP = 0.40                       # met3.3d, for bands over 3 um
BUF_RING = 0.41
BUF_RING_GAP = 1.00                       # sink diffusion end to the side of the ptap ring
BUF_VSS_Y = (-3.0, -0.89)                 # bottom ptap strip under the vss strap
BUF_MID_Y = (11.2, 11.61)                 # ptap strip between the rows
BUF_TOP_Y = (23.6, 24.01)
BUF_RISER = 5.0                           # |x| of the vdf riser over the followers
BUF_IF_X = (8.5, 9.5)                     # |x| of the ifp and ifn risers
BUF_IF_STACK = (22.5, 23.5)
BUF_IF_TOP = 27.0
BUF_PD_X = (-18.5, -17.5)
BUF_NB_X = (-19.5, -18.9)
BUF_RES_W, BUF_RES_L = 5.73, 0.79
BUF_RES_ROWS = 6                          # two columns of strips on each side
BUF_RES_GAP = 0.6                         # strip to strip; poly.9 wants 0.48
BUF_RES_INNER = -20.0                     # x of the inner heads' edge, P side
BUF_RES_Y = -6.69                         # the block centred on the rows
BUF_HEAD = 2.08                           # as in res_high_po

# HEADER
BUF_L_HEADER = 0.18
BUF_HEADER_FINGERS = 60                   # a row, in two rows on one pd bar
BUF_Y_HEADER = 26.6                       # lower row's diffusion bottom
BUF_NTAP = 1.0
BUF_NTAP_GAP = 0.6                        # header diffusion to its well tap
BUF_VDD_SIDE = (14.45, 16.45)             # |x| of the vdd bars beside the header


def check_pairs(pairs=BUF_PAIRS):
    swapped = pairs.translate(str.maketrans("pn", "np"))
    assert pairs[::-1] == swapped, "the row is not mirror-symmetric"
    centre = (len(pairs) - 1) / 2
    places = [i for i, side in enumerate(pairs) if side == "p"]
    assert len(places) * 2 == len(pairs) and sum(places) / len(places) == centre, "p is off centre"


def buf_stripe_nets(common):
    """Net of each stripe from the left: common beside every pair, "p" or "n" inside it."""
    nets = [common, common]
    for side in BUF_PAIRS:
        nets += [side, common]
    return nets + [common]


def buf_row(cell, l, y, gates):
    nf = len(gates)
    length = 2 * END + nf * l + (nf - 1) * SD
    x = snap(-length / 2)
    row = mos(cell, "n", nf * BUF_FINGER, l, nf, gates=gates, x=x, y=y, with_tap=False)
    box(cell, "lvtn", x - 0.25, y - 0.25, -x + 0.25, y + BUF_FINGER + 0.25)

    # DUMMY GATES ONTO THE OUTER STRIPES
    # The outer stripes are on vdf in the followers and on vss in the sinks, so
    # each dummy has gate, source and drain on one net and LVS drops it.
    for pad, stripe in zip(row["dummy"], (row["sd"][0], row["sd"][-1])):
        box(cell, "met1", stripe[0], stripe[3] - 0.2, stripe[2], pad[3])
        box(cell, "met1", min(stripe[0], pad[0]), pad[1], max(stripe[2], pad[2]), pad[3])
    return row


def buf_bands(cell, row, nets, order):
    """met2 and met3 straps across the row, one for each net of order from the top.

    "p" leaves to the left and "n" to the right on met3, as far as the inner
    heads of their resistors. Returns the met3 of each band.
    """
    sd = row["sd"]
    bottom, ceiling = sd[0][1], sd[0][3]
    count = len(order)
    band = int((ceiling - bottom - (count - 1) * BUF_BAND_GAP) / count / GRID + 1e-6) * GRID
    bands = {}
    for j, net in enumerate(order):
        y1 = snap(ceiling - j * (band + BUF_BAND_GAP))
        y0 = snap(y1 - band)
        stripes = [stripe for stripe, name in zip(sd, nets) if name == net]
        metal2 = strap(cell, stripes, y0, y1)
        via_row(cell, "via2", metal2[0], metal2[2], y0, y1)
        end = {"p": BUF_RES_INNER - 1.0, "n": 1.0 - BUF_RES_INNER}.get(net, metal2[0])
        bands[net] = box(cell, "met3", min(metal2[0], end), y0, max(metal2[2], end), y1)
    return bands


def buf_resistors(cell):
    """The P side's twelve output strips: sourcep heads outermost and innermost, outp heads in the middle.

    Returns the outp met4 and the inner sourcep stack.
    """
    pitch = BUF_RES_W + BUF_RES_GAP
    span = 4 * BUF_HEAD + 2 * BUF_RES_L + BUF_RES_GAP
    x0 = BUF_RES_INNER - span
    top = BUF_RES_Y + BUF_RES_ROWS * pitch - BUF_RES_GAP
    for row in range(BUF_RES_ROWS):
        y = BUF_RES_Y + row * pitch
        res_high_po(cell, BUF_RES_W, BUF_RES_L, x=x0 + BUF_HEAD, y=y)
        res_high_po(cell, BUF_RES_W, BUF_RES_L, x=BUF_RES_INNER - BUF_HEAD - BUF_RES_L, y=y)

    # One RPM, PSDM and NPC over the block, so that the gaps between strips
    # leave no implant slivers.
    for layer, margin in (("rpm", 0.2), ("psdm", 0.11), ("npc", 0.095)):
        box(cell, layer, x0 - margin, BUF_RES_Y - margin, BUF_RES_INNER + margin, top + margin)

    # HEADS
    # The two sourcep columns meet on met3 over the lowest row, where the outp
    # heads stay on met1 and join the others along the middle.
    via_stack(cell, x0, BUF_RES_Y, x0 + 2.16, top, "met1", "met3")
    via_stack(cell, BUF_RES_INNER - 2.16, BUF_RES_Y, BUF_RES_INNER, top, "met1", "met3")
    # The inner met3 runs 0.9 um past the heads, over the nb channel. At 2.16 um
    # its short neck between the joining row and the N side's sink band fails met3.3c.
    inner = box(cell, "met3", BUF_RES_INNER - 2.16, BUF_RES_Y, BUF_RES_INNER + 0.9, top)
    middle = (x0 + 2 * BUF_HEAD + BUF_RES_L - 2.16, x0 + 2 * BUF_HEAD + BUF_RES_L + BUF_RES_GAP + 2.16)
    box(cell, "met1", middle[0], BUF_RES_Y, middle[1], top)
    via_stack(cell, middle[0], BUF_RES_Y + pitch, middle[1], top, "met1", "met4")
    box(cell, "met3", x0, BUF_RES_Y, BUF_RES_INNER, BUF_RES_Y + BUF_RES_W)
    plate = box(cell, "met4", x0, BUF_RES_Y + pitch, BUF_RES_INNER, top)
    return plate, inner


def buf_header(cell):
    """Two rows of header fingers, vdf inside and vdd outside; returns the vdd and vdf met3 and the pd bar."""
    nf = BUF_HEADER_FINGERS
    length = 2 * END + nf * BUF_L_HEADER + (nf - 1) * SD
    x = snap(-length / 2)
    upper_y = snap(BUF_Y_HEADER + BUF_FINGER + 2 * BAND_GAP + BAND)

    # ROWS
    # The upper row's bottom bar falls on the lower row's top bar, so the two
    # rows share one pd bar.
    lower = mos(cell, "p", nf * BUF_FINGER, BUF_L_HEADER, nf, gates="t" * nf, x=x, y=BUF_Y_HEADER, with_tap=False)
    upper = mos(cell, "p", nf * BUF_FINGER, BUF_L_HEADER, nf, gates="b" * nf, x=x, y=upper_y, with_tap=False)
    nets = ["vdd", "vdf"] * nf + ["vdd"]
    low = buf_bands(cell, lower, nets, ("vdf", "vdd"))
    high = buf_bands(cell, upper, nets, ("vdd", "vdf"))

    # WELL AND TAPS
    bottom = (BUF_Y_HEADER - BUF_NTAP_GAP - BUF_NTAP, BUF_Y_HEADER - BUF_NTAP_GAP)
    top = (upper_y + BUF_FINGER + BUF_NTAP_GAP, upper_y + BUF_FINGER + BUF_NTAP_GAP + BUF_NTAP)
    for y0, y1 in (bottom, top):
        ntap = tap(cell, "n", x, y0, -x, y1)
        via_stack(cell, *ntap, "met1", "met3")
    box(cell, "nwell", x - 0.18, bottom[0] - 0.18, -x + 0.18, top[1] + 0.18)

    # VDD
    # The lower row's sources reach the upper strap round both ends of the vdf plate.
    inner, outer = BUF_VDD_SIDE
    box(cell, "met3", -outer, bottom[0] + 0.04, outer, low["vdd"][3])
    vdd = box(cell, "met3", -outer, high["vdd"][1], outer, top[1] - 0.04)
    for sign in (-1, 1):
        x0, x1 = sorted((sign * inner, sign * outer))
        box(cell, "met3", x0, low["vdd"][1], x1, vdd[3])

    # VDF
    vdf = box(cell, "met3", low["vdf"][0], low["vdf"][1], low["vdf"][2], high["vdf"][3])
    return vdd, vdf, lower["top"]


def okemix_buf(cell):
    check_pairs()

    # ROWS
    follower_gates = "d" + "".join("tt" if side == "p" else "bb" for side in BUF_PAIRS) + "d"
    follower = buf_row(cell, BUF_L_FOLLOWER, BUF_Y_FOLLOWER, follower_gates)
    sink = buf_row(cell, BUF_L_SINK, BUF_Y_SINK, "d" + "t" * 2 * len(BUF_PAIRS) + "d")
    drain_band = buf_bands(cell, follower, buf_stripe_nets("vdf"), ("vdf", "p", "n"))["vdf"]
    buf_bands(cell, sink, buf_stripe_nets("vss"), ("p", "n"))

    # SINK SOURCES TO THE TAP
    for stripe, net in zip(sink["sd"], buf_stripe_nets("vss")):
        if net == "vss":
            box(cell, "met1", stripe[0], BUF_VSS_Y[1] - 0.1, stripe[2], stripe[1] + 0.2)

    # PTAP RING
    inner = snap(sink["sd"][0][0] - 0.02 - BUF_RING_GAP)
    outer = inner - BUF_RING
    for y0, y1 in (BUF_VSS_Y, BUF_MID_Y, BUF_TOP_Y):
        tap(cell, "p", outer, y0, -outer, y1)
    for x0, x1 in ((outer, inner), (-inner, -outer)):
        for y0, y1 in ((BUF_VSS_Y[1], BUF_MID_Y[0]), (BUF_MID_Y[1], BUF_TOP_Y[0])):
            tap(cell, "p", x0, y0, x1, y1)
        # Carry li1 and met1 of the sides into the strips, to leave no notch at the corners.
        for layer in ("li1", "met1"):
            box(cell, layer, x0 + 0.04, BUF_VSS_Y[0] + 0.04, x1 - 0.04, BUF_TOP_Y[1] - 0.04)
    vss = via_stack(cell, outer + 0.04, BUF_VSS_Y[0] + 0.04, -outer - 0.04, BUF_VSS_Y[1] - 0.04, "met1", "met3")

    # HEADER AND VDF RISER
    # Both followers' drains meet the header on one wide met4 riser on the axis.
    vdd, vdf, pd_bar = buf_header(cell)
    box(cell, "met4", -BUF_RISER, drain_band[1], BUF_RISER, vdf[3])
    via_row(cell, "via3", -BUF_RISER, BUF_RISER, drain_band[1], drain_band[3])
    via_row(cell, "via3", -BUF_RISER, BUF_RISER, vdf[1], vdf[3])

    # PD
    cuts(cell, "via1", pd_bar[0] + 0.085, pd_bar[1] + 0.07, pd_bar[0] + 0.62 - 0.085, pd_bar[3] - 0.07, 0.15, 0.17)
    box(cell, "met2", BUF_PD_X[0], pd_bar[1], pd_bar[0] + 0.62, pd_bar[3])
    centre = (pd_bar[1] + pd_bar[3]) / 2
    pd = box(cell, "met2", BUF_PD_X[0], centre - 0.5, BUF_PD_X[1], centre + 0.5)

    # IFP AND IFN
    # Each gate bar leaves from its outer end on met2 and rises on met4 beside
    # the vdf riser. The ifn riser starts on met2 below the followers.
    ports = {}
    for net, bar, sign in (("ifp", follower["top"], -1), ("ifn", follower["bottom"], 1)):
        end = bar[0] if sign < 0 else bar[2] - 0.62
        cuts(cell, "via1", end + 0.085, bar[1] + 0.07, end + 0.62 - 0.085, bar[3] - 0.07, 0.15, 0.17)
        x0, x1 = sorted(sign * x for x in BUF_IF_X)
        box(cell, "met2", min(x0, end), bar[1], max(x1, end + 0.62), bar[3])
        box(cell, "met2", x0, bar[1], x1, BUF_IF_STACK[1])
        via_stack(cell, x0, BUF_IF_STACK[0], x1, BUF_IF_STACK[1], "met2", "met4")
        box(cell, "met4", x0, BUF_IF_STACK[0], x1, BUF_IF_TOP)
        ports[net] = (x0, BUF_IF_TOP - 1.0, x1, BUF_IF_TOP)

    # NB
    bar = sink["top"]
    cuts(cell, "via1", bar[0] + 0.085, bar[1] + 0.07, bar[0] + 0.62 - 0.085, bar[3] - 0.07, 0.15, 0.17)
    box(cell, "met2", BUF_NB_X[0], bar[1], bar[0] + 0.62, bar[3])
    box(cell, "met2", BUF_NB_X[0], BUF_RES_Y, BUF_NB_X[1], bar[3])

    # OUTPUT RESISTORS
    left = gdstk.Cell("okemix_buf_side")
    plate, source = buf_resistors(left)
    for polygon in left.polygons:
        cell.add(polygon.copy())
        cell.add(polygon.copy().mirror((0, 0), (0, 1)))

    # PORTS
    label(cell, "ifp", "met4", ports["ifp"])
    label(cell, "ifn", "met4", ports["ifn"])
    label(cell, "outp", "met4", plate)
    label(cell, "outn", "met4", (-plate[2], plate[1], -plate[0], plate[3]))
    label(cell, "nb", "met2", (BUF_NB_X[0], BUF_RES_Y, BUF_NB_X[1], BUF_RES_Y + 1.0))
    label(cell, "pd", "met2", pd)
    label(cell, "vdd", "met3", vdd)
    label(cell, "vss", "met3", vss)
    label(cell, "sourcep", "met3", source, pin=False)
    label(cell, "sourcen", "met3", (-source[2], source[1], -source[0], source[3]), pin=False)
    label(cell, "vdf", "met3", vdf, pin=False)


CELLS = {
    "okemix_tcap": okemix_tcap,
    "okemix_bias": okemix_bias,
    "okemix_quad": okemix_quad,
    "okemix_tank": okemix_tank,
    "okemix_buf": okemix_buf,
}


def main(names, cells=CELLS):
    out = Path(__file__).resolve().parent.parent / "build" / "gds"
    out.mkdir(parents=True, exist_ok=True)
    for name in names or cells:
        if name not in cells:
            raise SystemExit(f"error: no cell {name}")
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = library.new_cell(name)
        cells[name](cell)
        # A fixed stamp keeps the GDS, and so its digest in a run's report, the same on every draw.
        library.write_gds(out / f"{name}.gds", timestamp=datetime.datetime(1970, 1, 1))
        print(out / f"{name}.gds")


if __name__ == "__main__":
    main(sys.argv[1:])
