"""Layout of the level shifter (vasseg_ls) and the dead-time generator (vasseg_dtg)."""

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from vasseg_layout import (  # noqa: E402
    DIFF, HVNTM, LI, LICON, M1, M2, M3, MCON, NPC, NSDM, NWELL, POLY, PSDM,
    contact_row, cut_array, hvi_over, port_label, rect, via_stack, write)

# Source and drain stripes
OUTER, INNER = 0.29, 0.28
OUTER_CONTACT, INNER_CONTACT = 0.065, 0.055
STRIPE_CENTRE = OUTER_CONTACT + 0.085

# Gate bar, measured from the diffusion edge that faces the channel
BAR = (0.16, 0.49)
GATE_CONTACT = (0.24, 0.41)
GATE_LI = (0.21, 0.45)
GATE_NPC = (0.14, 0.51)
ENDCAP = 0.13

# The gate's metal-1 stub stands beside the outer stripe, clear of that stripe's via pad.
GATE_OFFSET = 0.5
DEVICE_SPACE = 0.3

# Taps and wells
TAP_SPACE = 0.4
TAP_HEIGHT = 0.41
WELL_ENCLOSURE = 0.33
WELL_PAST_BAR = 0.2
WELL_SPACE = 2.7

# Metal-2 tracks and metal-3 risers
TRACK_START = 0.8
TRACK_PITCH = 0.5
CHANNEL_SPACE = 0.6
VIA_PAD = 0.32
RISER_PAD = 0.37
RISER_SPACE = 0.8


def length(nf, l):
    """Diffusion length of nf fingers."""
    return 2 * OUTER + nf * l + (nf - 1) * INNER


def footprint(nf, l):
    """Width that a device takes in its row, gate stub included."""
    return length(nf, l) - STRIPE_CENTRE + GATE_OFFSET + VIA_PAD / 2


