# ------------------------------------------------------------------------------
# devices.py   device and via primitives shared by the block scripts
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
    "via3":    (70, 44),
    "met4":    (71, 20),
    "capm":    (89, 44),
    "rpm":     (86, 20),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "npc":     (95, 20),
    "lvtn":    (125, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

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
    if y1 - y0 > x1 - x0:
        x = (x0 + x1) / 2
        cuts = cut_positions(y0, y1, CUT_STEP, 0.12)
        for y in cuts:
            square(cell, "licon", x, y, CUT)
        rect(cell, "li", x - 0.085, cuts[0] - 0.165, x + 0.085, cuts[-1] + 0.165)
        return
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
    margin = max(0.2, (1.27 - w) / 2)
    rect(cell, "rpm", x - margin, y - 2.28, x + w + margin, y + l + 2.28)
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
    steps = ["li", "met1", "met2", "met3", "met4"]
    for lower in steps[steps.index(bottom):steps.index(top)]:
        if lower == "li":
            square(cell, "mcon", x, y, CUT)
            rect(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        elif lower == "met1":
            square(cell, "via", x, y, 0.15)
            rect(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
            rect(cell, "met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        elif lower == "met2":
            square(cell, "via2", x, y, 0.20)
            rect(cell, "met2", x - 0.16, y - 0.185, x + 0.16, y + 0.185)
            rect(cell, "met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        else:
            square(cell, "via3", x, y, 0.20)
            rect(cell, "met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
            rect(cell, "met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def mcon_row(cell, y, x0, x1):
    """mcons along a horizontal li strip from x0 to x1, with a met1 strap."""
    cuts = cut_positions(x0, x1, MCON_STEP, 0.0)
    for x in cuts:
        square(cell, "mcon", x, y, CUT)
    rect(cell, "met1", cuts[0] - 0.145, y - WIRE / 2, cuts[-1] + 0.145, y + WIRE / 2)


def tap_strap(cell, x0, y0, x1, y1):
    """p-tap to vss with mcons and a met1 strap along it."""
    tap(cell, "p", x0, y0, x1, y1)
    if y1 - y0 > x1 - x0:
        mcons(cell, (x0 + x1) / 2, y0 + 0.3, y1 - 0.3)
    else:
        mcon_row(cell, (y0 + y1) / 2, x0 + 0.3, x1 - 0.3)


def close_gaps(cell, layer, gap):
    """Merges the shapes of a layer across gaps narrower than its spacing rule."""
    shapes = cell.shapes(layer_index[layer])
    region = db.Region(shapes)
    grow = int(round(gap / 2 / layout.dbu)) + 1
    region = region.sized(grow).sized(-grow)
    shapes.clear()
    shapes.insert(region.merged())


SEGMENT_STEP = 1.10   # pitch of resistor segments side by side


def resistor_segments(cell, x, y, w, l, count, step=SEGMENT_STEP):
    """A resistor as count segments in series side by side, joined at
    alternate ends. Returns the two free ends."""
    ends = [resistor(cell, x + index * step, y, w, l / count) for index in range(count)]
    for index in range(count - 1):
        side = 0 if index % 2 else 1
        (x0, y0), (x1, _) = ends[index][side], ends[index + 1][side]
        rect(cell, "met1", x0 - 0.145, y0 - 0.4, x1 + 0.145, y0 + 0.4)
    return ends[0][0], ends[-1][count % 2]


def device_row(cell, x, top, w, l, islands, supply, rail_y, contact, island_gap, head=0.55,
               kind="n", above=None, above_y=None):
    """Islands of one row of devices hanging from top, from x. Each island is
    listed as contact, gate, contact, ... nets. Contacts and dummy gates on
    supply rise to rail_y, contacts of above rise to a via at above_y, None
    leaves a contact open, and the rest wait to drop to their tracks. Returns
    those columns as (x, y, net), the x of the contacts on above and the x
    after the row's last island."""
    bottom = top - w
    columns, above_reach = [], []
    for island in islands:
        contacts, gates = mos(cell, x, bottom, w, [l] * (len(island) // 2), kind=kind, contact=contact)
        for position, net in zip(contacts, island[0::2]):
            if net is None:
                continue
            cuts = mcons(cell, position, bottom + 0.15, top - 0.15)
            if net == supply:
                vline(cell, "met1", position, cuts[-1], rail_y)
            elif net == above:
                vline(cell, "met1", position, cuts[-1], above_y)
                square(cell, "via", position, above_y, 0.15)
                above_reach.append(position)
            else:
                columns.append((position, cuts[0], net))
        for position, net in zip(gates, island[1::2]):
            head_y = top + head if net == supply else bottom - head
            gate_contact(cell, position, head_y, top if net == supply else bottom, l)
            square(cell, "mcon", position, head_y, CUT)
            if net == supply:
                vline(cell, "met1", position, head_y, rail_y)
            else:
                columns.append((position, head_y, net))
        x = contacts[-1] + contact / 2 + island_gap
    return columns, above_reach, x


def pair_row(cell, x0, y, row, pattern, finger, length, nets, line_order, line_y, on_line,
             lines, reach, contact, island_gap):
    """One row of a two-row common-centroid pair. pattern holds islands of two
    fingers split by spaces, a letter a device of nets (gate, drain, source)
    and x a dummy finger. Drains and sources rise (row 0) or drop (row 1) to
    the lines of line_order at line_y between the rows, whose places are
    added to on_line; gates go to their lines, whose places are added to
    reach, and dummies to their own island's source."""
    island = 3 * contact + 2 * length
    side = 1 if row else -1
    edge = y + finger if row else y
    head_y = edge + side * 0.55
    for index, group in enumerate(pattern.split()):
        x = x0 + index * (island + island_gap)
        contacts, gates = mos(cell, x, y, finger, [length, length], contact=contact)
        device = group.replace("x", "")[0]
        _, drain, source = nets[device]
        roles = "ssd" if group[0] == "x" else "dss" if group[-1] == "x" else "sds"

        # drains and sources to the lines between the rows
        for position, role in zip(contacts, roles):
            net = source if role == "s" else drain
            cuts = mcons(cell, position, y + 0.15, y + finger - 0.15)
            if row:
                line = len(line_order) - 1 - line_order[::-1].index(net)
                vline(cell, "met1", position, line_y[line], cuts[0])
            else:
                line = line_order.index(net)
                vline(cell, "met1", position, cuts[-1], line_y[line])
            square(cell, "via", position, line_y[line], 0.15)
            on_line[line].append(position)

        # gates to their lines, dummies to their own sources
        for position, symbol in zip(gates, group):
            gate_contact(cell, position, head_y, edge, length)
            if symbol == "x":
                outer = contacts[0] if group[0] == "x" else contacts[-1]
                rect(cell, "li", min(outer, position) - 0.085, head_y - 0.175,
                     max(outer, position) + 0.085, head_y + 0.175)
                rect(cell, "li", outer - 0.085, min(head_y, edge - side * 0.2),
                     outer + 0.085, max(head_y, edge - side * 0.2))
            else:
                net = nets[symbol][0]
                square(cell, "mcon", position, head_y, CUT)
                vline(cell, "met1", position, head_y, lines[net])
                square(cell, "via", position, lines[net], 0.15)
                reach[net].append(position)


def mim(cell, x, y, w, l, via_step=2.0):
    """cap_mim_m3_1 with its plate from (x, y), w wide and l high: met3
    bottom plate 0.14 beyond the plate on every side, met4 top plate over it,
    and via3 rows every via_step. Returns the met3 and met4 outlines."""
    rect(cell, "capm", x, y, x + w, y + l)
    bottom = (x - 0.14, y - 0.14, x + w + 0.14, y + l + 0.14)
    rect(cell, "met3", *bottom)
    rect(cell, "met4", x, y, x + w, y + l)
    for via_y in cut_positions(y, y + l, via_step, 0.3, 0.2):
        for via_x in cut_positions(x, x + w, via_step, 0.3, 0.2):
            square(cell, "via3", via_x, via_y, 0.20)
    return bottom, (x, y, x + w, y + l)


def write(cell_name):
    """Writes the layout, from its top cell down, to build/gds/CELL.gds."""
    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/%s.gds" % cell_name)
