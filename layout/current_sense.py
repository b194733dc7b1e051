"""The current sense, vasseg_isense: two device rows and a bank of poly resistor strips above them."""

import os
import re

import gdstk

from drawing import (
    LI, LICON, M1, M2, M3, MCON, NPC, POLY, PSDM, RISER_PAD, ROOT, VIA_PAD, WELL_SPACE, DeviceRow,
    channel_gap, cut_array, hvi_over, pack_tracks, place_risers, port_label, rect, riser_positions,
    stub_spans, via_stack)

# Poly resistor marker and precision resistor implant
POLYRES, RPM = (66, 13), (86, 20)

SCHEMATIC = os.path.join(ROOT, "cells", "vasseg_isense.spice")

# Left to right in each row. The sampler switch and its dummy open the PMOS row beside the dp
# port, and the hold capacitor closes the NMOS row at the far end, away from dp. Each
# comparator's input pair is drawn common-centroid between two dummies.
NMOS = ["settle_down", "settle_starve", "settle_load", "settled_n",
        "sample_na", "sample_nb", "sample_n",
        "bit0_n", "bit1_n", "bit2_n"]
NMOS += [f"code{k}_n{s}" for k in range(1, 8) for s in "abc"]
NMOS += ["reference_switch", "offset_switch", "offset",
         "up_tail_switch", "up_tail", "dummy", "up_held_a", "up_level_a", "up_level_b", "up_held_b",
         "up_held_c", "up_level_c", "up_level_d", "up_held_d", "dummy",
         "down_tail_switch", "down_tail", "dummy", "down_level_a", "down_held_a", "down_held_b",
         "down_level_b", "down_level_c", "down_held_c", "down_held_d", "down_level_d", "dummy",
         "up_gain_n", "down_gain_n", "down_invert_n", "up_gate_na", "up_gate_nb", "up_gate_nc",
         "down_gate_na", "down_gate_nb", "down_gate_nc", "up_n", "down_n", "hold"]
PMOS = ["switch", "switch_dummy", "sample_pa", "sample_pb", "sample_p", "settle_up", "settled_p",
        "bit0_p", "bit1_p", "bit2_p"]
PMOS += [f"code{k}_p{s}" for k in range(1, 8) for s in "abc"]
PMOS += [f"up_select{k}" for k in range(1, 8)] + [f"down_select{k}" for k in range(1, 8)]
PMOS += ["up_mirror", "up_load", "up_reset", "down_mirror", "down_load", "down_reset",
         "up_gain_p", "down_gain_p", "down_invert_p", "up_gate_pa", "up_gate_pb", "up_gate_pc",
         "down_gate_pa", "down_gate_pb", "down_gate_pc"]
VDDL_PMOS = ["up_p", "down_p"]

# Each dummy matches one quarter of an input pair and has every terminal on vss, so that LVS
# drops it as a shorted device.
DUMMY = ("vss", "vss", "vss", 12, 12, 1)

PORTS = ["dp", "pwm_v", "phase_p", "en0", "en1", "en2", "auto_v", "ibias", "up", "down"]

# Inner nets that benches probe
PROBES = ["held", "sampled"]

# Resistor strips: 0.35 um poly, a 2.08 um contact head at each end, one strip every 1.0 um
STRIP_WIDTH = 0.35
HEAD = 2.08
STRIP_PITCH = 1.0
LEVEL_PITCH = 0.6

# The strips left to right. The sampler sits over the switch, then the down and up strings
# alternate strip by strip, so that a gradient across the bank moves both strings alike, and the
# reference strips close the bank.
SAMPLER = [f"sample_{k}" for k in range(1, 11)]
DOWN_STRING = ["down2_1", "down2_2", "down2_3", "down2_4", "down3", "down4", "down5", "down6", "down7"]
UP_STRING = ["up6_1", "up6_2", "up5", "up4", "up3", "up2", "up1_1", "up1_2", "shunt"]
REFERENCE = [f"reference_{k}" for k in range(1, 44)]

# Room between the PMOS row's n-well and the lowest jumper of the bank
BANK_SPACE = 2.0


