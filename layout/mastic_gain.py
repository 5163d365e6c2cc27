# ------------------------------------------------------------------------------
# mastic_gain.py   drawn degenerated resistively loaded gain stage
# ------------------------------------------------------------------------------

from devices import (IMPLANT, close_gaps, gate_contact, hline, label, layout, mcons, mos, pair_row, rect,
                     resistor, square, tap_strap, via_stack, vline, write)


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

# As in the schematic, with w the total over all fingers
#                 w       l      fingers
PAIR         = (96.0,   0.50,  16)
TAIL_CASCODE = (112.0,  0.50,  28)
TAIL         = (112.0,  1.00,  28)

# Every resistor is a chain of units, w and l of one unit
#                 w       l
DEGENERATION = (5.73,   2.905)
LOAD         = (5.73,   2.905)

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

CONTACT     = 0.50
ISLAND_GAP  = 0.50
LINE_STEP   = 0.50
BUS_STEP    = 0.60
UNIT_GAP    = 0.60
TAP_W       = 0.41
ROW_X       = 1.50    # first unit, right of the left tap column
PAIR_Y      = 3.00    # lower pair row, above the bottom tap strip
HEAD_GAP    = 0.665   # gate bar centre beyond the tail strip

# Rows of the input pair, islands split by spaces, x for a dummy finger. The
# lines between the rows are ordered so that a column's strap from the lower
# row always lands below the strap of the same column from the upper row.
PAIR_ROWS  = ("xA BB AA BB AA BB AA BB Ax", "xB AA BB AA BB AA BB AA Bx")
PAIR_NETS  = {"A": ("inp", "outp", "src_p"), "B": ("inn", "outn", "src_n")}
PAIR_LINES = ("src_p", "outp", "src_n", "outn", "src_p", "outp")

# Resistor row, one letter a unit and x a dummy. A lower-case group is one
# degeneration chain (p for src_p, n for src_n), and the two upper-case groups
# of a letter are the halves of one load. The row is mirrored about its
# centre, so the two sides of every resistor share one centroid.
ROW = "x ppppp nnnnn ppppp nnnnn PPP NNN NNN PPP nnnnn ppppp nnnnn ppppp x"

# Buses under the row from the bottom up, and lines over it from the row up
BOTTOM_BUSES = ("src_n", "src_p", "outn", "outp", "vdd")
TOP_LINES    = ("rd_p_3", "rd_n_3", "tail", "tail_mid")


# ------------------------------------------------------------------------------
# Resistor row
# ------------------------------------------------------------------------------

def row_nets():
    """Nets at the bottom and top end of every unit. A chain enters its first
    unit at the bottom and turns at alternate ends."""
    symbols = ROW.replace(" ", "")
    ends = [{"bottom": "vss", "top": "vss"} for _ in symbols]
    groups, start = [], 0
    for group in ROW.split():
        groups.append((group[0], list(range(start, start + len(group)))))
        start += len(group)
    centre = (len(symbols) - 1) / 2

    def chain(path, nodes):
        for index, unit in enumerate(path):
            entry, leave = ("bottom", "top") if index % 2 == 0 else ("top", "bottom")
            ends[unit][entry], ends[unit][leave] = nodes[index], nodes[index + 1]

    count = {"p": 0, "n": 0}
    halves = {"P": [], "N": []}
    for symbol, units in groups:
        if symbol in "pn":
            count[symbol] += 1
            name = "rs_%s%d" % (symbol, count[symbol])
            path = units if sum(units) / len(units) < centre else units[::-1]
            nodes = ["src_" + symbol] + ["%s_%d" % (name, k) for k in range(1, len(path))] + ["tail"]
            chain(path, nodes)
        elif symbol in halves:
            halves[symbol].append(units)
    for symbol, (first, second) in halves.items():
        path = first + second[::-1]
        side = symbol.lower()
        nodes = ["vdd"] + ["rd_%s_%d" % (side, k) for k in range(1, len(path))] + ["out" + side]
        chain(path, nodes)
    return ends


def draw_row(cell, row_y, line_y, bus_y):
    """Resistor units with their links, stubs to the lines and buses, and the
    dummies to vss. Returns the places that each line and bus reaches, the x
    of the gaps between units and the x of the two tap columns."""
    ends = row_nets()
    pitch = DEGENERATION[0] + UNIT_GAP
    assert DEGENERATION[0] == LOAD[0]
    reach = {net: [] for net in BOTTOM_BUSES + TOP_LINES}
    pads = []
    for index, symbol in enumerate(ROW.replace(" ", "")):
        w, l = LOAD if symbol in "PN" else DEGENERATION
        bottom, top = resistor(cell, ROW_X + index * pitch, row_y, w, l)
        pads.append({"bottom": bottom, "top": top})

    # links between neighbours on the same net
    for side in ("bottom", "top"):
        for index in range(len(ends) - 1):
            net = ends[index][side]
            if net == ends[index + 1][side] and net != "vss":
                (x0, y0), (x1, y1) = pads[index][side], pads[index + 1][side]
                rect(cell, "met1", x0, min(y0, y1) - 0.4, x1, max(y0, y1) + 0.4)

    # one stub from every run of units on a line or bus net
    for side, targets in (("bottom", bus_y), ("top", line_y)):
        for index, unit in enumerate(ends):
            net = unit[side]
            if net not in targets or (index and ends[index - 1][side] == net):
                continue
            x, y = pads[index][side]
            vline(cell, "met1", x, y, targets[net])
            square(cell, "via", x, targets[net], 0.15)
            reach[net].append(x)

    # dummies to the tap columns
    left_column, right_column = ROW_X - 1.295, ROW_X + len(ends) * pitch - UNIT_GAP + 1.09
    for index, column in ((0, left_column), (len(ends) - 1, right_column)):
        for side in ("bottom", "top"):
            x, y = pads[index][side]
            rect(cell, "met1", min(x, column), y - 0.4, max(x, column), y + 0.4)
    gaps = [ROW_X + index * pitch - UNIT_GAP / 2 for index in range(1, len(ends))]
    return reach, gaps, left_column, right_column


