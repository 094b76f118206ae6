# Vanlume bias block layout

import pya

from parts import snap

CELL = 'vanlume_bias'

# devices of ip/bias.spice without XC1 and XC3, which the core draws
# mos nets: drain gate source bulk; rppd: 1 2 bulk; cmim: top plate, bottom plate
DEVICES = [
    # constant-gm core
    ('MN1', 'nmos', 12, 5, 1, ('vn', 'vn', 'vss', 'vss')),
    ('MN2a', 'nmos', 12, 5, 1, ('vp', 'vn', 'ns', 'vss')),
    ('MN2b', 'nmos', 12, 5, 1, ('vp', 'vn', 'ns', 'vss')),
    ('MN2c', 'nmos', 12, 5, 1, ('vp', 'vn', 'ns', 'vss')),
    ('MN2d', 'nmos', 12, 5, 1, ('vp', 'vn', 'ns', 'vss')),
    ('RS', 'rppd', 1, 10, 0, ('ns', 'vss', 'vss')),
    ('MP1', 'pmos', 80, 1, 8, ('vp', 'vp', 'vdd', 'vdd')),
    ('MP2', 'pmos', 80, 1, 8, ('vn', 'vp', 'vdd', 'vdd')),
    ('RPD', 'rppd', 0.5, 120, 0, ('vn', 'vss', 'vss')),

    # start-up
    ('MS1', 'pmos', 2, 1, 1, ('vn', 'su', 'vdd', 'vdd')),
    ('MS2', 'pmos', 20, 1, 2, ('su', 'vp', 'vdd', 'vdd')),
    ('MS3', 'nmos', 0.15, 6, 1, ('su', 'vdd', 'vss', 'vss')),

    # M1 reference
    ('MP3', 'pmos', 190, 1, 19, ('vb1', 'vp', 'vdd', 'vdd')),
    ('MP9', 'pmos', 210, 1, 21, ('vb1', 'pc', 'vdd', 'vdd')),
    ('MR1a', 'nmos', 2, 0.13, 1, ('vb1', 'vb1', 'vss', 'vss')),
    ('MR1b', 'nmos', 2, 0.13, 1, ('vb1', 'vb1', 'vss', 'vss')),
    ('MR1c', 'nmos', 2, 0.13, 1, ('vb1', 'vb1', 'vss', 'vss')),
    ('MR1d', 'nmos', 2, 0.13, 1, ('vb1', 'vb1', 'vss', 'vss')),

    # M3 reference
    ('MP4', 'pmos', 390, 1, 39, ('vb3', 'vp', 'vdd', 'vdd')),
    ('MP5', 'pmos', 630, 1, 63, ('vb3', 'pc', 'vdd', 'vdd')),
    ('MSS', 'nmos', 64, 2, 16, ('vb3', 'nd', 'vss', 'vss')),
    ('MR3a', 'nmos', 2, 0.13, 1, ('vb3', 'vb3', 'vss', 'vss')),
    ('MR3b', 'nmos', 2, 0.13, 1, ('vb3', 'vb3', 'vss', 'vss')),
    ('MR3c', 'nmos', 2, 0.13, 1, ('vb3', 'vb3', 'vss', 'vss')),
    ('MR3d', 'nmos', 2, 0.13, 1, ('vb3', 'vb3', 'vss', 'vss')),
    ('MSD', 'nmos', 4, 2, 1, ('nd', 'nd', 'vss', 'vss')),
    ('RSD', 'rppd', 0.5, 103, 0, ('vdd', 'nd', 'vss')),

    # CTAT share
    ('MP6', 'pmos', 20, 1, 2, ('sb', 'vp', 'vdd', 'vdd')),
    ('MV', 'nmos', 40, 1, 4, ('sb', 'a', 'vss', 'vss')),
    ('MZ', 'nmos', 0.15, 20, 1, ('sb', 'vdd', 'vss', 'vss')),
    ('XCB', 'cmim', 52, 52, 0, ('sb', 'vss')),
    ('MF', 'nmos', 2, 1, 1, ('pc', 'sb', 'vss', 'vss')),
    ('MP7', 'pmos', 30, 1, 3, ('pc', 'pc', 'vdd', 'vdd')),
    ('MP8', 'pmos', 30, 1, 3, ('a', 'pc', 'vdd', 'vdd')),
    ('RC', 'rppd', 1, 28, 0, ('a', 'vss', 'vss')),
]

