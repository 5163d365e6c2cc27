# ------------------------------------------------------------------------------
# mastic_pulser.py   drawn test-pulse injector
# ------------------------------------------------------------------------------

from devices import (CUT, close_gaps, cut_positions, device_row, hline, label, layout, mim, rect, square, tap,
                     via_stack, vline, write)


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

HEAD           = 0.55    # gate head beyond the diffusion
ISLAND_GAP     = 0.60
ROW_GAP        = 1.50
RAIL_GAP       = 1.10    # diffusion to tap rail
TAP_H          = 0.41
RAIL_W         = 1.00    # met1 over a tap rail
TRACK_FIRST    = 1.20    # lowest diffusion to first track centre
TRACK_GAP      = 0.30    # met2 between tracks
BAND_GAP       = 2.20    # last track to the next band's rail
TRUNK_STEP     = 1.00
RISER_W        = 2.00    # vss risers at both ends of the rails

# The switches' in contacts rise to their own track under the rail, so that
# no other net's column crosses in. Every fF there counts against 0.1 pF.
ABOVE_TRACK    = 1.10
ABOVE_RAIL_GAP = 3.20

# Wide nets carry the pulse current, 2 mA on in and 1.5 mA on mid_high
WIDE           = {"in": 1.00, "mid_low": 0.80, "mid_high": 1.00}
WIDE_TRUNK     = {"mid_low": 1.00, "mid_high": 1.50}

# Left trunks on met3, innermost first
LEFT_TRUNKS    = ("drive_high", "drive_low", "nb", "x", "tp", "itp", "high_off", "tp_high")

# Gate line decoupling, two MIM units side by side
DECAP          = (25.0, 30.0, 2)
DECAP_GAP      = 1.20

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

# Each row is w, l, contact length and islands, listed as contact, gate,
# contact, ... None leaves a contact unconnected (the NAND's inner node).
# Gates on the rail's net are dummies.
LOGIC_P = [
    (1.0, 0.15, 0.70, [["x", "tp", "vdd", "tp", "nb"], ["vdd", "tp_high", "high_off"]]),
    (6.0, 0.15, 0.70, [["nb", "x", "vdd"]]),
    (3.0, 0.15, 0.70, [["vdd", "nb", "drive_low"]]),
    (6.0, 0.15, 0.70, [["drive_high", "nb", "high_up", "nb", "drive_high"],
                       ["high_up"] + ["high_off", "vdd", "high_off", "high_up"] * 4]),
]

# Finger of the reference and of every copy of it
UNIT = (2.0, 0.25, 0.60)

LOGIC_N = [
    (1.0, 0.15, 0.70, [["x", "tp", "starve"], ["vss", "nb", "low_fall"],
                       ["high_off", "tp_high", "vss", "high_off", "drive_high"]]),
    (3.0, 0.15, 0.70, [["nb", "tp", None, "x", "vss"]]),
    (4.0, 0.15, 0.70, [["vss", "nb", "high_fall"]]),
    UNIT + ([["vss", "vss", "vss", "itp", "starve", "itp", "vss", "itp", "starve"],
             ["low_fall", "itp", "drive_low", "itp"] * 2 + ["low_fall", "itp", "drive_low"],
             ["high_fall", "itp", "drive_high", "itp"] * 8 + ["high_fall"]],),
    (2.0, 0.50, 0.70, [["vss", "x", "vss"]]),
]


def sink_strip(pairs, drain):
    """Pairs of sink fingers sharing a drain, with a dummy at each end."""
    return ["vss", "vss", "vss"] + ["itp", drain, "itp", "vss"] * pairs + ["vss", "vss"]


# The reference finger sits between the two halves of the low sink, behind a
# dummy, with its drain at the island's end. The high sink fills two strips
# of the same finger below.
REFERENCE  = ["vss", "vss", "vss", "itp", "itp"]
SINK_LOW   = [UNIT + ([sink_strip(4, "mid_low"), REFERENCE, sink_strip(4, "mid_low")],)]
SINK_HIGH  = [UNIT + ([sink_strip(15, "mid_high")],)]

SWITCH     = (4.5, 0.15, 0.65)
SWITCHES   = [SWITCH + ([["mid_low"] + ["drive_low", "in", "drive_low", "mid_low"] * 2,
                         ["mid_high"] + ["drive_high", "in", "drive_high", "mid_high"] * 8],)]


