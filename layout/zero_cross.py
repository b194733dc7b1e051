"""The zero-cross comparator with its latch and anti-ring switch, vasseg_zcd."""

import os
import re

import gdstk

from drawing import (
    M3, RISER_PAD, ROOT, DeviceRow, channel_gap, hvi_over, pack_tracks, place_risers, port_label,
    rect, stub_spans, via_stack)

SCHEMATIC = os.path.join(ROOT, "cells", "vasseg_zcd.spice")

# Left to right in each row: phase, enable and group logic, blanking, bias, the input pair drawn
# common-centroid between two dummies, the seven trip and seven hold units side by side, the
# current comparison, the latch, and the anti-ring switch at the right end beside the sw and
# vout ports.
NMOS = ["phase_n_n", "phase_pb_n", "enable_na", "enable_nb", "enable_nc", "enable_n",
        "group0_na", "group0_nb", "group0_n", "group1_na", "group1_nb", "group1_n",
        "group2_na", "group2_nb", "group2_n",
        "blank_down", "blank_starve", "blank_load", "blanked_n", "blanked_b_n",
        "bias_mirror", "bias_switch",
        "dummy", "input_sense_a", "input_ref_a", "input_ref_b", "input_sense_b", "dummy",
        "cascode_sense", "cascode_ref",
        "trip1", "trip2", "trip3", "trip4", "trip5", "trip6", "trip7",
        "hold1", "hold2", "hold3", "hold4", "hold5", "hold6", "hold7",
        "excess", "excess_switch", "out1_preset", "excess_mirror", "out2_reset", "out2_blank",
        "set_trip", "set_blank", "set_dcm", "set_phase", "clear", "latch_n", "latch_b_n",
        "lsoff_b_n", "lsoff_n", "ring_nor_na", "ring_nor_nb", "ring_inv_n", "ring_switch_n"]
PMOS = ["phase_n_p", "phase_pb_p", "enable_pa", "enable_pb", "enable_pc", "enable_p",
        "group0_pa", "group0_pb", "group0_p", "group1_pa", "group1_pb", "group1_p",
        "group2_pa", "group2_pb", "group2_p",
        "blank_up", "blanked_p", "blanked_b_p", "bias_diode",
        "load_sense", "preset_dcm", "common_gate_preset", "load_ref", "threshold",
        "latch_p", "latch_b_p", "lsoff_b_p", "lsoff_p",
        "ring_nor_pa", "ring_nor_pb", "ring_inv_p", "ring_switch_p"]

# These PMOS devices start above their NMOS partner, so that out1, out2 and the latch nodes
# stay short. Each gap costs nothing but n-well, and their wire capacitance sets the delay.
PARTNER = {"load_ref": "excess", "threshold": "excess_mirror", "latch_p": "latch_n"}

# Each dummy matches a finger of the input pair and has every terminal on vss, so that LVS
# drops it as a shorted device.
DUMMY = ("vss", "vss", "vss", 7.5, 1.5, 1)

PORTS = ["sense", "sense_ref", "phase_p", "phase_nb", "dcm_v", "dcm_vb", "en0", "en1", "en2", "ibias",
         "sw", "vout", "lsoff"]


def schematic_devices():
    """Drain, gate, source, w, l and nf of each device of the cell, by name without the X."""
    devices = {}
    with open(SCHEMATIC) as handle:
        for line in handle:
            words = line.split()
            if not words or not words[0].startswith("X"):
                continue
            values = dict(re.findall(r"(\w+)=([0-9.]+)", line))
            devices[words[0][1:]] = (words[1], words[2], words[3], float(values["w"]),
                                     float(values["l"]), int(values["nf"]))
    return devices


def place(cell, n_tracks, p_tracks):
    """Both rows with their devices, before the rows are finished."""
    devices = schematic_devices()
    nrow = DeviceRow(cell, "n", 0.0, 1, n_tracks)
    prow = DeviceRow(cell, "p", channel_gap(n_tracks, p_tracks), -1, p_tracks)
    nrow.segment("vss")
    start = {}
    for name in NMOS:
        start[name] = nrow.cursor
        nrow.device(*(DUMMY if name == "dummy" else devices[name]))
    prow.segment("avin")
    for name in PMOS:
        if name in PARTNER:
            prow.skip(max(0.0, start[PARTNER[name]] - prow.cursor))
        prow.device(*devices[name])
    return nrow, prow


def draw():
    # A first placement in a scratch cell gives the stub positions for packing the tracks.
    # avin is also a net of the NMOS row, where out1_preset's drain takes it, and its track
    # runs to a riser at the left end of the PMOS rail.
    scratch_n, scratch_p = place(gdstk.Cell("scratch"), [], [])
    n_nets, p_nets = stub_spans(scratch_n, {"vss"}), stub_spans(scratch_p, {"avin"})
    x = scratch_p.segments[0]["x0"] + RISER_PAD / 2 + 0.2
    n_nets["avin"] = (x, n_nets["avin"][1])
    shared = [net for net in n_nets if net in p_nets]
    joined = {net: (min(n_nets[net][0], p_nets[net][0]), max(n_nets[net][1], p_nets[net][1]))
              for net in shared}
    # ibias has a line of its own with an empty one beside it, because every gate on it loads
    # the generator's bias and a switching track alongside would kick it.
    n_all = {**n_nets, **joined}
    n_tracks = ["ibias", ""] + pack_tracks({net: span for net, span in n_all.items() if net != "ibias"})
    p_tracks = pack_tracks({**p_nets, **joined})

    cell = gdstk.Cell("vasseg_zcd")
    nrow, prow = place(cell, n_tracks, p_tracks)
    nrow.finish()
    prow.finish()

    # avin's riser
    rail = prow.segments[0]["rail_box"]
    h = RISER_PAD / 2
    bottom = nrow.track_y("avin")
    via_stack(cell, x - h, bottom - h, x + h, bottom + h, "m2", "m3")
    via_stack(cell, x - h, rail[1], x + h, rail[3], "m1", "m3")
    rect(cell, M3, x - h, bottom - h, x + h, rail[3])
    nrow.track_x.setdefault("avin", []).append(x)

    place_risers(cell, nrow, prow, shared, [x])
    nrow.draw_tracks()
    prow.draw_tracks()

    # Ports
    for net in PORTS:
        row = nrow if net in nrow.track_x else prow
        port_label(cell, *row.track_box(net), net, "m2")
    port_label(cell, *rail, "avin", "m1")
    port_label(cell, *nrow.segments[0]["rail_box"], "vss", "m1")
    hvi_over(cell)
    return cell
