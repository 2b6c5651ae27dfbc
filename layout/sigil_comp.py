import sys

import gdstk

from draw import (MET2, MET3, MET3_LABEL, MET3_PIN, MET4, REGION_GAP, RING_MARGIN, RING_WIDTH, SPINE_WIDTH,
                  TRACK_WIDTH, VIA1, VIA2, VIA3, Resistor, Segment, device, draw_mim, draw_resistor, draw_wells,
                  dummy, label, pin, place_rows, rect, snap, write)

PORTS = "AVDD AVSS INP INN STB RST D DB".split()
RAILS = ("AVSS", "AVDD")
LINK_WIDTH = 0.4

# STAGE NETS
PAIRS = [("xp", "xn"), ("setb", "resetb"), ("set", "reset"), ("INP", "INN")]
PARTNER = {first: second for first, second in PAIRS} | {second: first for first, second in PAIRS}
AXIS_NET = "clk"
LEFT_SPINES = ["xp", "setb", "tail", "xn", "resetb", "set", "INP", "INN"]  # from the axis outwards
HALF_GAP = 0.4
LOGIC_GAP = 3.0
LOGIC_PITCH = 1.2
STAGE_PITCH = 1.2

# FLOORPLAN
# Each region lists its rows from the bottom. A row holds a part of the StrongARM stage on the left, a part
# of the logic on the right, or both, each with its segments from the left. A part of the stage is given
# by its left half, and its right half is the mirror image with the nets of every pair exchanged. The input
# pair is a cross quad over two rows, so it is a common centroid and mirrored at once. The cross-coupled
# pairs, the strobe gating and the set-reset latch take the rows on either side of the well edge, so that
# each gate's NMOS faces its PMOS there. The hold logic takes the outer rows, and the hold capacitor is
# placed beyond the ring level with the latch.
class Mirrored:
    def __init__(self, left):
        self.left = left

    def right(self):
        return [renamed(segment) for segment in self.left]

    def segments(self):
        return self.left + self.right()


def renamed(segment):
    nets = {role: PARTNER.get(net, net) for role, net in segment.nets.items()}
    return Segment(segment.kind, segment.width, segment.length, segment.fingers, nets["d"], nets["g"], nets["s"],
                   segment.lvt)


