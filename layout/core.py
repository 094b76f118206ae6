# Vanlume drawn core

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bias  # noqa: E402
import gates  # noqa: E402
import parts  # noqa: E402
from parts import via, rect, wire, label, pin, snap  # noqa: E402

OUTPUT = "build/gds/vanlume_core.gds"
DBU = 0.001
HEIGHT = 150.0
SUPPLY = 154.2                 # left edge of the Cdamp column
CHANNEL_S = (SUPPLY + 76.2, SUPPLY + 82.2)   # vss, vdd and vb1 beside the bias
BIAS = (SUPPLY + 83.8, 0.0)    # lower left corner of the bias region
BIAS_TOP = 121.0               # highest the bias block may reach, below the strip over it
BIAS_WIDTH = 87.5              # widest the bias block may be before the output stage's pins move
CHANNEL_D = None               # vss and vdd right of the bias, set by fit_bias
OUT = None                     # origin of the output stage's coordinates, set by fit_bias
D2 = SUPPLY - 4.0              # d2 trunk, between C2 and Cdamp1
RING_AB, RING_D = 76.0, 58.0  # lower edges of the tie rings of M1 and M2, and of M3
RAIL_AB = (72.0, RING_AB + parts.RING)   # vss rail under M1 and M2
RAIL_D = (54.0, RING_D + parts.RING)     # vss rail under M3
STRIP = {"vdd": (128.0, 136.0), "vss": (140.0, 145.0), "vb3": (145.5, 148.5)}
VB1_LANE = (95.0, 96.0)
COLUMN = None                  # left edge of the Cr and Ck column, right of the g3 trunk, set by fit_bias
RIGHT = None                   # right edge of the core, set by fit_kick
CR_BOTTOM = 42.6               # Cr's lower edge, clear of rfout's lane
CONTROL = {}                   # control nets' ends in the blocks: metal and point
# Metal3 lanes of the control pins from the left edge to the pin cell, under the vss rail
LANES = {"join": 68.6, "pass": 69.3, "ref": 70.0, "pd": 70.7, "en": 71.4}
# Metal5 rises right of Cdamp1 to the bus, and where refs_n and pass_n meet the bias block's stubs
RISE = {name: SUPPLY + 75.2 + 0.6 * i for i, name in enumerate(["en", "sr3_n", "pd_i", "pd_b"])}
STUB = SUPPLY + 74.8
# Metal4 lanes of the bus along the top edge, and the kick's vdd lane under them
# en runs at the top, farther from its one neighbour, since its wire delays the wake
BUS = {"kk": 147.05, "pd_b": 147.65, "sr3_n": 148.25, "pd_i": 148.85, "en": 149.65}
VDD_LANE = (144.8, 146.6)
LANE = 0.3
REACH = {}                     # each bus lane's span along x
STACK = pya.DVector(118.0, 115.5)   # the stack drive's origin, over R2's switches
KICK = None                    # the kick's origin, right of Ck, set by fit_kick


def bias_cell(layout):
    """The bias block and its extent."""
    cell = bias.draw(layout)
    return cell, cell.dbbox()


def fit_bias(extent):
    """Check the bias block against its region and set the columns right of it."""
    global CHANNEL_D, OUT, COLUMN
    if extent.height() > BIAS_TOP - BIAS[1] or extent.width() > BIAS_WIDTH:
        raise RuntimeError(f"core: the bias block is {extent.width():.1f} x {extent.height():.1f} um, more than "
                           f"its region's {BIAS_WIDTH:.1f} x {BIAS_TOP - BIAS[1]:.1f} um")
    CHANNEL_D = (BIAS[0] + BIAS_WIDTH + 5.0, BIAS[0] + BIAS_WIDTH + 11.0)
    OUT = CHANNEL_D[0]
    COLUMN = OUT + 83.8
    print(f"core: bias block {extent.width():.1f} x {extent.height():.1f} um at {BIAS[0]:.1f}, {BIAS[1]:.1f}")


def fit_kick(extent):
    """Place the kick right of Ck, its k strap on Ck's plate, and set the core's right edge."""
    global KICK, RIGHT
    KICK = pya.DVector(COLUMN + 49.5, CR_BOTTOM + 51.6 + 1.8)
    RIGHT = snap(KICK.x + extent.right + 1.5)
    print(f"core: kick {extent.width():.1f} x {extent.height():.1f} um at {KICK.x:.1f}, {KICK.y:.1f}")


def reach(name, x):
    """Stretch a bus lane to x."""
    low, high = REACH.get(name, (x, x))
    REACH[name] = (min(low, x), max(high, x))


def cell_ports(cell, trans=pya.DTrans()):
    """Each labelled port of a cell placed by trans: its metal, its label's place and the polygon under it."""
    layout = cell.layout()
    found = {}
    for metal in parts.METALS:
        number = parts.LAYERS[metal][0]
        polygons = pya.Region(cell.begin_shapes_rec(layout.layer(*parts.LAYERS[metal]))).merged()
        for purpose in (parts.LABEL, 2, 0):
            index = layout.find_layer(number, purpose)
            if index is None:
                continue
            for text in cell.shapes(index).each(pya.Shapes.STexts):
                point = pya.Point(text.text_trans.disp.x, text.text_trans.disp.y)
                under = polygons.interacting(pya.Region(pya.Box(point, point).enlarged(1, 1)))
                if not under.is_empty():
                    found[text.text_string] = (metal, trans * point.to_dtype(layout.dbu),
                                               under.transformed(trans.to_itype(layout.dbu)))
    return found


