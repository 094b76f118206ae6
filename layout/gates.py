# Vanlume enable gates

import os

import pya

import parts
from netlist import read_subckt
from parts import contact, rect, snap, via

NETLIST = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "ip", "enable.spice")

# row frame, from the row's lower edge
N_BOTTOM = 1.9
P_TOP = 8.6
ROW = 10.9
TRACKS = (4.62, 5.24, 5.86)
GAP = 1.1
FIRST_DRAIN = 0.66


class Sizes:
    """One cell's devices as the netlist sizes them, each drawn once."""

    def __init__(self, name):
        self.name = name
        self.devices = {device.name: device for device in read_subckt(NETLIST, name)[1]}
        self.drawn = set()

    def __getitem__(self, name):
        if name in self.drawn:
            raise RuntimeError(f"gates: {self.name} draws {name} twice")
        self.drawn.add(name)
        return self.devices[name]

    def check(self):
        missing = sorted(set(self.devices) - self.drawn)
        if missing:
            raise RuntimeError(f"gates: {self.name} leaves {', '.join(missing)} of {NETLIST} undrawn")


def rails(cell, x1, x2, y):
    """Lay the row's ptap and ntap rails from x1 to x2, and the well over its pmos."""
    length = snap(x2 - x1)
    for name, bottom in (("ptap1", y), ("ntap1", y + ROW - 1.3)):
        variant = cell.layout().create_cell(name, parts.LIBRARY, {"w": "1u", "l": f"{length:.3f}u"})
        place = pya.DTrans(pya.DTrans.R90, pya.DVector(x1 + length, bottom))
        cell.insert(pya.DCellInstArray(variant.cell_index(), place))
        rect(cell, "Metal1", x1, bottom + 0.08, x2, bottom + 0.92)
    rect(cell, "NWell", x1 - 0.24, y + 5.9, x2 + 0.24, y + ROW)
    return {"vss": pya.DBox(x1, y + 0.08, x2, y + 0.92), "vdd": pya.DBox(x1, y + ROW - 1.22, x2, y + ROW - 0.38)}


def nmos(cell, device, x, y):
    return parts.switch(cell, "nmos", x, y + N_BOTTOM, device.w, device.ng, flip=True, length=device.l)


def pmos(cell, device, x, y):
    height = device.w / device.ng
    return parts.switch(cell, "pmos", x, y + P_TOP - height, device.w, device.ng, length=device.l)


def to_vss(cell, device, y):
    rect(cell, "Metal1", device["source"].left, y + 0.5, device["source"].right, device["source"].top)


def to_vdd(cell, device, y):
    rect(cell, "Metal1", device["source"].left, device["source"].bottom, device["source"].right, y + ROW - 0.8)


def activ_width(layout, kind, device):
    variant = layout.create_cell(kind, parts.LIBRARY, {"w": f"{device.w:.2f}u", "l": f"{device.l:.2f}u",
                                                       "ng": str(device.ng)})
    return variant.dbbox_per_layer(layout.layer(*parts.LAYERS["Activ"])).right


def column(cell, x, y, n=None, p=None, track=0):
    """An nmos under a pmos at x with their gates joined; the input on Metal3 at the track, left of them."""
    placed = {"n": nmos(cell, n, x, y) if n else None, "p": pmos(cell, p, x, y) if p else None}
    bars = [placed[side]["gate"] for side in ("n", "p") if placed[side]]
    left, right = max(bar.left for bar in bars), min(bar.right for bar in bars)
    if right - left < 0.26:
        raise RuntimeError(f"gates: the gates at x {x:.2f} do not line up")
    level = y + TRACKS[track]
    bottom = min([bar.bottom for bar in bars] + [level - 0.15])
    top = max([bar.top for bar in bars] + [level + 0.15])
    rect(cell, "Metal1", min(bar.left for bar in bars), bottom, left + 0.26, top)
    rect(cell, "Metal1", x - 0.75, level - 0.15, left + 0.26, level + 0.15)
    contact(cell, "Metal1", "Metal3", x - 0.55, level)
    widths = [placed[side]["activ"].right for side in ("n", "p") if placed[side]]
    placed.update({"in": pya.DPoint(x - 0.55, level), "x": x, "y": y, "right": max(widths)})
    return placed