def floorplan():
    nmos = [
        # pulse, enable, pass gate, keeper and output drivers
        (None,
         device("n", 0.84, 0.15, 1, "decided", "setd", "decn")
         + device("n", 0.84, 0.15, 1, "decn", "resetd", "AVSS")
         + device("n", 0.42, 0.15, 1, "dec1", "decided", "AVSS")
         + device("n", 0.42, 0.15, 1, "dec2", "dec1", "AVSS")
         + device("n", 0.42, 0.5, 1, "dlate", "dramp", "AVSS")
         + device("n", 0.42, 0.15, 1, "open", "dlate", "AVSS")
         + device("n", 1.26, 0.15, 1, "leb", "STB", "len")
         + device("n", 1.26, 0.15, 1, "len", "dec2", "len2")
         + device("n", 1.26, 0.15, 1, "len2", "open", "AVSS")
         + device("n", 0.42, 0.15, 1, "le", "leb", "AVSS")
         + device("n", 1, 0.5, 1, "q", "le", "dl")
         + device("n", 0.84, 0.15, 1, "dlb", "dl", "dln")
         + device("n", 0.84, 0.15, 1, "dln", "rstb", "AVSS")
         + device("n", 0.42, 8, 1, "dl", "dlb", "AVSS")
         + device("n", 1, 0.15, 1, "D", "dlb", "AVSS")
         + device("n", 1, 0.15, 1, "DB", "D", "AVSS")),
        # input pair, first row of the cross quad
        (Mirrored([dummy("n", 2, 1, 1)] + device("n", 4, 1, 2, "xn", "INN", "tail") + [dummy("n", 0.5, 0.5, 1)]),
         None),
        # input pair, second row, with the tail split about the axis and drawn with its source on the tail so
        # that one track joins it to the pair
        (Mirrored([dummy("n", 2, 1, 1)] + device("n", 4, 1, 2, "xp", "INP", "tail")
                  + device("n", 0.5, 0.5, 1, "AVSS", "clk", "tail")),
         None),
        # cross-coupled pair between the first buffers; strobe gating, second buffers and set-reset latch
        (Mirrored(device("n", 0.42, 0.15, 1, "set", "setb", "AVSS") + [dummy("n", 1, 0.3, 1)]
                  + device("n", 2, 0.3, 2, "setb", "resetb", "xp")),
         device("n", 0.5, 0.15, 1, "stbb", "STB", "AVSS")
         + device("n", 1, 0.15, 1, "clk", "stbb", "AVSS")
         + device("n", 1, 0.15, 1, "clk", "RST", "AVSS")
         + device("n", 0.5, 0.15, 1, "rstb", "RST", "AVSS")
         + device("n", 1, 0.15, 1, "setd", "set", "AVSS")
         + device("n", 1, 0.15, 1, "resetd", "reset", "AVSS")
         + device("n", 3, 0.15, 1, "q", "setd", "dn1")
         + device("n", 3, 0.15, 1, "dn1", "qb", "dn2")
         + device("n", 3, 0.15, 1, "dn2", "AVDD", "AVSS")
         + device("n", 3, 0.15, 1, "qb", "resetd", "qbn1")
         + device("n", 3, 0.15, 1, "qbn1", "q", "qbn2")
         + device("n", 3, 0.15, 1, "qbn2", "rstb", "AVSS")),
    ]
    pmos = [
        # cross-coupled pair between the precharge switches and the first buffers; strobe gating, second
        # buffers and set-reset latch
        (Mirrored(device("p", 0.84, 0.25, 1, "set", "setb", "AVDD")
                  + device("p", 1, 0.25, 1, "xp", "clk", "AVDD")
                  + device("p", 1, 0.25, 1, "setb", "clk", "AVDD")
                  + [dummy("p", 1, 0.3, 1)]
                  + device("p", 2, 0.3, 2, "setb", "resetb", "AVDD")),
         device("p", 1, 0.25, 1, "stbb", "STB", "AVDD")
         + device("p", 4, 0.25, 2, "clkp", "stbb", "AVDD")
         + device("p", 4, 0.25, 2, "clk", "RST", "clkp")
         + device("p", 1, 0.25, 1, "rstb", "RST", "AVDD")
         + device("p", 2, 0.25, 1, "setd", "set", "AVDD")
         + device("p", 2, 0.25, 1, "resetd", "reset", "AVDD")
         + device("p", 2, 0.25, 1, "q", "setd", "AVDD")
         + device("p", 2, 0.25, 1, "q", "qb", "AVDD")
         + device("p", 2, 0.25, 1, "q", "AVDD", "AVDD")
         + device("p", 2, 0.25, 1, "qb", "resetd", "AVDD")
         + device("p", 2, 0.25, 1, "qb", "q", "AVDD")
         + device("p", 2, 0.25, 1, "qb", "rstb", "AVDD")),
        # pulse, enable, pass gate, keeper and output drivers
        (None,
         device("p", 0.84, 0.25, 1, "decided", "setd", "AVDD")
         + device("p", 0.84, 0.25, 1, "decided", "resetd", "AVDD")
         + device("p", 0.84, 0.25, 1, "dec1", "decided", "AVDD")
         + device("p", 0.84, 0.25, 1, "dec2", "dec1", "AVDD")
         + device("p", 1, 0.5, 1, "dlate", "dramp", "AVDD")
         + device("p", 0.84, 0.25, 1, "open", "dlate", "AVDD")
         + device("p", 0.84, 0.25, 1, "leb", "STB", "AVDD")
         + device("p", 0.84, 0.25, 1, "leb", "dec2", "AVDD")
         + device("p", 0.84, 0.25, 1, "leb", "open", "AVDD")
         + device("p", 0.84, 0.25, 1, "le", "leb", "AVDD")
         + device("p", 2, 0.25, 1, "q", "leb", "dl")
         + device("p", 0.84, 0.25, 1, "dlb", "dl", "AVDD")
         + device("p", 0.84, 0.25, 1, "dlb", "rstb", "AVDD")
         + device("p", 0.42, 8, 1, "dl", "dlb", "AVDD")
         + device("p", 2, 0.25, 1, "D", "dlb", "AVDD")
         + device("p", 2, 0.25, 1, "DB", "D", "AVDD")),
    ]
    return nmos, pmos