# ------------------------------------------------------------------------------
# Input pair
# ------------------------------------------------------------------------------

def pair_span():
    island = 3 * CONTACT + 2 * PAIR[1]
    islands = len(PAIR_ROWS[0].split())
    return island, islands * island + (islands - 1) * ISLAND_GAP


def draw_pair(cell, x0):
    """Input pair as a common centroid in two rows. Returns the lines between
    the rows, the places on them, the lower gate lines and the x where the
    gate lines of the two rows are joined."""
    w, l, fingers = PAIR
    finger = w / fingers
    assert "".join(PAIR_ROWS).count("A") == fingers
    island, span = pair_span()
    joins = {"inp": x0 + island + ISLAND_GAP / 2, "inn": x0 + span - island - ISLAND_GAP / 2}
    line_y = [PAIR_Y + finger + LINE_STEP * (index + 1) for index in range(len(PAIR_LINES))]
    row_step = finger + LINE_STEP * (len(PAIR_LINES) + 1)
    on_line = [[] for _ in PAIR_LINES]
    gate_lines = []

    for row, pattern in enumerate(PAIR_ROWS):
        y = PAIR_Y + row * row_step
        side = 1 if row else -1
        edge = y + finger if row else y
        head_y = edge + side * 0.55
        lines = {"inp": edge + side * 1.25, "inn": edge + side * 1.75}
        reach = {net: [joins[net]] for net in lines}
        rect(cell, "nsdm", x0 - IMPLANT, y - IMPLANT, x0 + span + IMPLANT, y + finger + IMPLANT)
        rect(cell, "npc", x0 - 0.2, head_y - 0.28, x0 + span + 0.2, head_y + 0.28)

        pair_row(cell, x0, y, row, pattern, finger, l, PAIR_NETS, PAIR_LINES, line_y, on_line,
                 lines, reach, CONTACT, ISLAND_GAP)

        for net, positions in reach.items():
            hline(cell, "met2", lines[net], min(positions), max(positions))
        gate_lines.append(lines)

    # gate lines of both rows joined on met3
    for net, x in joins.items():
        for lines in gate_lines:
            via_stack(cell, x, lines[net], "met2", "met3")
        vline(cell, "met3", x, gate_lines[0][net], gate_lines[1][net], 0.3)
    return line_y, on_line, gate_lines[0], joins


# ------------------------------------------------------------------------------
# Tail
# ------------------------------------------------------------------------------

def draw_tail(cell, x, y, line_y, tap_y):
    """Cascoded tail in one horizontal strip, two units between vss contacts
    sharing the tail contact. vbnc gates are joined on a bar under the strip,
    vbn gates on a bar over it. Returns the x of the tail and tail_mid
    contacts."""
    finger = TAIL[0] / TAIL[2]
    assert TAIL_CASCODE[0] / TAIL_CASCODE[2] == finger and TAIL[2] == TAIL_CASCODE[2]
    pairs = TAIL[2] // 2
    lengths = [TAIL[1], TAIL_CASCODE[1], TAIL_CASCODE[1], TAIL[1]] * pairs
    nets = ["vss"] + ["tail_mid", "tail", "tail_mid", "vss"] * pairs
    contacts, gates = mos(cell, x, y, finger, lengths, contact=CONTACT)
    top = y + finger
    bars = {"vbnc": y - HEAD_GAP, "vbn": top + HEAD_GAP}

    # contacts to the lines below and to the tap strip above
    places = {"tail": [], "tail_mid": []}
    for position, net in zip(contacts, nets):
        cuts = mcons(cell, position, y + 0.15, top - 0.15)
        if net == "vss":
            vline(cell, "met1", position, cuts[-1], tap_y)
            continue
        vline(cell, "met1", position, line_y[net], cuts[0])
        square(cell, "via", position, line_y[net], 0.15)
        places[net].append(position)

    # gate bars
    left = x - 1.0
    for net, length in (("vbnc", TAIL_CASCODE[1]), ("vbn", TAIL[1])):
        bar_y = bars[net]
        chosen = [gate for gate, gate_length in zip(gates, lengths) if gate_length == length]
        for gate in chosen:
            edge = y if net == "vbnc" else top
            rect(cell, "poly", gate - length / 2, edge, gate + length / 2, bar_y)
            gate_contact(cell, gate, bar_y, length=length)
        rect(cell, "poly", left - 0.2, bar_y - 0.165, chosen[-1] + length / 2, bar_y + 0.165)
        rect(cell, "li", left - 0.085, bar_y - 0.085, chosen[-1], bar_y + 0.085)
        rect(cell, "npc", left - 0.415, bar_y - 0.28, chosen[-1] + 0.415, bar_y + 0.28)
        gate_contact(cell, left, bar_y)
        via_stack(cell, left, bar_y, "li", "met1")
        label(cell, "met1", left, bar_y, net)
    return places


