"""The dead-time generator, vasseg_dtg."""

import gdstk

from drawing import (
    DeviceRow, TAP_HEIGHT, TAP_SPACE, channel_gap, hvi_over, place_risers, port_label)


def draw():
    cell = gdstk.Cell("vasseg_dtg")

    # Track lines; nets on one line must not overlap.
    # The empty bias line keeps the tails, which jump at every edge, off the ibias track.
    bias_tracks = ["ibias", "", "tail_nb tail_p"]
    n_tracks = ["ramp_nb nand_p drive_p2 ramp_p nor_nb drive_nb2", "tail_nb late_nb drive_p1 tail_p late_pb drive_nb1",
                "nand_stack1 pwm_v", "nand_stack2 phase_p", "sense_pb late_p", "phase_nb"]
    p_tracks = ["ramp_nb nand_p drive_p2 ramp_p nor_stack1 nor_nb drive_nb2",
                "late_nb drive_p1 sense_pb late_pb nor_stack2", "drive_nb1", "pwm_v", "phase_nb", "phase_p", "late_p"]

    # The bias row lies below the logic NMOS row, back to back with it on one vss rail, and has its
    # own channel below it. Its origin needs the deepest finger of each row, checked further down.
    deepest_logic, deepest_bias = 4.0, 6.0
    nrow = DeviceRow(cell, "n", 0.0, 1, n_tracks)
    prow = DeviceRow(cell, "p", channel_gap(n_tracks, p_tracks), -1, p_tracks)
    bias = DeviceRow(cell, "n", -(deepest_logic + deepest_bias + 2 * TAP_SPACE + TAP_HEIGHT), -1, bias_tracks)

    # Bias diode between the two starving devices, with a dummy at each end, so the two gaps track.
    # Each dummy has every terminal on vss, so LVS drops it as a shorted device.
    bias.segment("vss")
    bias.device("vss", "vss", "vss", 2, 3, 1, gate_side="left")
    under_nb = bias.device("tail_nb", "ibias", "vss", 8, 3, 4)
    bias.device("ibias", "ibias", "vss", 4, 3, 2)
    under_p = bias.device("tail_p", "ibias", "vss", 8, 3, 4)
    bias.device("vss", "vss", "vss", 2, 3, 1)
    bias.device("vss", "ibias", "vss", 24, 6, 4)

    # Each starved delay above its own starving device, so the tails are short and alike. The
    # NAND sits between the two delays and the NOR after the second, so late_nb and late_p are short.
    nrow.segment("vss", under_nb[0])
    nrow.device("vss", "ramp_nb", "vss", 1, 3, 1)
    nrow.device("ramp_nb", "phase_nb", "tail_nb", 2, 0.5, 1)
    nrow.device("late_nb", "ramp_nb", "vss", 2, 0.5, 1)
    nrow.device("nand_p", "late_nb", "nand_stack1", 4, 0.5, 1)
    nrow.device("nand_stack1", "phase_nb", "nand_stack2", 4, 0.5, 1)
    nrow.device("nand_stack2", "pwm_v", "vss", 4, 0.5, 1)
    nrow.device("drive_p1", "nand_p", "vss", 2, 0.5, 1)
    nrow.device("drive_p2", "drive_p1", "vss", 4, 0.5, 1)
    nrow.device("phase_p", "drive_p2", "vss", 8, 0.5, 2)
    nrow.skip(max(0.0, under_p[0] - nrow.cursor))
    nrow.device("sense_pb", "phase_p", "vss", 2, 0.5, 1)
    nrow.device("vss", "ramp_p", "vss", 1, 3, 1)
    nrow.device("ramp_p", "sense_pb", "tail_p", 2, 0.5, 1)
    nrow.device("late_pb", "ramp_p", "vss", 2, 0.5, 1)
    nrow.device("late_p", "late_pb", "vss", 2, 0.5, 1)
    nrow.device("nor_nb", "pwm_v", "vss", 2, 0.5, 1)
    nrow.device("nor_nb", "phase_p", "vss", 2, 0.5, 1)
    nrow.device("nor_nb", "late_p", "vss", 2, 0.5, 1)
    nrow.device("drive_nb1", "nor_nb", "vss", 2, 0.5, 1)
    nrow.device("drive_nb2", "drive_nb1", "vss", 4, 0.5, 1)
    nrow.device("phase_nb", "drive_nb2", "vss", 8, 0.5, 2)

    prow.segment("avin", under_nb[0])
    prow.device("ramp_nb", "drive_nb1", "avin", 4, 0.5, 1)
    prow.device("late_nb", "ramp_nb", "avin", 4, 0.5, 1)
    prow.device("nand_p", "pwm_v", "avin", 4, 0.5, 1)
    prow.device("nand_p", "phase_nb", "avin", 4, 0.5, 1)
    prow.device("nand_p", "late_nb", "avin", 4, 0.5, 1)
    prow.device("drive_p1", "nand_p", "avin", 4, 0.5, 1)
    prow.device("drive_p2", "drive_p1", "avin", 8, 0.5, 2)
    prow.device("phase_p", "drive_p2", "avin", 16, 0.5, 4)
    prow.skip(max(0.0, under_p[0] - prow.cursor))
    prow.device("sense_pb", "phase_p", "avin", 4, 0.5, 1)
    prow.device("ramp_p", "sense_pb", "avin", 4, 0.5, 1)
    prow.device("late_pb", "ramp_p", "avin", 4, 0.5, 1)
    prow.device("late_p", "late_pb", "avin", 4, 0.5, 1)
    prow.device("nor_stack1", "pwm_v", "avin", 8, 0.5, 2)
    prow.device("nor_stack2", "phase_p", "nor_stack1", 8, 0.5, 2)
    prow.device("nor_nb", "late_p", "nor_stack2", 8, 0.5, 2)
    prow.device("drive_nb1", "nor_nb", "avin", 4, 0.5, 1)
    prow.device("drive_nb2", "drive_nb1", "avin", 8, 0.5, 2)
    prow.device("phase_nb", "drive_nb2", "avin", 16, 0.5, 4)

    # One tap row under both NMOS rows
    assert nrow.deepest() == deepest_logic and bias.deepest() == deepest_bias
    shared = nrow.segments[0]
    shared["x0"] = min(shared["x0"], bias.segments[0]["x0"])
    shared["x1"] = max(shared["x1"], bias.segments[0]["x1"])
    nrow.finish()
    bias.finish(tap=False)
    prow.finish()

    tails = place_risers(cell, bias, nrow, ["tail_nb", "tail_p"])
    place_risers(cell, nrow, prow, [net for net in prow.tracks if net in nrow.tracks], tails.values())
    for row in (bias, nrow, prow):
        row.draw_tracks()

    # Ports
    for net in ("pwm_v", "phase_p", "phase_nb"):
        port_label(cell, *nrow.track_box(net), net, "m2")
    port_label(cell, *bias.track_box("ibias"), "ibias", "m2")
    port_label(cell, *prow.segments[0]["rail_box"], "avin", "m1")
    port_label(cell, *shared["rail_box"], "vss", "m1")
    hvi_over(cell)
    return cell