def output(cell, col, track):
    """Join the column's drains on Metal2 at its first drain strip, up to Metal3 at the track."""
    x = col["x"] + FIRST_DRAIN
    level = col["y"] + TRACKS[track]
    ends = [level - 0.2, level + 0.2]
    for side in ("n", "p"):
        if col[side]:
            ends += [col[side]["drain"].bottom, col[side]["drain"].top]
    rect(cell, "Metal2", x - 0.13, min(ends), x + 0.13, max(ends))
    contact(cell, "Metal2", "Metal3", x, level)
    return pya.DPoint(x, level)


def track(cell, y, x1, x2, metal="Metal3"):
    """A straight wire along x at y."""
    rect(cell, metal, min(x1, x2) - 0.2, y - 0.15, max(x1, x2) + 0.2, y + 0.15)


def riser(cell, point, y, metal="Metal4"):
    """Take a Metal3 pad up to Metal4 and run it along y to the given level."""
    contact(cell, "Metal3", metal, point.x, point.y)
    rect(cell, metal, point.x - 0.15, min(point.y, y) - 0.15, point.x + 0.15, max(point.y, y) + 0.15)
    return pya.DPoint(point.x, y)


def drains_joined(cell, a, b, level):
    """Join two devices' drain bars on Metal2 along one edge of their Activ, at level."""
    rect(cell, "Metal2", min(a["drain"].left, b["drain"].left), level - 0.13,
         max(a["drain"].right, b["drain"].right), level + 0.13)


def series(cell, upper, lower, level, edge):
    """Join upper's source bar to lower's first drain through Metal2 at level, entering lower's drain at edge."""
    x = upper["source"].left + 0.08
    rect(cell, "Metal1", x - 0.2, level - 0.2, x + 0.2, level + 0.2)
    contact(cell, "Metal1", "Metal2", x, level)
    drain = lower["drain"].left + 0.13 if lower["drain"].height() >= 0.5 else lower["drain"].left + 0.18
    rect(cell, "Metal2", min(x, drain) - 0.2, level - 0.15, max(x, drain) + 0.2, level + 0.15)
    rect(cell, "Metal2", drain - 0.13, min(level, edge), drain + 0.13, max(level, edge))


def nand2(cell, x, y, a, b, tracks):
    """A two-input NAND: b's column at x, a's right of it with the output; a is the input nearest the output."""
    nb, pb = b
    na, pa = a
    col_b = column(cell, x, y, nb, pb, tracks[1])
    col_a = column(cell, col_b["right"] + GAP, y, na, pa, tracks[0])
    to_vss(cell, col_b["n"], y)
    to_vdd(cell, col_b["p"], y)
    to_vdd(cell, col_a["p"], y)
    series(cell, col_a["n"], col_b["n"], y + N_BOTTOM - 0.4, y + N_BOTTOM + 0.2)
    drains_joined(cell, col_a["p"], col_b["p"], y + P_TOP - 0.13)
    out = output(cell, col_a, tracks[2])
    return {"a": col_a["in"], "b": col_b["in"], "out": out, "right": col_a["right"]}


def nor2(cell, x, y, a, b, tracks):
    """A two-input NOR: b's column at x, a's right of it with the output; a's pmos is nearest the output."""
    nb, pb = b
    na, pa = a
    col_b = column(cell, x, y, nb, pb, tracks[1])
    col_a = column(cell, col_b["right"] + GAP, y, na, pa, tracks[0])
    to_vss(cell, col_b["n"], y)
    to_vss(cell, col_a["n"], y)
    to_vdd(cell, col_b["p"], y)
    series(cell, col_a["p"], col_b["p"], y + P_TOP + 0.4, y + P_TOP - 0.2)
    drains_joined(cell, col_a["n"], col_b["n"], y + N_BOTTOM + 0.13)
    out = output(cell, col_a, tracks[2])
    return {"a": col_a["in"], "b": col_b["in"], "out": out, "right": col_a["right"]}


def inverter(cell, x, y, n, p, tracks):
    col = column(cell, x, y, n, p, tracks[0])
    to_vss(cell, col["n"], y)
    to_vdd(cell, col["p"], y)
    return {"a": col["in"], "out": output(cell, col, tracks[1]), "right": col["right"]}


def resistor(cell, device, x, y):
    """An rppd lying along x, its body's lower left corner at (x, y); returns its left and right Metal1 ends."""
    params = {"w": f"{device.w}u", "l": f"{device.l}u", "b": "0", "ps": "0.18u"}
    variant = cell.layout().create_cell("rppd", parts.LIBRARY, params)
    cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(pya.DTrans.R90, pya.DVector(x + device.l, y))))
    ends = (pya.DBox(x - 0.43, y + 0.02, x - 0.13, y + device.w - 0.02),
            pya.DBox(x + device.l + 0.13, y + 0.02, x + device.l + 0.43, y + device.w - 0.02))
    return ends