class Row:
    """One row of devices of one type, with a metal-2 channel on the side where its gates are contacted.

    Everything is drawn in row coordinates, where the diffusion lies below y = 0 and the gate bars
    and the channel above it. The row's facing (+1 or -1) maps that onto the cell, so a PMOS row
    above the NMOS row is the same drawing turned over. Each source or drain stripe and each gate
    gets a vertical metal-1 stub, either to the rail over the row's tap or to its net's track.
    """

    def __init__(self, cell, kind, origin, facing, tracks):
        self.cell = cell
        self.kind = kind
        self.origin = origin
        self.facing = facing
        self.tracks = track_lines(tracks)
        self.segments = []
        self.devices = []
        self.stubs = []
        self.track_x = {}
        self.cursor = 0.0

    # Coordinates

    def y(self, local):
        return self.origin + self.facing * local

    def local(self, y):
        return self.facing * (y - self.origin)

    def box(self, x0, y0, x1, y1):
        a, b = sorted((self.y(y0), self.y(y1)))
        return x0, a, x1, b

    def rect(self, layer, x0, y0, x1, y1):
        rect(self.cell, layer, *self.box(x0, y0, x1, y1))

    def track_y(self, net):
        return self.y(TRACK_START + self.tracks[net] * TRACK_PITCH)

    # Placement

    def segment(self, rail, x=0.0):
        """Start a run of devices that share one tap row and rail (and one n-well in a PMOS row)."""
        self.segments.append({"rail": rail, "x0": float("inf"), "x1": float("-inf"), "devices": []})
        self.cursor = x

    def skip(self, distance):
        self.cursor += distance

    def device(self, drain, gate, source, w, l, nf, gate_side="right", flip=False, at=None):
        """Place one transistor of nf fingers at the cursor (or at x = at) and return its extent in x.

        Stripes alternate source and drain from the left, or from the right with flip (odd nf).
        """
        finger = round(w / nf, 4)
        start = self.cursor if at is None else at
        x0 = start + footprint(nf, l) - length(nf, l) if gate_side == "left" else start
        x1 = x0 + length(nf, l)
        self.rect(DIFF, x0, -finger, x1, 0)

        # Gates and their bar
        gates = [x0 + OUTER + j * (l + INNER) for j in range(nf)]
        for g in gates:
            self.rect(POLY, g, -finger - ENDCAP, g + l, BAR[1])
            self.rect(LICON, g + l / 2 - 0.085, GATE_CONTACT[0], g + l / 2 + 0.085, GATE_CONTACT[1])
        self.rect(POLY, gates[0], BAR[0], gates[-1] + l, BAR[1])

        # Stripes
        centres = [x0 + STRIPE_CENTRE] + [g + l + INNER_CONTACT + 0.085 for g in gates]
        rail = self.segments[-1]["rail"]
        for j, c in enumerate(centres):
            net = source if ((nf - j) if flip else j) % 2 == 0 else drain
            cuts = cut_array(self.cell, LICON, 0.17, 0.17, *self.box(c - 0.085, -finger + 0.06, c + 0.085, -0.06))
            low, high = sorted(self.local(v) for v in (cuts[1], cuts[3]))
            self.rect(LI, c - 0.085, low - 0.08, c + 0.085, high + 0.08)
            cuts = cut_array(self.cell, MCON, 0.17, 0.19, *self.box(c - 0.085, low - 0.08, c + 0.085, high + 0.08))
            low, high = sorted(self.local(v) for v in (cuts[1], cuts[3]))
            self.stubs.append((net, c, low - 0.06, high + 0.06, net == rail))

        # Gate stub on the li strip over the gate contacts
        xg = centres[0] - GATE_OFFSET if gate_side == "left" else centres[-1] + GATE_OFFSET
        first, last = gates[0] + l / 2 - 0.165, gates[-1] + l / 2 + 0.165
        self.rect(LI, min(first, xg - 0.165), GATE_LI[0], max(last, xg + 0.165), GATE_LI[1])
        self.rect(MCON, xg - 0.085, GATE_CONTACT[0], xg + 0.085, GATE_CONTACT[1])
        self.stubs.append((gate, xg, GATE_CONTACT[0] - 0.06, GATE_CONTACT[1] + 0.06, gate == rail))

        extent = (min(x0, xg - VIA_PAD / 2), max(x1, xg + VIA_PAD / 2))
        placed = {"x0": x0, "x1": x1, "finger": finger, "gates": gates, "l": l}
        self.devices.append(placed)
        seg = self.segments[-1]
        seg["devices"].append(placed)
        seg["x0"] = min(seg["x0"], extent[0])
        seg["x1"] = max(seg["x1"], extent[1])
        self.cursor = extent[1] + DEVICE_SPACE
        return extent

    # Drawing

    def deepest(self):
        return max(d["finger"] for d in self.devices)

    def finish(self, tap=True):
        """Draw implants, taps, rails and wells, and every stub to its rail or track.

        tap=False leaves the tap row to a row drawn back to back with this one on the same rail.
        """
        tap_top = -(self.deepest() + TAP_SPACE)
        tap_bottom = tap_top - TAP_HEIGHT
        for seg in self.segments:
            x0 = min(d["x0"] for d in seg["devices"])
            x1 = max(d["x1"] for d in seg["devices"])
            deep = max(d["finger"] for d in seg["devices"])
            if self.kind == "n":
                self.rect(NSDM, x0 - 0.125, -deep - 0.125, x1 + 0.125, 0.125)
                self.rect(HVNTM, x0 - 0.185, -deep - 0.185, x1 + 0.185, 0.185)
            else:
                self.rect(PSDM, x0 - 0.125, -deep - 0.125, x1 + 0.125, 0.125)
                self.rect(NWELL, seg["x0"] - WELL_ENCLOSURE, tap_bottom - WELL_ENCLOSURE,
                          seg["x1"] + WELL_ENCLOSURE, BAR[1] + WELL_PAST_BAR)
            if tap:
                contact_row(self.cell, *self.box(seg["x0"], tap_bottom, seg["x1"], tap_top),
                            "ptap" if self.kind == "n" else "ntap")
            seg["rail_box"] = self.box(seg["x0"], tap_bottom, seg["x1"], tap_top)

            lefts = [g for d in seg["devices"] for g in d["gates"]]
            rights = [g + d["l"] for d in seg["devices"] for g in d["gates"]]
            self.rect(NPC, min(lefts) - 0.1, GATE_NPC[0], max(rights) + 0.1, GATE_NPC[1])

        rail = (tap_top + tap_bottom) / 2
        for net, x, low, high, to_rail in self.stubs:
            if to_rail:
                self.rect(M1, x - 0.13, rail, x + 0.13, high)
            else:
                top = TRACK_START + self.tracks[net] * TRACK_PITCH
                self.rect(M1, x - 0.13, low, x + 0.13, top + VIA_PAD / 2)
                self.via(net, x)

    def via(self, net, x):
        ty = self.track_y(net)
        h = VIA_PAD / 2
        via_stack(self.cell, x - h, ty - h, x + h, ty + h, "m1", "m2")
        self.track_x.setdefault(net, []).append(x)

    def channel_span(self, net):
        xs = [x for n, x, *_ in self.stubs if n == net]
        return min(xs), max(xs)

    def track_box(self, net):
        xs = self.track_x[net]
        ty = self.track_y(net)
        return min(xs) - RISER_PAD / 2, ty - VIA_PAD / 2, max(xs) + RISER_PAD / 2, ty + VIA_PAD / 2

    def draw_tracks(self):
        """One metal-2 track a net; nets that share a track line must keep apart."""
        spans = {}
        for net in self.track_x:
            box = self.track_box(net)
            rect(self.cell, M2, *box)
            spans[net] = (box[0], box[2])
        for a in spans:
            for b in spans:
                if a < b and self.tracks[a] == self.tracks[b]:
                    gap = max(spans[a][0], spans[b][0]) - min(spans[a][1], spans[b][1])
                    assert gap >= 0.3, f"{a} and {b} overlap on track line {self.tracks[a]}"


