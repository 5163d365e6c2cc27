# ------------------------------------------------------------------------------
# mastic_bias.py   drawn bias mirror with the input-cell replica
# ------------------------------------------------------------------------------

from devices import (CUT, close_gaps, cut_positions, device_row, hline, label, layout, mim, rect, resistor,
                     resistor_segments, square, tap, via_stack, vline, write)


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

CONTACT      = 0.50    # contact column between gates
HEAD         = 0.55    # gate head beyond the diffusion
ISLAND_GAP   = 0.50
ROW_GAP      = 1.50
RAIL_GAP     = 1.10    # diffusion to tap rail
TAP_H        = 0.41
TRACK_FIRST  = 1.20    # lowest diffusion to first track
TRACK_STEP   = 0.50
BAND_GAP     = 2.20    # last track to the next band's rail
TRUNK_STEP   = 1.00

# Left trunks on met3, innermost first. iref stays in its band and leaves on met2.
LEFT_TRUNKS  = ("vbp_rep", "vbp", "vbn", "vbnc", "vbd", "vbdc", "itp", "wake", "sleep")
RIGHT_TRUNKS = ("vg", "replica_src")

# Resistors as w, l and segments in series
FILTER       = (0.35, 100.0, 4)
SHUNT        = (5.73, 27.0)

# MIM units as width, height and count, in columns of one pitch
SOURCE_UNIT  = (25.0, 25.0, 12)
VG_UNIT      = (25.0, 16.0, 8)
MIM_COLUMNS  = 4
MIM_GAP      = 0.84

# ------------------------------------------------------------------------------
# Pfet mirror pattern
# ------------------------------------------------------------------------------

# One strip of 6 x 1 fingers. A pair shares its drain, pairs share sources,
# x is a dummy and A|B is a lone finger of A and one of B on either side of
# a diffusion break (either may be left out). The pairs of R, N, C and T sit
# symmetric about the centre, where the lone fingers meet, and the replica
# (P) fills the rest.
MIRROR = "x PP PP PP NN PP RR PP TT CC PP PP DD R|N T| E|C PP PP PP CC TT PP RR PP NN PP PP PP x"
MIRROR_DRAIN = {"R": "vbp", "N": "vbn", "C": "vbnc", "P": "vg", "D": "vbd", "E": "vbdc", "T": "itp"}
MIRROR_FINGERS = {"R": 5, "N": 5, "C": 5, "P": 30, "D": 2, "E": 1, "T": 5}


def mirror_islands(pattern):
    islands, island = [], ["vdd"]
    for token in pattern.split():
        if token == "x":
            island += ["vdd", "vdd"]
        elif "|" in token:
            first, second = token.split("|")
            if first:
                island += [gate_net(first), MIRROR_DRAIN[first]]
            islands.append(island)
            island = [MIRROR_DRAIN[second], gate_net(second), "vdd"] if second else ["vdd"]
        else:
            device = token[0]
            island += [gate_net(device), MIRROR_DRAIN[device], gate_net(device), "vdd"]
    islands.append(island)
    return islands


def gate_net(device):
    return "vbp_rep" if device == "P" else "vbp"


# placement checks
for device, count in MIRROR_FINGERS.items():
    assert MIRROR.replace(" ", "").count(device) == count


# ------------------------------------------------------------------------------
# Nfet rows
# ------------------------------------------------------------------------------

# Each row is w, l and its islands, listed as contact, gate, contact, ...
# Dummies have every terminal on vss.
DUMMY = ["vss", "vss", "vss"]

# iref mirror: reference at both ends, sink and vbn diode between
REFERENCE = (4.0, 1.0, [["vss", "vss", "vss", "iref", "ref_mid"],
                        ["vbp", "iref", "vss", "vbn", "vbn_mid"],
                        ["ref_mid", "iref", "vss", "vss", "vss"]])
