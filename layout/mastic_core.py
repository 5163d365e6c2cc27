# ------------------------------------------------------------------------------
# mastic_core.py   drawn comparator core with its trim DAC
# ------------------------------------------------------------------------------

import klayout.db as db

from devices import (CUT, EXTEND, IMPLANT, SEGMENT_STEP, close_gaps, cut_positions, gate_contact, hline,
                     label, layout, mcon_row, mcons, mos, pair_row, rect, resistor, resistor_segments, square,
                     tap, tap_strap, via_stack, vline, write)


# ------------------------------------------------------------------------------
# Trim DAC, unit array
# ------------------------------------------------------------------------------

# Digits are bits, z the zero group and a to g the one-unit twins of bits
# 0 to 6; the top row is printed first. Every group is point-symmetric about
# the centre except for one odd unit. The odd unit of a bit sits beside its
# twin, so that the two cancel within the bit, and twin 0 takes the site next
# to the centre.
PLACEMENT = """
z6z6z6z6z6z6z6z6z6z6
6z6z6z6z6z6z6z6z6z6z
555525555c2555525555
6636z6366d36636z6366
4z4z4z0z4zb14z414z4z
z4z414z44ea4z0z4z4z4
6636z63666g6636z6366
5555255555f555525555
z6z6z6z6z6z6z6z6z6z6
6z6z6z6z6z6z6z6z6z6z
"""
SITES = [line for line in PLACEMENT.split() if line][::-1]
ROWS, COLUMNS = len(SITES), len(SITES[0])
TWINS = "abcdefg"

UNIT_PITCH = 1.60   # column pitch, one trunk between columns
UNIT_H     = 5.90   # diffusion length of a unit: 0.3 contact, 4 gate, 0.3, 1 gate, 0.3
TAP_GAP    = 0.27
TAP_H      = 0.41
PAIR_GAP   = 0.40
PAIR_H     = 2 * UNIT_H + 2 * TAP_GAP + TAP_H + PAIR_GAP
LEVEL0     = 0.65   # first track above the source contact
LEVEL_STEP = 0.45
SINK_Y, STEER_Y, SOURCE_Y = 4.45, 5.75, 0.15
SINK_X, STEER_X, CENTRE_X = 0.46, 1.14, 0.80


def nets(symbol):
    if symbol == "z":
        return "sink_zero", "steer_zero"
    if symbol in TWINS:
        return None, "twin_steer%d" % TWINS.index(symbol)
    return "sink" + symbol, "steer" + symbol


# Trunk gaps: each bit owns three gaps above its switch slice. The sink
# trunks of bits 0 and 4 span rows 4 and 5 only, so they share the gaps of the
# twin trunks of bits 5 and 6, which end below them, and their own gaps carry
# the vbd and vbdc buses.
GAP = {"steer_zero": 21, "sink_zero": 22}
for bit in range(7):
    GAP["steer%d" % bit] = 3 * bit
    GAP["twin_steer%d" % bit] = 3 * bit + 1
    GAP["sink%d" % bit] = 3 * bit + 2
GAP["sink0"], GAP["sink4"] = GAP["twin_steer5"], GAP["twin_steer6"]
VBD_GAP, VBDC_GAP = 2, 14

# placement checks
for bit in range(7):
    assert "".join(SITES).count(str(bit)) == 2 ** bit + 1
    assert "".join(SITES).count(TWINS[bit]) == 1
    line = next(line for line in SITES if TWINS[bit] in line)
    twin = line.index(TWINS[bit])
    assert bit == 0 or str(bit) in line[twin - 1:twin + 2]
assert "".join(SITES).count("z") == 59
for symbol in set("".join(SITES)):
    unmatched = sum(SITES[row][column] == symbol != SITES[ROWS - 1 - row][COLUMNS - 1 - column]
                    for row in range(ROWS) for column in range(COLUMNS))
    assert unmatched <= 1


def unit_cell(name, dummy):
    cell = layout.create_cell(name)
    mos(cell, 0.30, 0.0, 1.0, [4.0, 1.0], contact=0.30, endcap=0.13, vertical=True)
    rect(cell, "nsdm", 0.0, -IMPLANT, UNIT_PITCH, UNIT_H + PAIR_GAP / 2)
    square(cell, "mcon", CENTRE_X, SOURCE_Y, CUT)
    square(cell, "via", CENTRE_X, SOURCE_Y, 0.15)
    rect(cell, "met1", CENTRE_X - 0.13, -TAP_GAP - TAP_H / 2 - 0.145, CENTRE_X + 0.13, SOURCE_Y + 0.16)
    if dummy:
        rect(cell, "li", CENTRE_X - 0.085, SOURCE_Y, CENTRE_X + 0.085, STEER_Y)
    return cell


def row_origin(row):
    """Source end and direction of a row. Rows pair about a shared tap strip
    with the lower row of each pair flipped, so that every row is the mirror
    of the row opposite it through the centre."""
    pair = (row + 1) // 2
    if (row + 1) % 2 == 0:
        return pair * PAIR_H + UNIT_H, -1
    return pair * PAIR_H + UNIT_H + 2 * TAP_GAP + TAP_H, 1