# ------------------------------------------------------------------------------
# Gain stage cell
# ------------------------------------------------------------------------------

def draw_gain():
    cell = layout.create_cell("mastic_gain")
    pitch = DEGENERATION[0] + UNIT_GAP
    units = len(ROW.replace(" ", ""))
    row_end = ROW_X + units * pitch - UNIT_GAP
    centre = (ROW_X + row_end) / 2

    # heights, from the pair up
    finger = PAIR[0] / PAIR[2]
    pair_top = PAIR_Y + 2 * finger + LINE_STEP * (len(PAIR_LINES) + 1)
    bus_y = {net: pair_top + 2.8 + BUS_STEP * index for index, net in enumerate(BOTTOM_BUSES)}
    row_y = max(bus_y.values()) + 2.6
    length = max(DEGENERATION[1], LOAD[1])
    line_y = {net: row_y + length + 2.7 + BUS_STEP * index for index, net in enumerate(TOP_LINES)}
    tail_y = max(line_y.values()) + 1.0 + HEAD_GAP
    tail_finger = TAIL[0] / TAIL[2]
    tap_y = tail_y + tail_finger + HEAD_GAP + 0.9

    reach, gaps, left_column, right_column = draw_row(cell, row_y, line_y, bus_y)

    # pair under the middle of the row, its lines out to risers in unit gaps
    _, span = pair_span()
    pair_x = centre - span / 2
    pair_lines, on_line, inputs, joins = draw_pair(cell, pair_x)
    left_gaps = [x for x in gaps if x < pair_x - 1.0]
    right_gaps = [x for x in gaps if x > pair_x + span + 1.0]
    risers = {"src_p": left_gaps[-2], "src_n": left_gaps[-1], "outn": right_gaps[0], "outp": right_gaps[1]}
    for net, x in risers.items():
        rungs = [index for index, line in enumerate(PAIR_LINES) if line == net]
        for index in rungs:
            square(cell, "via", x, pair_lines[index], 0.15)
            on_line[index].append(x)
        vline(cell, "met1", x, pair_lines[rungs[0]], bus_y[net])
        square(cell, "via", x, bus_y[net], 0.15)
        reach[net].append(x)
    for y, positions in zip(pair_lines, on_line):
        hline(cell, "met2", y, min(positions), max(positions))

    # tail over the middle of the row
    tail_length = (TAIL[2] * 2 + 1) * CONTACT + TAIL[2] * (TAIL[1] + TAIL_CASCODE[1])
    places = draw_tail(cell, centre - tail_length / 2, tail_y, line_y, tap_y)
    for net, positions in places.items():
        reach[net] += positions

    # buses and lines
    for net, y in list(bus_y.items()) + list(line_y.items()):
        hline(cell, "met2", y, min(reach[net]), max(reach[net]))

    # taps: strips at the bottom and top, columns at the ends of the row and
    # beside the pair
    right = right_column + TAP_W / 2
    left = left_column - TAP_W / 2
    tap_strap(cell, left, 0.0, right, TAP_W)
    tap_strap(cell, left, tap_y - TAP_W / 2, right, tap_y + TAP_W / 2)
    for x in (left_column, right_column):
        tap_strap(cell, x - TAP_W / 2, TAP_W, x + TAP_W / 2, tap_y - TAP_W / 2)
        vline(cell, "met1", x, TAP_W / 2, tap_y)

    # The pair's columns stand on the bottom strip away from its ends, so
    # their li is joined to the strip's to avoid a narrow li gap.
    for x in (pair_x - 0.9, pair_x + span + 0.9):
        tap_strap(cell, x - TAP_W / 2, TAP_W, x + TAP_W / 2, pair_top)
        vline(cell, "met1", x, TAP_W / 2, pair_top)
        rect(cell, "li", x - 0.085, TAP_W / 2, x + 0.085, TAP_W + 0.5)

    # ports
    label(cell, "met1", left_column, row_y, "vss")
    for net in ("outp", "outn", "vdd"):
        label(cell, "met2", max(reach[net]), bus_y[net], net)
    for net in ("inp", "inn"):
        label(cell, "met2", joins[net], inputs[net], net)

    # implants and markers merged across gaps under their spacing
    for layer, gap in (("nsdm", 0.38), ("psdm", 0.38), ("npc", 0.27), ("rpm", 0.84)):
        close_gaps(cell, layer, gap)
    return cell


draw_gain()
write("mastic_gain")