CASCODE   = (4.0, 0.5, [DUMMY, ["ref_mid", "vbnc", "iref", "vbnc", "ref_mid"],
                        ["vbn_mid", "vbnc", "vbn"], DUMMY])
VBNC      = (1.0, 1.2, [["vss", "vss", "vss", "vbnc", "vbnc"], DUMMY])
REPLICA   = (7.0, 0.35, [DUMMY, ["replica_src", "vg", "vg", "vg", "replica_src"], DUMMY])

DAC_DIODE   = (1.0, 4.0, [["vss", "vss"] + ["vss", "vbd", "vbd_mid", "vbd"] * 5 + ["vss", "vss", "vss"]])
DAC_CASCODE = (1.0, 1.0, [DUMMY, ["vbd_mid", "vbdc", "vbd", "vbdc"] * 5 + ["vbd_mid"], DUMMY])

# The long vbdc diode is split over two bands to keep the block narrow.
DAC_GATE_A = (1.0, 20.0, [["vss", "vss", "vss", "vbdc", "vbdc", "vbdc", "vss", "vss", "vss"]])
DAC_GATE_B = (1.0, 20.0, [["vss", "vss", "vss", "vbdc", "vbdc", "vbdc", "vss", "vbdc", "vbdc"]])

# MOS capacitor of the replica filter, ten 7 x 17 fingers in two bands
FILTER_CAP = (7.0, 17.0, [["vdd", "vbp_rep"] * 5 + ["vdd"]])

# Standby: pfets holding the mirror gates at vdd and the sleep inverter
# beside the mirror, and nfets holding the nfet gate lines and iref at vss
PFET_OFF  = (2.0, 0.5, [["vbp", "wake", "vdd", "wake", "vbp_rep"], ["vdd", "sleep", "wake"]])
NFET_OFF  = (1.0, 0.5, [["vg", "sleep", "vss", "sleep", "vbn"], ["vbnc", "sleep", "vss", "sleep", "vbd"],
                        ["vbdc", "sleep", "vss", "sleep", "iref"], ["vss", "sleep", "wake"]])


# ------------------------------------------------------------------------------
# Bands
# ------------------------------------------------------------------------------

def draw_band(cell, x0, top, rows, tracks, supply):
    """Rows side by side with their diffusion tops on one line, a tap rail
    above and one met2 track a net below. Supply contacts and dummy gates
    rise to the rail, everything else drops to its track. Returns the track
    heights, the x of every via on each track and the right end."""
    kind = "p" if supply == "vdd" else "n"
    rail_y = top + RAIL_GAP + TAP_H / 2
    columns, lowest, x = [], top, x0
    for w, l, islands in rows:
        lowest = min(lowest, top - w)
        found, _, x = device_row(cell, x, top, w, l, islands, supply, rail_y, CONTACT, ISLAND_GAP, HEAD, kind)
        columns += found
        x += ROW_GAP - ISLAND_GAP
    right = x - ROW_GAP

    track_y = {net: lowest - TRACK_FIRST - TRACK_STEP * index for index, net in enumerate(tracks)}
    reach = {net: [] for net in tracks}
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
    return min(track_y.values()) - BAND_GAP - RAIL_GAP - TAP_H



# ------------------------------------------------------------------------------
# MIM array
# ------------------------------------------------------------------------------