def edge_port(ports, name, side, extent, shift):
    """A bias port's metal and, in the core's coordinates, the span of its metal along the given edge."""
    metal, point, polygon = ports[name]
    box = polygon.bbox().to_dtype(DBU)
    at = {"left": extent.left, "right": extent.right, "bottom": extent.bottom, "top": extent.top}[side]
    band = pya.DBox(at - 0.05, extent.bottom, at + 0.05, extent.top) if side in ("left", "right") else \
        pya.DBox(extent.left, at - 0.05, extent.right, at + 0.05)
    touching = polygon & pya.Region(band.to_itype(DBU))
    if touching.is_empty() or not box.contains(point):
        raise RuntimeError(f"core: bias port {name} does not reach the block's {side} edge")
    return metal, touching.bbox().to_dtype(DBU).moved(shift), point + shift


def input_match(layout):
    cell = layout.create_cell("vanlume_inmatch")

    # draw C1 with rfin on its top plate
    parts.cmim(cell, 0.6, 111.0, 38.4)
    label(cell, "TopMetal1", 20.0, 130.0, "rfin")
    rect(cell, "Metal5", 39.0, 144.0, 44.5, 150.0)
    n_in = via(cell, "Metal5", "TopMetal2", 41.0, 144.0, 44.5, 150.0)
    label(cell, "TopMetal2", n_in.center().x, n_in.center().y, "n_in")

    # feed M1's gate from vb1 through R1
    low, high = parts.resistor(cell, "rppd", 48.0, 100.0, 4, 0.97)
    vb1 = via(cell, "Metal1", "Metal4", 48.0, 96.6, 52.0, low.top)
    g1 = via(cell, "Metal1", "TopMetal2", 48.0, high.bottom, 52.0, high.bottom + 3.0)
    label(cell, "Metal4", vb1.center().x, vb1.center().y, "vb1")
    label(cell, "TopMetal2", g1.center().x, g1.center().y, "g1")

    # tie the substrate under the vss rail
    tie = parts.ptap(cell, 40.0, 73.0, 46.0, 73.78)
    label(cell, "Metal1", tie.center().x, tie.center().y, "vss")
    return cell


def reuse(layout):
    cell = layout.create_cell("vanlume_reuse")

    # place M1 and M2 on the vss rail
    m1 = parts.nmos(cell, 8.0, parts.above_ring(RING_AB, "Metal3", 3.0), 54, source_top="Metal3", source_height=3.0)
    m2 = parts.nmos(cell, 80.0, parts.above_ring(RING_AB, "TopMetal2", 2.0), 80, source_top="TopMetal2",
                    source_height=2.0)

    # bring their gates up at the left ends
    gates = {}
    for name, m in (("g1", m1), ("g2", m2)):
        stack = via(cell, "Metal2", "TopMetal2", m["gate"].left - 4.9, m["gate"].center().y - 1.1,
                    m["gate"].left - 2.7, m["gate"].center().y + 1.1)
        rect(cell, "Metal2", stack.right, m["gate"].bottom, m["gate"].left, m["gate"].top)
        label(cell, "TopMetal2", stack.center().x, stack.center().y, name)
        gates[name] = stack
    for m, stack in ((m1, gates["g1"]), (m2, gates["g2"])):
        box = pya.DBox(stack.left, m["source"].bottom, m["extent"].right, max(stack.top, m["extent"].top))
        parts.ring(cell, box.enlarged(parts.RING_GAP, parts.RING_GAP))

    # join M1's source and the rings to the rail
    via(cell, "Metal1", "Metal3", m1["extent"].left, RAIL_AB[0], m1["extent"].right, m1["source"].top)
    rail = via(cell, "Metal1", "Metal3", 0.0, RAIL_AB[0], 146.0, RAIL_AB[1])
    label(cell, "Metal3", 60.0, rail.center().y, "vss")

    # run d1 from M1's drain up to Cc and down to its pin
    wire(cell, "TopMetal2", [(m1["drain"].right, m1["drain"].center().y), (70.0, m1["drain"].center().y)], 3.0)
    wire(cell, "TopMetal2", [(70.0, 2.0), (70.0, 126.0), (79.0, 126.0)], 4.0)
    label(cell, "TopMetal2", 70.0, 40.0, "d1")

    # draw Cc and Rcc from d1 to x
    parts.cmim(cell, 76.6, 123.8, 25.6)
    via(cell, "TopMetal1", "TopMetal2", 77.0, 124.3, 81.0, 127.7)
    low, high = parts.resistor(cell, "rppd", 104.0, 140.0, 6, 0.6)
    via(cell, "Metal1", "Metal5", 104.0, 136.5, 110.0, low.top)
    rect(cell, "Metal5", 102.0, 136.5, 104.0, 139.87)
    x = via(cell, "Metal1", "TopMetal2", 104.0, high.bottom, 110.0, 150.0)
    label(cell, "TopMetal2", x.center().x, 147.0, "x")

    # run g2 to its pin and feed it from vdd through R2
    wire(cell, "TopMetal2", [(gates["g2"].center().x, gates["g2"].center().y), (gates["g2"].center().x, 100.0),
                             (116.0, 100.0), (116.0, 148.5)], 3.0)
    low, high = parts.resistor(cell, "rppd", 119.5, 104.0, 1, 7.4)
    via(cell, "Metal1", "TopMetal2", 118.5, high.bottom, 121.5, high.bottom + 3.0)
    rect(cell, "TopMetal2", 116.0, high.bottom, 118.5, high.bottom + 3.0)
    rect(cell, "TopMetal1", 124.0, 101.0, 147.0, 103.0)
    stack_switches(cell, low, high)

    # run d2 past Rd2 and down the gap between C2 and Cdamp1
    wire(cell, "TopMetal2", [(m2["drain"].right, m2["drain"].top - 0.5), (D2, m2["drain"].top - 0.5)], 3.0)
    wire(cell, "TopMetal2", [(D2, 2.0), (D2, 141.0)], 3.0)
    label(cell, "TopMetal2", D2, 40.0, "d2")
    low, high = parts.resistor(cell, "rppd", 144.0, 88.0, 2, 0.91)
    via(cell, "Metal1", "TopMetal2", 143.5, 83.0, D2 + 0.5, low.top)
    rect(cell, "Metal1", high.left, high.bottom, high.right, 90.5)
    via(cell, "Metal1", "TopMetal1", 143.5, 90.0, 147.0, 92.0)
    rect(cell, "TopMetal1", 144.0, 90.0, 147.0, 103.0)
    label(cell, "TopMetal1", 145.5, 100.0, "vdd")

    # run s2 down to its pin over C2
    wire(cell, "TopMetal2", [(95.0, 2.0), (95.0, m2["source"].bottom)], 4.0)
    label(cell, "TopMetal2", 95.0, 40.0, "s2")
    parts.cmim(cell, 72.6, 0.6, 73.0)

    # Keep this via a statement of its own. It alone joins s2 to C2, and fault F3 deletes it.
    via(cell, "TopMetal1", "TopMetal2", 93.0, 60.0, 97.0, 66.0)

    # Put Rc2 under C2, so that one stack reaches its bottom plate and Metal1 the rail.
    low, high = parts.resistor(cell, "rppd", 110.0, 68.0, 9, 0.5)
    rect(cell, "Metal1", 110.0, high.bottom, 119.0, RAIL_AB[0] + 0.5)
    via(cell, "Metal1", "Metal5", 110.0, 64.0, 119.0, low.top)
    return cell