def schematic_devices():
    """Transistors as drain, gate, source, w, l, nf, and resistor strips as (r0, r1, l), by name without the X."""
    devices, strips = {}, {}
    with open(SCHEMATIC) as handle:
        for line in handle:
            words = line.split()
            if not words or not words[0].startswith("X"):
                continue
            values = dict(re.findall(r"(\w+)=([0-9.]+)", line))
            if "res_high_po" in words[4]:
                strips[words[0][1:]] = (words[1], words[2], float(values["l"]))
            else:
                devices[words[0][1:]] = (words[1], words[2], words[3], float(values["w"]),
                                         float(values["l"]), int(values["nf"]))
    return devices, strips


def bank_order():
    strings = [name for pair in zip(DOWN_STRING, UP_STRING) for name in pair]
    return SAMPLER + strings + REFERENCE


def orient(strips, order):
    """The net at each end of each strip. A strip takes a net that an earlier strip put at one
    end to that same end, so a chain turns at every strip and each net stays at one end."""
    where, ends = {}, {}
    for name in order:
        r0, r1, _ = strips[name]
        if r1 in where and r0 not in where:
            bottom_net = r1 if where[r1] == "bottom" else r0
        else:
            bottom_net = r0 if where.get(r0) == "bottom" else r1
        top_net = r0 if bottom_net == r1 else r1
        ends[name] = {"top": top_net, "bottom": bottom_net}
        where.setdefault(top_net, "top")
        where.setdefault(bottom_net, "bottom")
    return ends


