"""Drawing primitives of the SIGIL analog blocks on sky130: layers, rectangles, MOS segments, rows, rings and pins."""
import pathlib

import gdstk

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
MET3_PIN = (70, 16)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)

# RULES AND PITCHES (um)
CONTACT_REGION = 0.36  # source or drain between two gates
DEVICE_GAP = 0.8
BAR_GAP = 0.26
BAR_HEIGHT = 0.35
CUT = 0.17
MET1_WIDTH = 0.26
TRACK_WIDTH = 0.32
TRACK_PITCH = 0.6
SPINE_WIDTH = 0.4
SPINE_PITCH = 0.8
RING_WIDTH = 0.5
RING_MARGIN = 1.0
REGION_GAP = 3.0
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    corners = (snap(x0), snap(y0)), (snap(x1), snap(y1))
    cell.add(gdstk.rectangle(*corners, layer=layer[0], datatype=layer[1]))


def cut_row(start, stop, size, space):
    """Centres of as many cuts as fit between start and stop."""
    count = max(1, int((stop - start - size) // (size + space)) + 1)
    span = count * size + (count - 1) * space
    first = snap(start + (stop - start - span) / 2 + size / 2)
    return [first + index * (size + space) for index in range(count)]


class Segment:
    """Fingers of one device on one diffusion; drain, gate, source as in the schematic."""

    def __init__(self, kind, width, length, fingers, drain, gate, source, lvt=False):
        self.kind = kind
        self.width = width
        self.length = length
        self.fingers = fingers
        self.nets = {"d": drain, "g": gate, "s": source}
        self.lvt = lvt

    def span(self):
        return self.fingers * (self.length + CONTACT_REGION) + CONTACT_REGION

    def top(self):
        return self.width + BAR_GAP + BAR_HEIGHT


def device(kind, width, length, fingers, drain, gate, source, split=1, lvt=False):
    per = fingers // split
    return [Segment(kind, width / fingers, length, per, drain, gate, source, lvt) for _ in range(split)]


def dummy(kind, width, length, fingers):
    rail = "AVSS" if kind == "n" else "AVDD"
    return Segment(kind, width, length, fingers, rail, rail, rail)


def interleave(pattern, first, second):
    pieces = {"A": iter(first), "B": iter(second)}
    return [next(pieces[letter]) for letter in pattern]


# DEVICE
def draw_segment(cell, segment, x0, y0):
    """Draws one segment and returns its terminals as (net, x, low end, high end, role)."""
    width, length = segment.width, segment.length
    right = x0 + segment.span()
    rect(cell, DIFF, x0, y0, right, y0 + width)
    implant = NSDM if segment.kind == "n" else PSDM
    rect(cell, implant, x0 - 0.13, y0 - 0.13, right + 0.13, y0 + width + 0.13)
    if segment.lvt:
        rect(cell, LVTN, x0 - 0.18, y0 - 0.33, right + 0.18, y0 + width + 0.33)

    # gates and their bar
    bar_y = y0 + width + BAR_GAP
    for finger in range(segment.fingers):
        gate_x = x0 + CONTACT_REGION + finger * (length + CONTACT_REGION)
        rect(cell, POLY, gate_x, y0 - 0.15, gate_x + length, bar_y + BAR_HEIGHT)
    rect(cell, POLY, x0 + CONTACT_REGION, bar_y, right + 0.5, bar_y + BAR_HEIGHT)

    # gate contact beyond the diffusion
    terminals = []
    gate_x = right + 0.335
    gate_y = bar_y + BAR_HEIGHT / 2
    half = CUT / 2
    rect(cell, LICON, gate_x - half, gate_y - half, gate_x + half, gate_y + half)
    rect(cell, NPC, gate_x - half - 0.1, gate_y - half - 0.1, gate_x + half + 0.1, gate_y + half + 0.1)
    rect(cell, LI, gate_x - half - 0.08, gate_y - half - 0.08, gate_x + half + 0.08, gate_y + half + 0.08)
    rect(cell, MCON, gate_x - half, gate_y - half, gate_x + half, gate_y + half)
    pad_y = gate_y - half - 0.06
    terminals.append((segment.nets["g"], gate_x, pad_y, pad_y, "g"))

    # source and drain strips
    licon_y = cut_row(y0 + 0.1, y0 + width - 0.1, CUT, CUT)
    li_low, li_high = licon_y[0] - half - 0.08, licon_y[-1] + half + 0.08
    if li_high - li_low < 0.5:
        middle = (li_low + li_high) / 2
        li_low, li_high = middle - 0.25, middle + 0.25
    mcon_y = cut_row(li_low + 0.03, li_high - 0.03, CUT, 0.19)
    for region in range(segment.fingers + 1):
        center = x0 + CONTACT_REGION / 2 + region * (length + CONTACT_REGION)
        for y in licon_y:
            rect(cell, LICON, center - half, y - half, center + half, y + half)
        rect(cell, LI, center - half, li_low, center + half, li_high)
        for y in mcon_y:
            rect(cell, MCON, center - half, y - half, center + half, y + half)
        low, high = mcon_y[0] - half - 0.06, mcon_y[-1] + half + 0.06
        rect(cell, MET1, center - MET1_WIDTH / 2, low, center + MET1_WIDTH / 2, high)
        role = "s" if region % 2 == 0 else "d"
        terminals.append((segment.nets[role], center, low, high, role))
    return terminals, right + DEVICE_GAP


# TAPS
# A strip between every two rows keeps each diffusion within the latch-up distance of a tap.
def draw_strip(cell, x0, x1, y0, kind):
    implant = PSDM if kind == "p" else NSDM
    y1 = y0 + RING_WIDTH
    rect(cell, TAP, x0, y0, x1, y1)
    rect(cell, LI, x0, y0, x1, y1)
    rect(cell, implant, x0 - 0.13, y0 - 0.13, x1 + 0.13, y1 + 0.13)
    half = CUT / 2
    for x in cut_row(x0 + 0.6, x1 - 0.6, CUT, CUT):
        y = y0 + RING_WIDTH / 2
        rect(cell, LICON, x - half, y - half, x + half, y + half)


def draw_ring(cell, x0, y0, x1, y1, kind):
    implant = PSDM if kind == "p" else NSDM
    sides = [
        (x0, y0, x1, y0 + RING_WIDTH),
        (x0, y1 - RING_WIDTH, x1, y1),
        (x0, y0, x0 + RING_WIDTH, y1),
        (x1 - RING_WIDTH, y0, x1, y1),
    ]
    for side in sides:
        rect(cell, TAP, *side)
        rect(cell, LI, *side)
        rect(cell, MET1, *side)
    rect(cell, implant, x0 - 0.13, y0 - 0.13, x1 + 0.13, y0 + RING_WIDTH + 0.13)
    rect(cell, implant, x0 - 0.13, y1 - RING_WIDTH - 0.13, x1 + 0.13, y1 + 0.13)
    rect(cell, implant, x0 - 0.13, y0 - 0.13, x0 + RING_WIDTH + 0.13, y1 + 0.13)
    rect(cell, implant, x1 - RING_WIDTH - 0.13, y0 - 0.13, x1 + 0.13, y1 + 0.13)
    half = CUT / 2
    middle = RING_WIDTH / 2
    for x in cut_row(x0 + 0.6, x1 - 0.6, CUT, CUT):
        for y in (y0 + middle, y1 - middle):
            rect(cell, LICON, x - half, y - half, x + half, y + half)
    for y in cut_row(y0 + 0.6, y1 - 0.6, CUT, CUT):
        for x in (x0 + middle, x1 - middle):
            rect(cell, LICON, x - half, y - half, x + half, y + half)
    for x in cut_row(x0 + 0.6, x1 - 0.6, CUT, 0.19):
        for y in (y0 + middle, y1 - middle):
            rect(cell, MCON, x - half, y - half, x + half, y + half)
    for y in cut_row(y0 + 0.6, y1 - 0.6, CUT, 0.19):
        for x in (x0 + middle, x1 - middle):
            rect(cell, MCON, x - half, y - half, x + half, y + half)


def draw_wells(cell, left, right, n_top, p_bottom, p_top, n_strips, p_strips):
    """The p ring of the NMOS region from 0 to n_top, the n ring and well of the PMOS region, their strips."""
    draw_ring(cell, left, 0, right, n_top, "p")
    draw_ring(cell, left, p_bottom, right, p_top, "n")
    for y in n_strips:
        draw_strip(cell, left, right, y, "p")
    for y in p_strips:
        draw_strip(cell, left, right, y, "n")
    rect(cell, NWELL, left - 0.4, p_bottom - 0.4, right + 0.4, p_top + 0.4)


# ROWS AND TRACKS
# The wide segments of a row carry their source and drain tracks on met2 across the fingers. Narrow
# ones take them in channels, sources above the row and drains below. Gates always go up.
def place_rows(cell, rows, y_start):
    """Draws rows upwards from y_start; returns the tracks (net, y, x list), tap strips and the top."""
    tracks = []
    strips = []
    cursor = y_start
    x_right = 0.0
    for row in rows:
        # the widest segments whose nets fit across the narrowest of them, all of one width or none
        over = []
        for width in sorted({segment.width for segment in row}, reverse=True):
            trial = over + [segment for segment in row if segment.width == width]
            nets = {part.nets[role] for part in trial for role in "sd"}
            if width < len(nets) * TRACK_PITCH + 1.0:
                break
            over = trial
        across = list(dict.fromkeys(part.nets[role] for part in row if part in over for role in "sd"))
        up_nets = list(dict.fromkeys(
            part.nets[role] for part in row for role in "sg" if role == "g" or part not in over))
        down_nets = list(dict.fromkeys(part.nets["d"] for part in row if part not in over))

        row_y = cursor + len(down_nets) * TRACK_PITCH + 0.8
        track_y = {}
        if over:
            narrowest = min(part.width for part in over)
            pitch = (narrowest - 1.0) / max(1, len(across) - 1)
            for index, net in enumerate(across):
                track_y[("across", net)] = row_y + 0.5 + index * pitch
        for index, net in enumerate(down_nets):
            track_y[("down", net)] = row_y - 0.9 - index * TRACK_PITCH
        up_base = row_y + max(segment.top() for segment in row) + 0.4
        for index, net in enumerate(up_nets):
            track_y[("up", net)] = up_base + 0.3 + index * TRACK_PITCH

        x = 0.0
        reach = {}
        for segment in row:
            terminals, x = draw_segment(cell, segment, x, row_y)
            for net, tx, low, high, role in terminals:
                if role == "g" or (role == "s" and segment not in over):
                    y = track_y[("up", net)]
                elif segment in over:
                    y = track_y[("across", net)]
                else:
                    y = track_y[("down", net)]
                if y > high:
                    rect(cell, MET1, tx - MET1_WIDTH / 2, low, tx + MET1_WIDTH / 2, y + 0.16)
                elif y < low:
                    rect(cell, MET1, tx - MET1_WIDTH / 2, y - 0.16, tx + MET1_WIDTH / 2, high)
                rect(cell, VIA1, tx - 0.075, y - 0.075, tx + 0.075, y + 0.075)
                reach.setdefault((net, y), []).append(tx)
        x_right = max(x_right, x - DEVICE_GAP + 0.5)
        for (net, y), xs in reach.items():
            tracks.append((net, y, xs))
        cursor = up_base + len(up_nets) * TRACK_PITCH + 0.6
        if row is not rows[-1]:
            strips.append(cursor)
            cursor += RING_WIDTH + 0.6
    return tracks, strips, cursor, x_right


# SPINES
# One met3 spine a net, placed near the middle of its terminals and kept in order left to right.
def spine_slots(tracks, right):
    nets = {}
    for net, track_y, xs in tracks:
        nets.setdefault(net, []).extend(xs)
    order = sorted(nets, key=lambda net: sum(nets[net]) / len(nets[net]))
    spine_x = {}
    slot = 0.5
    free = right - 0.5 - SPINE_PITCH * (len(order) - 1)
    for index, net in enumerate(order):
        wanted = sum(nets[net]) / len(nets[net])
        latest = free + index * SPINE_PITCH
        slot = min(max(slot, wanted), latest)
        spine_x[net] = snap(slot)
        slot += SPINE_PITCH
    return spine_x


def draw_spines(cell, tracks, spine_x, ports, top):
    """Each spine spans its tracks; a port's runs up to top and is pinned there."""
    for net, x in spine_x.items():
        ys = [track_y for name, track_y, _ in tracks if name == net]
        low, high = min(ys) - 0.3, max(ys) + 0.3
        if net in ports:
            high = top
        if high - low < 1.0:
            high = low + 1.0
        rect(cell, MET3, x - SPINE_WIDTH / 2, low, x + SPINE_WIDTH / 2, high)
        if net in ports:
            pin(cell, net, MET3_PIN, x - SPINE_WIDTH / 2, high - 1.0, x + SPINE_WIDTH / 2, high)
        else:
            label(cell, net, MET3_LABEL, x, low + 0.5)
# CAPACITORS
# A cap_mim_m3_1 as the kit's generator draws it: the top plate (capm) is reached on met4 through via3, and
# the bottom plate on met3 through a via3 column at its right, so both plates are taken up on met4.
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)


def draw_mim(cell, x0, y0, width, length):
    """Draws a MIM of capm width x length from (x0, y0); returns the met4 of the top plate and of the bottom."""
    x1, y1 = x0 + width, y0 + length
    rect(cell, CAPM, x0, y0, x1, y1)
    rect(cell, MET3, x0 - 0.2, y0 - 0.2, x1 + 1.66, y1 + 0.2)

    # top plate
    top = (x0 + 0.195, y0 + 0.195, x1 - 0.195, y1 - 0.195)
    rect(cell, MET4, *top)
    for x in cut_row(x0 + 0.4, x1 - 0.4, 0.2, 0.2):
        for y in cut_row(y0 + 0.4, y1 - 0.4, 0.2, 0.2):
            rect(cell, VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    # bottom plate column
    bottom = (x1 + 1.16, y0 - 0.14, x1 + 1.64, y1 + 0.14)
    rect(cell, MET4, *bottom)
    for y in cut_row(y0, y1, 0.2, 0.2):
        rect(cell, VIA3, x1 + 1.3, y - 0.1, x1 + 1.5, y + 0.1)
    return top, bottom


def draw_tracks(cell, tracks, spine_x, left, rings):
    """met2 from each track's terminals to its spine. A rail track within the span of its own ring
    (rings maps the rail to that span in y) also reaches the ring's left side."""
    for net, track_y, xs in tracks:
        x = spine_x[net]
        low = min(xs + [x]) - 0.3
        high = max(xs + [x]) + 0.3
        if net in rings and rings[net][0] < track_y < rings[net][1]:
            low = left - 0.3
            rect(cell, VIA1, left + RING_WIDTH / 2 - 0.075, track_y - 0.075,
                 left + RING_WIDTH / 2 + 0.075, track_y + 0.075)
        rect(cell, MET2, low, track_y - TRACK_WIDTH / 2, high, track_y + TRACK_WIDTH / 2)
        rect(cell, VIA2, x - 0.1, track_y - 0.1, x + 0.1, track_y + 0.1)


# PINS AND LABELS
def pin(cell, net, layer, x0, y0, x1, y1):
    """A port: its shape on the pin purpose of a metal, labelled at the middle."""
    rect(cell, layer, x0, y0, x1, y1)
    cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer[0], texttype=layer[1]))


