import os

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers the SG13_dev library

BUILD = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "layout")

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "NWell": (31, 0),
    "pSD": (14, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2)}


# PRELUDE

def layer(layout, name):
    return layout.layer(*LAYERS[name])


def pcell(layout, cell, name, params, x, y, rotation=0):
    device = layout.create_cell(name, "SG13_dev", params)
    if device is None:
        raise SystemExit(f"no PCell {name} in SG13_dev")
    transform = db.DCplxTrans(1, rotation, False, x, y)
    cell.insert(db.DCellInstArray(device.cell_index(), transform))
    return device


def box(layout, cell, name, x1, y1, x2, y2):
    cell.shapes(layer(layout, name)).insert(db.DBox(x1, y1, x2, y2))


def path(layout, cell, name, points, width):
    cell.shapes(layer(layout, name)).insert(
        db.DPath([db.DPoint(x, y) for x, y in points], width, width / 2, width / 2))


def via_stack(layout, cell, bottom, top, x, y, columns=1, rows=1):
    params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
    return pcell(layout, cell, "via_stack", params, x, y)


def pin(layout, cell, name, metal, x1, y1, x2, y2):
    cell.shapes(layout.layer(*PIN[metal])).insert(db.DBox(x1, y1, x2, y2))
    text = db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
    cell.shapes(layout.layer(*TEXT[metal])).insert(text)


# COMPARATOR

GAP = 0.6  # between the actives of neighbouring units
PITCH = 0.6  # Metal3 tracks
TRACK = 0.3


def transistor(ends, layout, cell, kind, x, y, width, length, drain, gate, source, flip=False):
    """One kit MOS at x, y with its gate contact below and its drain and source strips taken up."""
    pcell(layout, cell, kind, {"w": f"{width}u", "l": f"{length}u"}, x, y)
    left, right = (source, drain) if flip else (drain, source)
    for net, strip in ((left, x + 0.15), (right, x + length + 0.53)):
        via_stack(layout, cell, "Metal1", "Metal2", strip, y + width - 0.15)
        ends.append(("up", net, strip, y + width - 0.15))

    # gate contact
    # The poly tab sits 0.45 um below the active, so the pad's Metal1 stays
    # clear of the strips and a short gate keeps its plain end near the active.
    center = x + 0.34 + length / 2
    box(layout, cell, "GatPoly", center - min(length, 0.3) / 2, y - 0.5, center + min(length, 0.3) / 2, y)
    via_stack(layout, cell, "GatPoly", "Metal2", center, y - 0.6)
    box(layout, cell, "Metal1", center - 0.15, y - 0.78, center + 0.15, y - 0.42)
    ends.append(("down", gate, center, y - 0.6))
    return x + length + 0.68 + GAP


def channel(ends, direction, row, nets, start):
    """Track heights of one channel: nets in order away from the row, the first at start."""
    step = PITCH if direction == "up" else -PITCH
    return {net: start + step * index for index, net in enumerate(nets)}, [
        end for end in ends if end[0] == direction and row[0] <= end[3] <= row[1]]


def route(layout, cell, tracks, ends, columns, right):
    """Stubs in Metal2 from each end to its track, and tracks in Metal3 out to their columns. Rails span the cell."""
    spans = {}
    for _, net, x, y in ends:
        height = tracks[net]
        box(layout, cell, "Metal2", x - 0.1, min(y, height), x + 0.1, max(y, height))
        via_stack(layout, cell, "Metal2", "Metal3", x, height)
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net, height in tracks.items():
        if net not in spans and net not in columns:
            continue
        low, high = spans.get(net, (columns.get(net), columns.get(net)))
        if net in ("vss", "vdda"):
            low, high = min(low, -0.6), max(high, right - 0.6)
        high = max(high, low + 0.5)  # Metal3 area
        if net in columns:
            high = max(high, columns[net])
            via_stack(layout, cell, "Metal2", "Metal3", columns[net], height)
        box(layout, cell, "Metal3", low - 0.145, height - TRACK / 2, high + 0.145, height + TRACK / 2)
        spans[net] = (low, high)
    return spans