def draw_array(dac):
    unit, dummy = unit_cell("dac_unit", False), unit_cell("dac_dummy", True)
    width = (COLUMNS + 2) * UNIT_PITCH
    top = (ROWS // 2 + 1) * PAIR_H - PAIR_GAP
    bias_low = {}

    for row in range(-1, ROWS + 1):
        origin, direction = row_origin(row)
        turn = db.DTrans.R0 if direction > 0 else db.DTrans.M0
        for column in range(-1, COLUMNS + 1):
            active = 0 <= row < ROWS and 0 <= column < COLUMNS
            x = (column + 1) * UNIT_PITCH
            dac.insert(db.DCellInstArray((unit if active else dummy).cell_index(),
                                         db.DTrans(turn, db.DVector(x, origin))))

        # gate poly, broken so that the dummies' gates go to vss
        if 0 <= row < ROWS:
            spans = [(-0.135, 1.43), (1.77, width - 1.77), (width - 1.43, width + 0.135)]
        else:
            spans = [(-0.135, width + 0.135)]
        for start, end, contact_y in ((0.3, 4.3, SOURCE_Y), (4.6, 5.6, STEER_Y)):
            y0, y1 = origin + direction * start, origin + direction * end
            for x0, x1 in spans:
                rect(dac, "poly", x0, y0, x1, y1)
            middle, strip = (y0 + y1) / 2, origin + direction * contact_y
            for x, inner in ((0.0, 0.30), (width, width - 0.30)):
                gate_contact(dac, x, middle)
                rect(dac, "li", x - 0.085, middle, x + 0.085, strip)
                rect(dac, "li", min(x, inner) - 0.085, strip - 0.085, max(x, inner) + 0.085, strip + 0.085)
            if 0 <= row < ROWS:
                x = (VBD_GAP if start < 1 else VBDC_GAP) * UNIT_PITCH
                gate_contact(dac, x, middle)
                square(dac, "mcon", x, middle, CUT)
                bias_low[x] = min(bias_low.get(x, middle), middle)

    # tap strips and vss rails between the rows of a pair
    rails = []
    for pair in range((ROWS + 2) // 2):
        tap_y = pair * PAIR_H + UNIT_H + TAP_GAP + TAP_H / 2
        tap(dac, "p", 0.0, tap_y - TAP_H / 2, width, tap_y + TAP_H / 2)
        for column in range(COLUMNS + 2):
            square(dac, "mcon", column * UNIT_PITCH + CENTRE_X, tap_y, CUT)
        rect(dac, "met2", 0.0, tap_y - 0.755, width + 1.0, tap_y + 0.755)
        square(dac, "via", width + 0.75, tap_y, 0.15)
        rails.append(tap_y)

    # tracks over each row and trunks in the gaps
    levels = {}
    for row in range(ROWS):
        origin, direction = row_origin(row)
        present = sorted({net for symbol in SITES[row] for net in nets(symbol) if net}, key=GAP.get)
        level_y = {net: origin + direction * (LEVEL0 + LEVEL_STEP * index)
                   for index, net in enumerate(present)}
        reach = {net: [GAP[net] * UNIT_PITCH] for net in present}
        for column, symbol in enumerate(SITES[row]):
            x = (column + 1) * UNIT_PITCH
            sink, steer = nets(symbol)
            for net, stub_x, contact_y in ((sink, SINK_X, SINK_Y), (steer, STEER_X, STEER_Y)):
                if net is None:
                    continue
                square(dac, "mcon", x + stub_x, origin + direction * contact_y, CUT)
                vline(dac, "met1", x + stub_x, origin + direction * contact_y, level_y[net])
                square(dac, "via", x + stub_x, level_y[net], 0.15)
                reach[net].append(x + stub_x)
        for net in present:
            hline(dac, "met2", level_y[net], min(reach[net]), max(reach[net]))
            square(dac, "via", GAP[net] * UNIT_PITCH, level_y[net], 0.15)
            levels.setdefault(net, []).append(level_y[net])
    for net, ys in levels.items():
        if net.startswith("sink"):
            vline(dac, "met1", GAP[net] * UNIT_PITCH, min(ys), max(ys))
    assert max(levels["twin_steer5"]) < min(levels["sink0"])
    assert max(levels["twin_steer6"]) < min(levels["sink4"])

    # bias buses
    for gap, name in ((VBD_GAP, "vbd"), (VBDC_GAP, "vbdc")):
        x = gap * UNIT_PITCH
        rect(dac, "met1", x - 0.13, bias_low[x] - 0.16, x + 0.13, top)
        label(dac, "met1", x, top - 0.3, name)
    return levels, rails, width


# ------------------------------------------------------------------------------
# Trim DAC, switch row
# ------------------------------------------------------------------------------

SWITCH_W   = [0.42, 0.42, 0.42, 0.42, 0.84, 1.68, 3.36]
SLICE      = 3 * UNIT_PITCH
TWIN_X     = 2.60    # offsets in a slice from its steer trunk
INVERTER_X = 0.55
CODE_X     = 0.15
STACK_X    = 3.70
JOG_Y      = -0.80
TRIMP_Y    = -1.50
TRIMN_Y    = -3.10   # 1.1 um under trimp, level with the comparator's trimn bus
STRIP_Y    = -6.30   # bottom of every switch strip
HEAD_Y     = STRIP_Y - 0.37
BAR_Y      = -7.20
BIT_Y      = -7.65
PTAP_Y     = -8.275
NFET_Y     = -9.20
HEAD_A_Y   = NFET_Y - 0.305
HEAD_B_Y   = NFET_Y - 0.845
PFET_Y     = -11.24
NWELL_Y    = -9.80
NTAP_Y     = -11.745
BOTTOM_Y   = -12.25


def trim_stack(dac, x, w, net):
    y = TRIMP_Y if net == "trimp" else TRIMN_Y
    mcons(dac, x, STRIP_Y + 0.045, STRIP_Y + w - 0.045)
    vline(dac, "met1", x, STRIP_Y + 0.2, y)
    via_stack(dac, x, y, "met1", "met3")


def switch_pair(dac, x, w):
    """Two switches around a shared steer contact, centred on x."""
    contacts, gates = mos(dac, x - 0.75, STRIP_Y, w, [0.15, 0.15])
    cuts = mcons(dac, x, STRIP_Y + 0.045, STRIP_Y + w - 0.045)
    for gate in gates:
        gate_contact(dac, gate, HEAD_Y, STRIP_Y)
        square(dac, "mcon", gate, HEAD_Y, CUT)
    return contacts, gates, cuts[-1]


def draw_slice(dac, bit, landing):
    x = bit * SLICE
    main, main_gates, main_top = switch_pair(dac, x, SWITCH_W[bit])
    twin, twin_gates, twin_top = switch_pair(dac, x + TWIN_X, 0.42)

    # steer trunks land on the shared contacts
    vline(dac, "met1", x, landing["steer%d" % bit], main_top)
    twin_trunk = x + UNIT_PITCH
    vline(dac, "met1", twin_trunk, landing["twin_steer%d" % bit], JOG_Y)
    hline(dac, "met1", JOG_Y, twin_trunk, x + TWIN_X)
    vline(dac, "met1", x + TWIN_X, JOG_Y, twin_top)

    for position, w, net in zip(main[::2] + twin[::2], (SWITCH_W[bit], SWITCH_W[bit], 0.42, 0.42),
                                ("trimp", "trimn", "trimn", "trimp")):
        trim_stack(dac, position, w, net)

    # bar to switch_p and twin_switch_n, bit to switch_n and twin_switch_p
    for gate, y in zip(main_gates + twin_gates, (BAR_Y, BIT_Y, BAR_Y, BIT_Y)):
        vline(dac, "met1", gate, HEAD_Y, y)
        square(dac, "via", gate, y, 0.15)
    hline(dac, "met2", BAR_Y, main_gates[0], twin_gates[0])
    hline(dac, "met2", BIT_Y, main_gates[1], twin_gates[1])

    # inverters, code to bar and bar to bit
    n_contacts, gates = mos(dac, x + INVERTER_X, NFET_Y, 0.42, [0.15, 0.15])
    mos(dac, x + INVERTER_X, PFET_Y, 0.84, [0.15, 0.15], kind="p")
    for gate in gates:
        rect(dac, "poly", gate - 0.075, PFET_Y + 0.84, gate + 0.075, NFET_Y)
    gate_contact(dac, gates[1], HEAD_A_Y)
    gate_contact(dac, gates[0], HEAD_B_Y)
    bar, vss_contact, bit_out = n_contacts
    for position, top in ((bar, BAR_Y), (bit_out, BIT_Y)):
        mcons(dac, position, NFET_Y + 0.045, NFET_Y + 0.375)
        mcons(dac, position, PFET_Y + 0.085, PFET_Y + 0.755)
        vline(dac, "met1", position, PFET_Y + 0.25, top)
        square(dac, "via", position, top, 0.15)
    rect(dac, "li", bar - 0.085, HEAD_A_Y - 0.085, gates[1] + 0.165, HEAD_A_Y + 0.085)
    square(dac, "mcon", bar, HEAD_A_Y, CUT)
    rect(dac, "li", vss_contact - 0.085, NFET_Y + 0.3, vss_contact + 0.085, PTAP_Y)
    rect(dac, "li", vss_contact - 0.085, NTAP_Y, vss_contact + 0.085, PFET_Y + 0.5)

    # code input
    code_x = x + CODE_X
    rect(dac, "li", code_x - 0.085, HEAD_B_Y - 0.085, gates[0] + 0.165, HEAD_B_Y + 0.085)
    via_stack(dac, code_x, HEAD_B_Y, "li", "met2")
    rect(dac, "met2", code_x - 0.13, BOTTOM_Y, code_x + 0.13, HEAD_B_Y + 0.13)
    label(dac, "met2", code_x, BOTTOM_Y + 0.2, "code%d" % bit)


def draw_zero(dac, landing):
    x = 7 * SLICE
    contacts, gates = mos(dac, x - 0.75, STRIP_Y, 3.36, [0.15])
    top = mcons(dac, x, STRIP_Y + 0.045, STRIP_Y + 3.36 - 0.045)[-1]
    vline(dac, "met1", x, landing["steer_zero"], top)
    trim_stack(dac, contacts[0], 3.36, "trimn")
    gate_contact(dac, gates[0], HEAD_Y, STRIP_Y)
    square(dac, "mcon", gates[0], HEAD_Y, CUT)
    vline(dac, "met1", gates[0], HEAD_Y, NTAP_Y)


def draw_switch_row(dac, levels, rails, width):
    left, right = -1.2, width + 1.2
    landing = {net: max(ys) for net, ys in levels.items()}
    for bit in range(7):
        draw_slice(dac, bit, landing)
    draw_zero(dac, landing)

    # implants, well and taps
    rect(dac, "nsdm", left, PTAP_Y + 0.375, right, STRIP_Y + 3.36 + 0.2)
    rect(dac, "psdm", left, PTAP_Y - 0.355, right, PTAP_Y + 0.375)
    rect(dac, "nsdm", left, NWELL_Y, right, PTAP_Y - 0.355)
    rect(dac, "psdm", left, PFET_Y - 0.15, right, NWELL_Y)
    rect(dac, "nsdm", left, BOTTOM_Y, right, PFET_Y - 0.15)
    rect(dac, "nwell", left, BOTTOM_Y, right, NWELL_Y)
    tap(dac, "p", left + 0.2, PTAP_Y - 0.205, right - 0.2, PTAP_Y + 0.205)
    tap(dac, "n", left + 0.2, NTAP_Y - 0.205, right - 0.2, NTAP_Y + 0.205)

    # vss and vdd rails
    rect(dac, "met2", left, PTAP_Y - 0.325, width + 1.0, PTAP_Y + 0.325)
    for x in [left + 0.6] + [bit * SLICE + STACK_X for bit in range(7)] + [width + 0.75]:
        via_stack(dac, x, PTAP_Y, "li", "met2")
    rect(dac, "met1", width + 0.5, PTAP_Y - 0.325, width + 1.0, rails[-1] + 0.755)
    for x in cut_positions(left + 0.2, right - 0.2, 0.6, 0.2):
        square(dac, "mcon", x, NTAP_Y, CUT)
    rect(dac, "met1", left, NTAP_Y - 0.355, right, NTAP_Y + 0.355)

    # trim buses
    rect(dac, "met3", left, TRIMP_Y - 0.25, right + 0.6, TRIMP_Y + 0.25)
    rect(dac, "met3", left, TRIMN_Y - 0.25, right + 0.6, TRIMN_Y + 0.25)


# ------------------------------------------------------------------------------
# Trim DAC cell
# ------------------------------------------------------------------------------

def draw_dac():
    dac = layout.create_cell("dac")
    levels, rails, width = draw_array(dac)
    draw_switch_row(dac, levels, rails, width)
    label(dac, "met1", width + 0.75, rails[-1], "vss")
    label(dac, "met1", 0.0, NTAP_Y, "vdd")
    label(dac, "met3", width + 1.6, TRIMP_Y, "trimp")
    label(dac, "met3", width + 1.6, TRIMN_Y, "trimn")
    return dac


# ------------------------------------------------------------------------------
# Comparator, sizes
# ------------------------------------------------------------------------------

# As in the schematic, with w the total over all fingers
#                 w      l      fingers
PAIR         = (24.0,  0.25,  4)
LOAD         = (30.0,  0.35,  6)
STAGE        = (8.0,   0.35,  2)
STAGE_LOAD   = (16.0,  1.00,  4)
TAIL         = (80.0,  1.00, 20)

# Resistors are drawn as equal segments in series
#                 w      l      segments
DEGENERATION = (5.73,  2.8,   1)
BRIDGE       = (0.35,  6.0,   2)
FEEDBACK     = (0.35, 80.0,   4)

# Clamp nfet from sharp to drive as w, l, fingers, lvt
CLAMP        = (1.0,   0.15,  1, True)

# Standby devices as w, l. The drive pull-down shares the clamp's strip, the
# clamp's pfet switch hangs under it, and the feedback's transmission gate and
# the sleep inverter stand beside it. The gate has wide contacts, so that its
# two risers to the resistor's halves clear each other on met3.
DRIVE_OFF       = (1.0,   0.15)
CLAMP_SWITCH    = (2.0,   0.15)
FEEDBACK_SWITCH = ((2.0,  0.15), (2.0, 0.35))
SWITCH_CONTACT  = 0.80
SLEEP_INVERTER  = ((0.42, 0.15), (0.84, 0.15))

# Inverters from drive to out, nfet and pfet as w, l, fingers, lvt
CHAIN = (
    ((2.0, 0.15, 1, True),  (4.0,  0.35, 1, True)),
    ((2.0, 0.15, 1, True),  (4.0,  0.15, 1, False)),
    ((2.0, 0.15, 1, False), (4.0,  0.15, 1, False)),
    ((5.0, 0.15, 1, False), (10.0, 0.15, 2, False)),
)

# ------------------------------------------------------------------------------
# Comparator, floorplan
# ------------------------------------------------------------------------------

COMPARATOR_X = 37.2    # left edge in the core
CONTACT      = 0.50
PFET_TOP     = -5.95   # every pfet hangs from this line
NFET_BOTTOM  = -4.60   # and the output nfets stand on this one
GATE_Y       = -5.275  # gate contacts between the two
SPLIT_Y      = -3.10   # trimn bus, dropped away from trimp to cut their coupling
WELL_TOP     = -5.15
LOAD_X       = 0.60
PAIR_X       = 2.00
PAIR_Y       = 1.20
ISLAND_GAP   = 0.50
LINE_STEP    = 0.50
TAIL_Y       = 2.00
TAIL_CONTACT = 0.44
FEEDBACK_Y   = 3.90
DEG_X        = 0.30
DEG_GAP      = 0.60
VSS_LINES    = (4.0, 13.5)
VBN_X        = 0.30

# Rows of the input pair, islands split by spaces, x for a dummy finger. The
# lines between the rows are ordered so that a column's strap from the lower
# row always lands below the strap of the same column from the upper row.
PAIR_ROWS  = ("xA BB Ax", "xB AA Bx")
PAIR_NETS  = {"A": ("inp", "trimp", "srcp"), "B": ("inn", "trimn", "srcn")}
PAIR_LINES = ("srcp", "trimp", "srcn", "trimn", "srcp", "trimp")


# ------------------------------------------------------------------------------
# Comparator, first stage
# ------------------------------------------------------------------------------

def draw_loads(cell):
    """pfet load pair in one strip, with the diode's drains at both ends and a
    dummy beyond each, so that the two devices share one centroid."""
    w, l, fingers = LOAD
    finger = w / fingers
    assert fingers % 2 == 0
    nets = ["trimn"]
    for index in range(fingers + 1):
        if index:
            nets.append("vdd")
        nets.append("trimp" if index % 2 else "trimn")
    nets.append("trimn")
    bottom = PFET_TOP - finger
    contacts, gates = mos(cell, LOAD_X, bottom, finger, [l] * (len(nets) - 1), kind="p",
                          contact=CONTACT, lvt=True)
    for x, net in zip(contacts, nets):
        cuts = mcons(cell, x, bottom + 0.15, PFET_TOP - 0.15)
        if net == "vdd":
            vline(cell, "met1", x, NTAP_Y, cuts[0])
        else:
            bus = TRIMP_Y if net == "trimp" else SPLIT_Y
            vline(cell, "met1", x, cuts[-1], bus)
            via_stack(cell, x, bus, "met1", "met3")

    # gates, dummies included, on one bar contacted at both ends
    for x in gates:
        rect(cell, "poly", x - l / 2, PFET_TOP, x + l / 2, GATE_Y)
    heads = (LOAD_X - 0.30, contacts[-1] + CONTACT / 2 + 0.30)
    rect(cell, "poly", heads[0], GATE_Y - 0.165, heads[1], GATE_Y + 0.165)
    for head, outer in zip(heads, (contacts[0], contacts[-1])):
        gate_contact(cell, head, GATE_Y)
        rect(cell, "li", min(head, outer) - 0.085, GATE_Y - 0.085, max(head, outer) + 0.085, GATE_Y + 0.085)
        rect(cell, "li", outer - 0.085, PFET_TOP - 0.2, outer + 0.085, GATE_Y)
    return contacts[-1] + CONTACT / 2, [x for x, net in zip(contacts, nets) if net == "trimn"]


def draw_pair(cell, trimn_columns):
    """Input pair as a common centroid in two rows. Returns the x of the srcp
    and srcn risers, the line heights and the upper gate lines."""
    w, l, fingers = PAIR
    finger = w / fingers
    assert "".join(PAIR_ROWS).count("A") == fingers
    island = 3 * CONTACT + 2 * l
    span = 3 * island + 2 * ISLAND_GAP
    gaps = [PAIR_X + island + ISLAND_GAP / 2, PAIR_X + 2 * island + 1.5 * ISLAND_GAP]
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
        reach = {net: [] for net in lines}
        rect(cell, "nsdm", PAIR_X - IMPLANT, y - IMPLANT, PAIR_X + span + IMPLANT, y + finger + IMPLANT)
        rect(cell, "lvtn", PAIR_X - 0.18, y - 0.18, PAIR_X + span + 0.18, y + finger + 0.18)
        rect(cell, "npc", PAIR_X - 0.2, head_y - 0.28, PAIR_X + span + 0.2, head_y + 0.28)

        pair_row(cell, PAIR_X, y, row, pattern, finger, l, PAIR_NETS, PAIR_LINES, line_y, on_line,
                 lines, reach, CONTACT, ISLAND_GAP)

        for net, positions in reach.items():
            hline(cell, "met2", lines[net], min(positions + gaps), max(positions + gaps))
        gate_lines.append(lines)

    # gate lines of both rows joined on met3
    for net, x in zip(("inp", "inn"), gaps):
        for lines in gate_lines:
            via_stack(cell, x, lines[net], "met2", "met3")
        vline(cell, "met3", x, gate_lines[0][net], gate_lines[1][net], 0.3)

    # second srcp and trimp lines joined at the ends
    left, right = PAIR_X - 0.30, PAIR_X + span + 0.30
    riser_n = right + 0.50
    for net, x in (("srcp", left), ("trimp", right)):
        first, last = PAIR_LINES.index(net), len(PAIR_LINES) - 1 - PAIR_LINES[::-1].index(net)
        vline(cell, "met1", x, line_y[first], line_y[last])
        for line in (first, last):
            square(cell, "via", x, line_y[line], 0.15)
            on_line[line].append(x)
    on_line[PAIR_LINES.index("srcn")].append(riser_n)
    square(cell, "via", riser_n, line_y[PAIR_LINES.index("srcn")], 0.15)

    # Drains go down to the trim buses between the islands. The trimn drop
    # passes the trimp bus, so it jogs onto a load column of its own net to
    # stay clear of the load straps that rise to trimp.
    landing = min(trimn_columns, key=lambda column: abs(column - gaps[1]))
    jog = (TRIMP_Y + PAIR_Y - 1.75) / 2
    for net, x, bus in (("trimp", gaps[0], TRIMP_Y), ("trimn", gaps[1], SPLIT_Y)):
        line = PAIR_LINES.index(net)
        square(cell, "via", x, line_y[line], 0.15)
        on_line[line].append(x)
        if net == "trimp":
            vline(cell, "met1", x, bus, line_y[line])
            via_stack(cell, x, bus, "met1", "met3")
            continue
        rect(cell, "met1", x - 0.13, jog - 0.13, x + 0.13, line_y[line] + EXTEND)
        rect(cell, "met1", min(x, landing) - 0.13, jog - 0.13, max(x, landing) + 0.13, jog + 0.13)
        rect(cell, "met1", landing - 0.13, bus - EXTEND, landing + 0.13, jog + 0.13)

    for y, positions in zip(line_y, on_line):
        hline(cell, "met2", y, min(positions), max(positions))

    return {"srcp": left, "srcn": riser_n, "lines": dict(zip(PAIR_LINES, line_y)), "inputs": gate_lines[1]}


def draw_tail(cell, x):
    """Tail and stage sink in one vertical strip on the shared vbn comb, the
    sink at the bottom. Returns the tail and drive contact rows."""
    w, l, fingers = TAIL
    sink_w, sink_l, sink_fingers = STAGE_LOAD
    finger = w / fingers
    assert sink_w / sink_fingers == finger and sink_l == l
    nets = ["vss"] + ["drive", "vss"] * (sink_fingers // 2) + ["tail", "vss"] * (fingers // 2)
    contacts, gates = mos(cell, x, TAIL_Y, finger, [l] * (len(nets) - 1), contact=TAIL_CONTACT,
                          endcap=0.2, vertical=True)

    # comb on the left, under the vss straps
    rect(cell, "poly", x - 0.55, gates[0] - l / 2, x - 0.15, gates[-1] + l / 2)
    rect(cell, "npc", x - 0.535, gates[0] - 0.185, x - 0.165, gates[-1] + 0.185)
    rect(cell, "li", x - 0.435, gates[0] - 0.165, x - 0.265, gates[-1] + 0.165)
    for y in gates:
        square(cell, "licon", x - 0.35, y, CUT)

    rows = {"tail": [], "drive": []}
    for y, net in zip(contacts, nets):
        mcon_row(cell, y, x + 0.15, x + finger - 0.15)
        if net == "vss":
            hline(cell, "met1", y, x - 1.005, x + 0.3)
        else:
            hline(cell, "met1", y, x + finger - 0.3, x + finger + 0.6)
            rows[net].append(y)
    return rows, gates[-1], contacts[-1]


# ------------------------------------------------------------------------------
# Comparator, output stage
# ------------------------------------------------------------------------------

def draw_stage(cell, x):
    """Second-stage pfet. Returns its drains."""
    w, l, fingers = STAGE
    finger = w / fingers
    bottom = PFET_TOP - finger
    contacts, gates = mos(cell, x, bottom, finger, [l] * fingers, kind="p", contact=CONTACT, lvt=True)
    for index, position in enumerate(contacts):
        cuts = mcons(cell, position, bottom + 0.15, PFET_TOP - 0.15)
        if index % 2:
            vline(cell, "met1", position, cuts[-1], GATE_Y)
        else:
            vline(cell, "met1", position, NTAP_Y, cuts[0])

    # gate to trimp
    head = x - 0.30
    for position in gates:
        rect(cell, "poly", position - l / 2, PFET_TOP, position + l / 2, GATE_Y)
    rect(cell, "poly", head, GATE_Y - 0.165, gates[-1] + l / 2, GATE_Y + 0.165)
    gate_contact(cell, head, GATE_Y)
    via_stack(cell, head, GATE_Y, "li", "met1")
    vline(cell, "met1", head, GATE_Y, TRIMP_Y)
    via_stack(cell, head, TRIMP_Y, "met1", "met3")
    return contacts[1::2]


def draw_chain(cell, x, source, tap_y):
    """Inverters, each a pfet under an nfet on one gate. Returns the drain of
    every stage and the right end."""
    outputs = []
    for (n_w, n_l, n_fingers, n_lvt), (p_w, p_l, p_fingers, p_lvt) in CHAIN:
        p_finger, n_finger = p_w / p_fingers, n_w / n_fingers
        p_contacts, p_gates = mos(cell, x, PFET_TOP - p_finger, p_finger, [p_l] * p_fingers, kind="p",
                                  contact=CONTACT, lvt=p_lvt)
        n_x = p_contacts[1] - 1.5 * CONTACT - n_l
        n_contacts, n_gates = mos(cell, n_x, NFET_BOTTOM, n_finger, [n_l] * n_fingers,
                                  contact=CONTACT, lvt=n_lvt)

        # sources to the rails, drains to the gate line
        for index, position in enumerate(p_contacts):
            cuts = mcons(cell, position, PFET_TOP - p_finger + 0.15, PFET_TOP - 0.15)
            vline(cell, "met1", position, *((cuts[-1], GATE_Y) if index % 2 else (NTAP_Y, cuts[0])))
        for index, position in enumerate(n_contacts):
            cuts = mcons(cell, position, NFET_BOTTOM + 0.15, NFET_BOTTOM + n_finger - 0.15)
            vline(cell, "met1", position, *((GATE_Y, cuts[0]) if index % 2 else (cuts[-1], tap_y)))
        drains = p_contacts[1::2] + n_contacts[1::2]
        hline(cell, "met1", GATE_Y, min(drains), max(drains))

        # gate, contacted between the sources
        head = min(p_contacts[0], n_contacts[0])
        for position in p_gates:
            rect(cell, "poly", position - p_l / 2, PFET_TOP, position + p_l / 2, GATE_Y)
        for position in n_gates:
            rect(cell, "poly", position - n_l / 2, GATE_Y, position + n_l / 2, NFET_BOTTOM)
        reach = max([gate + p_l / 2 for gate in p_gates] + [gate + n_l / 2 for gate in n_gates])
        rect(cell, "poly", head, GATE_Y - 0.165, reach, GATE_Y + 0.165)
        gate_contact(cell, head, GATE_Y)
        via_stack(cell, head, GATE_Y, "li", "met1")
        hline(cell, "met1", GATE_Y, source, head)

        source = p_contacts[1]
        outputs.append(source)
        x = max(p_contacts[-1], n_contacts[-1]) + CONTACT / 2 + 0.5
    return outputs, x - 0.5


def draw_clamp(cell, x, sharp_y, tap_y):
    """Drive pull-down and clamp in one nfet strip (vss, drive, clamp drain)
    with the clamp's switch under it (clamp drain, sharp), then the feedback
    gate (drive half, sharp half) and the sleep inverter. Returns the x of the
    sharp riser, of the feedback gate's two contacts, of the sleep riser and
    the right end."""
    w, l, fingers, lvt = CLAMP
    off_w, off_l = DRIVE_OFF
    assert fingers == 1 and off_w == w
    top = NFET_BOTTOM + w
    (ground, source, drain), (off, gate) = mos(cell, x, NFET_BOTTOM, w, [off_l, l], contact=CONTACT, lvt=lvt)
    for position in (ground, source, drain):
        mcons(cell, position, NFET_BOTTOM + 0.15, top - 0.15)
    vline(cell, "met1", ground, top - 0.3, tap_y)
    vline(cell, "met1", source, GATE_Y, NFET_BOTTOM + 0.3)
    head_y = top + 0.55
    gate_contact(cell, gate, head_y, top, l)

    # pull-down gate, jogged up and over the drive column to the sleep riser
    riser_y = head_y + 0.6
    gate_contact(cell, off, head_y, top, off_l)
    rect(cell, "li", off - 0.085, head_y, off + 0.085, riser_y + 0.085)
    rect(cell, "li", off - 0.085, riser_y - 0.085, source + 0.085, riser_y + 0.085)
    via_stack(cell, source, riser_y, "li", "met2")

    # clamp switch, its drain under the clamp drain
    switch_w, switch_l = CLAMP_SWITCH
    switch_bottom = PFET_TOP - switch_w
    middle = PFET_TOP - switch_w / 2
    (clamp_drain, sharp), (switch_gate,) = mos(cell, drain - CONTACT / 2, switch_bottom, switch_w, [switch_l],
                                               kind="p", contact=CONTACT)
    for position in (clamp_drain, sharp):
        mcons(cell, position, switch_bottom + 0.15, PFET_TOP - 0.15)
        via_stack(cell, position, middle, "met1", "met2")
    via_stack(cell, drain, NFET_BOTTOM + w / 2, "met1", "met2")
    vline(cell, "met2", drain, middle, NFET_BOTTOM + w / 2)

    # feedback gate beside the sharp riser, its pfet under its nfet
    vline(cell, "met2", sharp, middle, sharp_y)
    (feedback_w, feedback_l), (feedback_p_w, feedback_p_l) = FEEDBACK_SWITCH
    feedback_top = NFET_BOTTOM + feedback_w
    feedback_bottom = PFET_TOP - feedback_p_w
    (near, far), (feedback_gate,) = mos(cell, sharp + 0.7, NFET_BOTTOM, feedback_w, [feedback_l],
                                        contact=SWITCH_CONTACT, lvt=True)
    p_contacts, (feedback_p_gate,) = mos(cell, sharp + 0.7, feedback_bottom, feedback_p_w, [feedback_p_l],
                                         kind="p", contact=SWITCH_CONTACT, lvt=True)
    jog_y = PFET_TOP + 0.3
    for position, below in zip((near, far), p_contacts):
        mcons(cell, position, NFET_BOTTOM + 0.15, feedback_top - 0.15)
        via_stack(cell, position, NFET_BOTTOM + feedback_w / 2, "met1", "met3")
        mcons(cell, below, feedback_bottom + 0.15, PFET_TOP - 0.15)
        via_stack(cell, below, PFET_TOP - feedback_p_w / 2, "met1", "met2")
        vline(cell, "met2", below, PFET_TOP - feedback_p_w / 2, jog_y)
        hline(cell, "met2", jog_y, below, position)
        vline(cell, "met2", position, jog_y, NFET_BOTTOM + feedback_w / 2)
    wake_y = feedback_top + 0.55
    gate_contact(cell, feedback_gate, wake_y, feedback_top, feedback_l)
    via_stack(cell, feedback_gate, wake_y, "li", "met1")

    # clamp gate over to the sharp riser
    square(cell, "mcon", gate, head_y, CUT)
    hline(cell, "met1", head_y, gate, sharp)
    via_stack(cell, sharp, head_y, "met1", "met2")

    # sleep inverter, drains on the left and one gate through the drive line
    (n_w, n_l), (p_w, p_l) = SLEEP_INVERTER
    inverter_x = p_contacts[-1] + SWITCH_CONTACT / 2 + 0.5
    (wake, ground), (inverter_gate,) = mos(cell, inverter_x, NFET_BOTTOM, n_w, [n_l], contact=CONTACT)
    (_, supply), _ = mos(cell, inverter_x, PFET_TOP - p_w, p_w, [p_l], kind="p", contact=CONTACT)
    for position in (wake, ground):
        mcons(cell, position, NFET_BOTTOM + 0.045, NFET_BOTTOM + n_w - 0.045)
        mcons(cell, position, PFET_TOP - p_w + 0.085, PFET_TOP - 0.085)
    vline(cell, "met1", ground, NFET_BOTTOM + 0.2, tap_y)
    vline(cell, "met1", supply, NTAP_Y, PFET_TOP - 0.2)
    rect(cell, "poly", inverter_gate - n_l / 2, PFET_TOP, inverter_gate + n_l / 2, NFET_BOTTOM)
    via_stack(cell, wake, NFET_BOTTOM + n_w / 2, "met1", "met2")
    via_stack(cell, wake, PFET_TOP - p_w / 2, "met1", "met2")
    vline(cell, "met2", wake, PFET_TOP - p_w / 2, NFET_BOTTOM + n_w / 2)
    vline(cell, "met1", wake, NFET_BOTTOM + n_w / 2, wake_y)
    hline(cell, "met1", wake_y, feedback_gate, wake)

    # sleep gates joined under the pfets and up to the pull-down
    gate_y = switch_bottom - 0.55
    gate_contact(cell, switch_gate, gate_y, switch_bottom, switch_l)
    gate_contact(cell, feedback_p_gate, gate_y, feedback_bottom, feedback_p_l)
    gate_contact(cell, inverter_gate, gate_y, PFET_TOP - p_w, p_l)
    rect(cell, "li", source - 0.085, gate_y - 0.085, inverter_gate + 0.085, gate_y + 0.085)
    via_stack(cell, source, gate_y, "li", "met2")
    vline(cell, "met2", source, BOTTOM_Y, riser_y)
    return sharp, (near, far), source, supply + CONTACT / 2


# ------------------------------------------------------------------------------
# Comparator cell
# ------------------------------------------------------------------------------

def draw_comparator():
    cell = layout.create_cell("comparator")
    loads_end, trimn_columns = draw_loads(cell)
    pair = draw_pair(cell, trimn_columns)
    lines = pair["lines"]

    # The tail strip sits beside the pair and over the stage pfet, whichever
    # needs it further right. Its comb shares a tap column with the pair.
    finger = TAIL[0] / TAIL[2]
    stage_length = (STAGE[2] + 1) * CONTACT + STAGE[2] * STAGE[1]
    trunk = max(pair["srcn"] + 1.56 + finger + 0.6, loads_end + 1.1 + stage_length + 0.5)
    tail_x = trunk - 0.6 - finger
    rows, top_gate, tail_top = draw_tail(cell, tail_x)

    # second stage, clamp and inverters
    stage_x = trunk - 0.5 - stage_length
    drains = draw_stage(cell, stage_x)
    tap_y = NFET_BOTTOM + max(n_w / n_fingers for (n_w, _, n_fingers, _), _ in CHAIN) + 0.6
    sharp_y = NFET_BOTTOM + CHAIN[0][0][0] / CHAIN[0][0][2] + 0.35
    sharp_x, halves_x, sleep_x, clamp_end = draw_clamp(cell, trunk + 0.6, sharp_y, tap_y)
    outputs, chain_end = draw_chain(cell, clamp_end + 0.5, drains[0], tap_y)
    vline(cell, "met1", trunk, GATE_Y, max(rows["drive"]))
    hline(cell, "met2", sharp_y, sharp_x, outputs[0])

    # feedback from drive to sharp in two halves, bridge across the trim lines
    feedback_x = trunk + 0.8
    feedback_w, feedback_l, feedback_segments = FEEDBACK
    half_step = feedback_segments // 2 * SEGMENT_STEP
    drive_end, drive_half = resistor_segments(cell, feedback_x, FEEDBACK_Y, feedback_w, feedback_l / 2,
                                              feedback_segments // 2)
    sharp_half, far_end = resistor_segments(cell, feedback_x + half_step, FEEDBACK_Y, feedback_w, feedback_l / 2,
                                            feedback_segments // 2)
    bridge_x = feedback_x + FEEDBACK[2] * SEGMENT_STEP
    bridge_y = (lines["trimp"] + lines["trimn"]) / 2 + 1.04
    trimp_end, trimn_end = resistor_segments(cell, bridge_x, bridge_y, *BRIDGE)
    hline(cell, "met1", drive_end[1], trunk, drive_end[0])
    vline(cell, "met1", outputs[0], GATE_Y, sharp_y)
    square(cell, "via", outputs[0], sharp_y, 0.15)
    vline(cell, "met2", outputs[0], sharp_y, far_end[1])
    hline(cell, "met2", far_end[1], outputs[0], far_end[0])
    square(cell, "via", far_end[0], far_end[1], 0.15)

    # halves down to their switch on met3, landing low and high on the ends
    landings = ((halves_x[0], drive_half, drive_half[1] - 0.65), (halves_x[1], sharp_half, sharp_half[1] + 0.65))
    for x, end, y in landings:
        rect(cell, "met3", x - 0.15, NFET_BOTTOM + FEEDBACK_SWITCH[0][0] / 2, x + 0.15, y + 0.25)
        rect(cell, "met3", end[0] - 0.25, y - 0.25, x + 0.15, y + 0.25)
        via_stack(cell, end[0], y, "met1", "met3")
    for net, end in (("trimp", trimp_end), ("trimn", trimn_end)):
        hline(cell, "met2", lines[net], PAIR_X, end[0])
        square(cell, "via", end[0], lines[net], 0.15)

    # degeneration row, tail at the bottom ends
    deg_w, deg_l, _ = DEGENERATION
    deg_y = tail_top + 3.5
    deg = [resistor(cell, DEG_X + index * (deg_w + DEG_GAP), deg_y, deg_w, deg_l) for index in range(4)]
    bottom, top = deg[0][0][1], deg[0][1][1]
    gap_p = DEG_X + deg_w + DEG_GAP / 2
    gap_n = gap_p + deg_w + DEG_GAP
    assert max(trimp_end[1], trimn_end[1]) + 4.0 < deg_y and trunk > gap_n + 0.5
    tail_jog = tail_top + 1.0
    vline(cell, "met1", trunk, min(rows["tail"]), tail_jog)
    hline(cell, "met1", tail_jog, trunk, deg[2][0][0])
    vline(cell, "met1", deg[2][0][0], tail_jog, bottom)
    joins = (deg[1][0][0] + deg_w / 2 - 0.4, deg[2][0][0] - deg_w / 2 + 0.4)
    for x in joins:
        square(cell, "via", x, bottom, 0.15)
    hline(cell, "met2", bottom, *joins)

    # sources up the gaps to the top ends
    jog_p, jog_n = deg_y - 5.5, tail_top + 0.6
    vline(cell, "met1", pair["srcp"], lines["srcp"], jog_p)
    hline(cell, "met1", jog_p, pair["srcp"], gap_p)
    vline(cell, "met1", pair["srcn"], lines["srcn"], jog_n)
    hline(cell, "met2", jog_n, pair["srcn"], gap_n)
    for x, jog, end in ((gap_p, jog_p, deg[1][1]), (gap_n, jog_n, deg[2][1])):
        vline(cell, "met1", x, jog, top)
        hline(cell, "met1", top, x, end[0] - 1.0)
    for x in (pair["srcn"], gap_n):
        square(cell, "via", x, jog_n, 0.15)

    # taps and vss lines
    right = max(chain_end + 0.55, bridge_x + SEGMENT_STEP * (BRIDGE[2] - 1) + BRIDGE[0] + 0.5,
                deg[3][0][0] + deg_w / 2 + 0.5)
    width = right + 0.41
    top_tap = deg_y + deg_l + 2.08 + 0.7
    columns = (PAIR_X - 1.0, tail_x - 1.21, right)
    left_strap, shared_strap, right_strap = (x + 0.205 for x in columns)
    for x in columns[:2]:
        tap_strap(cell, x, PAIR_Y, x + 0.41, tail_top + 0.3)
    tap_strap(cell, trunk + 0.5, tap_y - 0.205, right, tap_y + 0.205)
    tap_strap(cell, right, tap_y - 0.205, width, top_tap + 0.205)
    tap_strap(cell, DEG_X, top_tap - 0.205, right, top_tap + 0.205)
    vline(cell, "met1", left_strap, tail_top - 1.0, top_tap)
    vline(cell, "met1", right_strap, top_tap - 1.0, top_tap)
    hline(cell, "met1", top_tap, right - 0.5, right_strap)
    for y in (tap_y, top_tap):
        rect(cell, "li", right - 0.4, y - 0.085, right + 0.29, y + 0.085)
    vline(cell, "met1", deg[3][0][0] + deg_w / 2 - 0.4, bottom, top_tap)
    for y in VSS_LINES:
        hline(cell, "met2", y, left_strap, right_strap)
        for x in (left_strap, shared_strap, right_strap):
            square(cell, "via", x, y, 0.15)

    # vdd rail, well and trim buses
    rect(cell, "nwell", -0.5, BOTTOM_Y, width + 0.3, WELL_TOP)
    tap(cell, "n", 0.0, NTAP_Y - 0.205, width, NTAP_Y + 0.205)
    for x in cut_positions(0.2, width - 0.2, 0.6, 0.2):
        square(cell, "mcon", x, NTAP_Y, CUT)
    rect(cell, "met1", -0.4, NTAP_Y - 0.355, width, NTAP_Y + 0.355)
    rect(cell, "met3", -0.4, TRIMP_Y - 0.25, stage_x - 0.05, TRIMP_Y + 0.25)
    rect(cell, "met3", -0.4, SPLIT_Y - 0.25, loads_end, SPLIT_Y + 0.25)

    # vbn, out and the inputs to the edges
    via_stack(cell, tail_x - 0.35, top_gate, "li", "met2")
    hline(cell, "met2", top_gate, VBN_X, tail_x - 0.35)
    vline(cell, "met2", VBN_X, top_gate, top_tap)
    out_y = NFET_BOTTOM + 1.0
    square(cell, "via", outputs[-1], out_y, 0.15)
    hline(cell, "met2", out_y, outputs[-1], width)
    for net in ("inp", "inn"):
        hline(cell, "met2", pair["inputs"][net], PAIR_X, width)

    # implants and markers merged across gaps under their spacing
    for layer, gap in (("nsdm", 0.38), ("psdm", 0.38), ("lvtn", 0.38), ("npc", 0.27), ("rpm", 0.84)):
        close_gaps(cell, layer, gap)
    ports = {"inp": pair["inputs"]["inp"], "inn": pair["inputs"]["inn"], "out": out_y, "vbn": top_tap,
             "sleep": sleep_x}
    return cell, ports


# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------

def draw_core():
    core = layout.create_cell("mastic_core")
    dac = draw_dac()
    comparator, ports = draw_comparator()
    core.insert(db.DCellInstArray(dac.cell_index(), db.DTrans()))
    core.insert(db.DCellInstArray(comparator.cell_index(), db.DTrans(db.DVector(COMPARATOR_X, 0))))
    edge = dac.dbbox()
    right = COMPARATOR_X + comparator.dbbox().right

    # trim buses, supplies and well joined across the gap
    rect(core, "met3", edge.right - 0.4, TRIMP_Y - 0.25, COMPARATOR_X + 0.1, TRIMP_Y + 0.25)
    rect(core, "met3", edge.right - 0.4, TRIMN_Y - 0.25, COMPARATOR_X + 0.1, TRIMN_Y + 0.25)
    rect(core, "met1", edge.right - 1.0, NTAP_Y - 0.355, COMPARATOR_X - 0.3, NTAP_Y + 0.355)
    rect(core, "nwell", edge.right - 1.0, BOTTOM_Y, COMPARATOR_X - 0.4, NWELL_Y)
    vss_x = (COLUMNS + 2) * UNIT_PITCH + 0.75
    for y in VSS_LINES:
        rect(core, "met1", vss_x - 0.25, y - 0.2, COMPARATOR_X + PAIR_X - 0.66, y + 0.2)

    # ports: inputs and out on the right, codes at the bottom, bias at the
    # top and supplies on the left, each on a piece of the core's own metal
    for net in ("inp", "inn", "out"):
        y = ports[net]
        rect(core, "met2", right - 1.0, y - 0.13, right, y + 0.13)
        label(core, "met2", right - 0.2, y, net)
    x = COMPARATOR_X + VBN_X
    rect(core, "met2", x - 0.13, ports["vbn"], x + 0.13, edge.top)
    label(core, "met2", x, edge.top - 0.2, "vbn")
    bias_top = (ROWS // 2 + 1) * PAIR_H - PAIR_GAP
    for gap, name in ((VBD_GAP, "vbd"), (VBDC_GAP, "vbdc")):
        x = gap * UNIT_PITCH
        rect(core, "met1", x - 0.13, bias_top - 1.0, x + 0.13, bias_top)
        label(core, "met1", x, bias_top - 0.2, name)
    for bit in range(7):
        x = bit * SLICE + CODE_X
        rect(core, "met2", x - 0.13, BOTTOM_Y, x + 0.13, BOTTOM_Y + 1.0)
        label(core, "met2", x, BOTTOM_Y + 0.2, "code%d" % bit)
    x = COMPARATOR_X + ports["sleep"]
    rect(core, "met2", x - 0.13, BOTTOM_Y, x + 0.13, BOTTOM_Y + 1.0)
    label(core, "met2", x, BOTTOM_Y + 0.2, "sleep")
    rect(core, "met1", edge.left, NTAP_Y - 0.355, edge.left + 1.0, NTAP_Y + 0.355)
    label(core, "met1", edge.left + 0.2, NTAP_Y, "vdd")
    rect(core, "met2", edge.left, PTAP_Y - 0.325, edge.left + 1.0, PTAP_Y + 0.325)
    label(core, "met2", edge.left + 0.2, PTAP_Y, "vss")
    return core


draw_core()
write("mastic_core")