# Rows from the bottom up. An entry NAME:N is a unit of N fingers of a transistor or a
# resistor in N serial segments; dummy:NAME is one finger of NAME tied off; fill takes
# up the width that the widest row leaves.
# Each vp row is symmetric about its middle, where the odd finger of MP4 or MP3 sits, so
# MP1 to MP4 share one centroid. An ntap at each third keeps every pmos within LU.a's 20 um.
ROWS = [
    ('n', ['ptap', 'dummy:MN1', 'MN2a', 'MN2b', 'MN1', 'MN2c', 'MN2d', 'dummy:MN1', 'ptap',
           'fill', 'RS:1', 'MV:4', 'ptap']),
    ('n', ['ptap', 'RC:3', 'RPD:12', 'RSD:10', 'ptap', 'fill', 'MZ', 'MS3', 'ptap']),
    ('n', ['ptap', 'MR1a', 'MR1b', 'MR1c', 'MR1d', 'ptap', 'MF', 'fill',
           'MSS:8', 'MSD', 'MSS:8', 'ptap', 'MR3a', 'MR3b', 'MR3c', 'MR3d', 'ptap']),
    ('p', ['ntap', 'dummy:MP1', 'MS2:1', 'MP4:9', 'MP3:5', 'ntap', 'MP1:2', 'MP2:2', 'MP4:1',
           'MP2:2', 'MP1:2', 'ntap', 'MP3:5', 'MP4:9', 'MS2:1', 'dummy:MP1', 'ntap']),
    ('p', ['ntap', 'MS1', 'dummy:MP1', 'MP6:1', 'MP4:10', 'MP3:4', 'ntap', 'MP2:2', 'MP1:2',
           'MP3:1', 'MP1:2', 'MP2:2', 'ntap', 'MP3:4', 'MP4:10', 'MP6:1', 'dummy:MP1', 'ntap']),
    ('p', ['ntap', 'dummy:MP5', 'MP5:16', 'ntap', 'MP9:5', 'MP8:1', 'MP7:1', 'MP8:1', 'MP9:5',
           'ntap', 'MP5:16', 'dummy:MP5', 'ntap']),
    ('p', ['ntap', 'dummy:MP5', 'MP5:15', 'ntap', 'MP9:5', 'MP7:1', 'MP8:1', 'MP7:1',
           'MP9:6', 'ntap', 'MP5:16', 'dummy:MP5', 'ntap']),
]

# signal ports: the cell edge that each one leaves by
PORTS = {'vb1': 'left', 'vn': 'left', 'vb3': 'right', 'vp': 'right'}

LAYERS = {
    'activ': (1, 0), 'poly': (5, 0), 'cont': (6, 0), 'nwell': (31, 0),
    'm1': (8, 0), 'm1pin': (8, 2), 'via1': (19, 0), 'm2': (10, 0), 'via2': (29, 0),
    'm3': (30, 0), 'via3': (49, 0), 'm4': (50, 0), 'via4': (66, 0), 'm5': (67, 0),
    'topvia1': (125, 0), 'tm1': (126, 0),
    'm2label': (10, 25), 'm3label': (30, 25),
}

GAP = 0.3           # between the boxes of neighbouring units
RESISTOR_GAP = 0.6  # beside an rppd, for its SalBlock and EXTBlock
MARGIN = 0.4        # between a row and its channels
PITCH = 0.6         # track pitch in a channel
SLOT = 0.8          # trunk pitch on Metal3
VIA = 0.19
PAD = 0.29          # via with 0.05 of metal around
STRAP = 3.0         # vdd and vss straps
EDGE = 2.4          # trunk lanes of vdd and vss on either side of the rows
TAP_WIDTH = 1.0     # NBL.a for ntap1