class Bank:
    """The resistor strips in one row, their jumpers and the metal-3 drops of the nets that leave.

    Strips hang from one top edge, so each has its contact heads at the top and at a bottom that
    depends on its length. Nets between strips are joined by metal-2 jumpers on packed levels
    above and below the strips. A net that devices or ports also use drops on metal 3 from its
    jumper or head into the channel between the device rows.
    """

    def __init__(self, strips, order, x0, leaving):
        self.strips, self.order = strips, order
        self.ends = orient(strips, order)
        self.x = {name: x0 + k * STRIP_PITCH for k, name in enumerate(order)}
        self.terminals = {}
        for name in order:
            for end in ("top", "bottom"):
                group = self.terminals.setdefault(self.ends[name][end], {"top": [], "bottom": []})
                group[end].append(self.x[name])

        # One drop a leaving net, each over a strip of its own
        used = set()
        self.drop_x = {}
        for net in leaving:
            group = self.terminals[net]
            candidates = group["top"] + group["bottom"]
            free = [x for x in candidates if x not in used]
            x = free[0] if free else candidates[0] + STRIP_PITCH / 2
            used.add(x)
            self.drop_x[net] = x

        # Jumper spans, drops included, packed onto levels
        self.span = {}
        for net, group in self.terminals.items():
            for end in ("top", "bottom"):
                xs = list(group[end])
                if xs and net in self.drop_x:
                    xs.append(self.drop_x[net])
                if len(set(xs)) > 1:
                    self.span[(net, end)] = (min(xs), max(xs))
        self.level = {}
        for end in ("top", "bottom"):
            lines = []
            for (net, side), (low, high) in sorted(self.span.items(), key=lambda item: item[1][0]):
                if side != end:
                    continue
                for k, last in enumerate(lines):
                    if low - last >= STRIP_PITCH:
                        lines[k] = high
                        self.level[(net, end)] = k
                        break
                else:
                    lines.append(high)
                    self.level[(net, end)] = len(lines) - 1
        self.bottom_levels = 1 + max([k for (_, end), k in self.level.items() if end == "bottom"], default=0)

    def level_y(self, net, end):
        k = self.level[(net, end)]
        if end == "top":
            return self.top + 0.6 + k * LEVEL_PITCH
        return self.floor_top - 0.6 - k * LEVEL_PITCH

    def draw(self, cell, floor):
        """Draw everything from y = floor upward."""
        self.floor_top = floor + 0.6 + self.bottom_levels * LEVEL_PITCH
        longest = max(self.strips[name][2] for name in self.order)
        self.top = self.floor_top + 2 * HEAD + longest + 0.3
        self.heads = {}
        for name in self.order:
            x, length = self.x[name], self.strips[name][2]
            self.heads[(name, "top")], self.heads[(name, "bottom")] = strip(cell, x, self.top, length)

        # Head metal carried to the jumper levels
        for name in self.order:
            x = self.x[name]
            for end in ("top", "bottom"):
                net = self.ends[name][end]
                if (net, end) in self.level:
                    y = self.level_y(net, end)
                    y0, y1 = self.heads[(name, end)]
                    rect(cell, M1, x - 0.13, min(y, y0), x + 0.13, max(y, y1))
                    via_stack(cell, x - VIA_PAD / 2, y - VIA_PAD / 2, x + VIA_PAD / 2, y + VIA_PAD / 2, "m1", "m2")
        for (net, end), (low, high) in self.span.items():
            y = self.level_y(net, end)
            rect(cell, M2, low - VIA_PAD / 2, y - VIA_PAD / 2, high + VIA_PAD / 2, y + VIA_PAD / 2)

        # Implants and markers over the whole bank
        left = self.x[self.order[0]] - STRIP_WIDTH / 2
        right = self.x[self.order[-1]] + STRIP_WIDTH / 2
        lowest = min(self.top - 2 * HEAD - self.strips[name][2] for name in self.order)
        rect(cell, RPM, left - 0.46, lowest - 0.2, right + 0.46, self.top + 0.2)
        rect(cell, PSDM, left - 0.11, lowest - 0.11, right + 0.11, self.top + 0.11)
        rect(cell, NPC, left - 0.095, lowest - 0.095, right + 0.095, self.top + 0.095)

    def drop(self, cell, net, track_y):
        """The net's metal-3 drop from its highest connection to y = track_y, with a via at each connection it passes."""
        x = self.drop_x[net]
        h = RISER_PAD / 2
        stops = []
        for end in ("top", "bottom"):
            if (net, end) in self.span:
                stops.append((self.level_y(net, end), "m2"))
            else:
                for name in self.order:
                    if self.ends[name][end] == net and self.x[name] == x:
                        y0, y1 = self.heads[(name, end)]
                        stops.append(((y0 + y1) / 2, "m1"))
        start = max(y for y, _ in stops)
        for y, metal in stops:
            via_stack(cell, x - h, y - h, x + h, y + h, metal, "m3")
        via_stack(cell, x - h, track_y - h, x + h, track_y + h, "m2", "m3")
        rect(cell, M3, x - h, track_y - h, x + h, start + h)
        return x

    def port_box(self, net):
        """A metal box of the net inside the bank, for a port label."""
        for end in ("top", "bottom"):
            if (net, end) in self.span:
                low, high = self.span[(net, end)]
                y = self.level_y(net, end)
                return (low - VIA_PAD / 2, y - VIA_PAD / 2, high + VIA_PAD / 2, y + VIA_PAD / 2), "m2"
        for name in self.order:
            for end in ("top", "bottom"):
                if self.ends[name][end] == net:
                    y0, y1 = self.heads[(name, end)]
                    return (self.x[name] - 0.13, y0, self.x[name] + 0.13, y1), "m1"
        raise KeyError(net)


def strip(cell, x, top, length):
    """One res_high_po_0p35 strip centred on x, hanging from y = top; returns the metal-1 y span of its top and bottom heads."""
    h = STRIP_WIDTH / 2
    bottom = top - 2 * HEAD - length
    rect(cell, POLY, x - h, bottom, x + h, top)
    rect(cell, POLYRES, x - h, bottom + HEAD, x + h, top - HEAD)
    heads = []
    for y0 in (top - HEAD, bottom):
        slot = y0 + 0.08 if y0 == bottom else y0
        rect(cell, LICON, x - 0.095, slot, x + 0.095, slot + 2.0)
        li0, li1 = (y0 - 0.08, top) if y0 != bottom else (bottom, bottom + HEAD + 0.08)
        rect(cell, LI, x - h, li0, x + h, li1)
        cut_array(cell, MCON, 0.17, 0.19, x - 0.085, li0 + 0.09, x + 0.085, li1 - 0.09)
        rect(cell, M1, x - 0.13, li0 + 0.025, x + 0.13, li1 - 0.025)
        heads.append((li0 + 0.025, li1 - 0.025))
    return heads