# ------------------------------------------------------------------------------
# Bands
# ------------------------------------------------------------------------------

def track_heights(lowest, tracks):
    heights, y, previous = {}, lowest - TRACK_FIRST, None
    for net in tracks:
        width = WIDE.get(net, 0.26)
        if previous is not None:
            y -= previous / 2 + TRACK_GAP + width / 2
        heights[net] = y
        previous = width
    return heights


def draw_band(cell, x0, top, rows, tracks, supply, above=None):
    """Rows side by side with their diffusion tops on one line, a tap rail
    above and one met2 track a net below. Supply contacts and dummy gates
    rise to the rail, everything else drops to its track, except the contacts
    of the net above, whose track runs between the rows and the rail. Returns
    the track heights, the x of every via on each track, the right end and
    the rail."""
    kind = "p" if supply == "vdd" else "n"
    rail_gap = RAIL_GAP if above is None else ABOVE_RAIL_GAP
    rail_y = top + rail_gap + TAP_H / 2
    above_y = top + ABOVE_TRACK
    columns, above_reach, lowest, x = [], [], top, x0
    for w, l, contact, islands in rows:
        lowest = min(lowest, top - w)
        found, reached, x = device_row(cell, x, top, w, l, islands, supply, rail_y, contact, ISLAND_GAP,
                                       HEAD, kind, above, above_y)
        columns += found
        above_reach += reached
        x += ROW_GAP - ISLAND_GAP
    right = x - ROW_GAP

    track_y = track_heights(lowest, tracks)
    reach = {net: [] for net in tracks}
    if above is not None:
        track_y[above] = above_y
        reach[above] = above_reach
    for position, y, net in columns:
        vline(cell, "met1", position, y, track_y[net])
        square(cell, "via", position, track_y[net], 0.15)
        reach[net].append(position)

    # rail
    tap(cell, "n" if kind == "p" else "p", x0 - 0.3, rail_y - TAP_H / 2, right + 0.3, rail_y + TAP_H / 2)
    for position in cut_positions(x0 - 0.1, right + 0.1, 0.6, 0.2):
        square(cell, "mcon", position, rail_y, CUT)
    return track_y, reach, right, rail_y


def next_top(track_y):
    lowest = min(y - WIDE.get(net, 0.26) / 2 for net, y in track_y.items())
    return lowest - BAND_GAP - RAIL_GAP - TAP_H


def vias(cell, x, y, width, lower, count):
    """A row of via stacks across a wide track."""
    for offset in cut_positions(x - width / 2, x + width / 2, 0.5, 0.1, 0.5)[:count]:
        via_stack(cell, offset, y, lower, "met3")


# ------------------------------------------------------------------------------
# Pulser cell
# ------------------------------------------------------------------------------