def comparator(layout):
    cell = layout.create_cell("comparator")
    ends = []

    # NMOS ROW
    # The input pair is a row of four units a side, abba abba, every unit with
    # its source on tail and the halves mirrored about the centre. The outer
    # units are dummies tied to vss.
    x = 0.0
    x = transistor(ends, layout, cell, "nmos", x, 0, 6, 5, "vss", "vss", "vss")
    for position, side in enumerate("abbaabba"):
        drain, gate = ("mirror", "inp") if side == "a" else ("first", "inn")
        x = transistor(ends, layout, cell, "nmos", x, 0, 6, 5, drain, gate, "tail", flip=position > 3)
    x = transistor(ends, layout, cell, "nmos", x, 0, 6, 5, "vss", "vss", "vss")

    # tail, gain-stage sink and output sink
    x += 0.4
    for drain, source in (("tail", "tailfoot"), ("tailfoot", "vss"), ("tailfoot", "vss"),
                          ("second", "sinkfoot"), ("sinkfoot", "vss"), ("sinkfoot", "vss")):
        x = transistor(ends, layout, cell, "nmos", x, 0, 4, 2, drain, "nbias", source)
    x = transistor(ends, layout, cell, "nmos", x, 0, 2, 2, "outfoot", "nbias", "vss")
    x = transistor(ends, layout, cell, "nmos", x, 0, 0.5, 0.13, "comp", "second", "outfoot")
    x = transistor(ends, layout, cell, "nmos", x, 0, 0.5, 0.13, "comp", "pd", "vss")
    width = x - GAP

    # PMOS ROW
    # Mirror diode (a) and load (b) in abba with dummies tied to vdda.
    bottom = 15.6
    x = 0.0
    x = transistor(ends, layout, cell, "pmos", x, bottom, 6, 12, "vdda", "vdda", "vdda")
    for position, side in enumerate("abba"):
        drain = "mirror" if side == "a" else "first"
        x = transistor(ends, layout, cell, "pmos", x, bottom, 6, 12, drain, "mirror", "vdda", flip=position > 1)
    x = transistor(ends, layout, cell, "pmos", x, bottom, 6, 12, "vdda", "vdda", "vdda")
    x += 0.4
    x = transistor(ends, layout, cell, "pmos", x, bottom, 2, 1, "second", "first", "vdda")
    x = transistor(ends, layout, cell, "pmos", x, bottom, 1, 0.13, "comp", "second", "vdda")
    width = max(width, x - GAP)
    box(layout, cell, "pSD", -0.18, bottom - 0.3, x - GAP + 0.18, bottom + 6.3)  # one implant over the row

    # CHANNELS
    # Each channel is fed from one row only, so a stub never crosses another
    # stub. Nets in more than one channel are joined by Metal2 columns to the
    # right of both rows. Tracks and columns of first, the high-impedance
    # output of the pair, lie between quiet nets and never beside second,
    # whose swing would come back onto first as Miller charge.
    columns = {net: width + 1.0 + 0.7 * index
               for index, net in enumerate(("mirror", "vdda", "first", "vss", "second", "comp"))}
    channels = [
        channel(ends, "down", (-1, 0), ["inp", "inn", "nbias", "second", "pd", "pbias", "vss"], -1.4),
        channel(ends, "up", (0, 6), ["mirror", "tail", "tailfoot", "first", "sinkfoot", "outfoot", "second", "comp", "vss"], 6.8),
        channel(ends, "down", (bottom - 1, bottom), ["first", "vdda", "mirror", "second"], bottom - 1.4),
        channel(ends, "up", (bottom, bottom + 6), ["mirror", "second", "comp", "vdda", "first"], bottom + 6.8),
    ]
    right = max(columns.values()) + 1.5
    heights, spans = {}, []
    for tracks, fed in channels:
        spans.append(route(layout, cell, tracks, fed, columns, right))
        for net, height in tracks.items():
            heights.setdefault(net, []).append(height)
    for net, x in columns.items():
        box(layout, cell, "Metal2", x - 0.145, min(heights[net]) - 0.1, x + 0.145, max(heights[net]) + 0.1)

    # SUBSTRATE AND WELL TIES
    # The vss tracks under the NMOS row and above it lie on ptap strips, the
    # vdda track above the PMOS row on an ntap strip.
    vdda_top = channels[3][0]["vdda"]
    for height in (channels[0][0]["vss"], channels[1][0]["vss"]):
        pcell(layout, cell, "ptap1", {"w": f"{right + 1.0:.2f}u", "l": "0.78u"}, -1.0, height - 0.39)
        for x in (-0.6, right - 0.6):
            via_stack(layout, cell, "Metal1", "Metal3", x, height)
            box(layout, cell, "Metal2", x - 0.25, height - 0.15, x + 0.25, height + 0.15)
    pcell(layout, cell, "ntap1", {"w": f"{right + 1.0:.2f}u", "l": "1u"}, -1.0, vdda_top - 0.5)
    for x in (-0.6, right - 0.6):
        via_stack(layout, cell, "Metal1", "Metal3", x, vdda_top)
        box(layout, cell, "Metal2", x - 0.25, vdda_top - 0.15, x + 0.25, vdda_top + 0.15)
    box(layout, cell, "NWell", -1.4, bottom - 1.0, right + 0.4, vdda_top + 0.9)

    # PORTS
    # pbias has no device here and is a bare labelled stub
    height = channels[0][0]["pbias"]
    box(layout, cell, "Metal3", -0.6, height - TRACK / 2, 0.6, height + TRACK / 2)
    spans[0]["pbias"] = (-0.455, 0.455)
    for net in ("inp", "inn", "nbias", "pd", "pbias", "vss"):
        height, x = channels[0][0][net], spans[0][net][0]
        pin(layout, cell, net, "Metal3", x - 0.1, height - 0.1, x + 0.1, height + 0.1)
    for net in ("comp", "vdda"):
        height = channels[3][0][net]
        x = columns[net]
        pin(layout, cell, net, "Metal3", x - 0.5, height - 0.1, x + 0.1, height + 0.1)
    return cell


# SHARED PIECES

