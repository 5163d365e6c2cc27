# ------------------------------------------------------------------------------
# mastic_core.py   drawn comparator core with its trim DAC
# ------------------------------------------------------------------------------

import os

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via":     (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "rpm":     (86, 20),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "npc":     (95, 20),
    "lvtn":    (125, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

CUT       = 0.17    # licon and mcon
CUT_STEP  = 0.34    # licon pitch
MCON_STEP = 0.36
IMPLANT   = 0.135   # nsdm and psdm beyond diff or tap
WIRE      = 0.26    # met1 and met2 lines that carry a via
EXTEND    = 0.16    # line end beyond a via or mcon centre

layout = db.Layout()
layout.dbu = 0.001
layer_index = {name: layout.layer(*number) for name, number in LAYERS.items()}
label_index = {name: layout.layer(*number) for name, number in LABELS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    cell.shapes(layer_index[layer]).insert(
        db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, x, y, text):
    cell.shapes(label_index[layer]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def vline(cell, layer, x, y0, y1, width=WIRE):
    rect(cell, layer, x - width / 2, min(y0, y1) - EXTEND, x + width / 2, max(y0, y1) + EXTEND)


def hline(cell, layer, y, x0, x1, width=WIRE):
    rect(cell, layer, min(x0, x1) - EXTEND, y - width / 2, max(x0, x1) + EXTEND, y + width / 2)


def cut_positions(start, end, step, margin, size=CUT):
    count = max(1, int((end - start - 2 * margin - size) / step + 1e-6) + 1)
    first = snap((start + end) / 2 - (count - 1) * step / 2)
    return [first + index * step for index in range(count)]


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def mos(cell, x, y, w, lengths, kind="n", contact=0.40, endcap=0.15, vertical=False, lvt=False):
    """Diffusion strip from (x, y) with one gate per length and a contacted
    column before, between and after the gates. Gates run across the strip's
    width w, vertical ones unless the strip itself is vertical. Returns the
    centres of the contact columns and of the gates along the strip."""
    along0, across0 = (y, x) if vertical else (x, y)

    def put(layer, a0, b0, a1, b1):
        if vertical:
            rect(cell, layer, b0, a0, b1, a1)
        else:
            rect(cell, layer, a0, b0, a1, b1)

    length = sum(lengths) + contact * (len(lengths) + 1)
    put("diff", along0, across0, along0 + length, across0 + w)
    put("nsdm" if kind == "n" else "psdm", along0 - IMPLANT, across0 - IMPLANT,
        along0 + length + IMPLANT, across0 + w + IMPLANT)
    if lvt:
        put("lvtn", along0 - 0.18, across0 - 0.18, along0 + length + 0.18, across0 + w + 0.18)

    contacts, gates = [], []
    along = along0
    for index in range(len(lengths) + 1):
        centre = along + contact / 2
        cuts = cut_positions(across0, across0 + w, CUT_STEP, 0.06)
        for position in cuts:
            put("licon", centre - CUT / 2, position - CUT / 2, centre + CUT / 2, position + CUT / 2)
        put("li", centre - CUT / 2, cuts[0] - CUT / 2 - 0.08, centre + CUT / 2, cuts[-1] + CUT / 2 + 0.08)
        contacts.append(centre)
        along += contact
        if index < len(lengths):
            put("poly", along, across0 - endcap, along + lengths[index], across0 + w + endcap)
            gates.append(along + lengths[index] / 2)
            along += lengths[index]
    return contacts, gates


def gate_contact(cell, x, y, reach=None, length=0.15):
    """Poly contact at (x, y), with a neck as wide as the gate up or down to
    y = reach."""
    head = max(0.27, length)
    rect(cell, "poly", x - head / 2, y - 0.165, x + head / 2, y + 0.165)
    if reach is not None:
        rect(cell, "poly", x - length / 2, y, x + length / 2, reach)
    square(cell, "licon", x, y, CUT)
    rect(cell, "li", x - 0.085, y - 0.175, x + 0.085, y + 0.175)
    rect(cell, "npc", x - 0.415, y - 0.28, x + 0.415, y + 0.28)


def tap(cell, kind, x0, y0, x1, y1):
    rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, "psdm" if kind == "p" else "nsdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    y = (y0 + y1) / 2
    cuts = cut_positions(x0, x1, CUT_STEP, 0.12)
    for x in cuts:
        square(cell, "licon", x, y, CUT)
    rect(cell, "li", cuts[0] - 0.165, y - 0.085, cuts[-1] + 0.165, y + 0.085)


def resistor(cell, x, y, w, l):
    """res_high_po with its body from (x, y) up, w wide and l long, and a
    2 um contact at each end. Returns the centres of the two ends."""
    ends = (y - 1.04, y + l + 1.04)
    rect(cell, "poly", x, y - 2.08, x + w, y + l + 2.08)
    rect(cell, "polyres", x, y, x + w, y + l)
    rect(cell, "npc", x - 0.095, y - 2.175, x + w + 0.095, y + l + 2.175)
    rect(cell, "rpm", x - 0.2, y - 2.28, x + w + 0.2, y + l + 2.28)
    rect(cell, "psdm", x - 0.11, y - 2.19, x + w + 0.11, y + l + 2.19)
    for end in ends:
        for position in cut_positions(x, x + w, 0.71, 0.285, 0.19):
            rect(cell, "licon", position - 0.095, end - 1.0, position + 0.095, end + 1.0)
        rect(cell, "li", x, end - 1.08, x + w, end + 1.04)
        columns = cut_positions(x, x + w, MCON_STEP, 0.1)
        rows = cut_positions(end - 1.0, end + 1.0, MCON_STEP, 0.0)
        for column in columns:
            for row in rows:
                square(cell, "mcon", column, row, CUT)
        rect(cell, "met1", columns[0] - 0.145, rows[0] - 0.145, columns[-1] + 0.145, rows[-1] + 0.145)
    return [(x + w / 2, end) for end in ends]


def mcons(cell, x, y0, y1):
    """mcons along a vertical li strip from y0 to y1, with a met1 strap."""
    cuts = cut_positions(y0, y1, MCON_STEP, 0.0)
    for y in cuts:
        square(cell, "mcon", x, y, CUT)
    rect(cell, "met1", x - WIRE / 2, cuts[0] - 0.145, x + WIRE / 2, cuts[-1] + 0.145)
    return cuts


def via_stack(cell, x, y, bottom, top):
    steps = ["li", "met1", "met2", "met3"]
    for lower in steps[steps.index(bottom):steps.index(top)]:
        if lower == "li":
            square(cell, "mcon", x, y, CUT)
            rect(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        elif lower == "met1":
            square(cell, "via", x, y, 0.15)
            rect(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
            rect(cell, "met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        else:
            square(cell, "via2", x, y, 0.20)
            rect(cell, "met2", x - 0.16, y - 0.185, x + 0.16, y + 0.185)
            rect(cell, "met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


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
TRIMN_Y    = -2.30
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
# Core
# ------------------------------------------------------------------------------

core = layout.create_cell("mastic_core")
dac = draw_dac()
core.insert(db.DCellInstArray(dac.cell_index(), db.DTrans()))

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/mastic_core.gds")