def track_lines(lines):
    """Track line index of each net, from a list of lines that each name one or more nets."""
    return {net: index for index, names in enumerate(lines) for net in names.split()}


def channel_gap(lower_lines, upper_lines):
    """Distance between the channel sides of two facing rows, for both rows' track lines."""
    return 2 * TRACK_START + (len(lower_lines) + len(upper_lines) - 2) * TRACK_PITCH + CHANNEL_SPACE


def mirrored(row, centre, edge, left, right):
    """Place devices outward from x = edge, gate stubs towards the centre, and the right ones as mirror images."""
    for devices, side in ((left, "left"), (right, "right")):
        x = edge
        for drain, gate, source, w, l in devices:
            x -= footprint(1, l)
            if side == "left":
                row.device(drain, gate, source, w, l, 1, gate_side="right", at=x)
            else:
                row.device(drain, gate, source, w, l, 1, gate_side="left", flip=True,
                           at=2 * centre - x - footprint(1, l))
            x -= DEVICE_SPACE


def riser(cell, lower, upper, net, x):
    """A metal-3 riser from a net's track in the lower row's channel to its track in the upper one."""
    y0, y1 = lower.track_y(net), upper.track_y(net)
    h = RISER_PAD / 2
    for row, ty in ((lower, y0), (upper, y1)):
        via_stack(cell, x - h, ty - h, x + h, ty + h, "m2", "m3")
        row.track_x.setdefault(net, []).append(x)
    rect(cell, M3, x - h, y0 - h, x + h, y1 + h)


def place_risers(cell, lower, upper, nets, taken=()):
    """Put each net's riser near the middle of the overlap of its two channel spans, clear of every other riser."""
    placed = list(taken)
    where = {}
    for net in nets:
        a, b = lower.channel_span(net), upper.channel_span(net)
        middle = (max(a[0], b[0]) + min(a[1], b[1])) / 2
        for step in range(2000):
            x = round((middle + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1)) * 200) / 200
            if all(abs(x - p) >= RISER_SPACE for p in placed):
                break
        placed.append(x)
        where[net] = x
        riser(cell, lower, upper, net, x)
    return where


def draw_level_shifter():
    cell = gdstk.Cell("vasseg_ls")

    # Track lines, counted from each row towards the other.
    # The empty line keeps the two latch tracks apart, since they swing in opposite directions.
    n_tracks = ["in inb", "lat_b lat", "out outb"]
    p_tracks = ["out outb", "lat_b", "", "lat", "in inb"]
    nrow = Row(cell, "n", 0.0, 1, n_tracks)
    prow = Row(cell, "p", channel_gap(n_tracks, p_tracks), -1, p_tracks)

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


def draw_deadtime_generator():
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
    nrow = Row(cell, "n", 0.0, 1, n_tracks)
    prow = Row(cell, "p", channel_gap(n_tracks, p_tracks), -1, p_tracks)
    bias = Row(cell, "n", -(deepest_logic + deepest_bias + 2 * TAP_SPACE + TAP_HEIGHT), -1, bias_tracks)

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