def end_pad(cell, end, top="Metal4"):
    """Bring a resistor's end up to the given metal; returns the pad's centre."""
    centre = end.center()
    via(cell, "Metal1", top, end.left, end.bottom, end.right, end.top)
    for metal in parts.METALS[1:parts.METALS.index(top) + 1]:
        rect(cell, metal, min(end.left, centre.x - 0.2), end.bottom, max(end.right, centre.x + 0.2), end.top)
    return centre


def capacitor(cell, device, x, y, feed):
    """A cap_cmim with its Metal5 plate's lower left corner at (x, y); its top plate fed from an island beside it.

    The island sits right of the plate at its lower edge ("right"), right of it at its upper edge ("upper
    right"), left of it at its lower edge ("left"), or over the plate's upper left corner ("top"). Returns
    the island's box and the plate's box.
    """
    side = device.w
    mim = parts.cmim(cell, x + 0.6, y + 0.6, side)
    plate = pya.DBox(x, y, x + side + 1.2, y + side + 1.2)
    if feed == "top":
        island = pya.DBox(x + 0.6, plate.top + 0.4, x + 2.6, plate.top + 2.4)
        rect(cell, "TopMetal1", island.left, mim.top - 1.0, island.right, island.top)
    elif feed == "left":
        island = pya.DBox(x - 2.4, y + 0.6, x - 0.4, y + 2.6)
        rect(cell, "TopMetal1", island.left, island.bottom, mim.left + 1.0, island.top)
    else:
        bottom = y + 0.6 if feed == "right" else mim.top - 2.0
        island = pya.DBox(plate.right + 0.4, bottom, plate.right + 2.4, bottom + 2.0)
        rect(cell, "TopMetal1", mim.right - 1.0, island.bottom, island.right, island.top)
    via(cell, "Metal3", "TopMetal1", island.left, island.bottom, island.right, island.top)
    return island, plate


def aoi21(cell, x, y, a, b, c, tracks):
    """Not (a and b, or c): b's column at x, then a's, then c's with the output; a is b's upper nmos."""
    col_b = column(cell, x, y, *b, tracks[1])
    col_a = column(cell, col_b["right"] + GAP, y, *a, tracks[0])
    col_c = column(cell, col_a["right"] + GAP, y, *c, tracks[2])
    to_vss(cell, col_b["n"], y)
    to_vss(cell, col_c["n"], y)
    to_vdd(cell, col_b["p"], y)
    to_vdd(cell, col_a["p"], y)
    series(cell, col_a["n"], col_b["n"], y + N_BOTTOM - 0.4, y + N_BOTTOM + 0.2)
    drains_joined(cell, col_a["p"], col_b["p"], y + P_TOP - 0.13)
    series(cell, col_c["p"], col_a["p"], y + P_TOP + 0.4, y + P_TOP - 0.2)
    drains_joined(cell, col_a["n"], col_c["n"], y + N_BOTTOM + 0.13)
    out = output(cell, col_c, tracks[3])
    return {"a": col_a["in"], "b": col_b["in"], "c": col_c["in"], "out": out, "right": col_c["right"]}