def stack_switches(cell, low, high):
    """XSR2, XBST and XPD2 beside R2: R2's supply cut, g2's boost and g2's pull-down."""
    # cut R2 from vdd with XSR2 below its far end
    sr2 = parts.switch(cell, "pmos", 123.0, 104.6, 2.0)
    rect(cell, "Metal2", low.center().x - 0.4, 105.3, sr2["drain"].right, 105.7)
    rect(cell, "Metal2", low.center().x - 0.4, low.bottom - 0.05, low.center().x + 0.4, 105.7)
    parts.contact(cell, "Metal1", "Metal2", low.center().x, low.center().y, 0.3)

    # lift g2 with XBST beside R2's g2 end
    boost = parts.switch(cell, "pmos", 123.0, 112.0, 6.0, 4)
    rect(cell, "Metal2", high.right + 1.0, boost["drain"].bottom + 0.2, boost["drain"].left + 0.2,
         boost["drain"].top - 0.2)

    # feed both sources and the well from vdd on a spine at their right
    spine = rect(cell, "Metal1", 126.5, 101.0, 126.8, boost["source"].top)
    for device in (sr2, boost):
        rect(cell, "Metal1", device["source"].left, device["source"].bottom, spine.right, device["source"].top)
    tap = parts.pcell(cell, "ntap1", {"w": "1u", "l": "9u"}, 127.4, 104.4)
    rect(cell, "Metal1", spine.left, 104.42, 128.32, 104.9)
    rect(cell, "NWell", 122.4, 103.9, 128.9, 114.6)
    via(cell, "Metal1", "TopMetal1", 125.5, 101.0, 128.5, 103.0)

    # hold g2 low with XPD2 above M2's tie ring, its source on the ring
    pd2 = parts.switch(cell, "nmos", 110.0, 89.4, 1.0, flip=True)
    rect(cell, "Metal1", pd2["source"].left, 86.5, pd2["source"].right, pd2["source"].top)
    rect(cell, "Metal2", pd2["drain"].left, pd2["drain"].bottom, pd2["drain"].right, 98.0)
    via(cell, "Metal2", "TopMetal2", 109.4, 97.5, 112.4, 101.5)

    # join the gates: stack_n to XSR2 and XPD2, boost_n to XBST
    rect(cell, "Metal1", pd2["gate"].left, pd2["gate"].bottom, 122.3, pd2["gate"].top)
    rect(cell, "Metal1", 121.9, sr2["gate"].bottom, sr2["gate"].right, sr2["gate"].top)
    y_pd, y_sr = pd2["gate"].center().y, sr2["gate"].center().y
    parts.contact(cell, "Metal1", "Metal2", 122.05, y_pd)
    parts.contact(cell, "Metal1", "Metal2", 122.05, y_sr)
    rect(cell, "Metal2", 121.85, y_pd, 122.25, y_sr)
    rect(cell, "Metal1", boost["gate"].left, boost["gate"].bottom, 126.1, boost["gate"].top)
    parts.contact(cell, "Metal1", "Metal2", 125.9, boost["gate"].center().y)
    CONTROL["stack_n"] = ("Metal2", pya.DPoint(122.05, y_sr))
    CONTROL["boost_n"] = ("Metal2", pya.DPoint(125.9, boost["gate"].center().y))


def interstage(layout):
    cell = layout.create_cell("vanlume_interstage")

    # draw C3 with d2 on its top plate
    parts.cmim(cell, 137.5, 135.4, 14.0)
    via(cell, "TopMetal1", "TopMetal2", D2 - 1.5, 137.5, D2 + 1.3, 141.5)
    label(cell, "TopMetal2", D2, 139.5, "d2")
    rect(cell, "Metal5", 133.0, 144.0, 139.0, 150.0)
    y = via(cell, "Metal5", "TopMetal2", 131.5, 144.0, 135.0, 150.0)
    label(cell, "TopMetal2", y.center().x, y.center().y, "y")
    return cell


