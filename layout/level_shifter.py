"""The level shifter, vasseg_ls."""

import gdstk

from drawing import (
    DEVICE_SPACE, DeviceRow, M2, WELL_SPACE, channel_gap, footprint, hvi_over, mirrored,
    place_risers, port_label, rect, riser, via_stack)


def draw():
    cell = gdstk.Cell("vasseg_ls")

    # Track lines, counted from each row towards the other.
    # The empty line keeps the two latch tracks apart, since they swing in opposite directions.
    n_tracks = ["in inb", "lat_b lat", "out outb"]
    p_tracks = ["out outb", "lat_b", "", "lat", "in inb"]
    nrow = DeviceRow(cell, "n", 0.0, 1, n_tracks)
    prow = DeviceRow(cell, "p", channel_gap(n_tracks, p_tracks), -1, p_tracks)

    # Input inverter on the centre line, its PMOS in a well of its own on vddl.
    # The latch is drawn left of it and mirrored right of it, so lat and lat_b see the same wiring.
    centre = footprint(1, 0.5) / 2
    nrow.segment("vss")
    nrow.device("inb", "in", "vss", 2, 0.5, 1, gate_side="left", at=0.0)
    mirrored(nrow, centre, -DEVICE_SPACE,
             [("lat_b", "in", "vss", 4, 0.5), ("out", "lat_b", "vss", 2, 0.5)],
             [("lat", "inb", "vss", 4, 0.5), ("outb", "lat", "vss", 2, 0.5)])

    prow.segment("avin")
    mirrored(prow, centre, -WELL_SPACE, [("lat_b", "lat", "avin", 1.5, 1.5), ("out", "lat_b", "avin", 4, 0.5)], [])
    prow.segment("vddl")
    prow.device("inb", "in", "vddl", 4, 0.5, 1, gate_side="left", at=0.0)
    prow.segment("avin")
    mirrored(prow, centre, -WELL_SPACE, [], [("lat", "lat_b", "avin", 1.5, 1.5), ("outb", "lat", "avin", 4, 0.5)])

    nrow.finish()
    prow.finish()

    # Risers, the left ones mirrored onto the right
    for left, right in (("lat_b", "lat"), ("out", "outb")):
        x = place_risers(cell, nrow, prow, [left])[left]
        riser(cell, nrow, prow, right, 2 * centre - x)
    place_risers(cell, nrow, prow, ["in", "inb"])
    nrow.draw_tracks()
    prow.draw_tracks()

    # avin rails joined over the vddl rail in metal 2
    left_rail, vddl_rail, right_rail = (seg["rail_box"] for seg in prow.segments)
    y0, y1 = left_rail[1] + 0.045, left_rail[3] - 0.045
    for box in (left_rail, right_rail):
        via_stack(cell, box[0], y0, box[2], y1, "m1", "m2")
    rect(cell, M2, left_rail[0], y0, right_rail[2], y1)

    # Ports
    for net in ("in", "out", "outb"):
        port_label(cell, *nrow.track_box(net), net, "m2")
    port_label(cell, *vddl_rail, "vddl", "m1")
    port_label(cell, *left_rail, "avin", "m1")
    port_label(cell, *nrow.segments[0]["rail_box"], "vss", "m1")
    hvi_over(cell)
    return cell