def stack_drive(layout):
    """M2's stack switch drive: cm, the stack gate, the boost, on and its delay in one row, Cd over them."""
    cell = layout.create_cell("vanlume_stack_drive")
    sizes = Sizes("vanlume_stack_drive")

    # place the gates from the stack gate rightwards
    stack = nor2(cell, 0.9, 0.0, (sizes["Ns1"], sizes["Ps1"]), (sizes["Ns2"], sizes["Ps2"]), (0, 1, 2))
    boost = nand2(cell, stack["right"] + GAP, 0.0, (sizes["Nb1"], sizes["Pb1"]), (sizes["Nb2"], sizes["Pb2"]),
                  (0, 2, 1))
    dly_n = inverter(cell, boost["right"] + GAP, 0.0, sizes["Nd3"], sizes["Pd3"], (1, 2))
    dly = inverter(cell, dly_n["right"] + GAP, 0.0, sizes["Nd2"], sizes["Pd2"], (2, 1))
    dn = inverter(cell, dly["right"] + GAP, 0.0, sizes["Nd1"], sizes["Pd1"], (0, 1))
    on = inverter(cell, dn["right"] + GAP, 0.0, sizes["No"], sizes["Po"], (1, 0))
    on_n = nand2(cell, on["right"] + GAP, 0.0, (sizes["Na1"], sizes["Pa1"]), (sizes["Na2"], sizes["Pa2"]), (0, 2, 1))
    width = snap(on_n["right"] + 0.9)

    # put cm's inverter left of the stack gate, on on's track
    widest = max(activ_width(layout, "nmos", sizes.devices["Nm"]), activ_width(layout, "pmos", sizes.devices["Pm"]))
    x = snap(0.9 - GAP - widest)
    cm = inverter(cell, x, 0.0, sizes["Nm"], sizes["Pm"], (0, 2))
    left = snap(x - 1.5)
    supply = rails(cell, left, width, 0.0)

    # wire the row
    track(cell, TRACKS[0], cm["a"].x, on["out"].x)
    track(cell, TRACKS[1], on["a"].x, on_n["out"].x)
    track(cell, TRACKS[1], dly_n["a"].x, dly["out"].x)
    track(cell, TRACKS[2], boost["b"].x, dly_n["out"].x)

    # delay on through Rd into Cd
    body = dn["out"].x - 0.28 - sizes.devices["Rd"].l
    low, high = resistor(cell, sizes["Rd"], snap(body), ROW + 0.7)
    _, plate = capacitor(cell, sizes["Cd"], -1.8, ROW + 2.1, "right")
    island = pya.DBox(plate.right + 0.4, plate.bottom + 0.6, plate.right + 2.4, plate.bottom + 2.6)
    level = ROW + 1.65
    riser(cell, dn["out"], end_pad(cell, high).y)
    start = end_pad(cell, low)
    riser(cell, dly["a"], level)
    rect(cell, "Metal4", start.x - 0.15, start.y - 0.15, start.x + 0.15, level + 0.15)
    track(cell, level, start.x, island.center().x, "Metal4")
    rect(cell, "Metal4", island.center().x - 0.15, level, island.center().x + 0.15, island.top)

    # tie Cd's plate and the ptap rail to a vss spine left of the stack gate
    spine = pya.DBox(-0.6, -0.5, -0.1, plate.top - 1.0)
    rect(cell, "Metal4", spine.left, spine.bottom, spine.right, spine.top)
    via(cell, "Metal1", "Metal4", spine.left, supply["vss"].bottom, spine.right, supply["vss"].top)
    via(cell, "Metal4", "Metal5", spine.left, plate.bottom + 1.0, spine.right, plate.bottom + 3.0)

    # bring the inputs kk and pd_b to the right end over the pmos
    ends = {}
    for name, pad, level in (("kk", stack["b"], 8.2), ("pd_b", on_n["b"], 7.4)):
        rect(cell, "Metal3", pad.x - 0.15, pad.y, pad.x + 0.15, level)
        track(cell, level, pad.x, width + 0.5)
        ends[name] = ("Metal3", pya.DPoint(width + 0.5, level))

    # put Cm left of the row, cm on its Metal5 plate at cm's track, vb1 on an island at its left
    island, plate = capacitor(cell, sizes["Cm"], snap(left - 7.2), snap(TRACKS[2] - 2.85), "left")
    tab = plate.right - 0.3
    track(cell, TRACKS[2], tab, cm["out"].x)
    contact(cell, "Metal3", "Metal5", tab, TRACKS[2])
    ends["vb1"] = ("Metal4", pya.DPoint(island.center().x, island.bottom))

    # take en, stack_n and boost_n below the row
    for name, pad in (("en", on_n["a"]), ("stack_n", stack["out"]), ("boost_n", boost["out"])):
        ends[name] = ("Metal4", riser(cell, pad, -0.5))

    # feed the ntap rail from its right end
    feed = via(cell, "Metal1", "Metal4", width - 0.6, supply["vdd"].bottom, width + 0.4, supply["vdd"].top)
    rect(cell, "Metal4", feed.left, -0.5, feed.right, feed.top)
    ends["vdd"] = ("Metal4", pya.DPoint(feed.center().x, -0.5))
    ends["vss"] = ("Metal4", pya.DPoint(spine.center().x, -0.5))
    sizes.check()
    return cell, ends


def jog(cell, start, points, metal="Metal4"):
    """A wire of 0.3 um from start through each point in turn, every step straight."""
    if isinstance(start, pya.DPoint):
        start = (start.x, start.y)
    for (x1, y1), (x2, y2) in zip([start] + points, points):
        rect(cell, metal, min(x1, x2) - 0.15, min(y1, y2) - 0.15, max(x1, x2) + 0.15, max(y1, y2) + 0.15)