def output(layout):
    cell = layout.create_cell("vanlume_output")

    # place M3 on the vss rail, its gate brought up at the right end
    m3 = parts.nmos(cell, OUT + 12.0, parts.above_ring(RING_D, "Metal3", 3.0), 68, source_top="Metal3",
                    source_height=3.0)
    gate = via(cell, "Metal2", "TopMetal2", m3["gate"].right + 2.7, m3["gate"].center().y - 1.1,
               m3["gate"].right + 4.9, m3["gate"].center().y + 1.1)
    rect(cell, "Metal2", m3["gate"].right, m3["gate"].bottom, gate.left, m3["gate"].top)
    box = pya.DBox(m3["extent"].left, m3["source"].bottom, gate.right, max(gate.top, m3["extent"].top))
    parts.ring(cell, box.enlarged(parts.RING_GAP, parts.RING_GAP))
    via(cell, "Metal1", "Metal3", m3["extent"].left, RAIL_D[0], m3["extent"].right, m3["source"].top)
    rail = via(cell, "Metal1", "Metal3", CHANNEL_D[0], RAIL_D[0], box.right + parts.RING_GAP + parts.RING, RAIL_D[1])
    label(cell, "Metal3", OUT + 26.0, rail.center().y, "vss")

    # run g3 to its pin and feed it from vb3 through R3
    wire(cell, "TopMetal2", [(gate.center().x, gate.center().y), (gate.center().x, 72.0),
                             (OUT + 80.0, 72.0), (OUT + 80.0, 148.5)], 3.0)
    label(cell, "TopMetal2", OUT + 80.0, 100.0, "g3")
    low, high = parts.resistor(cell, "rppd", OUT + 75.0, 79.0, 2, 1.83)
    via(cell, "Metal1", "TopMetal2", OUT + 74.5, high.bottom, OUT + 78.5, high.bottom + 2.5)
    rect(cell, "TopMetal2", OUT + 78.5, high.bottom, OUT + 80.0, high.bottom + 2.5)
    b3 = via(cell, "Metal1", "TopMetal1", OUT + 69.0, 74.0, OUT + 73.0, low.top)
    rect(cell, "Metal1", OUT + 73.0, low.bottom, OUT + 75.5, low.top)

    # ground R3's far end through Cr right of the g3 trunk, and stack Ck on Cr
    cr = parts.cmim(cell, COLUMN + 0.6, CR_BOTTOM, 51.6)
    ck = parts.cmim(cell, COLUMN + 0.6, cr.top + 2.2, 47.6)
    rect(cell, "TopMetal1", b3.left, b3.bottom, cr.left + 1.0, b3.top)
    rect(cell, "TopMetal1", ck.left + 2.0, cr.top - 0.5, ck.right - 2.0, ck.bottom + 0.5)
    rail_end = via(cell, "Metal1", "Metal3", rail.right - 1.0, RAIL_D[0], cr.right - 2.0, RAIL_D[0] + 1.9)
    for x in (cr.left + 2.0, cr.center().x - 3.0, cr.right - 8.0):
        via(cell, "Metal3", "Metal5", x, RAIL_D[0], x + 6.0, rail_end.top)
    label(cell, "TopMetal1", b3.center().x, b3.center().y, "b3")
    hold_switches(cell, b3)
    CONTROL["k"] = ("Metal5", ck)

    # run d3 above Cdec and down over C4 to its pin
    d3 = m3["drain"]
    wire(cell, "TopMetal2", [(d3.right - 3.0, d3.bottom), (d3.right - 3.0, 55.5), (OUT + 72.0, 55.5),
                             (OUT + 72.0, 3.0)], 6.0)
    label(cell, "TopMetal2", OUT + 72.0, 40.0, "d3")
    parts.cmim(cell, OUT + 67.6, 0.6, 32.8)
    via(cell, "TopMetal1", "TopMetal2", OUT + 69.0, 21.0, OUT + 74.0, 27.0)
    rect(cell, "Metal5", OUT + 95.0, 34.0, OUT + 101.0, 40.0)
    rfout = via(cell, "Metal5", "TopMetal2", OUT + 97.0, 35.8, OUT + 101.0, 40.0)
    rect(cell, "TopMetal2", rfout.right, rfout.bottom, RIGHT, rfout.top)
    label(cell, "TopMetal2", rfout.center().x, rfout.center().y, "rfout")

    # damp L6 with Rd3 from d3 to vdd
    low, high = parts.resistor(cell, "rppd", OUT + 55.0, 60.0, 2, 1.44)
    d3_stack = via(cell, "Metal1", "TopMetal2", OUT + 54.5, high.bottom, OUT + 57.5, high.bottom + 2.0)
    rect(cell, "TopMetal2", OUT + 54.5, 57.0, OUT + 57.5, d3_stack.top)
    via(cell, "Metal1", "TopMetal1", OUT + 54.5, 56.4, OUT + 57.5, low.top)
    rect(cell, "TopMetal1", OUT + 54.5, 52.0, OUT + 57.5, low.top)
    label(cell, "TopMetal1", OUT + 56.0, 54.0, "vdd")
    return cell