def place(cell, n_tracks, p_tracks):
    """Both rows with their devices, before the rows are finished."""
    devices, _ = schematic_devices()
    nrow = DeviceRow(cell, "n", 0.0, 1, n_tracks)
    prow = DeviceRow(cell, "p", channel_gap(n_tracks, p_tracks), -1, p_tracks)
    nrow.segment("vss")
    for name in NMOS:
        nrow.device(*(DUMMY if name == "dummy" else devices[name]))
    prow.segment("avin")
    for name in PMOS:
        prow.device(*devices[name])
    prow.segment("vddl", prow.cursor + WELL_SPACE)
    for name in VDDL_PMOS:
        prow.device(*devices[name])
    return nrow, prow


def widen(extents, net, x):
    low, high = extents.get(net, (x, x))
    extents[net] = (min(low, x), max(high, x))


def draw():
    _, strips = schematic_devices()
    order = bank_order()

    # A first placement in a scratch cell gives the stub positions for the bank and the tracks.
    scratch_n, scratch_p = place(gdstk.Cell("scratch"), [], [])
    n_nets, p_nets = stub_spans(scratch_n, {"vss"}), stub_spans(scratch_p, {"avin", "vddl"})
    leaving = [net for net in strips_nets(strips) if net in n_nets or net in p_nets]
    bank = Bank(strips, order, scratch_p.segments[0]["x0"] + 0.5, leaving)

    # Each leaving net drops onto the PMOS side's track where the PMOS row uses it.
    for net in leaving:
        widen(p_nets if net in p_nets else n_nets, net, bank.drop_x[net])
    shared = [net for net in n_nets if net in p_nets]
    joined = {net: (min(n_nets[net][0], p_nets[net][0]), max(n_nets[net][1], p_nets[net][1]))
              for net in shared}

    # A riser can land outside its net's stubs when others crowd the middle, so the tracks are
    # packed with the risers where place_risers will put them.
    for net, x in riser_positions(scratch_n, scratch_p, shared, bank.drop_x.values()).items():
        widen(joined, net, x)

    # ibias has a line of its own with an empty one beside it, as in vasseg_zcd. held and sampled
    # keep an empty line from the switching tracks, because 0.1 fF from sample_b to sampled moves
    # the held node by about 1 mV at 4.2 V.
    n_all = {**n_nets, **joined}
    n_tracks = ["ibias", "", "held", ""] + pack_tracks({net: span for net, span in n_all.items()
                                                 if net not in ("ibias", "held")})
    p_tracks = ["sampled", ""] + pack_tracks({net: span for net, span in {**p_nets, **joined}.items()
                                       if net != "sampled"})

    cell = gdstk.Cell("vasseg_isense")
    nrow, prow = place(cell, n_tracks, p_tracks)
    nrow.finish()
    prow.finish()

    # Bank above the PMOS row's n-wells
    well_top = max(seg["rail_box"][3] for seg in prow.segments) + 0.33
    bank.draw(cell, well_top + BANK_SPACE)
    taken = []
    for net in leaving:
        row = prow if net in p_nets else nrow
        x = bank.drop(cell, net, row.track_y(net))
        row.track_x.setdefault(net, []).append(x)
        taken.append(x)

    place_risers(cell, nrow, prow, shared, taken)
    nrow.draw_tracks()
    prow.draw_tracks()

    # Ports
    for net in PORTS:
        row = nrow if net in n_nets else prow
        port_label(cell, *row.track_box(net), net, "m2")
    for net in PROBES:
        row = prow if net in p_nets else nrow
        port_label(cell, *row.track_box(net), net, "m2", pin=False)
    box, metal = bank.port_box("pvin")
    port_label(cell, *box, "pvin", metal)
    port_label(cell, *prow.segments[0]["rail_box"], "avin", "m1")
    port_label(cell, *prow.segments[-1]["rail_box"], "vddl", "m1")
    port_label(cell, *nrow.segments[0]["rail_box"], "vss", "m1")
    hvi_over(cell)
    return cell


def strips_nets(strips):
    nets = []
    for r0, r1, _ in strips.values():
        for net in (r0, r1):
            if net not in nets:
                nets.append(net)
    return nets