def kick(layout):
    """M3's kick: Ck1 and Ce at the bottom, Pk3's row over them, the gates' row on top, k's resistors at the left."""
    cell = layout.create_cell("vanlume_kick")
    sizes = Sizes("vanlume_kick")
    low, high = 16.3, 16.3 + ROW + 5.0

    # put Ck1 and Ce on the plate below, k1 fed from Ck1's upper left corner
    k1_island, k1_plate = capacitor(cell, sizes["Ck1"], 0.0, 0.0, "top")
    kdr_island, kdr_plate = capacitor(cell, sizes["Ce"], k1_plate.right + 1.3, 0.0, "top")
    rect(cell, "Metal5", 1.0, -1.6, kdr_plate.right - 0.3, 0.5)

    # run k's path beside the rows: Rk2 from k to k1, Rk1 from k1 to kd level with Pk3's drain
    k_end, k1_end = resistor(cell, sizes["Rk2"], 1.0, 18.4)
    via(cell, "Metal1", "Metal5", k_end.left, k_end.bottom, k_end.right, k_end.top)
    rect(cell, "Metal5", -1.5, k_end.bottom, k_end.right, k_end.top)
    p_bottom = low + P_TOP - sizes.devices["Pk3"].w / sizes.devices["Pk3"].ng
    k1_near, kd_end = resistor(cell, sizes["Rk1"], 3.6, p_bottom)
    kg_end, k1_far = resistor(cell, sizes["Rfc"], 1.0, 25.6)
    for end in (k1_end, k1_near, k1_far):
        via(cell, "Metal1", "Metal3", end.left, end.bottom, end.right, end.top)
    rect(cell, "Metal3", k1_end.left, k1_island.top - 0.5, k1_island.right, k1_far.top)
    rect(cell, "Metal3", k1_end.left, k1_near.bottom, k1_near.right, max(k1_end.top, k1_near.top))
    via(cell, "Metal1", "Metal2", kd_end.left, kd_end.bottom, kd_end.right, kd_end.top)

    # place Pk3 over the k1 pull-down pair and Nk3
    pk3 = column(cell, 6.9, low, None, sizes["Pk3"], 2)
    to_vdd(cell, pk3["p"], low)
    rect(cell, "Metal2", kd_end.left, kd_end.bottom, pk3["p"]["drain"].left + 0.4, kd_end.top)
    nkr2 = column(cell, 8.4, low, sizes["Nkr2"], None, 1)
    nkr1 = column(cell, nkr2["right"] + GAP, low, sizes["Nkr1"], None, 0)
    nk3 = column(cell, 14.4, low, sizes["Nk3"], None, 0)
    to_vss(cell, nkr2["n"], low)
    to_vss(cell, nk3["n"], low)
    series(cell, nkr1["n"], nkr2["n"], low + N_BOTTOM - 0.4, low + N_BOTTOM + 0.2)
    track(cell, low + TRACKS[0], nkr1["in"].x, nk3["in"].x)
    k1_pull = output(cell, nkr1, 1)
    kf = output(cell, nk3, 1)
    lower = rails(cell, 5.8, pk3["right"] + 0.6, low)

    # place the gates' row
    x = 1.8
    kk_n = inverter(cell, x, high, sizes["Ns3"], sizes["Ps3"], (0, 1))
    kk = inverter(cell, kk_n["right"] + GAP, high, sizes["Ns4"], sizes["Ps4"], (1, 2))
    pfc = column(cell, kk["right"] + GAP, high, None, sizes["Pfc"], 0)
    to_vdd(cell, pfc["p"], high)
    kg = output(cell, pfc, 2)
    fa_n = nand2(cell, pfc["right"] + GAP, high, (sizes["Nfa"], sizes["Pfa"]), (sizes["Nfb"], sizes["Pfb"]), (1, 2, 0))
    kdly = inverter(cell, fa_n["right"] + GAP, high, sizes["Ne3"], sizes["Pe3"], (0, 2))
    kdn = inverter(cell, kdly["right"] + GAP, high, sizes["Ne2"], sizes["Pe2"], (1, 2))
    kon = inverter(cell, kdn["right"] + GAP, high, sizes["Ne1"], sizes["Pe1"], (0, 1))
    kh_n = aoi21(cell, kon["right"] + GAP, high, (sizes["Nk1"], sizes["Pk1"]), (sizes["Nk2"], sizes["Pk2"]),
                 (sizes["Nk6"], sizes["Pk6"]), (2, 1, 2, 0))
    sr3c = inverter(cell, kh_n["right"] + GAP, high, sizes["Nc1"], sizes["Pc1"], (1, 2))
    upper = rails(cell, 1.2, max(sr3c["right"] + 0.6, lower["vdd"].right), high)

    # wire the gates' row
    track(cell, high + TRACKS[1], kk_n["out"].x, kk["a"].x)
    track(cell, high + TRACKS[0], pfc["in"].x, fa_n["out"].x)
    track(cell, high + TRACKS[2], fa_n["b"].x, kdly["out"].x)
    track(cell, high + TRACKS[1], fa_n["a"].x, kon["out"].x)
    track(cell, high + TRACKS[0], kon["a"].x, kh_n["out"].x)
    track(cell, high + TRACKS[2], kh_n["c"].x, sr3c["out"].x)

    # tap k for kk's inverter from Ck's plate at the row's band
    tap = kk_n["a"]
    rect(cell, "Metal5", -1.5, tap.y - 0.3, 0.5, tap.y + 0.3)
    contact(cell, "Metal3", "Metal5", 0.2, tap.y)
    track(cell, tap.y, 0.2, tap.x)

    # delay kh_n through Re into Ce
    lane_b, lane_a = low + ROW + 3.2, low + ROW + 0.7
    kdr_end, kdn_end = resistor(cell, sizes["Re"], kdly["a"].x + 0.28, lane_b)
    kdr_pad, kdn_pad = end_pad(cell, kdr_end), end_pad(cell, kdn_end)
    riser(cell, kdly["a"], kdr_pad.y)
    jog(cell, kdr_pad, [(kdr_pad.x, low - 0.4), (kdr_island.center().x, low - 0.4),
                        (kdr_island.center().x, kdr_island.top - 0.5)])
    riser(cell, kdn["out"], high - 0.6)
    contact(cell, "Metal3", "Metal4", kdn["out"].x, high - 0.6)
    track(cell, high - 0.6, kdn["out"].x, kdn_pad.x)
    contact(cell, "Metal3", "Metal4", kdn_pad.x, high - 0.6)
    jog(cell, kdn_pad, [(kdn_pad.x, high - 0.6)])

    # drive Pk3's gate from kh_n through Rgk, and kh_n into the k1 pull-down and Nk3
    khg_end, kh_end = resistor(cell, sizes["Rgk"], kh_n["out"].x - 0.28 - sizes.devices["Rgk"].l, lane_a)
    khg_pad, kh_pad = end_pad(cell, khg_end), end_pad(cell, kh_end)
    riser(cell, kh_n["out"], low + 7.4)
    contact(cell, "Metal3", "Metal4", kh_n["out"].x, low + 7.4)
    track(cell, low + 7.4, nk3["in"].x, kh_n["out"].x)
    rect(cell, "Metal3", nk3["in"].x - 0.15, nk3["in"].y, nk3["in"].x + 0.15, low + 7.4)
    # Run khg's track clear of Rkf's end pads, which rise with Rkf's width.
    level = khg_pad.y + 1.15 + max(0.0, sizes.devices["Rkf"].w - 1.0)
    jog(cell, khg_pad, [(khg_pad.x, level)])
    contact(cell, "Metal3", "Metal4", khg_pad.x, level)
    track(cell, level, pk3["in"].x, khg_pad.x)
    contact(cell, "Metal3", "Metal4", pk3["in"].x, level)
    riser(cell, pk3["in"], level)

    # feed kd to Nk3 through Rkf
    kd_far, kf_end = resistor(cell, sizes["Rkf"], kf.x - 0.28 - sizes.devices["Rkf"].l, lane_a - 0.25)
    kf_pad, kd_pad = end_pad(cell, kf_end), end_pad(cell, kd_far)
    riser(cell, kf, kf_pad.y)
    drain = pk3["p"]["drain"]
    jog(cell, kd_pad, [(kd_pad.x, drain.center().y)])
    contact(cell, "Metal2", "Metal4", kd_pad.x, drain.center().y)

    # join the k1 pull-down to Ck1's island
    jog(cell, riser(cell, k1_pull, low - 0.4), [(k1_island.center().x, low - 0.4),
                                                 (k1_island.center().x, k1_island.top - 0.5)])

    # take kk_n down to its pull-down device over Pk3
    start = riser(cell, kk_n["out"], high - 1.5)
    jog(cell, start, [(4.8, high - 1.5), (4.8, low + 8.0)])
    contact(cell, "Metal3", "Metal4", 4.8, low + 8.0)
    jog(cell, (4.8, low + 8.0), [(nkr2["in"].x, low + 8.0), (nkr2["in"].x, nkr2["in"].y)], "Metal3")

    # take kg to Rfc
    kg_pad = end_pad(cell, kg_end)
    riser(cell, kg, high - 1.2)
    contact(cell, "Metal3", "Metal4", kg.x, high - 1.2)
    track(cell, high - 1.2, kg_pad.x, kg.x)
    contact(cell, "Metal3", "Metal4", kg_pad.x, high - 1.2)
    jog(cell, kg_pad, [(kg_pad.x, high - 1.2)])

    # tie the rails: vss down onto Ce's plate, vdd up the right end
    right = upper["vdd"].right
    via(cell, "Metal1", "Metal2", lower["vdd"].left, lower["vdd"].bottom, lower["vdd"].right, lower["vdd"].top)
    via(cell, "Metal1", "Metal5", kdr_plate.right - 1.3, lower["vss"].bottom, kdr_plate.right - 0.3, lower["vss"].top)
    rect(cell, "Metal5", kdr_plate.right - 1.3, kdr_plate.top - 1.0, kdr_plate.right - 0.3, lower["vss"].top)
    for rail in (lower["vss"], upper["vss"]):
        via(cell, "Metal1", "Metal3", right - 1.6, rail.bottom, right - 0.6, rail.top)
    rect(cell, "Metal3", right - 1.6, lower["vss"].bottom, right - 0.6, upper["vss"].top)
    for rail in (lower["vdd"], upper["vdd"]):
        via(cell, "Metal1", "Metal4", right - 0.3, rail.bottom, right + 0.7, rail.top)
    top = high + ROW + 0.5
    rect(cell, "Metal4", right - 0.3, lower["vdd"].bottom, right + 0.7, top)

    # take the inputs and kk up out of the cell
    ends = {"vdd": ("Metal4", pya.DPoint(right + 0.2, top))}
    for name, pad in (("pd_b", kh_n["b"]), ("en", kh_n["a"]), ("sr3_n", sr3c["a"]), ("kk", kk["out"])):
        ends[name] = ("Metal4", riser(cell, pad, top))
    sizes.check()
    return cell, ends