def hold_switches(cell, b3):
    """XSR3 from vb3 to b3 and the pair XQBa, XQBb from b3 to vss, left of R3."""
    # join b3 to the hold through XSR3, its source up to Cvb3's plate
    sr3 = parts.switch(cell, "pmos", OUT + 60.0, 78.5, 10.0, 5)
    rect(cell, "Metal2", sr3["drain"].right - 0.3, 78.5, b3.left + 0.5, 79.0)
    vb3 = via(cell, "Metal1", "TopMetal2", OUT + 60.0, 80.9, OUT + 63.0, 83.6)
    rect(cell, "Metal1", sr3["source"].left, sr3["source"].bottom, vb3.right, vb3.bottom + 0.2)
    wire(cell, "TopMetal2", [(vb3.center().x, vb3.bottom + 1.0), (vb3.center().x, 89.0)], 3.0)
    via(cell, "TopMetal1", "TopMetal2", vb3.left, 86.0, vb3.right, 89.0)
    label(cell, "TopMetal2", vb3.center().x, 87.5, "vb3")

    # tie XSR3's well to vdd at Rd3's supply end
    parts.pcell(cell, "ntap1", {"w": "1u", "l": "3u"}, OUT + 57.0, 78.0)
    rect(cell, "NWell", OUT + 56.6, 77.3, OUT + 63.6, 81.4)
    rect(cell, "Metal2", OUT + 57.0, 57.0, OUT + 58.5, 57.8)
    rect(cell, "Metal2", OUT + 58.0, 57.0, OUT + 58.5, 79.7)
    rect(cell, "Metal2", OUT + 57.3, 79.2, OUT + 58.5, 79.7)
    parts.contact(cell, "Metal1", "Metal2", OUT + 57.5, 79.45, 0.4)

    # hold M3 off in power-down with XQBa over XQBb, both gated by pd_i
    low = parts.switch(cell, "nmos", OUT + 65.0, 75.5, 0.15)
    high = parts.switch(cell, "nmos", OUT + 67.0, 75.5, 0.15)
    rect(cell, "Metal2", high["drain"].left, high["drain"].bottom, b3.left + 0.5, high["drain"].top)
    parts.contact(cell, "Metal1", "Metal2", high["source"].center().x, high["source"].center().y + 0.2, 0.3)
    rect(cell, "Metal2", low["drain"].left, low["drain"].bottom, high["source"].center().x + 0.15,
         high["source"].center().y + 0.35)
    rect(cell, "Metal1", OUT + 63.8, low["source"].bottom, low["source"].right, low["source"].top)
    parts.contact(cell, "Metal1", "Metal2", OUT + 64.0, low["source"].center().y, 0.4)
    rect(cell, "Metal2", OUT + 63.8, RAIL_D[0] + 0.5, OUT + 64.2, low["source"].center().y)

    # bring the gates out: pd_i to the pair, sr3_n to XSR3
    rect(cell, "Metal1", low["gate"].left, low["gate"].bottom, high["gate"].right, low["gate"].top)
    rect(cell, "Metal1", OUT + 59.2, sr3["gate"].bottom, sr3["gate"].right, sr3["gate"].top)
    rect(cell, "Metal1", OUT + 62.4, low["gate"].bottom, low["gate"].left, low["gate"].top)
    CONTROL["pd_i"] = ("Metal1", pya.DPoint(OUT + 62.6, low["gate"].center().y))
    CONTROL["sr3_n"] = ("Metal1", pya.DPoint(OUT + 59.4, sr3["gate"].center().y))


def drop(top, name, x, point, metal):
    """Drop a bus lane on Metal3 at x to a point on the given metal."""
    parts.contact(top, "Metal3", "Metal4", x, BUS[name])
    rect(top, "Metal3", x - 0.15, min(point.y, BUS[name]), x + 0.15, BUS[name])
    if point.x != x:
        rect(top, "Metal3", min(x, point.x) - 0.15, point.y - 0.15, max(x, point.x) + 0.15, point.y + 0.15)
    if metal != "Metal3":
        parts.contact(top, *sorted((metal, "Metal3"), key=parts.METALS.index), point.x, point.y)
    reach(name, x)


def pin_controls(top, cell, ends, origin):
    """Place the pin cell under Cdamp1 and join it to the pins' lanes, vdd and vss."""
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(origin)))
    at = {name: (metal, point + origin) for name, (metal, point) in ends.items() if name != "vdd"}

    # run each pin's lane from the left edge to its risers
    for name, y in LANES.items():
        risers = [point for key, (metal, point) in at.items() if key.split()[-1] == name and " " in key]
        end = max(point.x for point in risers)
        if name == "en":
            end = RISE["en"]
        rect(top, "Metal3", 0.0, y - LANE / 2, end + 0.2, y + LANE / 2)
        pin(top, "Metal3", 0.0, y - 0.2, 2.0, y + 0.2, name)
        for point in risers:
            rect(top, "Metal4", point.x - 0.15, point.y, point.x + 0.15, y + 0.2)
            parts.contact(top, "Metal3", "Metal4", point.x, y)

    # feed the ntap rail from Cdamp1's top plate right of the rises
    rail = ends["vdd"][1].moved(origin)
    rect(top, "Metal1", rail.right - 0.5, rail.bottom, CHANNEL_S[1] + 1.0, rail.top)
    rect(top, "TopMetal1", SUPPLY + 72.8, rail.center().y - 1.2, CHANNEL_S[1] + 1.0, rail.center().y + 1.2)
    # Keep the lower metals of this stack under the rail's centre. vb1 leaves the bias block on Metal2
    # just above it, and refs_n just below, both across the stack.
    rect(top, "Metal1", CHANNEL_S[0] + 3.4, rail.center().y - 1.4, CHANNEL_S[1] + 1.0, rail.top)
    via(top, "Metal1", "Metal5", CHANNEL_S[0] + 3.4, rail.center().y - 1.4, CHANNEL_S[1] + 1.0, rail.center().y)
    via(top, "Metal5", "TopMetal1", CHANNEL_S[0] + 3.4, rail.center().y - 1.2, CHANNEL_S[1] + 1.0,
        rail.center().y + 1.2)

    # ground it on the vss rail over the lanes
    point = at["vss"][1]
    rect(top, "Metal4", point.x - 0.15, point.y, point.x + 0.15, RAIL_AB[0] + 1.0)
    parts.contact(top, "Metal3", "Metal4", point.x, RAIL_AB[0] + 0.8)
    return at