def label(cell, net, layer, x, y):
    cell.add(gdstk.Label(net, (x, y), layer=layer[0], texttype=layer[1]))


# OUTPUT
def write(library, cell, out_path):
    out = pathlib.Path(out_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    box = cell.bounding_box()
    print(f"{out}: {box[1][0] - box[0][0]:.2f} x {box[1][1] - box[0][1]:.2f} um")


# RESISTORS
# res_high_po as the kit's generator draws it: a p+ poly body under the resistor marker, and at each
# end 2.08 um of poly with a licon slot, li and met1. Legs of a meander are joined by bars at
# alternate ends. Magic counts each corner square of a bar as half a square, so a meander of n legs
# of straight length h extracts as l = n h + (n - 1) (gap + w).
POLYRES = (66, 13)
RPM = (86, 20)
RES_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
RES_GAP = 0.48
RES_END = 2.08
RES_SLOT = 0.19
RES_SLOT_LENGTH = 2.0
RPM_WIDTH = 1.27


class Resistor:
    """A res_high_po between its first and second net, in legs side by side."""

    def __init__(self, width, length, first, second, legs=1):
        if width not in RES_WIDTHS:
            raise ValueError(f"res_high_po is drawn only at {RES_WIDTHS} um, not {width}")
        self.width = width
        self.length = length
        self.legs = legs
        self.nets = (first, second)

    def leg(self):
        straight = (self.length - (self.legs - 1) * (RES_GAP + self.width)) / self.legs
        if straight < 2 * self.width:
            raise ValueError(f"{self.legs} legs are too many for l = {self.length}")
        return straight

    def span(self):
        return self.legs * self.width + (self.legs - 1) * RES_GAP

    def below(self):
        return max(RES_END, self.width if self.legs > 2 else 0.0)

    def above(self):
        return max(RES_END if self.legs % 2 else 0.0, self.width if self.legs > 1 else 0.0)

    def height(self):
        return self.below() + self.leg() + self.above()


def draw_resistor_end(cell, x0, width, edge, direction):
    """Poly, slots, li and met1 of one end; returns the met1 pad's y range."""
    outer = edge + direction * RES_END
    low, high = sorted((edge, outer))
    rect(cell, POLY, x0, low, x0 + width, high)
    slot_low, slot_high = sorted((edge, edge + direction * RES_SLOT_LENGTH))
    for x in cut_row(x0 + 0.25, x0 + width - 0.25, RES_SLOT, 0.52):
        rect(cell, LICON, x - RES_SLOT / 2, slot_low, x + RES_SLOT / 2, slot_high)
    li_low, li_high = sorted((edge - direction * 0.08, outer))
    rect(cell, LI, x0, li_low, x0 + width, li_high)

    # mcon array, a small margin so that a full column is not lost to rounding
    half = CUT / 2
    columns = cut_row(x0 + 0.075, x0 + width - 0.075, CUT, 0.19)
    rows = cut_row(slot_low, slot_high, CUT, 0.19)
    for x in columns:
        for y in rows:
            rect(cell, MCON, x - half, y - half, x + half, y + half)
    pad_low, pad_high = rows[0] - half - 0.03, rows[-1] + half + 0.03
    rect(cell, MET1, columns[0] - half - 0.06, pad_low, columns[-1] + half + 0.06, pad_high)
    return pad_low, pad_high


def draw_resistor(cell, resistor, x0, y0):
    """Draws a resistor from its lower left corner; returns its ends as (net, x, low end, high end) and its right edge."""
    width, legs = resistor.width, resistor.legs
    straight = resistor.leg()
    body_low = y0 + resistor.below()
    body_high = body_low + straight
    pitch = width + RES_GAP

    # body legs and the bars that join them
    for index in range(legs):
        x = x0 + index * pitch
        for layer in (POLY, POLYRES):
            rect(cell, layer, x, body_low, x + width, body_high)
    for index in range(legs - 1):
        x = x0 + index * pitch
        bar = (body_high, body_high + width) if index % 2 == 0 else (body_low - width, body_low)
        for layer in (POLY, POLYRES):
            rect(cell, layer, x, bar[0], x + 2 * width + RES_GAP, bar[1])

    # ends, the second at the top when the legs are odd
    last = x0 + (legs - 1) * pitch
    ends = [(resistor.nets[0], x0, body_low, -1)]
    if legs % 2 == 1:
        ends.append((resistor.nets[1], last, body_high, 1))
    else:
        ends.append((resistor.nets[1], last, body_low, -1))
    terminals = []
    for net, x, edge, direction in ends:
        low, high = draw_resistor_end(cell, x, width, edge, direction)
        terminals.append((net, x + width / 2, low, high))

    # implant, p+ poly mask and the poly cut of the whole device
    top = body_high + resistor.above()
    bottom = y0
    right = x0 + resistor.span()
    rpm_margin = max(0.2, (RPM_WIDTH - resistor.span()) / 2)
    rect(cell, RPM, x0 - rpm_margin, bottom - 0.2, right + rpm_margin, top + 0.2)
    rect(cell, PSDM, x0 - 0.11, bottom - 0.11, right + 0.11, top + 0.11)
    rect(cell, NPC, x0 - 0.095, bottom - 0.095, right + 0.095, top + 0.095)
    return terminals, right
