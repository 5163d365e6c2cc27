# ------------------------------------------------------------------------------
# mastic_input.py   drawn common-gate 50 ohm input stage
# ------------------------------------------------------------------------------

import klayout.db as db

from devices import (close_gaps, gate_contact, hline, label, layout, mcon_row, mim, mos, rect, resistor,
                     square, tap, via_stack, vline, write)


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

# As in the schematic, with w the total over both fingers
DEVICE     = (14.0, 0.35, 2)

# Shunt and load are units of one drawing in series
UNIT_W     = 5.73
UNIT_L     = 8.13
UNIT_GAP   = 0.60
HEAD       = 2.08    # poly beyond the body at each end
SHUNT      = 3
LOAD       = 2

# Baseline filter, 4 x 4 units
MIM_SIDE   = 25.0
MIM_STEP   = 27.0
MIM_COUNT  = 4

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

CELL_PITCH = 9.50
DIFF_X     = 1.25
DIFF_Y     = 0.475
UNIT_X     = (CELL_PITCH - UNIT_W) / 2
UNIT_Y     = 5.50
UNIT_STEP  = UNIT_L + 2 * HEAD + UNIT_GAP
VIA_X      = 4.60    # vss drops from the dummy units

# Column of units from the device up, d for a dummy. The loads sit next to
# the drain to keep cg_sig short, and the shunt's long line is on in.
COLUMN     = ("load",) * LOAD + ("d",) + ("shunt",) * SHUNT + ("d",)

# Stub columns of the cell terminals
GATE_X     = 0.65
SOURCE_X   = 4.00
DRAIN_X    = 5.60
LOAD_X     = 2.60
SHUNT_X    = 8.40    # beside the column, clear of the load contacts
SHUNT_VIA  = 6.90

# Tracks under the row, the tap strap on vss above them
TAP_Y      = 0.0
TRACK_Y    = {"vg": -1.30, "base_src": -2.30, "cg_ref": -3.30, "in": -5.30}
TREE_Y     = (-8.00, -9.00, -10.00)
TRACK_W    = 0.50
TREE_W     = 0.30

# Each signal cell carries 0.5 mA of the 4 mA peak. met3 is rated at 6.8 mA/um
# average at Tj = 90 C in the kit's technology LEF, and the rating is applied
# to the peak, so 0.6 um would do. The trunk is drawn at three times that.
IN_W       = 2.00

ROLES      = ["dummy"] + ["signal"] * 4 + ["baseline"] + ["signal"] * 4 + ["dummy"]
ROLE_NETS  = {
    "signal":   {"gate": "vg", "source": "in", "shunt": "in", "drain": "cg_sig", "load": "vdd"},
    "baseline": {"gate": "vg", "source": "base_src", "shunt": "base_src", "drain": "cg_ref", "load": "vdd"},
    "dummy":    {"gate": "vss", "source": "vss", "shunt": "vss", "drain": "vss", "load": "vss"},
}

LEFT       = -3.00
SPINE_W    = 1.00
BOTTOM     = -11.50


def unit_y(index):
    return UNIT_Y + index * UNIT_STEP


def body_centre(index):
    return unit_y(index) + UNIT_L / 2


def head_y(index, end):
    """Centre of the bottom (0) or top (1) contact of a unit."""
    return unit_y(index) - 1.04 if end == 0 else unit_y(index) + UNIT_L + 1.04


MID_DUMMY  = LOAD
TOP_DUMMY  = len(COLUMN) - 1
TERMINAL_Y = {
    "gate":   DIFF_Y + 0.95,
    "source": DIFF_Y + 0.20,
    "shunt":  head_y(MID_DUMMY + 1, 0),
    "drain":  DIFF_Y + 0.95,
    "load":   head_y(LOAD - 1, 1),
}
TERMINAL_X = {"gate": GATE_X, "source": SOURCE_X, "shunt": SHUNT_X, "drain": DRAIN_X, "load": LOAD_X}
VDD_Y      = unit_y(TOP_DUMMY) + UNIT_L + HEAD + 1.60
STRAP_W    = 3.00


# ------------------------------------------------------------------------------
# Vias
# ------------------------------------------------------------------------------

def via_pair(cell, x, y, wide=0.64):
    """Two via1 side by side, on a met2 line of the given width."""
    for offset in (-0.16, 0.16):
        square(cell, "via", x + offset, y, 0.15)
    rect(cell, "met1", x - 0.32, y - 0.13, x + 0.32, y + 0.13)
    rect(cell, "met2", x - wide / 2, y - 0.16, x + wide / 2, y + 0.16)