def bias_controls(top, ports, extent, shift, at, origin):
    """Join the pin cell's outputs to the bias block's left ports, and raise pd_i, pd_b, sr3_n and en to the bus."""
    for name in ("pd_b", "refs_n", "pd_i", "pass_n"):
        metal, span, port = edge_port(ports, name, "left", extent, shift)
        x = RISE.get(name, STUB)
        rect(top, metal, x - 0.2, span.bottom, span.right, span.top)
        kind, point = at[name]
        if kind == "Metal4":
            rect(top, "Metal4", point.x - 0.15, port.y, point.x + 0.15, point.y)
            parts.contact(top, "Metal3", "Metal4", point.x, port.y)
        elif abs(point.y - port.y) > 1e-6:
            raise RuntimeError(f"core: the pin cell's {name} at {point.y:.2f} misses the bias port at {port.y:.2f}")
        rect(top, "Metal3", point.x - 0.15, port.y - 0.15, x + 0.15, port.y + 0.15)
        if name in RISE:
            parts.contact(top, metal, "Metal5", x, port.y)
            rect(top, "Metal5", x - LANE / 2, port.y, x + LANE / 2, BUS[name] + 0.2)
            parts.contact(top, "Metal4", "Metal5", x, BUS[name])
            reach(name, x)
        else:
            # Keep these pads narrow. pass_n and refs_n meet their stubs 0.6 um apart.
            parts.contact(top, metal, "Metal3", x, port.y, 0.3)

    # rise from sr3_n below the pin cell, and from en's lane
    point = at["sr3_n"][1]
    y = origin.y - 1.3
    rect(top, "Metal4", point.x - 0.15, y, point.x + 0.15, point.y)
    parts.contact(top, "Metal3", "Metal4", point.x, y)
    rect(top, "Metal3", point.x - 0.15, y - 0.15, RISE["sr3_n"] + 0.15, y + 0.15)
    for name, level in (("sr3_n", y), ("en", LANES["en"])):
        parts.contact(top, "Metal3", "Metal5", RISE[name], level)
        rect(top, "Metal5", RISE[name] - LANE / 2, level, RISE[name] + LANE / 2, BUS[name] + 0.2)
        parts.contact(top, "Metal4", "Metal5", RISE[name], BUS[name])
        reach(name, RISE[name])


def stack_controls(top, cell, ends):
    """Place the stack drive over R2's switches and join it to them, en's lane, the bus, vdd, vss and vb1."""
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(STACK)))
    at = {name: point + STACK for name, (metal, point) in ends.items()}

    # drive XSR2 and XPD2 with stack_n, XBST with boost_n
    for name, x in (("stack_n", CONTROL["stack_n"][1].x), ("boost_n", CONTROL["boost_n"][1].x)):
        start, end = at[name], CONTROL[name][1]
        gates.jog(top, start, [(x, start.y), (x, end.y)] if name == "stack_n" else [(start.x, end.y), (end.x, end.y)])
        parts.contact(top, "Metal2", "Metal4", end.x, end.y)

    # take en down from the stack drive to its lane, over VB1's lane on Metal3
    x = at["en"].x
    gates.jog(top, at["en"], [(x, VB1_LANE[1] + 1.0)])
    gates.jog(top, (x, VB1_LANE[0] - 1.0), [(x, LANES["en"])])
    for y in (VB1_LANE[1] + 1.0, VB1_LANE[0] - 1.0, LANES["en"]):
        parts.contact(top, "Metal3", "Metal4", x, y)
    rect(top, "Metal3", x - 0.15, VB1_LANE[0] - 1.0, x + 0.15, VB1_LANE[1] + 1.0)

    # feed vdd from the TopMetal1 strap over R2, and vss from M2's tie ring, over VB1's lane on Metal3
    x = at["vdd"].x
    gates.jog(top, at["vdd"], [(x, 102.0)])
    via(top, "Metal4", "TopMetal1", x - 1.0, 101.0, x + 1.0, 103.0)
    x = at["vss"].x
    gates.jog(top, at["vss"], [(x, VB1_LANE[1] + 1.0)])
    gates.jog(top, (x, VB1_LANE[0] - 1.0), [(x, 86.6)])
    for y in (VB1_LANE[1] + 1.0, VB1_LANE[0] - 1.0):
        parts.contact(top, "Metal3", "Metal4", x, y)
    rect(top, "Metal3", x - 0.15, VB1_LANE[0] - 1.0, x + 0.15, VB1_LANE[1] + 1.0)
    via(top, "Metal1", "Metal4", x - 0.5, 86.31, x + 0.5, 86.91)

    # take kk and pd_b beside C3 up to the bus
    for name, x in (("kk", SUPPLY - 1.4), ("pd_b", SUPPLY - 0.8)):
        drop(top, name, x, at[name], "Metal3")

    # join Cm's island to VB1's lane
    x, y = at["vb1"].x, at["vb1"].y
    rect(top, "Metal4", x - 0.25, VB1_LANE[0], x + 0.25, y)


def kick_controls(top, cell, ends):
    """Place the kick and join it to the bus and to the vdd lane."""
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(KICK)))
    at = {name: point + KICK for name, (metal, point) in ends.items()}
    for name in ("pd_b", "en", "sr3_n", "kk"):
        drop(top, name, at[name].x, at[name], "Metal4")

    # feed vdd from the channel right of the bias on a Metal4 lane under the bus
    drop_ = via(top, "Metal4", "TopMetal1", CHANNEL_D[0] + 0.5, STRIP["vdd"][0] + 0.5, CHANNEL_D[1] - 0.5,
                STRIP["vdd"][1] - 0.5)
    rect(top, "Metal4", drop_.left, drop_.bottom, drop_.right, VDD_LANE[1])
    rect(top, "Metal4", drop_.left, VDD_LANE[0], at["vdd"].x + 0.5, VDD_LANE[1])
    rect(top, "Metal4", at["vdd"].x - 0.5, at["vdd"].y - 0.5, at["vdd"].x + 0.5, VDD_LANE[1])


