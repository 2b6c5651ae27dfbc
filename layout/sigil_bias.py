import sys

import gdstk

from draw import (MET1, MET1_WIDTH, REGION_GAP, RING_MARGIN, RING_WIDTH, TRACK_PITCH, VIA1, Resistor, device,
                  draw_resistor, draw_spines, draw_tracks, draw_wells, dummy, interleave, place_rows, rect,
                  snap, spine_slots, write)

PORTS = "AVDD AVSS PD VBN VBNC VBP VBPC".split()
RESISTOR_GAP = 2.0


# FLOORPLAN
# Rows from the bottom, segments from the left. The matched units fill the first row of each region,
# and the start-up and power-down switches the last.
def floorplan():
    beta = interleave(
        "BBABB",
        device("n", 4, 2, 1, "na", "VBN", "AVSS"),
        device("n", 16, 2, 4, "VBP", "VBN", "nr", split=4),
    )
    # The P unit and the P diode stay one 8 um finger each, side by side, as the quarter stack and
    # the probes are. Drawn as two 4 um fingers each (ABBA), the kit's model carried them apart from
    # the 8 um devices: the unit current moved by 1.3 % and VBNC by 36 mV at ss_cold.
    mirror = device("p", 8, 2, 1, "VBN", "VBP", "AVDD") + device("p", 8, 2, 1, "VBP", "VBP", "AVDD")
    n_stack = [("VBPC", "n3"), ("n3", "n2"), ("n2", "n1"), ("n1", "AVSS")]
    p_stack = [("p1", "AVDD"), ("p2", "p1"), ("p3", "p2"), ("VBNC", "p3")]

    nmos = [
        # beta multiplier, K = 4 around the unit
        [dummy("n", 4, 2, 1)] + beta + [dummy("n", 4, 2, 1)],
        # cascode copies and the quarter-current stack
        [dummy("n", 4, 2, 1)]
        + [segment for drain, source in n_stack for segment in device("n", 4, 2, 1, drain, "VBN", source)]
        + [dummy("n", 4, 2, 1)]
        + device("n", 4, 0.5, 1, "VBN", "VBNC", "na")
        + device("n", 1, 0.5, 1, "VBNC", "VBNC", "nc"),
        # start-up and power-down
        device("n", 1, 1, 1, "VBP", "VBPC", "ns", lvt=True)
        + device("n", 1, 0.15, 1, "ns", "pdb", "VBN")
        + device("n", 0.42, 0.15, 1, "pdb", "PD", "AVSS")
        + device("n", 1, 0.15, 1, "VBN", "PD", "AVSS")
        + device("n", 1, 0.15, 1, "VBNC", "PD", "AVSS"),
    ]
    pmos = [
        # beta multiplier mirror
        [dummy("p", 8, 2, 1)] + mirror + [dummy("p", 8, 2, 1)],
        # quarter-current stack and the P cascode copy
        [dummy("p", 8, 2, 1)]
        + [segment for drain, source in p_stack for segment in device("p", 8, 2, 1, drain, "VBP", source)]
        + [dummy("p", 8, 2, 1)]
        + device("p", 2, 0.5, 1, "VBPC", "VBPC", "pc"),
        # power-down
        device("p", 0.42, 0.5, 1, "pdb", "PD", "AVDD")
        + device("p", 1, 0.15, 1, "VBP", "pdb", "AVDD")
        + device("p", 1, 0.15, 1, "VBPC", "pdb", "AVDD"),
    ]
    resistors = [
        Resistor(1.41, 60.4, "nr", "AVSS", legs=4),
        Resistor(0.35, 205, "nc", "AVSS", legs=12),
        Resistor(0.35, 265, "AVDD", "pc", legs=16),
    ]
    return nmos, pmos, resistors


# RESISTOR ROW
# Every resistor has both ends at the bottom, where a channel of met2 tracks runs below the row.
def place_resistors(cell, resistors, y_start):
    nets = list(dict.fromkeys(net for resistor in resistors for net in resistor.nets))
    track_y = {net: y_start + 0.3 + index * TRACK_PITCH for index, net in enumerate(nets)}
    row_y = y_start + len(nets) * TRACK_PITCH + 0.8
    reach = {}
    x = 0.0
    for resistor in resistors:
        terminals, right = draw_resistor(cell, resistor, x, row_y)
        for net, tx, low, high in terminals:
            y = track_y[net]
            rect(cell, MET1, tx - MET1_WIDTH / 2, y - 0.16, tx + MET1_WIDTH / 2, high)
            rect(cell, VIA1, tx - 0.075, y - 0.075, tx + 0.075, y + 0.075)
            reach.setdefault(net, []).append(tx)
        x = right + RESISTOR_GAP
    tracks = [(net, track_y[net], xs) for net, xs in reach.items()]
    top = snap(row_y + max(resistor.height() for resistor in resistors) + 0.6)
    return tracks, top, x - RESISTOR_GAP


def main(out_path):
    library = gdstk.Library("sigil_bias", unit=1e-6, precision=1e-9)
    cell = library.new_cell("sigil_bias")
    nmos, pmos, resistors = floorplan()

    # NMOS AND RESISTORS ON AVSS
    n_bottom = RING_MARGIN + RING_WIDTH
    n_tracks, n_strips, n_top, n_right = place_rows(cell, nmos, n_bottom)
    n_strips.append(n_top)
    r_tracks, r_top, r_right = place_resistors(cell, resistors, n_top + RING_WIDTH + 0.6)

    # PMOS REGION IN ITS WELL ON AVDD
    p_bottom = r_top + RING_MARGIN + RING_WIDTH + REGION_GAP + RING_WIDTH + RING_MARGIN
    p_tracks, p_strips, p_top, p_right = place_rows(cell, pmos, p_bottom)

    right = max(n_right, r_right, p_right)
    left = -RING_MARGIN - RING_WIDTH
    ring_right = right + RING_MARGIN + RING_WIDTH
    n_ring_top = r_top + RING_MARGIN + RING_WIDTH
    p_ring_bottom = p_bottom - RING_MARGIN - RING_WIDTH
    p_ring_top = p_top + RING_MARGIN + RING_WIDTH
    draw_wells(cell, left, ring_right, n_ring_top, p_ring_bottom, p_ring_top, n_strips, p_strips)

    # SPINES
    tracks = n_tracks + r_tracks + p_tracks
    spine_x = spine_slots(tracks, right)
    draw_spines(cell, tracks, spine_x, PORTS, p_ring_top + 1.0)

    # TRACKS
    # A rail track reaches the left side of its own ring only. The AVDD end of the cascode resistor
    # lies inside the AVSS ring and is fed from the spine alone.
    rings = {"AVSS": (0, n_ring_top), "AVDD": (p_ring_bottom, p_ring_top)}
    draw_tracks(cell, tracks, spine_x, left, rings)

    write(library, cell, out_path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sigil_bias.gds")
