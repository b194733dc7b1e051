"""Layer table and drawing helpers shared by every block of the Vasseg layout."""

import os

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds")

# GDS layer and datatype
NWELL, DIFF, TAP, POLY, LICON, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
LI, MCON, M1, VIA, M2, VIA2, M3, VIA3, M4, VIA4, M5 = (
    (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (71, 44), (72, 20))
NSDM, PSDM, HVI, HVNTM, BOUNDARY = (93, 44), (94, 20), (75, 20), (125, 20), (235, 4)
METALS = {"li": LI, "m1": M1, "m2": M2, "m3": M3, "m4": M4, "m5": M5}
ORDER = ["li", "m1", "m2", "m3", "m4", "m5"]
PIN, TEXT = 16, 5

# Cuts: (layer, size, space, enclosure by the metal below, enclosure by the metal above), the
# larger of each metal's two enclosures, so that a cut is legal in any direction.
CUTS = {"li": (LICON, 0.17, 0.17, 0.06, 0.08), "m1": (MCON, 0.17, 0.19, 0.0, 0.06),
        "m2": (VIA, 0.15, 0.17, 0.085, 0.085), "m3": (VIA2, 0.2, 0.2, 0.085, 0.065),
        "m4": (VIA3, 0.2, 0.2, 0.09, 0.065), "m5": (VIA4, 0.8, 0.8, 0.19, 0.31)}

# Fingers: each source/drain column is 0.29 um of diffusion, its licons 0.06 um from the gates
SD = 0.29


def nm(value):
    """um to an integer number of nm on the 5 nm grid."""
    return int(round(value * 200)) * 5


def um(value):
    return value / 1000


def rect(cell, layer, x0, y0, x1, y1):
    """A rectangle on (layer, datatype) between two corners in um, snapped to the grid."""
    a, b = sorted((nm(x0), nm(x1))), sorted((nm(y0), nm(y1)))
    if a[0] == a[1] or b[0] == b[1]:
        return None
    shape = gdstk.rectangle((um(a[0]), um(b[0])), (um(a[1]), um(b[1])), layer=layer[0], datatype=layer[1])
    cell.add(shape)
    return shape


def cut_array(cell, layer, size, space, x0, y0, x1, y1, aligned=False):
    """As many cuts as fit in the box, centred; returns the box (x0, y0, x1, y1) that they cover, or None.

    aligned=True puts them on one grid of the cut's pitch for the whole cell instead, so that two
    overlapping arrays give the same cuts.
    """
    s, p = nm(size), nm(size) + nm(space)
    counts = []
    for a, b in ((nm(x0), nm(x1)), (nm(y0), nm(y1))):
        if aligned:
            start = -(-a // p) * p
            n = max(0, (b - start - s) // p + 1)
        else:
            n = max(0, (b - a + nm(space)) // p)
            start = a + ((b - a) - (n * p - nm(space))) // 10 * 5 if n else a
        counts.append((n, start))
    (nx, sx), (ny, sy) = counts
    for i in range(nx):
        for j in range(ny):
            x, y = sx + i * p, sy + j * p
            cell.add(gdstk.rectangle((um(x), um(y)), (um(x + s), um(y + s)), layer=layer[0], datatype=layer[1]))
    if not nx * ny:
        return None
    return um(sx), um(sy), um(sx + (nx - 1) * p + s), um(sy + (ny - 1) * p + s)


class FingerRow:
    """What finger_row drew: its diffusion box (x0, y0, x1, y1), column centres sd_x, the columns' metal-1 span m1_y, gate_x and gate_m1."""

    def __init__(self, **kw):
        self.__dict__.update(kw)

    def column(self, j):
        """(x0, x1) of the metal-1 strip on source/drain column j (0 is a source)."""
        return self.sd_x[j] - 0.13, self.sd_x[j] + 0.13


def finger_row(cell, x, y, nf, w, kind, *, l=0.5, gate="top", straps=(), m1_columns=True):
    """Draw nf fingers of width w (diffusion from (x, y), gates vertical) with contacted columns, implants and gate bars; returns a FingerRow.

    kind is "n" (nfet_g5v0d10v5: nsdm and hvntm) or "p" (pfet_g5v0d10v5: psdm; the caller draws the
    n-well). gate is "top", "bottom", "both" or None: where a poly bar joins the gates, with licons,
    a li strip and a 0.26 um metal-1 strip (FingerRow.gate_m1 holds their boxes). Columns alternate
    source (even j) and drain (odd j); each has licons, li, mcons and a 0.26 um metal-1 strip
    inside the diffusion's height. straps is a list of ("s" or "d", y0, y1): a metal-2 strip over
    the row's width in that band, with vias to the source or drain columns.
    """
    pitch = l + SD
    width = nf * pitch + SD
    top = y + w
    rect(cell, DIFF, x, y, x + width, top)
    implant = NSDM if kind == "n" else PSDM
    rect(cell, implant, x - 0.125, y - 0.125, x + width + 0.125, top + 0.125)
    if kind == "n":
        rect(cell, HVNTM, x - 0.185, y - 0.185, x + width + 0.185, top + 0.185)
    sides = {"top": ["top"], "bottom": ["bottom"], "both": ["top", "bottom"], None: []}[gate]
    gx = [x + SD + i * pitch for i in range(nf)]
    ext_top = 0.56 if "top" in sides else 0.13
    ext_bottom = 0.56 if "bottom" in sides else 0.13
    for g in gx:
        rect(cell, POLY, g, y - ext_bottom, g + l, top + ext_top)
    gate_m1 = {}
    for side in sides:
        sign, edge = (1, top) if side == "top" else (-1, y)

        def band(a, b):
            return sorted((edge + sign * a, edge + sign * b))

        rect(cell, POLY, gx[0], band(0.23, 0.56)[0], gx[-1] + l, band(0.23, 0.56)[1])
        rect(cell, NPC, gx[0] - 0.1, band(0.21, 0.58)[0], gx[-1] + l + 0.1, band(0.21, 0.58)[1])
        cy0, cy1 = band(0.31, 0.48)
        for g in gx:
            c = g + l / 2
            rect(cell, LICON, c - 0.085, cy0, c + 0.085, cy1)
        lx0, lx1 = gx[0] + l / 2 - 0.165, gx[-1] + l / 2 + 0.165
        rect(cell, LI, lx0, cy0, lx1, cy1)
        cut_array(cell, MCON, 0.17, 0.19, lx0 + 0.06, cy0, lx1 - 0.06, cy1)
        my0, my1 = band(0.265, 0.525)
        rect(cell, M1, lx0, my0, lx1, my1)
        gate_m1[side] = (lx0, my0, lx1, my1)
    sd_x, m1_y = [], (y, top)
    for j in range(nf + 1):
        cx = x + j * pitch + SD / 2
        sd_x.append(cx)
        cuts = cut_array(cell, LICON, 0.17, 0.17, cx - 0.085, y + 0.06, cx + 0.085, top - 0.06)
        ly0, ly1 = cuts[1] - 0.08, cuts[3] + 0.08
        rect(cell, LI, cx - 0.085, ly0, cx + 0.085, ly1)
        if m1_columns:
            cuts = cut_array(cell, MCON, 0.17, 0.19, cx - 0.085, max(ly0, y), cx + 0.085, min(ly1, top))
            m1_y = (cuts[1] - 0.06, cuts[3] + 0.06)
            rect(cell, M1, cx - 0.13, m1_y[0], cx + 0.13, m1_y[1])
    for which, y0, y1 in straps:
        first = 0 if which == "s" else 1
        rect(cell, M2, x, y0, x + width, y1)
        for j in range(first, nf + 1, 2):
            cut_array(cell, VIA, 0.15, 0.17, sd_x[j] - 0.075, max(y0, m1_y[0]) + 0.085, sd_x[j] + 0.075, min(y1, m1_y[1]) - 0.085)
    return FingerRow(x0=x, y0=y, x1=x + width, y1=top, nf=nf, w=w, l=l, kind=kind, sd_x=sd_x, m1_y=m1_y, gate_x=gx, gate_m1=gate_m1)


def contact_row(cell, x0, y0, x1, y1, base="ptap", *, m1=True):
    """Licons filling the box with li over it; base "ptap" or "ntap" also draws the tap and its implant, and m1 adds mcons and metal 1.

    base "diff" or "poly" draws only the cuts and li (with npc for poly) over a base that the
    caller drew. The box is the base's; licons keep 0.06 um inside it.
    """
    if base in ("ptap", "ntap"):
        rect(cell, TAP, x0, y0, x1, y1)
        rect(cell, PSDM if base == "ptap" else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    inset = 0.06 if base != "poly" else 0.08
    cut_array(cell, LICON, 0.17, 0.17, x0 + inset, y0 + inset, x1 - inset, y1 - inset)
    if base == "poly":
        rect(cell, NPC, x0 - 0.02, y0 - 0.02, x1 + 0.02, y1 + 0.02)
    rect(cell, LI, x0, y0, x1, y1)
    if m1:
        cut_array(cell, MCON, 0.17, 0.19, x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06)
        rect(cell, M1, x0, y0, x1, y1)


def guard_ring(cell, x0, y0, x1, y1, kind="ptap", *, width=0.41, m1=True, nwell=False):
    """A contacted tap ring whose outer edge is the box; kind "ptap" or "ntap"; nwell=True adds an n-well ring 0.33 um beyond the tap.

    The four sides overlap at the corners; the side bars keep their cuts clear of the corners.
    """
    t = width
    for yy in (y0, y1 - t):
        contact_row(cell, x0, yy, x1, yy + t, kind, m1=m1)
    for xx in (x0, x1 - t):
        rect(cell, TAP, xx, y0, xx + t, y1)
        rect(cell, PSDM if kind == "ptap" else NSDM, xx - 0.125, y0 - 0.125, xx + t + 0.125, y1 + 0.125)
        cut_array(cell, LICON, 0.17, 0.17, xx + 0.06, y0 + t + 0.17, xx + t - 0.06, y1 - t - 0.17)
        rect(cell, LI, xx, y0, xx + t, y1)
        if m1:
            cut_array(cell, MCON, 0.17, 0.19, xx + 0.06, y0 + t + 0.19, xx + t - 0.06, y1 - t - 0.19)
            rect(cell, M1, xx, y0, xx + t, y1)
    if nwell:
        e = 0.33
        ring = gdstk.boolean(gdstk.rectangle((x0 - e, y0 - e), (x1 + e, y1 + e)),
                             gdstk.rectangle((x0 + t + e, y0 + t + e), (x1 - t - e, y1 - t - e)), "not",
                             layer=NWELL[0], datatype=NWELL[1])
        cell.add(*ring)


def via_stack(cell, x0, y0, x1, y1, bottom="m1", top="m2", *, aligned=False):
    """Every metal from bottom to top over the box, with as many cuts as fit between each pair.

    Metals are "li", "m1" to "m5"; each cut keeps the larger enclosure of its two metals inside the box.
    aligned=True puts the cuts on the cell-wide grid, for stacks that overlap one another.
    """
    layers = ORDER[ORDER.index(bottom):ORDER.index(top) + 1]
    for name in layers:
        rect(cell, METALS[name], x0, y0, x1, y1)
    for upper in layers[1:]:
        layer, size, space, below, above = CUTS[upper]
        e = max(below, above)
        cut_array(cell, layer, size, space, x0 + e, y0 + e, x1 - e, y1 - e, aligned)


def port_label(cell, x0, y0, x1, y1, name, layer="m1", *, pin=True):
    """Label the net name on a metal box of the top cell: a pin shape and text on the pin datatype, and text on the label datatype.

    pin=False gives only the text on the label datatype, for an inner net that benches probe.
    """
    number = METALS[layer][0]
    cx, cy = (nm(x0) + nm(x1)) // 10 * 5, (nm(y0) + nm(y1)) // 10 * 5
    if pin:
        rect(cell, (number, PIN), x0, y0, x1, y1)
        cell.add(gdstk.Label(name, (um(cx), um(cy)), layer=number, texttype=PIN))
    cell.add(gdstk.Label(name, (um(cx), um(cy)), layer=number, texttype=TEXT))


def hvi_over(cell, margin=0.5):
    """One hvi shape over the whole cell, margin beyond every other shape."""
    (x0, y0), (x1, y1) = cell.bounding_box()
    rect(cell, HVI, x0 - margin, y0 - margin, x1 + margin, y1 + margin)


def write(cell, name=None):
    """Write the cell alone to build/gds/NAME.gds."""
    os.makedirs(OUT, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = os.path.join(OUT, f"{name or cell.name}.gds")
    library.write_gds(path)
    return path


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
# Room between two nets on one track line, pads included
TRACK_GAP = 1.0


def length(nf, l):
    """Diffusion length of nf fingers."""
    return 2 * OUTER + nf * l + (nf - 1) * INNER


def footprint(nf, l):
    """Width that a device takes in its row, gate stub included."""
    return length(nf, l) - STRIPE_CENTRE + GATE_OFFSET + VIA_PAD / 2


class DeviceRow:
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


def riser_positions(lower, upper, nets, taken=()):
    """Each net's riser x, near the middle of the overlap of its two channel spans, clear of every other riser."""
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
    return where


def place_risers(cell, lower, upper, nets, taken=()):
    where = riser_positions(lower, upper, nets, taken)
    for net, x in where.items():
        riser(cell, lower, upper, net, x)
    return where


def stub_spans(row, rails):
    """x extent of every net's stubs in a row, the rails left out."""
    found = {}
    for net, x, _, _, _ in row.stubs:
        if net not in rails:
            low, high = found.get(net, (x, x))
            found[net] = (min(low, x), max(high, x))
    return found


def pack_tracks(extents):
    """Track lines for the nets, each line holding nets whose extents keep TRACK_GAP apart."""
    lines = []
    for net, (low, high) in sorted(extents.items(), key=lambda item: item[1][0]):
        for line in lines:
            if low - line["end"] >= TRACK_GAP:
                line["nets"].append(net)
                line["end"] = high
                break
        else:
            lines.append({"nets": [net], "end": high})
    return [" ".join(line["nets"]) for line in lines]