# gate bar under the fingers, relative to the bottom of Activ
BAR_BOTTOM, BAR_TOP = -0.48, -0.18
BAR_M1 = (-0.46, -0.20)
BAR_CONT = (-0.41, -0.25)


def um(text):
    return '%gu' % text


class Unit:
    """One placed thing of a row: a PCell, its extra shapes and its terminals."""

    def __init__(self, cell, shapes, terminals, box, gap=GAP):
        self.cell = cell
        self.gap = gap                # least space to a neighbour's box
        self.cellbox = cell_box(cell)
        self.shapes = shapes          # (layer, x1, y1, x2, y2)
        self.terminals = terminals    # (net, side, x, y, stub width)
        self.box = box                # (x1, y1, x2, y2)
        self.x = 0.0
        self.y = 0.0


def boxes(cell, layout, layer):
    index = layout.find_layer(pya.LayerInfo(*layer))
    if index is None:
        return []
    found = set()
    for shape in cell.shapes(index).each():
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            b = shape.dbbox()
            found.add((round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3)))
    return sorted(found)


def cell_box(cell):
    b = cell.dbbox()
    return (b.left, b.bottom, b.right, b.top)


def mos_unit(layout, kind, w, l, ng, nets):
    drain, gate, source, _ = nets
    cell = layout.create_cell(kind, 'SG13_dev', {'w': um(w), 'l': um(l), 'ng': str(ng)})
    fingers = boxes(cell, layout, LAYERS['poly'])
    strips = [b for b in boxes(cell, layout, LAYERS['m1']) if b[2] - b[0] < 0.3]
    strips.sort(key=lambda b: b[0])
    terminals = []

    # Take source and drain up from each strip, source first
    for i, s in enumerate(strips):
        net = source if i % 2 == 0 else drain
        terminals.append((net, 'top', snap((s[0] + s[2]) / 2), s[3], 0.16))

    # Join the gate fingers with a contacted poly bar below Activ
    left, right = fingers[0][0], fingers[-1][2]
    poly_bottom = min(f[1] for f in fingers)
    if right - left < 0.3:
        middle = (left + right) / 2
        left, right = snap(middle - 0.15), snap(middle + 0.15)
    shapes = [('poly', left, BAR_BOTTOM, right, max(BAR_TOP, poly_bottom))]
    count = max(1, int((right - left - 0.14 + 0.18) / 0.34 + 1e-6))
    start = snap((left + right) / 2 - (count * 0.34 - 0.18) / 2)
    for i in range(count):
        x = start + i * 0.34
        shapes.append(('cont', x, BAR_CONT[0], x + 0.16, BAR_CONT[1]))
    m1_left, m1_right = start - 0.05, start + count * 0.34 - 0.18 + 0.05
    if m1_right - m1_left < 0.5:
        middle = (m1_left + m1_right) / 2
        m1_left, m1_right = snap(middle - 0.25), snap(middle + 0.25)
    shapes.append(('m1', m1_left, BAR_M1[0], m1_right, BAR_M1[1]))
    terminals.append((gate, 'bottom', snap((m1_left + m1_right) / 2), BAR_M1[0], 0.16))

    box = list(cell_box(cell))
    box[1] = min(box[1], BAR_BOTTOM)
    return Unit(cell, shapes, terminals, tuple(box))


def rppd_unit(layout, w, l, segments, nets):
    cell = layout.create_cell('rppd', 'SG13_dev', {
        'w': um(w), 'l': um(snap(l / segments)), 'b': '0',
        'NumberOfSegments': str(segments), 'SegmentConnection': 'Serial',
        'SegmentSpacing': um(w + 1.0)})
    pins = boxes(cell, layout, LAYERS['m1pin'])
    lower = sorted((p for p in pins if p[3] < 0), key=lambda p: p[0])
    upper = sorted((p for p in pins if p[1] > 0), key=lambda p: p[0])

    # Bring out the first segment's lower head and the last segment's free head
    first = lower[0]
    terminals = [(nets[0], 'bottom', snap((first[0] + first[2]) / 2), first[1], 0.2)]
    if segments % 2:
        last = upper[-1]
        terminals.append((nets[1], 'top', snap((last[0] + last[2]) / 2), last[3], 0.2))
    else:
        last = lower[-1]
        terminals.append((nets[1], 'bottom', snap((last[0] + last[2]) / 2), last[1], 0.2))
    return Unit(cell, [], terminals, cell_box(cell), RESISTOR_GAP)