def draw_pulser():
    cell = layout.create_cell("mastic_pulser")
    left_trunk = {net: -1.5 - TRUNK_STEP * index for index, net in enumerate(LEFT_TRUNKS)}
    trunk_vias = {net: [] for net in LEFT_TRUNKS}
    bands = []

    # logic pfets in their well, then the logic nfets, the switches and the sinks
    plan = [(LOGIC_P, ["x", "tp", "nb", "drive_low", "drive_high", "high_up", "high_off", "tp_high"], "vdd"),
            (LOGIC_N, ["x", "tp", "starve", "nb", "low_fall", "high_fall", "itp", "drive_low", "drive_high",
                       "high_off", "tp_high"], "vss"),
            (SWITCHES, ["drive_low", "drive_high", "mid_low", "mid_high"], "vss", "in"),
            (SINK_LOW, ["itp", "mid_low"], "vss"),
            (SINK_HIGH, ["itp", "mid_high"], "vss"),
            (SINK_HIGH, ["itp", "mid_high"], "vss")]
    top = 0.0
    for rows, tracks, supply, *above in plan:
        if above:
            top -= ABOVE_RAIL_GAP - RAIL_GAP
        track_y, reach, right, rail = draw_band(cell, 0.0, top, rows, tracks, supply, *above)
        bands.append((track_y, reach, right, rail, supply))
        if supply == "vdd":
            well_bottom = top - max(row[0] for row in rows) - 1.0
        top = next_top(track_y)

    edge = max(band[2] for band in bands)
    right_trunk = {"mid_low": edge + 2.0, "mid_high": edge + 4.0}
    riser_x = edge + 6.5
    left_riser_x = left_trunk[LEFT_TRUNKS[-1]] - 2.5
    decap_x = riser_x + RISER_W / 2 + 3.0

    # tracks out to the trunks
    for track_y, reach, right, rail, supply in bands:
        for net, y in track_y.items():
            ends = list(reach[net])
            width = WIDE.get(net, 0.26)
            if net in left_trunk:
                ends.append(left_trunk[net])
                trunk_vias[net].append(y)
            elif net in right_trunk:
                ends.append(right_trunk[net])
                vias(cell, right_trunk[net], y, WIDE_TRUNK[net], "met2", 2)
            elif net == "in":
                in_port = (max(ends), y)
            hline(cell, "met2", y, min(ends), max(ends), width)

        # rails out to the risers, vdd only to its own end
        if supply == "vdd":
            rect(cell, "met1", left_riser_x + RISER_W / 2 + 1.0, rail - RAIL_W / 2, edge + 0.3, rail + RAIL_W / 2)
            vdd_rail = rail
        else:
            rect(cell, "met1", left_riser_x - RISER_W / 2, rail - RAIL_W / 2, riser_x + RISER_W / 2,
                 rail + RAIL_W / 2)

    # well
    rect(cell, "nwell", -1.0, well_bottom, edge + 1.0, vdd_rail + 0.6)

    # vss risers joining the rails, reaching down to the decoupling's plate
    w, h, count = DECAP
    itp_y = bands[3][0]["itp"]
    decap_y = itp_y - h / 2
    vss_rails = [band[3] for band in bands if band[4] == "vss"]
    bottom = min(min(vss_rails) - RAIL_W / 2, decap_y - 0.5)
    for x in (left_riser_x, riser_x):
        rect(cell, "met1", x - RISER_W / 2, bottom, x + RISER_W / 2, max(vss_rails) + RAIL_W / 2)

    # left trunks
    for net, ys in trunk_vias.items():
        x = left_trunk[net]
        for y in ys:
            via_stack(cell, x, y, "met2", "met3")
        vline(cell, "met3", x, min(ys), max(ys), 0.3)

    # right trunks of the sink drains
    for net, x in right_trunk.items():
        ys = [band[0][net] for band in bands if net in band[0]]
        vline(cell, "met3", x, min(ys) - 0.3, max(ys) + 0.3, WIDE_TRUNK[net])

    # gate line decoupling: top plates on itp, bottom plate on vss
    for index in range(count):
        mim(cell, decap_x + index * (w + DECAP_GAP), decap_y, w, h)
        if index:
            rect(cell, "met4", decap_x + index * (w + DECAP_GAP) - DECAP_GAP, decap_y + h / 2 - 2.0,
                 decap_x + index * (w + DECAP_GAP), decap_y + h / 2 + 2.0)
    plate_right = decap_x + count * (w + DECAP_GAP) - DECAP_GAP + 0.14
    rect(cell, "met3", decap_x - 0.14, decap_y - 0.14, plate_right, decap_y + h + 0.14)
    rect(cell, "met3", riser_x - RISER_W / 2, decap_y - 0.14, decap_x, decap_y + 2.0)
    for y in (decap_y + 0.6, decap_y + 1.4):
        via_stack(cell, riser_x, y, "met1", "met3")

    # itp from its track in the low sink's band over to the top plates on met4
    itp_x = decap_x - 2.0
    hline(cell, "met2", itp_y, max(bands[3][1]["itp"]), itp_x)
    via_stack(cell, itp_x, itp_y, "met2", "met4")
    rect(cell, "met4", itp_x - 0.25, itp_y - 1.0, decap_x + 1.0, itp_y + 1.0)

    # ports
    label(cell, "met2", in_port[0], in_port[1], "in")
    for net in ("tp", "tp_high", "itp"):
        label(cell, "met3", left_trunk[net], max(trunk_vias[net]), net)
    label(cell, "met1", edge, vdd_rail, "vdd")
    label(cell, "met1", riser_x, bottom + 0.5, "vss")

    # implants and markers merged across gaps under their spacing
    for layer, gap in (("nsdm", 0.38), ("psdm", 0.38), ("npc", 0.27)):
        close_gaps(cell, layer, gap)
    return cell


draw_pulser()
write("mastic_pulser")