# PASSIVES
# capacitors as net of the top plate, width, length and the height of their middle above the gap between
# the regions; the bottom plates are on AVSS
CAPACITORS = [
    ("dl", 7, 7, 8.0),
    ("dramp", 8.5, 8.5, -9.25),
]
PULSE_RESISTOR = Resistor(0.35, 45, "dec1", "dramp")


def stack(cell, x, y):
    """Vias from a met1 pad up to met4 at one place."""
    rect(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, MET2, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    rect(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, MET3, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    rect(cell, VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, MET4, x - 0.3, y - 0.3, x + 0.3, y + 0.3)


# ROWS
# Each part is drawn on its own and moved into place: the halves of the stage about the axis, the logic
# right of the stage.
def place_part(cell, segments, cursor, x0=None, x1=None, mirror_about=None):
    """Draws one row part starting at x0 or ending at x1, then mirrors it if asked."""
    scratch = gdstk.Cell("part")
    tracks, _, top, width = place_rows(scratch, [segments], cursor)
    shift = x0 if x0 is not None else x1 - width
    for polygon in scratch.polygons:
        polygon.translate(shift, 0)
        if mirror_about is not None:
            polygon.mirror((mirror_about, 0), (mirror_about, 1))
        cell.add(polygon)
    moved = []
    for net, track_y, xs in tracks:
        xs = [x + shift for x in xs]
        if mirror_about is not None:
            xs = [2 * mirror_about - x for x in xs]
        moved.append((net, track_y, xs))
    return moved, top


def place_region(cell, rows, y_start, axis, logic_x):
    """Draws the rows from y_start; returns their tracks as (net, y, x list, side), the tap strips and the top."""
    tracks = []
    strips = []
    cursor = y_start
    for index, (stage, logic) in enumerate(rows):
        top = cursor
        if stage is not None:
            left, top_left = place_part(cell, stage.left, cursor, x1=axis - HALF_GAP)
            right, _ = place_part(cell, stage.right(), cursor, x1=axis - HALF_GAP, mirror_about=axis)
            tracks += join_halves(left, right)
            top = max(top, top_left)
        if logic is not None:
            moved, top_logic = place_part(cell, logic, cursor, x0=logic_x)
            tracks += [(net, track_y, xs, "G") for net, track_y, xs in moved]
            top = max(top, top_logic)
        cursor = top
        if index < len(rows) - 1:
            strips.append(cursor)
            cursor += RING_WIDTH + 0.6
    return tracks, strips, cursor


def join_halves(left, right):
    """A net that is its own mirror image has one track across both halves."""
    joined = {}
    result = []
    for side, tracks in (("L", left), ("R", right)):
        for net, track_y, xs in tracks:
            if PARTNER.get(net, net) == net:
                joined.setdefault((net, track_y), []).extend(xs)
            else:
                result.append((net, track_y, xs, side))
    return result + [(net, track_y, xs, "J") for (net, track_y), xs in joined.items()]


def half_width(stage):
    return place_rows(gdstk.Cell("half"), [stage.left], 0.0)[3]


def main(out_path):
    library = gdstk.Library("sigil_comp", unit=1e-6, precision=1e-9)
    cell = library.new_cell("sigil_comp")
    nmos, pmos = floorplan()
    widest = max(half_width(stage) for stage, _ in nmos + pmos if stage is not None)
    axis = snap(max(widest + HALF_GAP, len(LEFT_SPINES) * STAGE_PITCH + 0.5))
    logic_x = 2 * axis + LOGIC_GAP

    # NMOS REGION ON AVSS
    n_bottom = RING_MARGIN + RING_WIDTH
    n_tracks, n_strips, n_top = place_region(cell, nmos, n_bottom, axis, logic_x)

    # PMOS REGION IN ITS WELL ON AVDD
    p_bottom = n_top + RING_MARGIN + RING_WIDTH + REGION_GAP + RING_WIDTH + RING_MARGIN
    p_tracks, p_strips, p_top = place_region(cell, pmos, p_bottom, axis, logic_x)
    right = cell.bounding_box()[1][0]
    gap_middle = snap((n_top + p_bottom) / 2)

    # STAGE SPINES
    # A stage net on one half of a mirrored row has a spine on that side, mirrored by its partner's on the
    # other side, and where a net has both, they are joined on met4 across the axis. The clock has one
    # spine on the axis.
    stage_x = {(AXIS_NET, "J"): axis}
    for index, net in enumerate(LEFT_SPINES):
        offset = (index + 1) * STAGE_PITCH
        stage_x[(net, "L")] = snap(axis - offset)
        stage_x[(PARTNER.get(net, net), "R")] = snap(axis + offset)

    def stage_spines(net, side):
        if side in "LR":
            return [stage_x[(net, side)]]
        return [stage_x[key] for key in ((net, "J"), (net, "L"), (net, "R")) if key in stage_x]

    # LOGIC SPINES
    # One met3 spine a net of the logic, near the middle of its terminals. A net with one track and no port
    # needs none.
    tracks = [(track, "n") for track in n_tracks] + [(track, "p") for track in p_tracks]
    logic_tracks = {}
    for (net, _, xs, side), _ in tracks:
        if side == "G":
            logic_tracks.setdefault(net, []).append(xs)
    nets = [net for net, found in logic_tracks.items() if len(found) > 1 or net in PORTS]
    mean = {net: sum(sum(xs) for xs in logic_tracks[net]) / sum(len(xs) for xs in logic_tracks[net])
            for net in nets}
    order = sorted(nets, key=lambda net: mean[net])
    spine_x = {}
    first_slot = logic_x + 0.5
    free = max(first_slot, right - 0.5 - LOGIC_PITCH * (len(order) - 1))
    slot = first_slot
    for index, net in enumerate(order):
        latest = free + index * LOGIC_PITCH
        slot = min(max(slot, mean[net]), latest)
        spine_x[net] = snap(slot)
        slot += LOGIC_PITCH
    right = max(right, max(spine_x.values()) + 0.5)

    # RINGS, STRIPS AND WELL
    left = -RING_MARGIN - RING_WIDTH
    ring_right = right + RING_MARGIN + RING_WIDTH
    p_ring_bottom = p_bottom - RING_MARGIN - RING_WIDTH
    p_ring_top = p_top + RING_MARGIN + RING_WIDTH
    draw_wells(cell, left, ring_right, n_top + RING_MARGIN + RING_WIDTH, p_ring_bottom, p_ring_top, n_strips,
               p_strips)

    # PASSIVES
    # Every plate and resistor end is taken up on met4 and run left to its net's spine, clear of the bars
    # that cross the gap between the regions.
    links = []
    resistor_bottom = gap_middle - PULSE_RESISTOR.height() / 2
    ends, resistor_right = draw_resistor(cell, PULSE_RESISTOR, ring_right + REGION_GAP, resistor_bottom)
    for net, x, low, high in ends:
        middle = snap((low + high) / 2)
        stack(cell, x, middle)
        links.append((net, middle, x))
    column = resistor_right + REGION_GAP
    for net, width, length, height in CAPACITORS:
        y0 = gap_middle + height - length / 2
        top_plate, bottom_plate = draw_mim(cell, column, y0, width, length)
        links.append((net, (top_plate[1] + top_plate[3]) / 2, top_plate[0]))
        rise = bottom_plate[3] + 0.8
        rect(cell, MET4, bottom_plate[0], bottom_plate[3] - 0.1, bottom_plate[2], rise + LINK_WIDTH / 2)
        links.append(("AVSS", rise, bottom_plate[2]))

    # TRACKS
    # Rail tracks of the stage are tied to the ring on the left and reach as far right of the axis; those
    # of the logic are tied to the ring on the right, and only in their own region, because the gate of dn2
    # brings AVDD into the NMOS region. The tracks of a pair in the logic are drawn as mirror images about
    # the axis of their spines, each as long as the longer one.
    reach = {}
    extent = {}
    for (net, track_y, xs, side), region in tracks:
        rail = "AVSS" if region == "n" else "AVDD"
        if side == "G":
            targets = [spine_x[net]] if net in spine_x else []
        elif net in RAILS:
            targets = []
        else:
            targets = stage_spines(net, side)
        ends = xs + targets
        low, high = min(ends) - 0.3, max(ends) + 0.3
        if net == rail:
            ring_x = left + RING_WIDTH / 2 if side == "J" else ring_right - RING_WIDTH / 2
            rect(cell, VIA1, ring_x - 0.075, track_y - 0.075, ring_x + 0.075, track_y + 0.075)
            if side == "J":
                low, high = left - 0.3, 2 * axis - left + 0.3
            else:
                high = ring_right + 0.3
        extent[(net, track_y, region)] = [low, high, side]
        for x in targets:
            reach.setdefault(x, []).append(track_y)
            rect(cell, VIA2, x - 0.1, track_y - 0.1, x + 0.1, track_y + 0.1)
    for first, second in PAIRS:
        if first not in spine_x or second not in spine_x:
            continue
        middle = (spine_x[first] + spine_x[second]) / 2
        for region in "np":
            mine = sorted(key for key in extent if key[0] == first and key[2] == region and extent[key][2] == "G")
            theirs = sorted(key for key in extent if key[0] == second and key[2] == region and extent[key][2] == "G")
            for one, other in zip(mine, theirs):
                low = min(extent[one][0], 2 * middle - extent[other][1])
                high = max(extent[one][1], 2 * middle - extent[other][0])
                extent[one][:2] = [low, high]
                extent[other][:2] = [2 * middle - high, 2 * middle - low]
    for (net, track_y, _), (low, high, _) in extent.items():
        rect(cell, MET2, low, track_y - TRACK_WIDTH / 2, high, track_y + TRACK_WIDTH / 2)

    # BARS
    # Across the axis, the first net of a pair above the middle of the gap between the regions and its
    # partner as far below. Set, reset and the clock also join their stage spines to their logic spines,
    # the clock by two bars as far above and below. Those bars cover the whole width of the stage spines,
    # because a bar that stopped at its own spine ran beside the bars of one net of a pair only; the clock
    # bar beside the INP bar alone gave INP 0.9 fF more from the clock than INN, and an offset of over
    # 0.5 mV at tt.
    stage_left = axis - (len(LEFT_SPINES) + 0.5) * STAGE_PITCH
    stage_right = axis + (len(LEFT_SPINES) + 0.5) * STAGE_PITCH
    bars = []
    for index, (first, second) in enumerate(PAIRS):
        for net, sign in ((first, 1), (second, -1)):
            bar_y = gap_middle + sign * (0.4 + 0.8 * index)
            if (net, "L") in stage_x and (net, "R") in stage_x:
                bars.append((bar_y, [stage_x[(net, "L")], stage_x[(net, "R")]]))
            elif net in spine_x:
                bars.append((bar_y, [stage_spines(net, "J")[0], spine_x[net]], stage_left, stage_right))
    for sign in (1, -1):
        bars.append((gap_middle + sign * (0.4 + 0.8 * len(PAIRS)), [axis, spine_x[AXIS_NET]], stage_left, stage_right))
    for bar_y, ends, *cover in bars:
        start, end = min(ends + cover), max(ends + cover)
        rect(cell, MET4, start - LINK_WIDTH / 2, bar_y - LINK_WIDTH / 2, end + LINK_WIDTH / 2, bar_y + LINK_WIDTH / 2)
        for x in ends:
            rect(cell, VIA3, x - 0.1, bar_y - 0.1, x + 0.1, bar_y + 0.1)
            reach.setdefault(x, []).append(bar_y)

    # LINKS
    for net, link_y, end in links:
        x = spine_x[net]
        rect(cell, MET4, x - LINK_WIDTH / 2, link_y - LINK_WIDTH / 2, end, link_y + LINK_WIDTH / 2)
        rect(cell, VIA3, x - 0.1, link_y - 0.1, x + 0.1, link_y + 0.1)
        reach.setdefault(x, []).append(link_y)

    # SPINES
    # A port's spine runs up to its pin above the well ring, the left one for INP and the right one for INN.
    top = p_ring_top + 1.0
    pinned = {stage_x[("INP", "L")], stage_x[("INN", "R")]} | {spine_x[net] for net in PORTS if net in spine_x}
    for net, x in list(spine_x.items()) + [(net, x) for (net, _), x in stage_x.items()]:
        if x not in reach:
            continue
        low, high = min(reach[x]) - 0.3, max(reach[x]) + 0.3
        if x in pinned:
            high = top
        if high - low < 1.0:
            high = low + 1.0
        rect(cell, MET3, x - SPINE_WIDTH / 2, low, x + SPINE_WIDTH / 2, high)
        if x in pinned:
            pin(cell, net, MET3_PIN, x - SPINE_WIDTH / 2, high - 1.0, x + SPINE_WIDTH / 2, high)
        else:
            label(cell, net, MET3_LABEL, x, low + 0.5)

    write(library, cell, out_path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sigil_comp.gds")
