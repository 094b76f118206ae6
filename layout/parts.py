# Vanlume core drawing helpers

import math

import pya

LIBRARY = "SG13_dev"
GRID = 0.005

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# cut above each metal: name, size, space, enclosure below, enclosure above
CUTS = {
    "Metal1": ("Via1", 0.19, 0.29, 0.05, 0.05),
    "Metal2": ("Via2", 0.19, 0.29, 0.05, 0.05),
    "Metal3": ("Via3", 0.19, 0.29, 0.05, 0.05),
    "Metal4": ("Via4", 0.19, 0.29, 0.05, 0.05),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.10, 0.42),
    "TopMetal1": ("TopVia2", 0.90, 1.06, 0.50, 0.50),
}
MIN_WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2,
             "TopMetal1": 1.64, "TopMetal2": 2.0}
LABEL = 25

FINGER_PITCH = 0.51
RING = 0.78
RING_GAP = 0.6


def snap(value):
    return round(value / GRID) * GRID


def layer(cell, name):
    return cell.layout().layer(*LAYERS[name])


def rect(cell, name, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layer(cell, name)).insert(box)
    return box


def wire(cell, name, points, width):
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise ValueError(f"{name} wire from {(x1, y1)} to {(x2, y2)} is not straight")
        rect(cell, name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def cuts(cell, name, size, space, box):
    """An array of cuts inside the box, on a grid of one pitch from the origin.

    Arrays of the same cut that overlap or abut then share their places, so they never
    collide. A box too small for the grid gets its cuts centred instead.
    """
    pitch = size + space

    def places(low, high):
        first = math.ceil((low - 1e-6) / pitch)
        found = [snap(k * pitch) for k in range(first, int(math.floor((high - size + 1e-6) / pitch)) + 1)]
        if not found:
            count = int((high - low + space + 1e-6) // pitch)
            start = snap(low + (high - low - count * pitch + space) / 2)
            found = [snap(start + k * pitch) for k in range(count)]
        return found

    columns, rows = places(box.left, box.right), places(box.bottom, box.top)
    if not columns or not rows:
        raise ValueError(f"no room for {name} in {box}")
    for x in columns:
        for y in rows:
            rect(cell, name, x, y, x + size, y + size)
    return len(columns) * len(rows)


def via(cell, bottom, top, x1, y1, x2, y2):
    """Metal on every layer from bottom to top over the box, with cut arrays between."""
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    first, last = METALS.index(bottom), METALS.index(top)
    for metal in METALS[first:last + 1]:
        if min(box.width(), box.height()) < MIN_WIDTH[metal] - 1e-6:
            raise ValueError(f"{box} is too narrow for {metal}")
        cell.shapes(layer(cell, metal)).insert(box)
    for metal in METALS[first:last]:
        name, size, space, below, above = CUTS[metal]
        cuts(cell, name, size, space, box.enlarged(-max(below, above), -max(below, above)))
    return box


def label(cell, metal, x, y, text):
    number = LAYERS[metal][0]
    cell.shapes(cell.layout().layer(number, LABEL)).insert(pya.DText(text, pya.DTrans(snap(x), snap(y))))


def pin(cell, metal, x1, y1, x2, y2, text):
    box = rect(cell, metal, x1, y1, x2, y2)
    label(cell, metal, box.center().x, box.center().y, text)
    return box


def pcell(cell, name, params, x=0.0, y=0.0):
    variant = cell.layout().create_cell(name, LIBRARY, params)
    if variant is None:
        raise ValueError(f"the kit has no PCell {name}")
    cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(snap(x), snap(y))))
    return variant