def output_drops(top):
    """Drop pd_i and sr3_n under Cvb3 to the output stage's switches."""
    for name, x in (("pd_i", OUT + 53.0), ("sr3_n", OUT + 54.0)):
        metal, point = CONTROL[name]
        parts.contact(top, "Metal3", "Metal4", x, BUS[name])
        bend = point.y if name == "sr3_n" else 74.0
        rect(top, "Metal3", x - 0.2, bend - 0.2, x + 0.2, BUS[name])
        rect(top, "Metal3", x - 0.2, bend - 0.2, point.x + 0.2, bend + 0.2)
        rect(top, "Metal3", point.x - 0.2, min(bend, point.y) - 0.2, point.x + 0.2, max(bend, point.y) + 0.2)
        parts.contact(top, metal, "Metal3", point.x, point.y)
        reach(name, x)


def bus(top):
    """Draw each bus lane along the span its ends need."""
    for name, y in BUS.items():
        low, high = REACH[name]
        rect(top, "Metal4", low - 0.2, y - LANE / 2, high + 0.2, y + LANE / 2)


def main():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = DBU
    top = layout.create_cell("vanlume_core")

    print("core: placing the bias block")
    bias, extent = bias_cell(layout)
    fit_bias(extent)
    shift = pya.DVector(*BIAS) - pya.DVector(extent.p1)
    top.insert(pya.DCellInstArray(bias.cell_index(), pya.DTrans(shift)))
    ports = cell_ports(bias)

    print("core: drawing the kick")
    kick, kick_ends = gates.kick(layout)
    fit_kick(kick.dbbox())

    print("core: drawing the blocks")
    for cell in (input_match(layout), reuse(layout), interstage(layout), output(layout)):
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans()))
    missing = {"vb1", "vb3", "vn", "vp", "vdd", "vss"} - set(ports)
    if missing:
        raise RuntimeError(f"core: the bias cell has no port {', '.join(sorted(missing))}")

    print("core: drawing the decoupling")
    # decouple vb1 beside R1
    parts.cmim(top, 0.6, 0.6, 64.0)
    rect(top, "TopMetal1", 40.0, 64.0, 44.0, 69.0)
    via(top, "Metal4", "TopMetal1", 40.0, 66.2, 44.0, 69.0)
    rect(top, "Metal5", 5.0, 65.0, 10.0, RAIL_AB[1] - 0.3)
    via(top, "Metal3", "Metal5", 5.0, RAIL_AB[0] + 0.3, 10.0, RAIL_AB[1] - 0.3)

    # Put Rdamp under Cdamp1 and Cdamp2, rising straight into their bottom plates.
    parts.cmim(top, SUPPLY + 0.6, 0.6, 73.0)
    parts.cmim(top, SUPPLY + 0.6, 74.8, 73.0)
    rect(top, "TopMetal1", SUPPLY + 0.56, 73.6, SUPPLY + 73.64, 74.8)
    low, high = parts.resistor(top, "rsil", SUPPLY + 31.8, 78.0, 4, 8)
    rect(top, "Metal1", SUPPLY + 31.8, RAIL_AB[1] - 0.5, SUPPLY + 35.8, low.top)
    via(top, "Metal1", "Metal5", SUPPLY + 31.8, high.bottom, SUPPLY + 35.8, high.bottom + 3.0)
    via(top, "Metal1", "Metal3", 146.0, RAIL_AB[0], CHANNEL_S[1], RAIL_AB[1])

    # decouple vdd beside L6's pin
    parts.cmim(top, OUT + 8.6, 0.6, 51.6)
    rect(top, "Metal5", CHANNEL_D[0] + 0.5, 20.0, OUT + 9.0, 30.0)
    via(top, "Metal3", "Metal5", CHANNEL_D[0] + 0.5, 20.0, CHANNEL_D[1] - 0.5, 30.0)

    # decouple vb3 beside R3
    parts.cmim(top, OUT + 8.6, 85.4, 64.0)
    rect(top, "Metal5", CHANNEL_D[0] + 0.5, 100.0, OUT + 9.0, 110.0)
    via(top, "Metal3", "Metal5", CHANNEL_D[0] + 0.5, 100.0, CHANNEL_D[1] - 0.5, 110.0)

    print("core: drawing vss")
    via(top, "Metal1", "Metal3", CHANNEL_S[0], RAIL_AB[0], CHANNEL_S[1], STRIP["vss"][1])
    via(top, "Metal1", "Metal3", CHANNEL_S[0], STRIP["vss"][0], CHANNEL_D[1], STRIP["vss"][1])
    via(top, "Metal1", "Metal3", CHANNEL_D[0], 0.0, CHANNEL_D[1], STRIP["vss"][1])
    vss = via(top, "Metal1", "TopMetal2", CHANNEL_D[0], 0.0, CHANNEL_D[1], 5.0)
    # Give M1's 8 mA a vss pin of its own, so that it does not lift the bias's ground.
    vss_m1 = via(top, "Metal1", "TopMetal2", 0.0, RAIL_AB[0], 4.0, RAIL_AB[1])

    print("core: drawing vdd")
    rect(top, "TopMetal1", 147.0, 101.0, SUPPLY + 0.8, 103.0)
    rect(top, "TopMetal1", SUPPLY + 72.8, 100.0, CHANNEL_S[1], 110.0)
    rect(top, "TopMetal1", CHANNEL_S[0], 100.0, CHANNEL_S[1], STRIP["vdd"][1])
    rect(top, "TopMetal1", CHANNEL_S[0], STRIP["vdd"][0], CHANNEL_D[1], STRIP["vdd"][1])
    rect(top, "TopMetal1", CHANNEL_D[0], 52.0, CHANNEL_D[1], STRIP["vdd"][1])
    rect(top, "TopMetal1", CHANNEL_D[0], 48.0, OUT + 26.0, 56.0)

    print("core: routing the bias ports")
    left, right = BIAS[0], BIAS[0] + extent.width()
    top_edge = BIAS[1] + extent.height()

    # take vb1 out of the left edge, up the channel and over to R1
    metal, span, at = edge_port(ports, "vb1", "left", extent, shift)
    if span.top > RAIL_AB[0] - 2.0:
        raise RuntimeError("core: bias port vb1 must leave below the vss rail")
    rect(top, metal, CHANNEL_S[0] + 1.0, span.bottom, left + 0.1, span.top)
    via(top, metal, "Metal4", CHANNEL_S[0] + 1.0, span.center().y - 1.0, CHANNEL_S[0] + 3.0, span.center().y + 1.0)
    rect(top, "Metal4", CHANNEL_S[0] + 1.5, span.center().y, CHANNEL_S[0] + 2.5, VB1_LANE[1])
    rect(top, "Metal4", 41.5, VB1_LANE[0], CHANNEL_S[0] + 2.5, VB1_LANE[1])
    rect(top, "Metal4", 41.5, 67.0, 42.5, VB1_LANE[1])
    rect(top, "Metal4", 41.5, VB1_LANE[0], 50.0, 97.0)

    # take vb3 out of the right edge, over the strip and onto its decoupling
    metal, span, at = edge_port(ports, "vb3", "right", extent, shift)
    y = span.center().y
    rect(top, metal, right - 0.1, span.bottom, right + 3.1, span.top)
    via(top, metal, "TopMetal2", right + 0.9, y - 1.1, right + 3.1, y + 1.1)
    wire(top, "TopMetal2", [(right + 2.0, y), (right + 2.0, 147.0), (OUT + 12.0, 147.0)], 2.2)
    via(top, "TopMetal1", "TopMetal2", OUT + 10.0, 145.5, OUT + 14.0, 148.5)

    # join the vss strap to the rail on its right
    metal, span, at = edge_port(ports, "vss", "right", extent, shift)
    rect(top, metal, right - 0.1, span.bottom, CHANNEL_D[0] + 1.0, span.top)

    # lift vdd from the top strap to its lane
    metal, span, at = edge_port(ports, "vdd", "top", extent, shift)
    rect(top, metal, at.x - 1.5, top_edge - 0.1, at.x + 1.5, top_edge + 1.0)
    via(top, metal, "TopMetal1", at.x - 1.5, top_edge + 0.8, at.x + 1.5, top_edge + 3.4)
    rect(top, "TopMetal1", at.x - 1.5, top_edge + 0.8, at.x + 1.5, STRIP["vdd"][0] + 1.0)

    print("core: drawing the inter-block wires")
    # join R1 to M1's gate
    wire(top, "TopMetal2", [(50.0, 148.5), (50.0, 103.5), (4.4, 103.5), (4.4, 85.0)], 3.0)

    print("core: drawing the enable gates and their wires")
    pd_b = edge_port(ports, "pd_b", "left", extent, shift)[2].y
    refs_n = edge_port(ports, "refs_n", "left", extent, shift)[2].y
    pins, pin_ends = gates.pin_cell(layout, refs_n - pd_b)
    origin = pya.DVector(SUPPLY + 73.0 - pins.dbbox().right, pd_b - 6.5)
    at = pin_controls(top, pins, pin_ends, origin)
    bias_controls(top, ports, extent, shift, at, origin)
    stack_controls(top, *gates.stack_drive(layout))
    kick_controls(top, kick, kick_ends)
    output_drops(top)
    bus(top)

    print("core: drawing the pins")
    edge = {"top": (HEIGHT - 3.5, HEIGHT), "bottom": (0.0, 3.5)}
    for name, x, side, width in [("n_in", 42.75, "top", 3.5), ("g1", 50.0, "top", 3.0), ("x", 107.0, "top", 6.0),
                                 ("g2", 116.0, "top", 3.0), ("y", 133.25, "top", 3.5), ("g3", OUT + 80.0, "top", 3.0),
                                 ("d1", 70.0, "bottom", 4.0), ("s2", 95.0, "bottom", 4.0), ("d2", D2, "bottom", 3.0),
                                 ("d3", OUT + 72.0, "bottom", 6.0)]:
        pin(top, "TopMetal2", x - width / 2, edge[side][0], x + width / 2, edge[side][1], name)
    # land the vdd pins on Cdamp1 and Cdec
    for x in (SUPPLY + 5.0, OUT + 50.0):
        via(top, "TopMetal1", "TopMetal2", x - 3.0, 1.1, x + 3.0, 4.5)
        pin(top, "TopMetal2", x - 3.0, 0.0, x + 3.0, 4.5, "vdd")
    pin(top, "TopMetal2", vss.left, vss.bottom, vss.right, vss.top, "vss")
    pin(top, "TopMetal2", vss_m1.left, vss_m1.bottom, vss_m1.right, vss_m1.top, "vss")
    pin(top, "TopMetal1", 0.0, 125.0, 2.0, 135.0, "rfin")
    pin(top, "TopMetal2", RIGHT - 4.0, 35.8, RIGHT, 40.0, "rfout")
    for name in ("vn", "vp"):
        kind, point, polygon = ports[name]
        piece = polygon & pya.Region(pya.DBox(point.x - 0.5, point.y - 0.5, point.x + 0.5, point.y + 0.5).to_itype(layout.dbu))
        top.shapes(parts.layer(top, kind)).insert(piece.moved(shift.to_itype(layout.dbu)))
        label(top, kind, point.x + shift.x, point.y + shift.y, name)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    box = top.dbbox()
    print(f"core: wrote {OUTPUT}, {box.width():.1f} x {box.height():.1f} um, {box.area() / 1e6:.4f} mm2")


main()