def gate_pad(layout, cell, x, y):
    via_stack(layout, cell, "GatPoly", "Metal1", x, y)
    box(layout, cell, "Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def landing(layout, cell, bottom, top, x, y):
    """Via stack with pads that meet the minimum area on every metal between."""
    via_stack(layout, cell, bottom, top, x, y)
    metals = ["Metal1", "Metal2", "Metal3", "Metal4"]
    for metal in metals[metals.index(bottom) + 1:metals.index(top) + 1]:
        box(layout, cell, metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def transmission_gate(layout, cell, x, y_nmos, y_pmos, nmos_width, pmos_width):
    """NMOS below PMOS with their left and right strips joined in Metal1."""
    pcell(layout, cell, "nmos", {"w": nmos_width, "l": "0.13u"}, x, y_nmos)
    pcell(layout, cell, "pmos", {"w": pmos_width, "l": "0.13u"}, x, y_pmos)
    top = y_nmos + float(nmos_width[:-1])
    box(layout, cell, "Metal1", x, top, x + 0.30, y_pmos)
    box(layout, cell, "Metal1", x + 0.51, top, x + 0.81, y_pmos)


def rhigh_heads(y, length):
    return y - 0.28, y + length + 0.28


def dummy_tie(layout, cell, x, width, bottom, top, outside, rail_y):
    """Both heads of an end dummy to the tap row, by a strap outside the array."""
    # The strap must land on the tap row itself. LVS drops a dummy shorted
    # only to itself, and its floating node then breaks the operating point.
    edge = x - 1.0 if outside < 0 else x + width + 0.7
    box(layout, cell, "Metal1", edge, rail_y - 0.3, edge + 0.3, top + 0.13)
    box(layout, cell, "Metal1", min(edge, x), rail_y - 0.3, max(edge + 0.3, x + width), rail_y + 0.3)
    for y in (bottom, top):
        box(layout, cell, "Metal1", min(edge, x + 0.02), y - 0.13,
            max(edge + 0.3, x + width - 0.02), y + 0.13)


# COUPLING

def coupling(layout):
    cell = layout.create_cell("coupling")

    # resistor array
    # Rb (a) and Rb' (b) alternate in pairs, abba abba abba abba, so both
    # chains share one centroid. Slots 0 and 17 are dummies tied to vss.
    pitch = 1.5
    array_x = 40.5
    array_y = 12.0
    length = 44.0
    bottom, top = rhigh_heads(array_y, length)
    right = array_x + 27.5
    for slot in range(18):
        pcell(layout, cell, "rhigh", {"w": "0.5u", "l": "%gu" % length, "b": 0},
              array_x + slot * pitch, array_y)

    def center(unit):
        return array_x + (unit + 1) * pitch + 0.25

    def bridge(unit, y):
        box(layout, cell, "Metal1", center(unit) - 0.23, y - 0.13,
            center(unit + 1) + 0.23, y + 0.13)

    def span(first, last, y):
        via_stack(layout, cell, "Metal1", "Metal2", center(first), y)
        via_stack(layout, cell, "Metal1", "Metal2", center(last), y)
        box(layout, cell, "Metal2", center(first) - 0.145, y - 0.15,
            center(last) + 0.145, y + 0.15)

    # series joints
    for first in (0, 4, 8, 12):
        span(first, first + 3, top)
        bridge(first + 1, top)
    for first in (3, 7, 11):
        bridge(first, bottom)
        span(first - 1, first + 2, bottom)

    # dummies
    dummy_tie(layout, cell, array_x, 0.5, bottom, top, -1, 0.0)
    dummy_tie(layout, cell, array_x + 17 * pitch, 0.5, bottom, top, 1, 0.0)

    # chain ends
    tracks = {"inp": 10.8, "inn": 10.0, "tap": 9.2, "base": 8.4}
    ends = {"inp": 0, "inn": 1, "tap": 14, "base": 15}
    for net, unit in ends.items():
        y = tracks[net]
        box(layout, cell, "Metal1", center(unit) - 0.15, y - 0.15,
            center(unit) + 0.15, bottom)
        via_stack(layout, cell, "Metal1", "Metal2", center(unit), y)

    # precharge switches and inverter
    y_nmos, y_pmos = 1.85, 4.35
    signal_x, reference_x, inverter_x = array_x + 4.0, array_x + 9.0, array_x + 14.0
    for x, drain, source in ((signal_x, "inp", "base"), (reference_x, "inn", "tap")):
        transmission_gate(layout, cell, x, y_nmos, y_pmos, "0.5u", "1u")
        box(layout, cell, "GatPoly", x + 0.34, y_pmos + 1.18, x + 0.47, 5.70)
        gate_pad(layout, cell, x + 0.405, 5.85)
        via_stack(layout, cell, "Metal1", "Metal2", x + 0.405, 5.85)
        box(layout, cell, "GatPoly", x + 0.34, 1.50, x + 0.47, y_nmos - 0.18)
        gate_pad(layout, cell, x + 0.405, 1.35)
        via_stack(layout, cell, "Metal1", "Metal2", x + 0.405, 1.35)
        for strip, y_via, net in ((0.15, 3.0, drain), (0.66, 3.7, source)):
            landing(layout, cell, "Metal1", "Metal3", x + strip, y_via)
            box(layout, cell, "Metal3", x + strip - 0.1, y_via, x + strip + 0.1, tracks[net])
            via_stack(layout, cell, "Metal2", "Metal3", x + strip, tracks[net])

    x = inverter_x
    pcell(layout, cell, "nmos", {"w": "0.5u", "l": "0.13u"}, x, y_nmos)
    pcell(layout, cell, "pmos", {"w": "0.5u", "l": "0.13u"}, x, y_pmos)
    box(layout, cell, "GatPoly", x + 0.34, y_nmos + 0.68, x + 0.47, y_pmos - 0.18)
    box(layout, cell, "GatPoly", x + 0.34, 3.20, x + 1.25, 3.50)
    gate_pad(layout, cell, x + 1.10, 3.35)
    via_stack(layout, cell, "Metal1", "Metal2", x + 1.10, 3.35)
    box(layout, cell, "Metal2", x + 0.95, 1.20, x + 1.25, 3.50)
    box(layout, cell, "Metal1", x, y_nmos + 0.5, x + 0.30, 6.0)
    via_stack(layout, cell, "Metal1", "Metal2", x + 0.15, 5.85)
    box(layout, cell, "Metal1", x + 0.51, y_pmos + 0.5, x + 0.81, 7.6)
    box(layout, cell, "Metal1", x + 0.51, -0.3, x + 0.81, y_nmos)

    # rails and tracks
    box(layout, cell, "Metal2", signal_x - 0.5, 5.70, inverter_x + 0.5, 6.00)
    box(layout, cell, "Metal2", signal_x - 0.5, 1.20, right, 1.50)
    box(layout, cell, "Metal2", array_x + 2.0, 6.6, right, 7.6)
    box(layout, cell, "Metal2", -1.0, -0.5, right, 0.5)
    for net, y in tracks.items():
        start = 38.2 if net in ("inp", "inn") else signal_x
        box(layout, cell, "Metal2", start - 0.145, y - 0.15, right, y + 0.15)

    # wells and taps
    box(layout, cell, "NWell", array_x + 2.5, 4.0, array_x + 16.0, 7.95)
    pcell(layout, cell, "ntap1", {"w": "12u", "l": "0.78u"}, array_x + 3.0, 6.71)
    via_stack(layout, cell, "Metal1", "Metal2", array_x + 9.0, 7.1, columns=20)
    pcell(layout, cell, "ptap1", {"w": "68u", "l": "0.78u"}, 0.0, -0.39)
    for x in range(2, 63, 8):
        via_stack(layout, cell, "Metal1", "Metal2", x, 0.0, columns=8)

    # matched capacitors
    # Cc' below Cc, each with its top plate brought out on the same side at the
    # same height and its bottom plate tabbed on the far edge.
    for origin in (1.6, 40.8):
        pcell(layout, cell, "cmim", {"w": "36.5u", "l": "36.5u"}, 0.0, origin)
        box(layout, cell, "TopMetal1", 36.0, origin + 7.4, 39.02, origin + 9.4)
        via_stack(layout, cell, "Metal2", "TopMetal1", 38.2, origin + 8.4, columns=2, rows=2)
    box(layout, cell, "Metal3", 38.1, tracks["inp"], 38.3, 40.8 + 8.4)
    via_stack(layout, cell, "Metal2", "Metal3", 38.2, tracks["inp"])

    box(layout, cell, "Metal5", 5.0, -0.5, 32.0, 1.0)
    box(layout, cell, "Metal5", 5.0, 77.9, 32.0, 79.4)
    box(layout, cell, "Metal2", 5.0, 78.5, 32.0, 79.3)
    for x in (8.0, 18.25, 28.5):
        via_stack(layout, cell, "Metal2", "Metal5", x, 0.0, columns=2, rows=2)
        via_stack(layout, cell, "Metal2", "Metal5", x, 78.9, columns=2, rows=2)

    # ports
    for net, y in tracks.items():
        pin(layout, cell, net, "Metal2", right - 1.0, y - 0.15, right, y + 0.15)
    pin(layout, cell, "out", "Metal2", 17.0, 78.5, 19.0, 79.3)
    pin(layout, cell, "pre", "Metal2", right - 1.0, 1.2, right, 1.5)
    pin(layout, cell, "vdda", "Metal2", right - 1.0, 6.6, right, 7.6)
    pin(layout, cell, "vss", "Metal2", right - 1.0, -0.5, right, 0.5)
    return cell


# DAC

def multiplexer_order(level, index):
    """Switches of the tree under node (level, index) in order, each between its children."""
    if level < 0:
        return []
    return (multiplexer_order(level - 1, 2 * index) + [(level, index, "a"), (level, index, "b")]
            + multiplexer_order(level - 1, 2 * index + 1))


def serpentine(layout, cell, centers, bottoms, tops, width, bottom_first):
    """Join neighbouring bars head to head, alternating ends."""
    at_bottom = bottom_first
    for left, right, bottom, top in zip(centers, centers[1:], bottoms, tops):
        y = bottom if at_bottom else top
        box(layout, cell, "Metal1", left - width / 2 + 0.02, y - 0.13,
            right + width / 2 - 0.02, y + 0.13)
        at_bottom = not at_bottom


def dac(layout):
    cell = layout.create_cell("dac")
    rail_y = -1.9
    base_y, step16_y = 0.0, -0.8
    bar_y = 1.5

    # long sections
    # Slot 0 and 64 are dummies, slots 1 to 60 the bottom section from vss up
    # to base, 61 to 63 the top section from step16 up to the switch.
    pitch = 2.0
    slots = 65
    lengths = [76.5] + [76.245] * 60 + [76.5] * 4
    centers = [slot * pitch + 0.5 for slot in range(slots)]
    bottoms, tops = [], []
    for slot in range(slots):
        pcell(layout, cell, "rhigh", {"w": "1u", "l": "%gu" % lengths[slot], "b": 0},
              slot * pitch, bar_y)
        bottom, top = rhigh_heads(bar_y, lengths[slot])
        bottoms.append(bottom)
        tops.append(top)
    serpentine(layout, cell, centers[1:61], bottoms[1:61], tops[1:61], 1.0, False)
    serpentine(layout, cell, centers[61:64], bottoms[61:64], tops[61:64], 1.0, False)
    dummy_tie(layout, cell, 0.0, 1.0, bottoms[0], tops[0], -1, rail_y)
    dummy_tie(layout, cell, 64 * pitch, 1.0, bottoms[64], tops[64], 1, rail_y)
    box(layout, cell, "Metal1", centers[1] - 0.15, rail_y, centers[1] + 0.15, bottoms[1])
    for slot, y in ((60, base_y), (61, step16_y)):
        box(layout, cell, "Metal1", centers[slot] - 0.15, y - 0.15, centers[slot] + 0.15, bottoms[slot])
        via_stack(layout, cell, "Metal1", "Metal2", centers[slot], y)

    # threshold steps
    # Sixteen equal units between end dummies. Step j is the joint above unit
    # j, on top for odd j and at the bottom for even j.
    string_x = 132.0
    length = 15.3
    unit_bottom, unit_top = rhigh_heads(bar_y, length)
    unit_centers = [string_x + slot * pitch + 0.5 for slot in range(18)]
    for slot in range(18):
        pcell(layout, cell, "rhigh", {"w": "1u", "l": "%gu" % length, "b": 0},
              string_x + slot * pitch, bar_y)
    serpentine(layout, cell, unit_centers[1:17], [unit_bottom] * 16, [unit_top] * 16, 1.0, False)
    dummy_tie(layout, cell, string_x, 1.0, unit_bottom, unit_top, -1, rail_y)
    dummy_tie(layout, cell, string_x + 17 * pitch, 1.0, unit_bottom, unit_top, 1, rail_y)
    for slot, y in ((1, base_y), (16, step16_y)):
        box(layout, cell, "Metal1", unit_centers[slot] - 0.15, y - 0.15,
            unit_centers[slot] + 0.15, unit_bottom)
        via_stack(layout, cell, "Metal1", "Metal2", unit_centers[slot], y)
    # step16 has no joint on its right, so its head is stretched under the tap
    box(layout, cell, "Metal1", unit_centers[16], unit_bottom - 0.13, unit_centers[16] + 1.2, unit_bottom + 0.13)
    box(layout, cell, "Metal2", centers[60] - 0.145, base_y - 0.15, unit_centers[1] + 0.145, base_y + 0.15)
    box(layout, cell, "Metal2", centers[61] - 0.145, step16_y - 0.15,
        unit_centers[16] + 0.145, step16_y + 0.15)

    # multiplexer rows
    column_pitch = 2.0
    mux_x = string_x + 2.35
    columns = multiplexer_order(3, 0)
    y_nmos = 34.65
    middle = y_nmos + 0.5
    landing_y = middle + 0.6
    track_y = [middle + 1.3, middle + 1.9, middle + 2.5, middle + 3.1]
    y_pmos = middle + 3.9
    lower_lines = [y_nmos - 0.95 - 0.6 * i for i in range(8)]
    upper_lines = [y_pmos + 1.95 + 0.6 * i for i in range(8)]
    vss_y = 28.5
    vdda_y = upper_lines[-1] + 0.95
    inverter_x = [mux_x + column_pitch * len(columns) + 0.5 + 2.5 * bit for bit in range(4)]
    right = inverter_x[-1] + 2.5

    def line(bit, inverted):
        return 2 * bit + (1 if inverted else 0)

    # fan-out from the string to the first level
    # String taps lie 1 um off the grid of the first-level inputs, so the
    # Metal3 straps of different steps never share a column.
    jog_y = [18.0 + 0.6 * j for j in range(16)]
    first_level = [index for index, (level, _, _) in enumerate(columns) if level == 0]
    for step in range(1, 17):
        tap_x = string_x + step * pitch + 1.5
        tap_y = unit_top if step % 2 else unit_bottom
        column_x = mux_x + column_pitch * first_level[step - 1] + 0.15
        y = jog_y[step - 1]
        landing(layout, cell, "Metal1", "Metal3", tap_x, tap_y)
        box(layout, cell, "Metal3", tap_x - 0.1, tap_y, tap_x + 0.1, y)
        landing(layout, cell, "Metal2", "Metal3", tap_x, y)
        box(layout, cell, "Metal2", min(tap_x, column_x) - 0.2, y - 0.15, max(tap_x, column_x) + 0.2, y + 0.15)
        landing(layout, cell, "Metal2", "Metal3", column_x, y)
        box(layout, cell, "Metal3", column_x - 0.1, y, column_x + 0.1, landing_y)
        landing(layout, cell, "Metal1", "Metal3", column_x, landing_y)

    # switches
    # In tree order every node's two switches sit between its children, so one
    # Metal2 track per level carries all nodes of that level. Gate contacts sit
    # on poly jogs right of each device, clear of the step strap.
    spans = {}
    for index, (level, node, side) in enumerate(columns):
        x = mux_x + column_pitch * index
        transmission_gate(layout, cell, x, y_nmos, y_pmos, "0.5u", "1u")
        nmos_line = line(level, side == "a")
        pmos_line = line(level, side == "b")
        for pad_y, gate_y, target in ((y_nmos - 0.35, y_nmos - 0.18, lower_lines[nmos_line]),
                                      (y_pmos + 1.35, y_pmos + 1.18, upper_lines[pmos_line])):
            box(layout, cell, "GatPoly", x + 0.34, min(pad_y, gate_y), x + 0.47, max(pad_y, gate_y))
            box(layout, cell, "GatPoly", x + 0.34, pad_y - 0.15, x + 1.35, pad_y + 0.15)
            gate_pad(layout, cell, x + 1.2, pad_y)
            landing(layout, cell, "Metal1", "Metal3", x + 1.2, pad_y)
            box(layout, cell, "Metal3", x + 1.0, min(pad_y, target), x + 1.4, max(pad_y, target))
            landing(layout, cell, "Metal2", "Metal3", x + 1.2, target)
        if level > 0:
            source = (level - 1, 2 * node + (0 if side == "a" else 1))
            spans.setdefault(source, []).append(x + 0.15)
            landing(layout, cell, "Metal1", "Metal2", x + 0.15, track_y[level - 1])
        spans.setdefault((level, node), []).append(x + 0.66)
        landing(layout, cell, "Metal1", "Metal2", x + 0.66, track_y[level])
    spans[(3, 0)].append(right)
    for (level, node), xs in spans.items():
        y = track_y[level]
        box(layout, cell, "Metal2", min(xs) - 0.2, y - 0.15, max(xs) + 0.2, y + 0.15)

    # select inverters
    for bit, x in enumerate(inverter_x):
        pcell(layout, cell, "nmos", {"w": "0.5u", "l": "0.13u"}, x, y_nmos)
        pcell(layout, cell, "pmos", {"w": "0.5u", "l": "0.13u"}, x, y_pmos)
        box(layout, cell, "GatPoly", x + 0.34, y_nmos + 0.68, x + 0.47, y_pmos - 0.18)
        box(layout, cell, "GatPoly", x + 0.34, landing_y - 0.15, x + 1.25, landing_y + 0.15)
        gate_pad(layout, cell, x + 1.1, landing_y)
        landing(layout, cell, "Metal1", "Metal3", x + 1.1, landing_y)
        box(layout, cell, "Metal1", x, y_nmos + 0.5, x + 0.30, y_pmos)
        landing(layout, cell, "Metal1", "Metal3", x + 0.15, landing_y)
        box(layout, cell, "Metal1", x + 0.51, y_pmos + 0.5, x + 0.81, vdda_y)
        box(layout, cell, "Metal1", x + 0.51, vss_y, x + 0.81, y_nmos)
        for strip, inverted in ((0.15, True), (1.1, False)):
            low, high = lower_lines[line(bit, inverted)], upper_lines[line(bit, inverted)]
            box(layout, cell, "Metal3", x + strip - 0.1, low, x + strip + 0.1, high)
            landing(layout, cell, "Metal2", "Metal3", x + strip, low)
            landing(layout, cell, "Metal2", "Metal3", x + strip, high)

    # gate lines, rails and taps
    for y in lower_lines + upper_lines:
        box(layout, cell, "Metal2", mux_x - 0.3, y - 0.15, right, y + 0.15)
    box(layout, cell, "Metal2", mux_x - 1.5, vss_y - 0.5, right, vss_y + 0.5)
    box(layout, cell, "Metal2", mux_x - 0.3, vdda_y - 0.5, right, vdda_y + 0.5)
    pcell(layout, cell, "ptap1", {"w": "%gu" % (right - mux_x), "l": "0.78u"}, mux_x, vss_y - 0.39)
    box(layout, cell, "NWell", mux_x - 0.6, y_pmos - 0.4, right + 0.3, vdda_y + 0.85)
    pcell(layout, cell, "ntap1", {"w": "%gu" % (right - mux_x), "l": "0.78u"}, mux_x, vdda_y - 0.39)
    for x in range(int(mux_x) + 4, int(right) - 3, 8):
        via_stack(layout, cell, "Metal1", "Metal2", x, vss_y, columns=8)
        via_stack(layout, cell, "Metal1", "Metal2", x, vdda_y, columns=8)
    # vss link
    link_x = mux_x - 1.0
    landing(layout, cell, "Metal2", "Metal3", link_x, rail_y)
    landing(layout, cell, "Metal2", "Metal3", link_x, vss_y)
    box(layout, cell, "Metal3", link_x - 0.15, rail_y, link_x + 0.15, vss_y)
    box(layout, cell, "Metal2", -1.0, rail_y - 0.4, right, rail_y + 0.4)
    pcell(layout, cell, "ptap1", {"w": "%gu" % (right - 2.0), "l": "0.78u"}, 0.0, rail_y - 0.39)
    for x in range(4, int(right) - 3, 8):
        via_stack(layout, cell, "Metal1", "Metal2", x, rail_y, columns=8)

    # string switch
    # The switch sits at the top of the string with its own well on vref.
    switch_x, switch_y = 134.0, 72.0
    pcell(layout, cell, "pmos", {"w": "2u", "l": "0.13u"}, switch_x, switch_y)
    box(layout, cell, "NWell", switch_x - 0.5, switch_y - 1.2, switch_x + 3.6, tops[63] + 0.8)
    box(layout, cell, "Metal1", switch_x, switch_y + 2.0, switch_x + 0.30, tops[63] + 0.15)
    via_stack(layout, cell, "Metal1", "Metal2", switch_x + 0.15, tops[63])
    via_stack(layout, cell, "Metal1", "Metal2", centers[63], tops[63])
    box(layout, cell, "Metal2", centers[63] - 0.145, tops[63] - 0.15, switch_x + 0.3, tops[63] + 0.15)
    vref_y = switch_y + 4.4
    box(layout, cell, "Metal1", switch_x + 0.51, switch_y + 2.0, switch_x + 0.81, vref_y + 0.15)
    via_stack(layout, cell, "Metal1", "Metal2", switch_x + 0.66, vref_y)
    pcell(layout, cell, "ntap1", {"w": "1u", "l": "0.78u"}, switch_x + 2.0, vref_y - 0.39)
    via_stack(layout, cell, "Metal1", "Metal2", switch_x + 2.5, vref_y)
    box(layout, cell, "Metal2", switch_x + 0.5, vref_y - 0.15, switch_x + 6.0, vref_y + 0.15)
    pad_y = switch_y - 0.5
    box(layout, cell, "GatPoly", switch_x + 0.34, pad_y, switch_x + 0.47, switch_y - 0.18)
    box(layout, cell, "GatPoly", switch_x + 0.34, pad_y - 0.15, switch_x + 1.25, pad_y + 0.15)
    gate_pad(layout, cell, switch_x + 1.1, pad_y)
    via_stack(layout, cell, "Metal1", "Metal2", switch_x + 1.1, pad_y)
    box(layout, cell, "Metal2", switch_x + 0.9, pad_y - 0.15, switch_x + 6.0, pad_y + 0.15)

    # ports
    for bit in range(4):
        y = upper_lines[line(bit, False)]
        pin(layout, cell, "thr%d" % bit, "Metal2", right - 1.0, y - 0.15, right, y + 0.15)
    pin(layout, cell, "tap", "Metal2", right - 1.0, track_y[3] - 0.15, right, track_y[3] + 0.15)
    pin(layout, cell, "base", "Metal2", string_x - 1.0, base_y - 0.15, string_x, base_y + 0.15)
    pin(layout, cell, "vref", "Metal2", switch_x + 5.0, vref_y - 0.15, switch_x + 6.0, vref_y + 0.15)
    pin(layout, cell, "pd", "Metal2", switch_x + 5.0, pad_y - 0.15, switch_x + 6.0, pad_y + 0.15)
    pin(layout, cell, "vdda", "Metal2", right - 1.0, vdda_y - 0.5, right, vdda_y + 0.5)
    pin(layout, cell, "vss", "Metal2", right - 1.0, rail_y - 0.4, right, rail_y + 0.4)
    return cell


# CORE

def leaf_pins(layout, cell, placement):
    """Label positions of a leaf's ports in the core's frame."""
    pins = {}
    for number, datatype in TEXT.values():
        for shape in cell.shapes(layout.layer(number, datatype)).each():
            if shape.is_text():
                point = placement * db.DPoint(shape.dtext.x, shape.dtext.y)
                pins[shape.text_string] = (point.x, point.y)
    return pins


def hline(layout, cell, metal, y, x1, x2, width=TRACK):
    box(layout, cell, metal, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vline(layout, cell, metal, x, y1, y2, width=TRACK):
    box(layout, cell, metal, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def core(layout, coupling_cell, dac_cell, comparator_cell):
    cell = layout.create_cell("core")

    # PLACEMENT
    # The comparator sits beside the coupling network, so inp and inn run a
    # few microns. The DAC is mirrored, which turns its tap, select and supply
    # pins towards the other two.
    frame = coupling_cell.dbbox()
    coupling_at = db.DTrans(-frame.left, -frame.bottom)
    frame = comparator_cell.dbbox()
    comparator_left = 80.0
    comparator_at = db.DTrans(comparator_left - frame.left, -frame.bottom)
    dac_left = comparator_left + frame.width() + 8.0
    frame = dac_cell.dbbox()
    dac_at = db.DTrans(db.DTrans.M90, dac_left + frame.right, -frame.bottom)
    top = frame.height()
    for leaf, placement in ((coupling_cell, coupling_at), (comparator_cell, comparator_at), (dac_cell, dac_at)):
        cell.insert(db.DCellInstArray(leaf.cell_index(), placement))
    coupling_pins = leaf_pins(layout, coupling_cell, coupling_at)
    comparator_pins = leaf_pins(layout, comparator_cell, comparator_at)
    dac_pins = leaf_pins(layout, dac_cell, dac_at)
    right = dac_left + frame.width()

    # COLUMNS
    # One Metal3 column each in the gap after the coupling network, in this
    # order, so that no column meets another net's Metal3 and the pins' Metal2
    # stubs only cross them.
    edge = coupling_pins["inp"][0] + 0.5
    columns = {net: edge + 1.0 + index for index, net in
               enumerate(("vss", "pre", "base", "vdda", "tap", "inn", "inp"))}

    # RAILS
    vss_y, base_y, pd_y = -2.6, -1.2, 34.0
    vdda_y = dac_pins["vdda"][1]
    hline(layout, cell, "Metal2", vss_y, 0.0, right - 0.5, width=1.0)
    hline(layout, cell, "Metal2", vdda_y, columns["vdda"], dac_left + 1.0, width=1.0)

    # COUPLING SIDE
    for net, x in columns.items():
        y = coupling_pins[net][1]
        width = 1.0 if net in ("vss", "vdda") else TRACK
        box(layout, cell, "Metal2", edge - 0.2, y - width / 2, x + 0.2, y + width / 2)
        landing(layout, cell, "Metal2", "Metal3", x, y)

    # inp and inn
    # Each column turns into the comparator's own input track, which is only
    # lengthened towards the gap.
    for net in ("inp", "inn"):
        x, y = comparator_pins[net]
        vline(layout, cell, "Metal3", columns[net], coupling_pins[net][1], y)
        hline(layout, cell, "Metal3", y, columns[net], x)

    # base and tap
    # base runs under the row to the string's base tap; tap runs above the
    # comparator to the multiplexer output.
    base_x, base_tap = dac_pins["base"]
    vline(layout, cell, "Metal3", columns["base"], coupling_pins["base"][1], base_y)
    landing(layout, cell, "Metal2", "Metal3", columns["base"], base_y)
    hline(layout, cell, "Metal2", base_y, columns["base"], base_x)
    landing(layout, cell, "Metal2", "Metal3", base_x, base_y)
    vline(layout, cell, "Metal3", base_x, base_y, base_tap)
    landing(layout, cell, "Metal2", "Metal3", base_x, base_tap)
    tap_y = dac_pins["tap"][1]
    vline(layout, cell, "Metal3", columns["tap"], coupling_pins["tap"][1], tap_y)
    landing(layout, cell, "Metal2", "Metal3", columns["tap"], tap_y)
    hline(layout, cell, "Metal2", tap_y, columns["tap"], dac_left + 1.0)

    # supplies and pre
    vline(layout, cell, "Metal3", columns["vdda"], coupling_pins["vdda"][1], top - 0.3, width=0.6)
    landing(layout, cell, "Metal2", "Metal3", columns["vdda"], vdda_y)
    vline(layout, cell, "Metal3", columns["vss"], coupling_pins["vss"][1], vss_y, width=0.6)
    landing(layout, cell, "Metal2", "Metal3", columns["vss"], vss_y)
    bottom = vss_y - 0.5
    vline(layout, cell, "Metal3", columns["pre"], coupling_pins["pre"][1], bottom + TRACK / 2)

    # COMPARATOR
    # vss leaves the comparator's bottom track to the left; its bias and pd
    # tracks are reached in Metal4, which is free over the comparator.
    x, y = comparator_pins["vss"]
    drop = comparator_left - 2.0
    hline(layout, cell, "Metal3", y, drop, x)
    vline(layout, cell, "Metal3", drop, y, vss_y)
    landing(layout, cell, "Metal2", "Metal3", drop, vss_y)
    for net in ("nbias", "pbias"):
        x, y = comparator_pins[net]
        x += 0.3 if net == "nbias" else 0.455
        landing(layout, cell, "Metal3", "Metal4", x, y)
        vline(layout, cell, "Metal4", x, y, bottom + TRACK / 2)
        pin(layout, cell, net, "Metal4", x - 0.15, bottom, x + 0.15, bottom + 0.3)

    # pd
    # From the comparator's clamp track up over the comparator, across to a
    # column in the gap before the DAC, and on to the DAC's string switch.
    x, y = comparator_pins["pd"]
    x += 0.25
    pd_x = comparator_left + comparator_cell.dbbox().width() + 1.0
    landing(layout, cell, "Metal3", "Metal4", x, y)
    vline(layout, cell, "Metal4", x, y, pd_y)
    landing(layout, cell, "Metal2", "Metal4", x, pd_y)
    hline(layout, cell, "Metal2", pd_y, x, pd_x)
    landing(layout, cell, "Metal2", "Metal3", pd_x, pd_y)
    vline(layout, cell, "Metal3", pd_x, pd_y, top - TRACK / 2)
    switch_x, switch_y = dac_pins["pd"]
    hline(layout, cell, "Metal2", switch_y, pd_x, switch_x)
    landing(layout, cell, "Metal2", "Metal3", pd_x, switch_y)

    # comparator supply and output
    x, y = comparator_pins["vdda"]
    landing(layout, cell, "Metal3", "Metal4", x, y)
    vline(layout, cell, "Metal4", x, y, vdda_y)
    landing(layout, cell, "Metal2", "Metal4", x, vdda_y)
    x, y = comparator_pins["comp"]
    landing(layout, cell, "Metal3", "Metal4", x, y)
    vline(layout, cell, "Metal4", x, y, top - TRACK / 2)
    comp_x = x

    # DAC
    # The select lines turn up to the top edge in the gap, the lowest
    # outermost, so no line crosses another's column.
    for bit in range(4):
        x = pd_x + 1.2 * (bit + 1)
        y = dac_pins["thr%d" % bit][1]
        hline(layout, cell, "Metal2", y, x, dac_left + 1.0)
        landing(layout, cell, "Metal2", "Metal3", x, y)
        vline(layout, cell, "Metal3", x, y, top - TRACK / 2)
        pin(layout, cell, "thr%d" % bit, "Metal3", x - 0.15, top - 0.3, x + 0.15, top)
    vref_x, vref_y = dac_pins["vref"]
    landing(layout, cell, "Metal2", "Metal3", vref_x, vref_y)
    vline(layout, cell, "Metal3", vref_x, vref_y, top - TRACK / 2)
    x, y = dac_pins["vss"]
    hline(layout, cell, "Metal2", y, dac_left - 1.0, x, width=0.8)
    landing(layout, cell, "Metal2", "Metal3", dac_left - 1.0, y)
    vline(layout, cell, "Metal3", dac_left - 1.0, y, vss_y, width=0.6)
    landing(layout, cell, "Metal2", "Metal3", dac_left - 1.0, vss_y)

    # PORTS
    # Controls, the output and vdda leave at the top edge, bias lines and pre
    # at the bottom, beside the vss rail.
    out_x, out_y = coupling_pins["out"]
    box(layout, cell, "Metal2", out_x - 0.5, out_y - 0.4, out_x + 0.5, top)
    pin(layout, cell, "out", "Metal2", out_x - 0.5, top - 0.5, out_x + 0.5, top)
    pin(layout, cell, "vref", "Metal3", vref_x - 0.15, top - 0.3, vref_x + 0.15, top)
    pin(layout, cell, "pd", "Metal3", pd_x - 0.15, top - 0.3, pd_x + 0.15, top)
    pin(layout, cell, "comp", "Metal4", comp_x - 0.15, top - 0.3, comp_x + 0.15, top)
    x = columns["pre"]
    pin(layout, cell, "pre", "Metal3", x - 0.15, bottom, x + 0.15, bottom + 0.3)
    pin(layout, cell, "vss", "Metal2", 0.0, bottom, 1.0, bottom + 1.0)
    x = columns["vdda"]
    pin(layout, cell, "vdda", "Metal3", x - 0.3, top - 0.6, x + 0.3, top)
    return cell


def write(layout, cell):
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(os.path.join(BUILD, cell.name + ".gds"), options)


def main():
    os.makedirs(BUILD, exist_ok=True)
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    coupling_cell, dac_cell, comparator_cell = coupling(layout), dac(layout), comparator(layout)
    for leaf in (coupling_cell, dac_cell, comparator_cell):
        write(layout, leaf)
    write(layout, core(layout, coupling_cell, dac_cell, comparator_cell))


if __name__ == "__main__":
    main()