def tap_unit(layout, kind, height, net):
    cell = layout.create_cell(kind, 'SG13_dev', {'w': um(TAP_WIDTH), 'l': um(height)})
    metal = boxes(cell, layout, LAYERS['m1'])
    top = max(b[3] for b in metal)
    return Unit(cell, [], [(net, 'top', TAP_WIDTH / 2, top, PAD)], cell_box(cell))


def expand(devices, rows):
    """Check that every finger and segment is placed once; return the row entries."""
    table = {d[0]: d for d in devices}
    placed = {name: 0 for name, kind, *_ in devices if kind != 'cmim'}
    needed = {name: (1 if kind == 'rppd' else ng) for name, kind, w, l, ng, nets in devices}
    out = []
    for kind, entries in rows:
        row = []
        for entry in entries:
            name, _, count = entry.partition(':')
            if name in ('ptap', 'ntap', 'fill'):
                row.append((name, None, 0))
            elif name == 'dummy':
                row.append(('dummy', table[count], 1))
            else:
                device = table[name]
                n = int(count) if count else (device[4] or 1)
                placed[name] += 1 if device[1] == 'rppd' else n
                row.append(('device', device, n))
        out.append((kind, row))
    for name, n in placed.items():
        if n != needed[name]:
            raise ValueError('%s placed %d times where it needs %d' % (name, n, needed[name]))
    return out


def make_units(layout, row):
    units = []
    height = 0.0
    for what, device, n in row:
        if what in ('device', 'dummy') and device[1] in ('nmos', 'pmos'):
            height = max(height, device[2] / (device[4] or 1))
    for what, device, n in row:
        if what == 'fill':
            units.append(None)
        elif what == 'ptap':
            units.append(tap_unit(layout, 'ptap1', max(height, 2.0), 'vss'))
        elif what == 'ntap':
            units.append(tap_unit(layout, 'ntap1', max(height, 2.0), 'vdd'))
        elif device[1] == 'rppd':
            units.append(rppd_unit(layout, device[2], device[3], n, device[5]))
        else:
            name, mos, w, l, ng, nets = device
            if what == 'dummy':
                rail = 'vss' if mos == 'nmos' else 'vdd'
                units.append(mos_unit(layout, mos, w / ng, l, 1, (rail,) * 4))
            else:
                units.append(mos_unit(layout, mos, w * n / ng, l, n, nets))
    return units


def width_of(units):
    solid = [u for u in units if u]
    return sum(u.box[2] - u.box[0] for u in solid) + sum(max(a.gap, b.gap) for a, b in zip(solid, solid[1:]))