def via2_column(cell, x, y, count):
    """via2 in a column on a wide met3 track."""
    for index in range(count):
        via_stack(cell, x, y + (index - (count - 1) / 2) * 0.40, "met2", "met3")


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def draw_cell():
    """One device with its shunt and load units and the dummy units. Every
    net that differs between roles is left at a terminal for the top."""
    cell = layout.create_cell("input_cell")
    w, l, fingers = DEVICE
    contacts, gates = mos(cell, DIFF_X, DIFF_Y, w / fingers, [l] * fingers, vertical=True)
    source_rows, drain_row = contacts[::2], contacts[1]
    for y in contacts:
        mcon_row(cell, y, DIFF_X + 0.2, DIFF_X + w / fingers - 0.2)

    # gates to one contact column on the left
    for y in gates:
        rect(cell, "poly", GATE_X, y - l / 2, DIFF_X, y + l / 2)
        gate_contact(cell, GATE_X, y)
    rect(cell, "li", GATE_X - 0.085, gates[0] - 0.175, GATE_X + 0.085, gates[-1] + 0.175)
    via_stack(cell, GATE_X, TERMINAL_Y["gate"], "li", "met2")

    # both sources on one line, the drain up to the first load unit
    for y in source_rows:
        via_pair(cell, SOURCE_X, y)
    vline(cell, "met2", SOURCE_X, source_rows[0], source_rows[-1], 0.64)
    via_pair(cell, DRAIN_X, drain_row)
    via_pair(cell, DRAIN_X, head_y(0, 0))
    vline(cell, "met2", DRAIN_X, drain_row, head_y(0, 0), 0.64)

    # units, joined top to bottom within each group
    heads = [resistor(cell, UNIT_X, unit_y(index), UNIT_W, UNIT_L) for index in range(len(COLUMN))]
    head_x0, head_x1 = UNIT_X + 0.11, UNIT_X + UNIT_W - 0.11
    for index in range(len(COLUMN) - 1):
        joined = COLUMN[index] == COLUMN[index + 1] or (COLUMN[index] == "shunt" and COLUMN[index + 1] == "d")
        if joined:
            rect(cell, "met1", head_x0, heads[index][1][1], head_x1, heads[index + 1][0][1])
    via_pair(cell, LOAD_X, TERMINAL_Y["load"])
    via_pair(cell, SHUNT_VIA, TERMINAL_Y["shunt"])
    y = TERMINAL_Y["shunt"]
    rect(cell, "met2", SHUNT_VIA - 0.32, y - 0.32, SHUNT_X + 0.32, y + 0.32)

    # dummy units shorted end to end and dropped to the vss straps
    for index in (MID_DUMMY, TOP_DUMMY):
        rect(cell, "met1", head_x0, heads[index][0][1], head_x1, heads[index][1][1])
        via_stack(cell, VIA_X, body_centre(index), "met1", "met3")

    for layer, gap in (("nsdm", 0.38), ("psdm", 0.38), ("npc", 0.27), ("rpm", 0.84)):
        close_gaps(cell, layer, gap)
    return cell


# ------------------------------------------------------------------------------
# Row, stubs and tracks
# ------------------------------------------------------------------------------

def drop(top, x, terminal, net):
    """Stub from a terminal to the strap or track of its net. The load
    terminal sits at the top of the column and rises, the others fall."""
    y0 = TERMINAL_Y[terminal]
    width = 0.64 if terminal in ("source", "shunt", "load") else 0.26
    if terminal == "load":
        y = body_centre(TOP_DUMMY) if net == "vss" else VDD_Y
        vline(top, "met2", x, y0, y, width)
        via_stack(top, x, y, "met2", "met3")
        return
    if net == "vss":
        vline(top, "met2", x, TAP_Y, y0, width)
        via_stack(top, x, TAP_Y, "met1", "met2")
        return
    y = TREE_Y[0] if net == "cg_sig" else TRACK_Y[net]
    count = 3 if net == "in" else 1
    vline(top, "met2", x, y0, y - (count - 1) * 0.20, width)
    via2_column(top, x, y, count)


def draw_row(top):
    cell = draw_cell()
    landings = {}
    for index, role in enumerate(ROLES):
        origin = index * CELL_PITCH
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(origin, 0))))
        for terminal, net in ROLE_NETS[role].items():
            x = origin + TERMINAL_X[terminal]
            drop(top, x, terminal, net)
            landings.setdefault(net, []).append(x)
    right = len(ROLES) * CELL_PITCH

    # vg and in reach the left edge for their ports, cg_ref the filter
    for net, y in TRACK_Y.items():
        xs = landings[net]
        start = LEFT if net in ("vg", "in") else min(xs) - 0.5
        end = right + 1.5 if net == "cg_ref" else max(xs) + 0.5
        rect(top, "met3", start, y - TRACK_W / 2, end, y + TRACK_W / 2)
    rect(top, "met3", LEFT, TRACK_Y["in"] - IN_W / 2, max(landings["in"]) + 0.5, TRACK_Y["in"] + IN_W / 2)
    return landings["cg_sig"], right