def cmim(cell, x, y, side):
    """A square cap_cmim with its MIM's lower left corner at (x, y); returns the MIM box."""
    pcell(cell, "cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)
    return pya.DBox(x, y, x + side, y + side)


def resistor(cell, kind, x, y, width, length):
    """An rppd or rsil with its body's lower left corner at (x, y); returns its lower and upper Metal1 ends."""
    params = {"w": f"{width}u", "l": f"{length}u", "b": "0"}
    if kind == "rppd":
        params["ps"] = "0.18u"
    variant = pcell(cell, kind, params, x, y)
    ends = []
    for shape in variant.shapes(layer(cell, "Metal1")).each():
        ends.append(shape.dbbox().moved(pya.DVector(x, y)))
    ends.sort(key=lambda box: (box.center().y, box.center().x))
    return ends[0], ends[-1]


def ptap(cell, x1, y1, x2, y2):
    """A substrate tie filling the box; returns its Metal1."""
    pcell(cell, "ptap1", {"w": f"{snap(x2 - x1):.3f}u", "l": f"{snap(y2 - y1):.3f}u"}, x1, y1)
    return rect(cell, "Metal1", x1 + 0.07, y1 + 0.09, x2 - 0.07, y2 - 0.09)


def ring(cell, box, width=RING):
    """A ptap ring around the box; returns its outer edge."""
    outer = box.enlarged(width, width)
    ptap(cell, outer.left, outer.bottom, outer.right, box.bottom)
    ptap(cell, outer.left, box.top, outer.right, outer.top)
    ptap(cell, outer.left, box.bottom, box.left, box.top)
    ptap(cell, box.right, box.bottom, outer.right, box.top)

    # fill the corners, where the ties' Metal1 leaves notches
    left, right, bottom, top = outer.left + 0.07, outer.right - 0.07, outer.bottom + 0.09, outer.top - 0.09
    rect(cell, "Metal1", left, bottom, right, box.bottom - 0.09)
    rect(cell, "Metal1", left, box.top + 0.09, right, top)
    rect(cell, "Metal1", left, bottom, box.left - 0.07, top)
    rect(cell, "Metal1", box.right + 0.07, bottom, right, top)
    return outer


def source_gap(source_top):
    """Space from the Activ down to the source bus, wide enough for the drain's top metals."""
    return {"TopMetal1": 1.7, "TopMetal2": 2.05}.get(source_top, 0.7)


def above_ring(ring_bottom, source_top, source_height):
    """The Activ's lower edge for a device whose tie ring starts at ring_bottom."""
    return ring_bottom + RING + RING_GAP + source_height + source_gap(source_top)


def nmos(cell, x, y, fingers, finger=2.0, source_top="Metal1", source_height=1.0, drain_top="TopMetal2"):
    """A multi-finger nmos with its Activ's lower left corner at (x, y).

    The gate fingers are strapped above the Activ by a poly bar, a Metal1 bar and a Metal2
    strap. The source strips, the outer ones, run down to a bus stacked up to source_top, and
    the drain strips rise to plates stacked up to drain_top over the channel. Returns the
    boxes gate (the Metal2 strap), source, drain and extent.
    """
    pcell(cell, "nmos", {"w": f"{fingers * finger:.2f}u", "l": "0.13u", "ng": str(fingers)}, x, y)
    length = fingers * FINGER_PITCH + 0.30
    top = y + finger

    # strap the gate fingers
    rect(cell, "GatPoly", x + 0.255, top + 0.10, x + length - 0.255, top + 0.51)
    for i in range(fingers):
        centre = x + 0.405 + i * FINGER_PITCH
        rect(cell, "Cont", centre - 0.08, top + 0.28, centre + 0.08, top + 0.44)
    rect(cell, "Metal1", x + 0.275, top + 0.23, x + length - 0.275, top + 1.33)
    gate = rect(cell, "Metal2", x + 0.275, top + 0.85, x + length - 0.275, top + 1.33)
    cuts(cell, "Via1", 0.19, 0.29, pya.DBox(gate.left + 0.05, top + 0.90, gate.right - 0.05, top + 1.09))

    # run the sources down to a bus
    bus_top = y - source_gap(source_top)
    for i in range(0, fingers + 1, 2):
        rect(cell, "Metal1", x + 0.07 + i * FINGER_PITCH, bus_top, x + 0.23 + i * FINGER_PITCH, y + 0.1)
    if source_top == "Metal1":
        source = rect(cell, "Metal1", x, bus_top - source_height, x + length, bus_top)
    else:
        source = via(cell, "Metal1", source_top, x, bus_top - source_height, x + length, bus_top)

    # collect the drains on a plate
    for i in range(1, fingers + 1, 2):
        centre = x + 0.15 + i * FINGER_PITCH
        rect(cell, "Metal1", centre - 0.13, y + 0.1, centre + 0.13, top - 0.1)
        cuts(cell, "Via1", 0.19, 0.22, pya.DBox(centre - 0.095, y + 0.2, centre + 0.095, top - 0.2))
    via(cell, "Metal2", "Metal5", x, y + 0.15, x + length, top - 0.15)
    drain = via(cell, "Metal5", drain_top, x, y, x + length, top)
    extent = pya.DBox(x, source.bottom, x + length, gate.top)
    return {"gate": gate, "source": source, "drain": drain, "extent": extent, "length": length}


def switch(cell, kind, x, y, width, fingers=1, flip=False, length=0.13):
    """A small nmos or pmos with its Activ's lower left corner at (x, y).

    The gate fingers are joined by a contacted poly bar below the Activ, or above it when
    flipped. The source strips (every other one, the first included) rise to a Metal1 bar
    on the far side from the gate, and the drain strips drop through Via1 to a Metal2 bar
    over the Activ. Returns the boxes gate (the Metal1 bar), source, drain and activ.
    """
    layout = cell.layout()
    variant = layout.create_cell(kind, LIBRARY, {"w": f"{width:.2f}u", "l": f"{length:.2f}u", "ng": str(fingers)})
    local = {}
    for name in ("Activ", "Metal1", "GatPoly"):
        found = {(round(s.dbbox().left, 3), round(s.dbbox().bottom, 3), round(s.dbbox().right, 3),
                  round(s.dbbox().top, 3)) for s in variant.shapes(layer(cell, name)).each() if not s.is_text()}
        local[name] = sorted(found)
    height = max(box[3] for box in local["Activ"])
    if flip:
        cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(pya.DTrans.M0, pya.DVector(x, y + height))))
    else:
        cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(pya.DVector(x, y))))

    def place(x1, y1, x2, y2):
        if flip:
            y1, y2 = height - y2, height - y1
        return pya.DBox(snap(x + x1), snap(y + y1), snap(x + x2), snap(y + y2))

    def put(name, x1, y1, x2, y2):
        box = place(x1, y1, x2, y2)
        cell.shapes(layer(cell, name)).insert(box)
        return box

    # join the gate fingers with a contacted poly bar
    fingers_box = local["GatPoly"]
    left, right = fingers_box[0][0], fingers_box[-1][2]
    if right - left < 0.3:
        middle = (left + right) / 2
        left, right = middle - 0.15, middle + 0.15
    put("GatPoly", left, -0.48, right, max(-0.18, min(box[1] for box in fingers_box)))
    count = max(1, int((right - left - 0.14 + 0.18) / 0.34 + 1e-6))
    start = snap((left + right) / 2 - (count * 0.34 - 0.18) / 2)
    for i in range(count):
        put("Cont", start + i * 0.34, -0.41, start + i * 0.34 + 0.16, -0.25)
    bar_left, bar_right = start - 0.05, start + count * 0.34 - 0.18 + 0.05
    if bar_right - bar_left < 0.5:
        middle = (bar_left + bar_right) / 2
        bar_left, bar_right = middle - 0.25, middle + 0.25
    gate = put("Metal1", bar_left, -0.46, bar_right, -0.20)

    # take the sources to a bar beyond the Activ
    strips = [box for box in local["Metal1"] if box[2] - box[0] < 0.3]
    sources, drains = strips[0::2], strips[1::2]
    for box in sources:
        put("Metal1", box[0], box[1], box[2], height + 0.55)
    source = put("Metal1", sources[0][0], height + 0.25, sources[-1][2], height + 0.55)

    # collect the drains on Metal2 over the Activ
    # A short strip widens to keep Metal1's least area.
    half = 0.13 if height >= 0.5 else 0.18
    for box in drains:
        centre = (box[0] + box[2]) / 2
        put("Metal1", centre - half, 0.0, centre + half, height)
        put("Metal2", centre - half, 0.0, centre + half, height)
        span = place(centre - 0.095, min(0.055, height / 2 - 0.095), centre + 0.095,
                     max(height - 0.055, height / 2 + 0.095))
        cuts(cell, "Via1", 0.19, 0.22, span)
    drain = put("Metal2", (drains[0][0] + drains[0][2]) / 2 - half, 0.0, (drains[-1][0] + drains[-1][2]) / 2 + half,
                height)
    activ = place(0.0, 0.0, max(box[2] for box in local["Activ"]), height)
    return {"gate": gate, "source": source, "drain": drain, "activ": activ}


def contact(cell, bottom, top, x, y, pad=0.4):
    """One cut between each pair of metals from bottom to top, centred at (x, y), on square pads."""
    first, last = METALS.index(bottom), METALS.index(top)
    if last > METALS.index("Metal5"):
        raise ValueError("contact() stops at Metal5")
    for metal in METALS[first:last + 1]:
        rect(cell, metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
    for metal in METALS[first:last]:
        name, size = CUTS[metal][:2]
        rect(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    return pya.DBox(snap(x - pad / 2), snap(y - pad / 2), snap(x + pad / 2), snap(y + pad / 2))
