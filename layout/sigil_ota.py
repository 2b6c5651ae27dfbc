import sys

import gdstk

from draw import (REGION_GAP, RING_MARGIN, RING_WIDTH, device, draw_spines, draw_tracks, draw_wells, dummy,
                  interleave, place_rows, spine_slots, write)

PORTS = "AVDD AVSS INP INN OUT CH CHB BOOST VBN VBNC VBP VBPC PD".split()


# FLOORPLAN
# Each region lists its rows from the bottom, and each row its segments from the left.
def floorplan():
    input_pair = interleave(
        "ABBAABBA",
        device("n", 160, 0.5, 16, "fold1", "gate1", "tail", split=4),
        device("n", 160, 0.5, 16, "fold2", "gate2", "tail", split=4),
    )
    mirror = interleave(
        "ABBA",
        device("n", 20, 2, 2, "nbot1", "mirror", "AVSS", split=2),
        device("n", 20, 2, 2, "nbot2", "mirror", "AVSS", split=2),
    )
    ncascode = interleave(
        "ABBA",
        device("n", 40, 0.5, 4, "mirror", "VBNC", "ncas1", split=2),
        device("n", 40, 0.5, 4, "OUT", "VBNC", "ncas2", split=2),
    )
    source = interleave(
        "ABBA",
        device("p", 80, 2, 8, "fold1", "VBP", "AVDD", split=2),
        device("p", 80, 2, 8, "fold2", "VBP", "AVDD", split=2),
    )
    boost_one = device("p", 160, 2, 16, "foldboost1", "VBP", "AVDD", split=4)
    boost_two = device("p", 160, 2, 16, "foldboost2", "VBP", "AVDD", split=4)
    pcascode = interleave(
        "ABBAABBA",
        device("p", 160, 0.5, 16, "mirror", "VBPC", "pcas1", split=4),
        device("p", 160, 0.5, 16, "OUT", "VBPC", "pcas2", split=4),
    )

    nmos = [
        # input pair, common centroid
        [dummy("n", 10, 0.5, 2)] + input_pair + [dummy("n", 10, 0.5, 2)],
        # tails and mirror
        device("n", 40, 2, 4, "tail", "VBN", "AVSS")
        + device("n", 80, 2, 8, "tailboost", "VBN", "AVSS")
        + device("n", 16, 0.15, 2, "tail", "BOOST", "tailboost")
        + [dummy("n", 10, 2, 1)] + mirror + [dummy("n", 10, 2, 1)],
        # cascodes, mirror chopper, clamps and inverters
        [dummy("n", 10, 0.5, 2)] + ncascode + [dummy("n", 10, 0.5, 2)]
        + device("n", 4, 0.15, 1, "ncas1", "CHB", "nbot1")
        + device("n", 4, 0.15, 1, "ncas1", "CH", "nbot2")
        + device("n", 4, 0.15, 1, "ncas2", "CH", "nbot1")
        + device("n", 4, 0.15, 1, "ncas2", "CHB", "nbot2")
        + device("n", 0.42, 0.15, 1, "mirror", "PD", "AVSS")
        + device("n", 0.42, 0.15, 1, "nbot1", "PD", "AVSS")
        + device("n", 0.42, 0.15, 1, "nbot2", "PD", "AVSS")
        + device("n", 0.42, 0.15, 1, "boostb", "BOOST", "AVSS")
        + device("n", 0.42, 0.15, 1, "pdb", "PD", "AVSS"),
    ]
    pmos = [
        # folding sources
        [dummy("p", 10, 2, 1)] + source + [dummy("p", 10, 2, 1)],
        # boost sources, two rows crossed for a common centroid
        [dummy("p", 10, 2, 1)] + interleave("ABBA", boost_one[:2], boost_two[:2]) + [dummy("p", 10, 2, 1)],
        [dummy("p", 10, 2, 1)] + interleave("BAAB", boost_one[2:], boost_two[2:]) + [dummy("p", 10, 2, 1)],
        # cascodes
        [dummy("p", 10, 0.5, 2)] + pcascode + [dummy("p", 10, 0.5, 2)],
        # folding chopper, boost switches, clamps, inverters and the input chopper
        device("p", 8, 0.15, 2, "fold1", "CH", "pcas1")
        + device("p", 8, 0.15, 2, "fold1", "CHB", "pcas2")
        + device("p", 8, 0.15, 2, "fold2", "CHB", "pcas1")
        + device("p", 8, 0.15, 2, "fold2", "CH", "pcas2")
        + device("p", 16, 0.15, 2, "fold1", "boostb", "foldboost1")
        + device("p", 16, 0.15, 2, "fold2", "boostb", "foldboost2")
        + device("p", 1, 0.15, 1, "tail", "pdb", "AVDD")
        + device("p", 1, 0.15, 1, "fold1", "pdb", "AVDD")
        + device("p", 1, 0.15, 1, "fold2", "pdb", "AVDD")
        + device("p", 1.26, 0.15, 1, "boostb", "BOOST", "AVDD")
        + device("p", 1.26, 0.15, 1, "pdb", "PD", "AVDD")
        # input chopper, the two states at mirrored places
        + device("p", 36, 0.35, 3, "INP", "CH", "gate1", lvt=True)
        + device("p", 36, 0.35, 3, "INP", "CHB", "gate2", lvt=True)
        + device("p", 36, 0.35, 3, "INN", "CHB", "gate1", lvt=True)
        + device("p", 36, 0.35, 3, "INN", "CH", "gate2", lvt=True)
        + device("p", 0.42, 0.35, 1, "OUT", "pdb", "INP", lvt=True),
    ]
    return nmos, pmos


def main(out_path):
    library = gdstk.Library("sigil_ota", unit=1e-6, precision=1e-9)
    cell = library.new_cell("sigil_ota")
    nmos, pmos = floorplan()

    # NMOS REGION ON AVSS
    n_bottom = RING_MARGIN + RING_WIDTH
    n_tracks, n_strips, n_top, n_right = place_rows(cell, nmos, n_bottom)

    # PMOS REGION IN ITS WELL ON AVDD
    p_bottom = n_top + RING_MARGIN + RING_WIDTH + REGION_GAP + RING_WIDTH + RING_MARGIN
    p_tracks, p_strips, p_top, p_right = place_rows(cell, pmos, p_bottom)

    right = max(n_right, p_right)
    left = -RING_MARGIN - RING_WIDTH
    ring_right = right + RING_MARGIN + RING_WIDTH
    n_ring_top = n_top + RING_MARGIN + RING_WIDTH
    p_ring_bottom = p_bottom - RING_MARGIN - RING_WIDTH
    p_ring_top = p_top + RING_MARGIN + RING_WIDTH
    draw_wells(cell, left, ring_right, n_ring_top, p_ring_bottom, p_ring_top, n_strips, p_strips)

    # SPINES
    tracks = n_tracks + p_tracks
    spine_x = spine_slots(tracks, right)
    draw_spines(cell, tracks, spine_x, PORTS, p_ring_top + 1.0)

    # TRACKS
    rings = {"AVSS": (0, n_ring_top), "AVDD": (p_ring_bottom, p_ring_top)}
    draw_tracks(cell, tracks, spine_x, left, rings)

    write(library, cell, out_path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sigil_ota.gds")