def draw_tree(top, outputs):
    """Binary tree from the eight drains, so that every cell reaches the
    root over the same length of wire."""
    level = sorted(outputs)
    for index, y in enumerate(TREE_Y):
        pairs = [(level[k], level[k + 1]) for k in range(0, len(level), 2)]
        for x0, x1 in pairs:
            hline(top, "met3", y, x0, x1, TREE_W)
        level = [(x0 + x1) / 2 for x0, x1 in pairs]
        if index + 1 < len(TREE_Y):
            for x in level:
                vline(top, "met2", x, y, TREE_Y[index + 1])
                via_stack(top, x, y, "met2", "met3")
                via_stack(top, x, TREE_Y[index + 1], "met2", "met3")
    root = level[0]
    via_stack(top, root, TREE_Y[-1], "met2", "met3")
    rect(top, "met2", root - 0.32, BOTTOM, root + 0.32, TREE_Y[-1] + 0.16)
    label(top, "met2", root, BOTTOM + 0.3, "cg_sig")


def draw_supplies(top, right):
    """Tap strap under the row, vss straps over the dummy units and spines
    at both ends. Returns the right spine."""
    spines = (LEFT + 1.5, right + 1.5)
    tap(top, "p", spines[0] - 0.6, TAP_Y - 0.205, spines[1] + 0.6, TAP_Y + 0.205)
    mcon_row(top, TAP_Y, spines[0] - 0.4, spines[1] + 0.4)
    for x in spines:
        via_stack(top, x, TAP_Y, "met1", "met3")
        rect(top, "met3", x - SPINE_W / 2, TAP_Y - 0.25, x + SPINE_W / 2, body_centre(TOP_DUMMY) + STRAP_W / 2)
    for index in (MID_DUMMY, TOP_DUMMY):
        y = body_centre(index)
        rect(top, "met3", spines[0], y - STRAP_W / 2, spines[1], y + STRAP_W / 2)
    label(top, "met3", spines[0], body_centre(MID_DUMMY), "vss")
    return spines[1]


# ------------------------------------------------------------------------------
# Baseline filter
# ------------------------------------------------------------------------------

def draw_filter(top, x0):
    """MIM units on one met3 sheet to vdd, their top plates joined on met4
    to cg_ref."""
    span = (MIM_COUNT - 1) * MIM_STEP + MIM_SIDE
    for row in range(MIM_COUNT):
        for column in range(MIM_COUNT):
            mim(top, x0 + column * MIM_STEP, BOTTOM + row * MIM_STEP, MIM_SIDE, MIM_SIDE)
    rect(top, "met3", x0 - 0.14, BOTTOM - 0.14, x0 + span + 0.14, BOTTOM + span + 0.14)
    bridge = 4.0
    for row in range(MIM_COUNT):
        for column in range(MIM_COUNT):
            x, y = x0 + column * MIM_STEP, BOTTOM + row * MIM_STEP
            middle_x, middle_y = x + MIM_SIDE / 2, y + MIM_SIDE / 2
            if column + 1 < MIM_COUNT:
                rect(top, "met4", x + MIM_SIDE - 0.5, middle_y - bridge / 2, x + MIM_STEP + 0.5, middle_y + bridge / 2)
            if row + 1 < MIM_COUNT:
                rect(top, "met4", middle_x - bridge / 2, y + MIM_SIDE - 0.5, middle_x + bridge / 2, y + MIM_STEP + 0.5)

    # cg_ref goes up to met4 1.34 um clear of the sheet, the MIM's spacing to
    # unrelated met3
    y = TRACK_Y["cg_ref"]
    via_stack(top, x0 - 2.5, y, "met3", "met4")
    rect(top, "met4", x0 - 2.75, y - 0.5, x0 + 0.5, y + 0.5)
    label(top, "met3", x0 - 3.5, y, "cg_ref")


# ------------------------------------------------------------------------------
# Input stage
# ------------------------------------------------------------------------------

def draw_input():
    top = layout.create_cell("mastic_input")
    outputs, right = draw_row(top)
    draw_tree(top, outputs)
    spine = draw_supplies(top, right)
    filter_x = spine + SPINE_W / 2 + 2.0
    draw_filter(top, filter_x)

    rect(top, "met3", LEFT, VDD_Y - 1.0, filter_x, VDD_Y + 1.0)
    label(top, "met3", LEFT + 0.5, VDD_Y, "vdd")
    label(top, "met3", LEFT + 0.5, TRACK_Y["in"], "in")
    label(top, "met3", LEFT + 0.5, TRACK_Y["vg"], "vg")
    return top


draw_input()
write("mastic_input")
