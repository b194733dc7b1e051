"""The unit segment: a seventh of each power array with its two drivers."""

import math

import gdstk

from drawing import (
    HVNTM, M1, M2, M3, M4, NWELL, SD, VIA, contact_row, cut_array, finger_row, guard_ring,
    hvi_over, port_label, rect, via_stack)


FINGER_W_P, FINGER_W_N = 5.0, 4.0     # driver finger widths: w/nf in cells/vasseg_drv_p.spice and _n.spice
POWER_W = 12.0                        # power-array finger width (cells/vasseg_unit.spice)
POWER_L = {"p": 0.5, "n": 0.65}       # power-array gate lengths (cells/vasseg_unit.spice)
DRIVER_L = 0.5
ROW_PITCH = 13.97                     # power rows: 12 um diffusion, gate bars both sides, a tap strip between
STRAP_SPACE = 0.4                     # metal-3 and metal-4 straps wider than 3 um keep 0.4 um apart
SLOT_GAP = 1.0                        # between the devices of a driver row

# Driver devices, left to right in slots; each column's net: "rail" (source to the row's tap
# strip) or a net of the driver. Slots hold (PMOS, NMOS) with their gate net.
DRIVERS = {
    "p": [  # vasseg_drv_p: NAND2(phase_p, en), middle inverter, final inverter into gate_p
        ("phase_p", ("nand_p_phase", 2, ["rail", "out1"]), ("nand_n_phase", 2, ["stack", "out1"])),
        ("en", ("nand_p_en", 2, ["rail", "out1"]), ("nand_n_en", 2, ["rail", "stack"])),
        ("out1", ("middle_p", 8, ["rail", "middle"]), ("middle_n", 4, ["rail", "middle"])),
        ("middle", ("final_p", 56, ["rail", "gate"]), ("final_n", 12, ["rail", "gate"])),
    ],
    "n": [  # vasseg_drv_n: NOR2(phase_nb, enb), middle inverter, final inverter into gate_n
        ("enb", ("nor_p_enb", 2, ["rail", "stack"]), ("nor_n_enb", 2, ["rail", "out1"])),
        ("phase_nb", ("nor_p_phase", 2, ["stack", "out1"]), ("nor_n_phase", 2, ["rail", "out1"])),
        ("out1", ("middle_p", 5, ["rail", "middle"]), ("middle_n", 2, ["rail", "middle"])),
        ("middle", ("final_p", 14, ["rail", "gate"]), ("final_n", 32, ["rail", "gate"])),
    ],
}


def row_length(nf, l):
    """Diffusion length of a row of nf fingers of gate length l between 0.29 um stripes."""
    return nf * (l + SD) + SD


def array_width(kind, nf):
    """Outer width of a power array's tap ring with its two gate spines, for rows of nf fingers."""
    return 2 * 0.41 + 2 * 2.0 + row_length(nf, POWER_L[kind])


def column_net(nets, j):
    """Net of column j of a device whose even columns carry nets[0] and odd ones nets[1]."""
    return nets[j % 2]


