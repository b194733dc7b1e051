"""The supervisor, vasseg_sup, with its enable gating drawn once and placed three times."""

import gdstk

from drawing import (
    M1, M2, M3, NWELL, RISER_PAD, DeviceRow, channel_gap, hvi_over, place_risers, port_label,
    rect, via_stack)

# Track lines, counted from each row towards the other. Both cells keep ok and lsoff_b alone on
# the first two lines of the NMOS channel, have as many lines as each other and the same widest
# device in each row (6 um NMOS, 4 um PMOS), so that their rails, wells and those two tracks
# line up and join across the whole cell.
CORE_N_TRACKS = ["ok", "lsoff_b", "sense_tail lsoff", "ibias", "vddl", "sense", ""]
CORE_P_TRACKS = ["vss lsoff", "load_mid", "sense", "ok", "lsoff_b", ""]
GATE_N_TRACKS = ["ok", "lsoff_b", "nand_tail enb_lower", "en_ls", "nand enb_upper", "en", "enb"]
GATE_P_TRACKS = ["ok", "lsoff_b", "en_ls", "nand", "en", "enb"]

# Between the gating cells and the core, clear of the 5 V implant and tip-implant spacings
CELL_GAP = 1.5


def rows(cell, n_tracks, p_tracks):
    nrow = DeviceRow(cell, "n", 0.0, 1, n_tracks)
    prow = DeviceRow(cell, "p", channel_gap(n_tracks, p_tracks), -1, p_tracks)
    return nrow, prow


def draw_gate():
    """vasseg_sup_gate: the en nand and inverter with their hold capacitors, and the enb nand3."""
    cell = gdstk.Cell("vasseg_sup_gate")
    nrow, prow = rows(cell, GATE_N_TRACKS, GATE_P_TRACKS)

    nrow.segment("vss")
    nrow.device("nand_tail", "ok", "vss", 2, 0.5, 1)
    nrow.device("nand", "en_ls", "nand_tail", 2, 0.5, 1)
    nrow.device("en", "nand", "vss", 6, 0.5, 1)
    nrow.device("vss", "en", "vss", 4, 3, 1)
    nrow.device("enb_lower", "ok", "vss", 6, 0.5, 1)
    nrow.device("enb_upper", "en_ls", "enb_lower", 6, 0.5, 1)
    nrow.device("enb", "lsoff_b", "enb_upper", 6, 0.5, 1)

    prow.segment("avin")
    prow.device("nand", "ok", "avin", 2, 0.5, 1)
    prow.device("nand", "en_ls", "avin", 2, 0.5, 1)
    prow.device("avin", "nand", "avin", 4, 3, 1)
    prow.device("en", "nand", "avin", 2, 0.5, 1)
    prow.device("enb", "ok", "avin", 4, 0.5, 1)
    prow.device("enb", "en_ls", "avin", 4, 0.5, 1)
    prow.device("enb", "lsoff_b", "avin", 4, 0.5, 1)

    nrow.finish()
    prow.finish()
    place_risers(cell, nrow, prow, ["ok", "lsoff_b", "en_ls", "nand", "en", "enb"])
    nrow.draw_tracks()
    prow.draw_tracks()
    return cell, nrow, prow


def draw():
    cell = gdstk.Cell("vasseg_sup")
    nrow, prow = rows(cell, CORE_N_TRACKS, CORE_P_TRACKS)

    # Supply detector, ok and lsoff inverters
    # The NMOS row starts 11.6 um left of the hold capacitor's right end, which puts the two
    # inverters face to face and leaves only the vss riser below the long loads.
    prow.segment("avin")
    prow.device("load_mid", "vss", "avin", 0.5, 16, 1)
    prow.device("sense", "vss", "load_mid", 0.5, 16, 1)
    hold = prow.device("avin", "sense", "avin", 16, 3, 4)
    prow.device("ok", "sense", "avin", 2, 0.5, 1)
    prow.device("lsoff_b", "lsoff", "avin", 2, 0.5, 1)

    nrow.segment("vss", hold[1] - 11.6)
    nrow.device("sense_tail", "ibias", "vss", 6, 1.5, 1)
    nrow.device("sense", "vddl", "sense_tail", 0.5, 1.5, 1)
    nrow.device("ok", "sense", "vss", 2, 0.5, 1)
    nrow.device("lsoff_b", "lsoff", "vss", 2, 0.5, 1)

    nrow.finish()
    prow.finish()

    # The load's gates are on vss, which only the NMOS rail carries, so a metal-3 riser joins
    # the vss track of the PMOS channel to that rail at the left end of the NMOS row.
    rail = nrow.segments[0]["rail_box"]
    x = rail[0] + RISER_PAD / 2
    h = RISER_PAD / 2
    top = prow.track_y("vss")
    via_stack(cell, x - h, rail[1], x + h, rail[3], "m1", "m3")
    via_stack(cell, x - h, top - h, x + h, top + h, "m2", "m3")
    rect(cell, M3, x - h, rail[1], x + h, top + h)
    prow.track_x.setdefault("vss", []).append(x)

    place_risers(cell, nrow, prow, ["sense", "ok", "lsoff", "lsoff_b"], [x])
    nrow.draw_tracks()
    prow.draw_tracks()

    # Gating cells, one a bit
    gate, gate_nrow, gate_prow = draw_gate()
    assert nrow.deepest() == gate_nrow.deepest() and prow.deepest() == gate_prow.deepest()
    core_x1 = max(row.segments[0]["x1"] for row in (nrow, prow))
    gate_n0 = gate_nrow.segments[0]["x0"]
    gate_width = max(row.segments[0]["x1"] for row in (gate_nrow, gate_prow)) - gate_n0
    origins = [core_x1 + CELL_GAP + k * (gate_width + CELL_GAP) - gate_n0 for k in range(3)]
    for origin in origins:
        cell.add(gdstk.Reference(gate, (origin, 0)))

    def shifted(box, origin):
        return box[0] + origin, box[1], box[2] + origin, box[3]

    # Rails, n-well, ok and lsoff_b joined across the cells
    last = origins[-1]
    for row, gate_row in ((nrow, gate_nrow), (prow, gate_prow)):
        left, right = row.segments[0]["rail_box"], shifted(gate_row.segments[0]["rail_box"], last)
        rect(cell, M1, left[0], left[1], right[2], left[3])
    for net in ("ok", "lsoff_b"):
        left, right = nrow.track_box(net), shifted(gate_nrow.track_box(net), last)
        rect(cell, M2, left[0], left[1], right[2], left[3])
    wells = [polygon.bounding_box() for polygon in cell.get_polygons(layer=NWELL[0], datatype=NWELL[1])]
    rect(cell, NWELL, min(b[0][0] for b in wells), min(b[0][1] for b in wells),
         max(b[1][0] for b in wells), max(b[1][1] for b in wells))

    # Ports
    for net in ("lsoff", "ibias", "vddl"):
        port_label(cell, *nrow.track_box(net), net, "m2")
    for bit, origin in enumerate(origins):
        for net in ("en_ls", "en", "enb"):
            box = shifted(gate_nrow.track_box(net), origin)
            rect(cell, M2, *box)
            port_label(cell, *box, f"{net}{bit}", "m2")
    port_label(cell, *prow.segments[0]["rail_box"], "avin", "m1")
    port_label(cell, *nrow.segments[0]["rail_box"], "vss", "m1")
    hvi_over(cell)
    cell.flatten()
    return cell