def pin_cell(layout, refs_n_above):
    """The pins' pulls over a row of the pd buffers and the three NAND gates.

    Outputs leave by the right end: pd_b and refs_n over the pmos, refs_n_above um over pd_b; pd_i,
    pass_n and sr3_n below the row.
    """
    cell = layout.create_cell("vanlume_enable")
    sizes = Sizes("vanlume_enable")

    # place the pd buffers and the gates
    pd_b = inverter(cell, 1.6, 0.0, sizes["Ni3"], sizes["Pi3"], (2, 0))
    pd_i = inverter(cell, pd_b["right"] + GAP, 0.0, sizes["Ni4"], sizes["Pi4"], (0, 1))
    sr3_n = nand2(cell, pd_i["right"] + GAP, 0.0, (sizes["Nj1"], sizes["Pj1"]), (sizes["Nj2"], sizes["Pj2"]), (2, 0, 1))
    pass_n = nand2(cell, sr3_n["right"] + GAP, 0.0, (sizes["Np1"], sizes["Pp1"]), (sizes["Np2"], sizes["Pp2"]),
                   (2, 0, 1))
    refs_n = nand2(cell, pass_n["right"] + GAP, 0.0, (sizes["Nr1"], sizes["Pr1"]), (sizes["Nr2"], sizes["Pr2"]),
                   (2, 0, 1))
    tap = refs_n["out"].x + 0.95
    track(cell, TRACKS[0], pd_b["out"].x, tap)

    # stack the four nmos pulls and the pmos pull over the row, the nmos sources on a ptap at the left
    pulls, drains = {}, {}
    for i, name in enumerate(("Wen", "Wref", "Wpass", "Wjoin")):
        pulls[name] = parts.switch(cell, "nmos", 1.8, 12.6 + 1.8 * i, sizes[name].w, 1, flip=True,
                                   length=sizes.devices[name].l)
    pulls["Wpd"] = parts.switch(cell, "pmos", 1.8, 12.6 + 1.8 * 4, sizes["Wpd"].w, 1, length=sizes.devices["Wpd"].l)
    parts.pcell(cell, "ptap1", {"w": "1u", "l": "7.6u"}, 0.0, 11.6)
    rect(cell, "Metal1", 0.08, 11.78, 0.92, 19.2)
    rect(cell, "NWell", 1.3, 19.2, 15.0, 22.6)
    parts.pcell(cell, "ntap1", {"w": "1u", "l": "2u"}, 13.6, 20.0)
    width = 25.6
    supply = rails(cell, 0.0, width, 0.0)

    # tie the pulls: nmos sources and the pmos gate to vss, nmos gates and the pmos source to vdd
    for name in ("Wen", "Wref", "Wpass", "Wjoin"):
        source, gate = pulls[name]["source"], pulls[name]["gate"]
        rect(cell, "Metal1", 0.9, source.bottom, source.right, source.top)
        contact(cell, "Metal1", "Metal2", 13.9, gate.center().y)
    pmos_gate, pmos_source = pulls["Wpd"]["gate"], pulls["Wpd"]["source"]
    rect(cell, "Metal1", 0.08, 19.0, 0.92, pmos_gate.top)
    rect(cell, "Metal1", 0.08, pmos_gate.bottom, pmos_gate.left + 0.3, pmos_gate.top)
    rect(cell, "Metal1", pmos_source.left, pmos_source.bottom, 14.0, pmos_source.top)
    rect(cell, "Metal2", 13.75, supply["vdd"].bottom, 14.05, 21.6)
    contact(cell, "Metal1", "Metal2", 13.9, supply["vdd"].center().y)
    contact(cell, "Metal1", "Metal2", 13.9, 21.6)
    spine = rect(cell, "Metal2", 0.15, supply["vss"].bottom, 0.45, 18.8)
    contact(cell, "Metal1", "Metal2", 0.3, supply["vss"].center().y, 0.3)
    contact(cell, "Metal1", "Metal2", 0.3, 18.6, 0.3)
    rect(cell, "Metal2", 0.1, 18.6, 0.5, 20.0)
    contact(cell, "Metal2", "Metal4", 0.3, 19.8)

    # bring each pin's pull and gate input up to Metal4 for its lane
    ends = {}
    for i, (name, pin) in enumerate((("Wen", "en"), ("Wref", "ref"), ("Wpass", "pass"), ("Wjoin", "join"))):
        drain = pulls[name]["drain"]
        x = 23.2 + 0.6 * i
        rect(cell, "Metal2", drain.left, drain.bottom, x + 0.2, drain.top)
        contact(cell, "Metal2", "Metal4", x, drain.center().y)
        ends["pull " + pin] = ("Metal4", pya.DPoint(x, drain.center().y))
    drain = pulls["Wpd"]["drain"]
    contact(cell, "Metal2", "Metal4", drain.center().x, drain.center().y)
    ends["pull pd"] = ("Metal4", pya.DPoint(drain.center().x, drain.center().y))
    for pin, pad in (("pd", pd_b["a"]), ("join", sr3_n["a"]), ("pass", pass_n["a"]), ("ref", refs_n["a"])):
        contact(cell, "Metal3", "Metal4", pad.x, pad.y)
        ends["gate " + pin] = ("Metal4", pad)

    # take the outputs to the right end
    rect(cell, "Metal3", tap - 0.15, TRACKS[0], tap + 0.15, 6.5)
    track(cell, 6.5, tap, width + 0.5)
    # Lift refs_n on Metal4, since pd_i and pass_n cross over it on Metal3 to their ports.
    lift = riser(cell, refs_n["out"], 6.5 + refs_n_above)
    contact(cell, "Metal3", "Metal4", lift.x, lift.y)
    track(cell, 6.5 + refs_n_above, refs_n["out"].x, width + 0.5)
    ends["pd_b"] = ("Metal3", pya.DPoint(width + 0.5, 6.5))
    ends["refs_n"] = ("Metal3", pya.DPoint(width + 0.5, 6.5 + refs_n_above))
    for name, pad in (("pd_i", pd_i["out"]), ("pass_n", pass_n["out"]), ("sr3_n", sr3_n["out"])):
        contact(cell, "Metal3", "Metal4", pad.x, pad.y)
        ends[name] = ("Metal4", pad)
    ends["vdd"] = ("Metal1", supply["vdd"])
    ends["vss"] = ("Metal4", pya.DPoint(0.3, 19.8))
    sizes.check()
    return cell, ends