def draw_driver(kind, bus_x0, bus_x1):
    """One gate driver in its own coordinates, output bus at the bottom (y 0 to 1), PMOS row on top.

    Returns (cell, info): info holds the slots' jumper boxes (the inputs), the rails and the extent.
    """
    cell = gdstk.Cell(f"driver_{kind}")
    slots = DRIVERS[kind]
    bus = (0.0, 1.0)
    ptap = (1.5, 1.91)
    ny0 = ptap[1] + 0.5
    ny1 = ny0 + FINGER_W_N
    py0 = ny1 + 3.0
    py1 = py0 + FINGER_W_P
    ntap = (py1 + 0.5, py1 + 0.91)
    tracks = {"out1": (ny1 + 0.9, ny1 + 1.3), "middle": (ny1 + 1.7, ny1 + 2.1)}
    x = 0.0
    info = {"jumpers": {}}
    placed = []
    for gate_net, pdev, ndev in slots:
        width = row_length(max(pdev[1], ndev[1]), DRIVER_L)
        p = finger_row(cell, x, py0, pdev[1], FINGER_W_P, "p", gate="bottom")
        n = finger_row(cell, x, ny0, ndev[1], FINGER_W_N, "n", gate="top")
        placed.append((gate_net, pdev, ndev, p, n, x, width))
        # gate jumper: N gate strip up to P gate strip, near the slot's left edge
        jx = x + 0.3
        jump = (jx, n.gate_m1["top"][1], jx + 0.4, p.gate_m1["bottom"][3])
        rect(cell, M1, *jump)
        info["jumpers"][gate_net] = jump
        x += width + SLOT_GAP
    info["width"] = x - SLOT_GAP
    rect(cell, HVNTM, -0.185, ny0 - 0.185, info["width"] + 0.185, ny1 + 0.185)  # one hvntm over the NMOS row
    # rails: tap strips under the whole row, with the sources tied to them
    contact_row(cell, 0.0, ptap[0], info["width"], ptap[1], "ptap")
    contact_row(cell, 0.0, ntap[0], info["width"], ntap[1], "ntap")
    rect(cell, NWELL, -0.5, py0 - 0.81, info["width"] + 0.5, ntap[1] + 0.38)
    # m2 bands over the rows, by net, and the nets' vertical metal-3
    lower = {"p": (py0, py0 + 2.35), "n": (ny0, ny0 + 1.85)}
    upper = {"p": (py0 + 2.65, py1), "n": (ny0 + 2.15, ny1)}
    full = {"p": (py0, py1), "n": (ny0, ny1)}
    stripes = {}   # net -> list of m2 boxes
    for gate_net, pdev, ndev, p, n, x0, width in placed:
        for side, dev, row in (("p", pdev, p), ("n", ndev, n)):
            name, nf, nets = dev
            for j in range(nf + 1):
                net = column_net(nets, j)
                c0, c1 = row.column(j)
                if net == "rail":
                    if side == "p":
                        rect(cell, M1, c0, row.m1_y[1] - 0.1, c1, ntap[1])
                    else:
                        rect(cell, M1, c0, ptap[0], c1, row.m1_y[0] + 0.1)
            inner = [net for net in dict.fromkeys(nets) if net != "rail"]
            for net in inner:
                if len(inner) == 1:
                    band = full[side]
                else:  # a stack: its inner node on the rail side, the output on the channel side
                    band = (upper if (net == "stack") == (side == "p") else lower)[side]
                box = (row.x0, band[0], row.x1, band[1])
                rect(cell, M2, *box)
                stripes.setdefault(net, []).append(box)
                for j in range(nf + 1):
                    if column_net(nets, j) == net:
                        cut_array(cell, VIA, 0.15, 0.17, row.sd_x[j] - 0.075, max(band[0], row.m1_y[0]) + 0.085,
                                  row.sd_x[j] + 0.075, min(band[1], row.m1_y[1]) - 0.085)
    # join each net's m2 boxes in a row (the stack of the NAND or NOR) across the slot gap
    for net, boxes in stripes.items():
        for a in boxes:
            for b in boxes:
                low, high = max(a[1], b[1]), min(a[3], b[3])
                if a is not b and a[2] < b[0] and high - low > 0.3 and b[0] - a[2] <= SLOT_GAP + 1e-6:
                    rect(cell, M2, a[2] - 0.1, low, b[0] + 0.1, high)

    def strap(x0, x1, y0, y1, net):
        """Metal 3 from y0 to y1 with via2 onto every m2 box of net that it crosses."""
        rect(cell, M3, x0, y0, x1, y1)
        for b in stripes.get(net, []):
            ox0, ox1 = max(x0, b[0]), min(x1, b[2])
            oy0, oy1 = max(y0, b[1]), min(y1, b[3])
            if ox1 - ox0 > 0.37 and oy1 - oy0 > 0.37:
                via_stack(cell, ox0, oy0, ox1, oy1, "m2", "m3")

    def output_to_gate(x, net):
        """A metal-3 strap down the driving slot at x, then its channel track to the next gate."""
        strap(x, x + 0.8, ny0 + 0.2, py1 - 0.2, net)
        ty = tracks[net]
        jumper = info["jumpers"][net]
        rect(cell, M2, x, ty[0], jumper[2], ty[1])
        via_stack(cell, x, ty[0], x + 0.8, ty[1], "m2", "m3")
        via_stack(cell, jumper[0], ty[0], jumper[2], ty[1], "m1", "m2")

    # out1 down the middle of slot 0 to slot 2's gate, middle near slot 2's right edge to slot 3's
    s0 = next(slot for slot in placed if "out1" in slot[1][2] and "out1" in slot[2][2])
    s2, s3 = placed[2], placed[3]
    output_to_gate(s0[5] + 0.95, "out1")
    output_to_gate(s2[4].x1 - 1.0, "middle")
    # gate: straps from the final PMOS's drains down through the NMOS's to the bus
    x0f, wf = s3[5], s3[6]
    rect(cell, M2, min(bus_x0, 0.0), bus[0], max(bus_x1, info["width"]), bus[1])
    stripes["gate"].append((min(bus_x0, 0.0), bus[0], max(bus_x1, info["width"]), bus[1]))
    count = max(2, int(wf // 4.0))
    step = (wf - 1.0) / (count - 1)
    for i in range(count):
        gx0 = x0f + i * step
        gx0 = max(gx0, info["jumpers"]["middle"][2] + 0.5)
        strap(gx0, gx0 + 1.0, bus[0], py1 - 0.2, "gate")
    info.update(bus=bus, ptap=ptap, ntap=ntap, height=ntap[1] + 0.38, py=(py0, py1), ny=(ny0, ny1))
    return cell, info


def draw_array(cell, kind, x0, y0, rows, nf, strap_ends):
    """A power array of rows x nf fingers of 12 um, in a tap ring whose outer corner is (x0, y0).

    kind "p" (sources pvin, n-taps) or "n" (sources vss, p-taps). Gate strips on both sides of
    each row go to a metal-2 spine on each side. Metal-3 straps alternate source and drain across
    the rows; strap_ends = {"s": (y0, y1), "d": (y0, y1)} give their ends. Returns a dict of boxes.
    """
    tap = "ntap" if kind == "p" else "ptap"
    ring = 0.41
    spine_l = (x0 + ring + 0.5, x0 + ring + 1.5)
    xr = spine_l[1] + 0.5
    width = row_length(nf, POWER_L[kind])
    spine_r = (xr + width + 0.5, xr + width + 1.5)
    x1 = spine_r[1] + 0.5 + ring
    d0 = y0 + ring + 0.88
    ds = [d0 + k * ROW_PITCH for k in range(rows)]
    y1 = ds[-1] + POWER_W + 0.88 + ring
    guard_ring(cell, x0, y0, x1, y1, tap, width=ring)
    n_straps = 13
    ws = math.floor(((width - (n_straps - 1) * STRAP_SPACE) / n_straps) * 200) / 200
    straps = [("s" if i % 2 == 0 else "d", xr + i * (ws + STRAP_SPACE), xr + i * (ws + STRAP_SPACE) + ws) for i in range(n_straps)]
    taps = []
    for k, d in enumerate(ds):
        finger_row(cell, xr, d, nf, POWER_W, kind, l=POWER_L[kind], gate="both",
                   straps=[("s", d, d + 5.85), ("d", d + 6.15, d + POWER_W)])
        for side, yc in (("bottom", d - 0.395), ("top", d + POWER_W + 0.395)):
            rect(cell, M1, spine_l[0], yc - 0.13, spine_r[1], yc + 0.13)
            for sx in (spine_l, spine_r):
                via_stack(cell, sx[0], yc - 0.2, sx[1], yc + 0.2, "m1", "m2")
        if k < rows - 1:
            ty = (d + POWER_W + 0.78, d + POWER_W + 1.19)
            contact_row(cell, xr, ty[0], xr + width, ty[1], tap)
            taps.append(ty)
    for side_y in ((y0, y0 + ring), (y1 - ring, y1)):
        taps.append(side_y)
    for which, sx0, sx1 in straps:
        ey0, ey1 = strap_ends[which]
        via_stack(cell, sx0, ey0, sx1, ey1, "m3", "m4", aligned=True)
        bands = [(d, d + 5.85) if which == "s" else (d + 6.15, d + POWER_W) for d in ds]
        for b0, b1 in bands:
            if b0 >= ey0 and b1 <= ey1:
                via_stack(cell, sx0, b0, sx1, b1, "m2", "m3")
        if which == "s":
            for t0, t1 in taps:
                if t0 >= ey0 and t1 <= ey1:
                    via_stack(cell, sx0, t0, sx1, t1, "m1", "m3")
    for sx in (spine_l, spine_r):
        rect(cell, M2, sx[0], ds[0] - 0.595, sx[1], ds[-1] + POWER_W + 0.595)
    return {"box": (x0, y0, x1, y1), "spines": (spine_l, spine_r), "rows": ds, "xr": xr, "width": width,
            "straps": straps}


def draw():
    """vasseg_unit: PMOS array (4 x 50 fingers) and NMOS array (2 x 50) with their drivers, as in cells/vasseg_unit.spice."""
    cell = gdstk.Cell("vasseg_unit")
    side = 2.0               # metal-4 straps: avin on the left, vss on the right
    xd = side + 1.0          # drivers' left edge
    ring = 0.41
    # P array, its x, from the P driver's final slot
    slots_p = DRIVERS["p"]
    final_x = xd + sum(row_length(max(p[1], n[1]), DRIVER_L) + SLOT_GAP for _, p, n in slots_p[:-1])
    final_w = row_length(max(slots_p[-1][1][1], slots_p[-1][2][1]), DRIVER_L)
    array_w = array_width("p", 50)
    ax0 = final_x + (final_w - array_w) / 2
    ax0 = math.floor(ax0 * 200) / 200
    # The N array's longer gates make it wider than the P array. It shares the P array's right
    # edge and grows to the left over the N driver, so that both drivers and the vss strap stay put.
    n_array_width = array_width("n", 50)
    axn0 = round(ax0 + array_w - n_array_width, 3)
    cx0 = axn0 - ring - 0.9   # collector ring round the N array
    cx1 = axn0 + n_array_width + 0.9 + ring

    # N driver, mirrored: bus on top
    drv_n, info_n = draw_driver("n", axn0 + ring + 0.5 - xd, axn0 + n_array_width - ring - 0.5 - xd)
    hn = info_n["height"]
    cell.add(gdstk.Reference(drv_n, (xd, hn), x_reflection=True))
    bus_n = (hn - info_n["bus"][1], hn - info_n["bus"][0])

    # N array block
    vss_bar = (bus_n[1] + 0.4, bus_n[1] + 0.4 + 2.5)
    yc0 = vss_bar[0] + 0.3
    yp0 = yc0 + ring + 0.9
    d0n = yp0 + ring + 0.88
    dlast_n = d0n + ROW_PITCH
    yp1 = dlast_n + POWER_W + 0.88 + ring
    yc1 = yp1 + 0.9 + ring
    dn_bar = (yp1 + 0.4, yp1 + 0.4 + 2.5)
    dp_bar = (dn_bar[1] + 0.4, dn_bar[1] + 0.4 + 2.5)
    arr_n = draw_array(cell, "n", axn0, yp0, 2, 50, {"s": (vss_bar[0], yp1), "d": (d0n + 6.15, dn_bar[1])})
    guard_ring(cell, cx0, yc0, cx1, yc1, "ntap", width=ring, nwell=True)

    # P array block
    yq0 = dp_bar[1] + 0.4
    d0p = yq0 + ring + 0.88
    dlast_p = d0p + 3 * ROW_PITCH
    yq1 = dlast_p + POWER_W + 0.88 + ring
    pvin_bar = (yq1 - ring, yq1 - ring + 2.5)
    arr_p = draw_array(cell, "p", ax0, yq0, 4, 50, {"s": (yq0, pvin_bar[1]), "d": (dp_bar[0], dlast_p + POWER_W)})
    rect(cell, NWELL, ax0 - 0.33, yq0 - 0.33, ax0 + array_w + 0.33, yq1 + 0.33)

    # P driver on top, bus at its bottom
    drv_p, info_p = draw_driver("p", ax0 + ring + 0.5 - xd, ax0 + array_w - ring - 0.5 - xd)
    yd = pvin_bar[1] + 0.4
    cell.add(gdstk.Reference(drv_p, (xd, yd)))
    top = yd + info_p["height"]

    # spines reach the buses
    for sx in arr_p["spines"]:
        rect(cell, M2, sx[0], arr_p["rows"][0] - 0.595, sx[1], yd + info_p["bus"][1])
    for sx in arr_n["spines"]:
        rect(cell, M2, sx[0], bus_n[0], sx[1], arr_n["rows"][-1] + POWER_W + 0.595)

    # bars, metal 3 and 4
    bx0, bx1 = arr_p["xr"], arr_p["xr"] + arr_p["width"]
    right = max(cx1 + 0.33, xd + info_p["width"] + 0.5) + 1.0
    nx0 = min(bx0, arr_n["xr"])
    for bar in (pvin_bar, dp_bar):
        via_stack(cell, bx0, bar[0], bx1, bar[1], "m3", "m4", aligned=True)
    via_stack(cell, nx0, dn_bar[0], bx1, dn_bar[1], "m3", "m4", aligned=True)
    via_stack(cell, nx0, vss_bar[0], right + side, vss_bar[1], "m3", "m4", aligned=True)

    # side straps: avin left, vss right, full height, metal 1 to 4 where rails meet them
    rect(cell, M4, 0, 0, side, top)
    rect(cell, M4, right, 0, right + side, top)
    for y0r, y1r, info, mirror, base in ((info_p["ntap"][0], info_p["ntap"][1], info_p, False, yd),
                                         (info_n["ntap"][0], info_n["ntap"][1], info_n, True, hn)):
        a, b = (base - y1r, base - y0r) if mirror else (base + y0r, base + y1r)
        rect(cell, M1, 0, a, xd + 0.1, b)
        via_stack(cell, 0, a - 0.2, side, b + 0.2, "m1", "m4")
    for info, mirror, base in ((info_p, False, yd), (info_n, True, hn)):
        y0r, y1r = info["ptap"]
        a, b = (base - y1r, base - y0r) if mirror else (base + y0r, base + y1r)
        rect(cell, M1, xd + info["width"] - 0.1, a, right + side, b)
        via_stack(cell, right, a - 0.2, right + side, b + 0.2, "m1", "m4")
    # collector ring to avin
    arm = ((yc0 + yc1) / 2 - 0.5, (yc0 + yc1) / 2 + 0.5)
    rect(cell, M1, 0, arm[0], cx0 + ring, arm[1])
    via_stack(cell, 0, arm[0], side, arm[1], "m1", "m4")

    cell.flatten()
    # ports
    def flat_box(info, key, mirror, base):
        j = info["jumpers"][key]
        return (xd + j[0], base - j[3], xd + j[2], base - j[1]) if mirror else (xd + j[0], base + j[1], xd + j[2], base + j[3])

    for key, info, mirror, base in (("phase_p", info_p, False, yd), ("en", info_p, False, yd),
                                    ("phase_nb", info_n, True, hn), ("enb", info_n, True, hn)):
        port_label(cell, *flat_box(info, key, mirror, base), key, "m1")
    port_label(cell, bx0, dp_bar[0], bx1, dp_bar[1], "dp", "m4")
    port_label(cell, bx0, dn_bar[0], bx1, dn_bar[1], "dn", "m4")
    port_label(cell, bx0, pvin_bar[0], bx1, pvin_bar[1], "pvin", "m4")
    port_label(cell, bx0, vss_bar[0], bx1, vss_bar[1], "vss", "m4")
    port_label(cell, 0, 0, side, top, "avin", "m4")
    sp, sn = arr_p["spines"][0], arr_n["spines"][0]
    port_label(cell, sp[0], arr_p["rows"][0], sp[1], arr_p["rows"][-1], "gate_p", "m2", pin=False)
    port_label(cell, sn[0], arr_n["rows"][0], sn[1], arr_n["rows"][-1], "gate_n", "m2", pin=False)
    hvi_over(cell)
    return cell