def draw(layout):
    top = layout.create_cell(CELL)
    layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def rect(name, x1, y1, x2, y2):
        top.shapes(layer[name]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                                snap(max(x1, x2)), snap(max(y1, y2))))

    def via(name, x, y):
        rect(name, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    for name, kind, w, l, ng, nets in DEVICES:
        if kind == 'nmos' and nets[3] != 'vss' or kind == 'pmos' and nets[3] != 'vdd':
            raise ValueError('%s: the wells and the substrate are tied to vdd and vss only' % name)

    # Build the units row by row
    rows = [(kind, make_units(layout, row)) for kind, row in expand(DEVICES, ROWS)]
    cap = next(d for d in DEVICES if d[1] == 'cmim')
    cap_cell = layout.create_cell('cmim', 'SG13_dev', {'w': um(cap[2]), 'l': um(cap[3])})
    cap_box = cell_box(cap_cell)
    inner = max(max(width_of(units) for _, units in rows), cap_box[2] - cap_box[0])
    width = snap(inner + 2 * EDGE)

    # Place units along x, spreading any fill
    for kind, units in rows:
        spare = inner - width_of(units)
        fills = units.count(None)
        x = EDGE + (0 if fills else spare / 2)
        previous = None
        for u in units:
            if u is None:
                x += spare / fills
                continue
            if previous:
                x += max(previous.gap, u.gap)
            u.x = snap(x - u.box[0])
            x = u.x + u.box[2]
            previous = u

    # Collect the nets of each channel, one below and one above every row
    # Neighbouring rows never share a channel, so their Metal1 stubs cannot meet.
    channels = []
    for kind, units in rows:
        for side in ('bottom', 'top'):
            nets = []
            for u in units:
                for net, s, *_ in (u.terminals if u else []):
                    if s == side and net not in nets:
                        nets.append(net)
            for rail in ('vss', 'vdd'):
                if rail in nets:
                    nets.remove(rail)
                    nets.insert(0, rail)
            channels.append(nets)

    # Stack straps, channels and rows
    track_y = {}
    y = STRAP + 0.6
    for r, (kind, units) in enumerate(rows):
        solid = [u for u in units if u]
        for i, net in enumerate(channels[2 * r]):
            track_y[2 * r, net] = snap(y + PITCH * (i + 0.5))
        y += PITCH * len(channels[2 * r])
        base = snap(y + MARGIN - min(u.box[1] for u in solid))
        for u in solid:
            u.y = base
        y = base + max(u.box[3] for u in solid) + MARGIN
        for i, net in enumerate(channels[2 * r + 1]):
            track_y[2 * r + 1, net] = snap(y + PITCH * (i + 0.5))
        y += PITCH * len(channels[2 * r + 1])
    height = snap(y + 0.6 + STRAP)

    # Place the capacitor on the vss strap, its top plate fed from an island above it
    cap_x = snap((width - (cap_box[2] - cap_box[0])) / 2 - cap_box[0])
    cap_y = snap(-cap_box[1])
    plate_top = cap_y + cap_box[3]
    island_y = snap(plate_top + 2.0)
    cap_net = cap[5][0]

    # Assign trunks: rails at both edges, one Metal3 lane for any other net that spans channels
    trunks = {'vss': [0.5, width - 0.5], 'vdd': [1.5, width - 1.5]}
    lanes = {}
    spans = {}
    for (c, net), ty in track_y.items():
        lo, hi = spans.get(net, (ty, ty))
        spans[net] = (min(lo, ty), max(hi, ty))
    lo, hi = spans[cap_net]
    spans[cap_net] = (min(lo, island_y), max(hi, island_y))
    wanted = {}
    for kind, units in rows:
        for u in units:
            for net, side, x, *_ in (u.terminals if u else []):
                wanted.setdefault(net, []).append(u.x + x)
    slots = [snap(EDGE + 0.4 + SLOT * k) for k in range(int((width - 2 * EDGE - 0.8) / SLOT) + 1)]
    for net in sorted(spans, key=lambda n: spans[n][0] - spans[n][1]):
        if net in trunks:
            continue
        channels_of = [c for (c, n) in track_y if n == net]
        if len(channels_of) < 2 and net != cap_net:
            continue
        lo, hi = spans[net]
        goal = sum(wanted[net]) / len(wanted[net])
        for x in sorted(slots, key=lambda s: abs(s - goal)):
            if all(hi + 0.8 < a or b + 0.8 < lo for a, b in lanes.get(x, [])):
                lanes.setdefault(x, []).append((lo, hi))
                trunks[net] = [x]
                break
        else:
            raise RuntimeError('no Metal3 lane left for ' + net)

    # Draw the units and their stubs down or up to the tracks
    for r, (kind, units) in enumerate(rows):
        for u in units:
            if u is None:
                continue
            top.insert(pya.DCellInstArray(u.cell.cell_index(), pya.DTrans(u.x, u.y)))
            for name, x1, y1, x2, y2 in u.shapes:
                rect(name, u.x + x1, u.y + y1, u.x + x2, u.y + y2)
            for net, side, x, ty, stub in u.terminals:
                c = 2 * r + (side == 'top')
                x, ty = u.x + x, u.y + ty
                y = track_y[c, net]
                rect('m1', x - stub / 2, ty, x + stub / 2, y)
                rect('m1', x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
                via('via1', x, y)

        # Cover each pmos row and its taps with one n-well
        if kind == 'p':
            solid = [u for u in units if u]
            rect('nwell', min(u.x + u.cellbox[0] for u in solid), solid[0].y + min(u.cellbox[1] for u in solid),
                 max(u.x + u.cellbox[2] for u in solid), solid[0].y + max(u.cellbox[3] for u in solid))

    # Draw the tracks, each from its trunks and terminals, and signal ports to the edge
    ports = {}
    for (c, net), y in track_y.items():
        r, side = divmod(c, 2)
        xs = [u.x + x for u in rows[r][1] if u
              for n, s, x, *_ in u.terminals if n == net and (s == 'top') == side]
        xs += trunks.get(net, [])
        if net in PORTS and net not in ports:
            edge = 0.0 if PORTS[net] == 'left' else width
            xs.append(edge)
            ports[net] = (edge, y)
        rect('m2', max(0.0, min(xs) - 0.35), y - PAD / 2, min(width, max(xs) + 0.35), y + PAD / 2)
        for x in trunks.get(net, []):
            via('via2', x, y)

    # Draw the trunks: rails to their straps, signals across their channels
    for net, xs in trunks.items():
        lo, hi = spans[net]
        lo, hi = (0.0 if net == 'vss' else lo - 0.2), (height if net == 'vdd' else hi + 0.2)
        for x in xs:
            half = 0.3 if net in ('vss', 'vdd') else PAD / 2
            rect('m3', x - half, lo, x + half, hi)

    # Draw the straps
    rect('m3', 0, 0, width, STRAP)
    rect('m3', 0, height - STRAP, width, height)

    # Draw the capacitor: bottom plate down to the vss strap, top plate over to its trunk
    top.insert(pya.DCellInstArray(cap_cell.cell_index(), pya.DTrans(cap_x, cap_y)))
    stack_left = cap_x + cap_box[0] + 2.0
    stack_right = cap_x + cap_box[2] - 2.0
    rect('m4', stack_left, 0.3, stack_right, STRAP - 0.3)
    x = stack_left + 0.3
    while x + 0.3 < stack_right:
        for y in (0.8, 1.5, 2.2):
            via('via3', x + VIA / 2, y)
            via('via4', x + VIA / 2, y)
        x += 0.6
    x = trunks[cap_net][0]
    via('via3', x, island_y)
    rect('m4', x - 0.4, island_y - 0.4, x + 0.4, island_y + 0.4)
    via('via4', x, island_y)
    rect('m5', x - 1.0, island_y - 1.0, x + 1.0, island_y + 1.0)
    rect('topvia1', x - 0.21, island_y - 0.21, x + 0.21, island_y + 0.21)
    bridge = min(max(x, cap_x + 1.2), cap_x + cap[2] - 1.2)
    rect('tm1', bridge - 1.0, plate_top - 3.0, bridge + 1.0, island_y + 1.0)
    rect('tm1', min(x, bridge) - 1.0, island_y - 1.0, max(x, bridge) + 1.0, island_y + 1.0)

    # Label the ports
    for net, (x, y) in ports.items():
        top.shapes(layer['m2label']).insert(pya.DText(net, pya.DTrans(snap(x + (-0.1 if x else 0.1)), y)))
    top.shapes(layer['m3label']).insert(pya.DText('vss', pya.DTrans(width / 2, STRAP / 2)))
    top.shapes(layer['m3label']).insert(pya.DText('vdd', pya.DTrans(width / 2, height - STRAP / 2)))
    return top