def draw_mim(cell, x0, y0):
    """Bypass units in the lower rows and vg units above, on one met3 bottom
    plate. Returns the plate outline and the strap height of each net."""
    pitch = SOURCE_UNIT[0] + MIM_GAP
    straps, y = {}, y0
    for net, (w, h, count) in (("replica_src", SOURCE_UNIT), ("vg", VG_UNIT)):
        assert w == SOURCE_UNIT[0] and count % MIM_COLUMNS == 0
        straps[net] = y + h / 2
        for row in range(count // MIM_COLUMNS):
            for column in range(MIM_COLUMNS):
                x = x0 + column * pitch
                mim(cell, x, y, w, h)

                # top plates joined to the left and below, same net only
                if column:
                    rect(cell, "met4", x - MIM_GAP, y + h / 2 - 2.0, x, y + h / 2 + 2.0)
                if row:
                    rect(cell, "met4", x + w / 2 - 2.0, y - MIM_GAP, x + w / 2 + 2.0, y)
            y += h + MIM_GAP
    plate = (x0 - 0.14, y0 - 0.14, x0 + MIM_COLUMNS * pitch - MIM_GAP + 0.14, y - MIM_GAP + 0.14)
    rect(cell, "met3", *plate)
    return plate, straps


# ------------------------------------------------------------------------------
# Bias cell
# ------------------------------------------------------------------------------

def draw_bias():
    cell = layout.create_cell("mastic_bias")
    trunk_vias = {net: [] for net in LEFT_TRUNKS + RIGHT_TRUNKS}
    left_trunk = {net: -1.5 - TRUNK_STEP * index for index, net in enumerate(LEFT_TRUNKS)}
    bands = []

    # filter capacitor and pfet mirror in one well
    top = 0.0
    for _ in range(2):
        tracks, reach, right, rail = draw_band(cell, 0.0, top, [FILTER_CAP], ["vbp_rep"], "vdd")
        bands.append((tracks, reach, right, rail, "vdd"))
        top = next_top(tracks)
    mirror = (6.0, 1.0, mirror_islands(MIRROR))
    tracks, reach, right, rail = draw_band(cell, 0.0, top, [mirror, PFET_OFF],
                                           ["vbp", "vbp_rep", "vbn", "vbnc", "vg", "vbd", "vbdc", "itp",
                                            "wake", "sleep"], "vdd")
    bands.append((tracks, reach, right, rail, "vdd"))
    well_bottom = top - 6.0 - 1.0
    top = next_top(tracks)

    # nfet bands
    for rows, names in (([REFERENCE, CASCODE, VBNC, REPLICA, NFET_OFF],
                         ["ref_mid", "vbn_mid", "iref", "vbn", "vbnc", "vbp", "vg", "replica_src", "vbd", "vbdc",
                          "wake", "sleep"]),
                        ([DAC_DIODE, DAC_CASCODE], ["vbd_mid", "vbd", "vbdc"]),
                        ([DAC_GATE_A], ["vbdc"]),
                        ([DAC_GATE_B], ["vbdc"])):
        tracks, reach, right, rail = draw_band(cell, 0.0, top, rows, names, "vss")
        bands.append((tracks, reach, right, rail, "vss"))
        top = next_top(tracks)

    edge = max(band[2] for band in bands)
    supply_x = edge + 1.0
    right_trunk = {net: supply_x + 1.5 + TRUNK_STEP * index for index, net in enumerate(RIGHT_TRUNKS)}

    # tracks out to the trunks
    for tracks, reach, right, rail, supply in bands:
        for net, y in tracks.items():
            ends = list(reach[net])
            if net in left_trunk:
                ends.append(left_trunk[net])
                trunk_vias[net].append((left_trunk[net], y))
            elif net in right_trunk:
                ends.append(right_trunk[net])
                trunk_vias[net].append((right_trunk[net], y))
            elif net == "iref":
                ends.append(left_trunk[LEFT_TRUNKS[-1]] - 1.0)
                iref_port = (left_trunk[LEFT_TRUNKS[-1]] - 1.0, y)
            hline(cell, "met2", y, min(ends), max(ends))

        # rail out to the supply riser
        rect(cell, "met1", -0.3, rail - 0.355, supply_x + 0.2, rail + 0.355)

    # supply risers
    vdd_rails = [band[3] for band in bands if band[4] == "vdd"]
    vss_rails = [band[3] for band in bands if band[4] == "vss"]
    vline(cell, "met1", supply_x, min(vdd_rails), max(vdd_rails), 0.4)

    # well
    rect(cell, "nwell", -1.0, well_bottom, edge + 1.0, max(vdd_rails) + 0.6)

    # filter resistor at the bottom left, shunt at the bottom right
    filter_w, filter_l, filter_count = FILTER
    shunt_w, shunt_l = SHUNT
    resistor_top = top + RAIL_GAP + TAP_H - 1.5
    filter_y = resistor_top - filter_l / filter_count - 2.3
    shunt_y = resistor_top - shunt_l - 2.3
    vbp_end, vbp_rep_end = resistor_segments(cell, 1.0, filter_y, filter_w, filter_l, filter_count)
    shunt_x = edge - 1.0 - shunt_w
    shunt_bottom, shunt_top = resistor(cell, shunt_x, shunt_y, shunt_w, shunt_l)
    bottom_y = shunt_bottom[1]

    # filter ends to vbp and vbp_rep
    square(cell, "via", vbp_end[0], vbp_end[1], 0.15)
    trunk_vias["vbp"].append((left_trunk["vbp"], vbp_end[1]))
    hline(cell, "met2", vbp_end[1], left_trunk["vbp"], vbp_end[0])
    drop = vbp_rep_end[1] - 1.5
    vline(cell, "met1", vbp_rep_end[0], drop, vbp_rep_end[1])
    square(cell, "via", vbp_rep_end[0], drop, 0.15)
    trunk_vias["vbp_rep"].append((left_trunk["vbp_rep"], drop))
    hline(cell, "met2", drop, left_trunk["vbp_rep"], vbp_rep_end[0])

    # shunt to replica_src and vss
    source_y = shunt_top[1]
    for x in cut_positions(shunt_x, shunt_x + shunt_w, 0.6, 0.3):
        square(cell, "via", x, source_y, 0.15)
    rect(cell, "met2", shunt_x, source_y - 0.3, right_trunk["replica_src"] + 0.16, source_y + 0.3)
    trunk_vias["replica_src"].append((right_trunk["replica_src"], source_y))
    vline(cell, "met1", supply_x, bottom_y, max(vss_rails), 0.4)

    # MIM array beside the trunks, its bottom plate tied to vss on the left
    mim_x = right_trunk[RIGHT_TRUNKS[-1]] + 3.0
    plate, straps = draw_mim(cell, mim_x, shunt_y - 2.14)
    tie_x = mim_x - 1.0
    rect(cell, "met1", shunt_x, bottom_y - 0.4, tie_x + 0.25, bottom_y + 0.4)
    rect(cell, "met3", tie_x - 0.4, bottom_y - 0.4, plate[0] + 0.5, bottom_y + 0.4)
    via_stack(cell, tie_x, bottom_y, "met1", "met3")
    for net, y in straps.items():
        x = right_trunk[net]
        via_stack(cell, x, y, "met3", "met4")
        rect(cell, "met4", x - 0.25, y - 2.0, mim_x + 1.0, y + 2.0)

    # trunks
    for net, vias in trunk_vias.items():
        x = vias[0][0]
        ys = [y for _, y in vias] + ([straps[net]] if net in straps else [])
        for _, y in vias:
            via_stack(cell, x, y, "met2", "met3")
        vline(cell, "met3", x, min(ys), max(ys), 0.3)

    # ports
    for net in ("vbn", "vbnc", "vbd", "vbdc", "itp", "sleep"):
        x = left_trunk[net]
        label(cell, "met3", x, max(y for _, y in trunk_vias[net]), net)
    label(cell, "met3", right_trunk["vg"], max(y for _, y in trunk_vias["vg"]), "vg")
    label(cell, "met2", iref_port[0] + 0.1, iref_port[1], "iref")
    label(cell, "met1", supply_x, max(vdd_rails), "vdd")
    label(cell, "met1", supply_x, bottom_y, "vss")

    # implants and markers merged across gaps under their spacing
    for layer, gap in (("nsdm", 0.38), ("psdm", 0.38), ("npc", 0.27), ("rpm", 0.84)):
        close_gaps(cell, layer, gap)
    return cell


draw_bias()
write("mastic_bias")
