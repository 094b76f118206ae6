# Vanlume bias block layout

import collections
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import parts  # noqa: E402
from netlist import PlanError, read_subckt  # noqa: E402
from parts import rect, snap, via  # noqa: E402

CELL = 'vanlume_bias'
NETLIST = 'ip/bias.spice'
OUTPUT = 'build/gds/vanlume_bias.gds'
ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), '..')

# decoupling capacitors that the core draws
CORE_DRAWN = ('C1', 'C3')

GAP = 0.3             # between neighbouring units, so that the pmos units' pSD merge
RESISTOR_GAP = 0.6    # beside an rppd, for its SalBlock and EXTBlock
LANE = 0.29           # Metal2 lane, a via with 0.05 of metal around
RAIL = 0.6            # vdd and vss lanes
SPACE = 0.31          # between lanes
STUB = 0.16           # Metal1 from a terminal to its lane
PAD = 0.29            # Metal1 under a Via1
GATE_LANE = 0.85      # first gate lane below the Activ, clear of the gate bars
ROW_GAP = 0.4         # between a row's highest metal and the gate lanes of the next
STRAP = 3.0           # vdd and vss straps
EDGE = 0.8            # between the outermost units and the cell's sides
TRUNK = 0.29
RAIL_TRUNK = 1.0

# gate bar under the fingers, relative to the bottom of Activ
BAR_POLY = (-0.48, -0.18)
BAR_M1 = (-0.46, -0.20)
BAR_CONT = (-0.41, -0.25)

# Rows from the bottom up. A unit NAME:N is N fingers of a MOS, or an rppd in N serial
# segments, and dummy:NAME is one finger of NAME with every terminal on its rail. Sources,
# drains and upper resistor ends rise to the Metal2 lanes over the row, listed from the
# bottom from start over the Activ. Gates and lower resistor ends drop to the lanes under
# it, listed from the top.
Row = collections.namedtuple('Row', 'name units lanes gates start')

ROWS = [
    # Put MN1 between the four units of MN2, two a side, with a dummy at each end.
    Row('core', ['ptap', 'dummy:MN1', 'MN2a', 'MN2b', 'MN1', 'MN2c', 'MN2d', 'dummy:MN1', 'ptap',
                 'RS', 'QN', 'RPD:12', 'ptap'],
        lanes=['vp', 'vn', 'ns', 'vss'], gates=['vn', 'pd_i', 'ns', 'vss'], start=9.2),

    # The Ic loop and the supply share's resistor. Draw RC in three segments as before, since
    # each segment carries its own end resistance, and keep the vss lane above its upper end.
    Row('loop', ['ptap', 'RC:3', 'RSD:10', 'ptap', 'MV:4', 'QB', 'MF', 'MZ', 'MS3', 'ptap'],
        lanes=['sb', 'pc', 'su', 'vss'], gates=['a', 'sb', 'pd_i', 'vdd', 'sd', 'nd', 'vss'], start=8.0),

    # Set the reference diodes side by side as units, and MSD in the middle of MSS.
    Row('diodes', ['ptap', 'Q1b', 'Q1a', 'MR1a', 'MR1b', 'MR1c', 'MR1d', 'ptap', 'MSS:8', 'MSD', 'MSS:8',
                   'ptap', 'MR3a', 'MR3b', 'MR3c', 'MR3d', 'Q3a', 'Q3b', 'ptap'],
        lanes=['vss', 'q1', 'vb1', 'vr1', 'nd', 'vr3', 'q3', 'vb3'], gates=['pd_i', 'vr1', 'nd', 'vr3'], start=0.5),

    # The small pmos share the n-well of the mirrors. Keep a vdd lane under their gates,
    # since fault F1 ties MS1's gate to vdd.
    Row('switches', ['ntap', 'P1:5', 'SW3:20', 'ntap', 'QS1', 'MS1', 'QSD', 'ntap', 'QP', 'QC', 'P3:5', 'ntap'],
        lanes=['vdd', 'vb1', 'vr1', 'ir3', 'vr3', 'vb3', 'sd', 's1', 'vn', 'vp', 'pc'],
        gates=['refs_n', 'pass_n', 'pd_i', 'pd_b', 'su', 'vdd'], start=0.6),
]

# The pmos mirrors: each row symmetric about its middle unit, where the odd finger of MP4 or
# MP3 sits, so that MP1 to MP4 share one centroid. Each row carries a quarter of SW1 at its
# left end, which moves every middle alike.
MIRROR_LANES = ['vdd', 'ir1', 'ir3', 'vr1']
MIRRORS = [
    Row('vp1', ['ntap', 'SW1:8', 'dummy:MP1', 'MS2:1', 'MP4:9', 'MP3:5', 'ntap',
                'MP1:2', 'MP2:2', 'MP4:1', 'MP2:2', 'MP1:2',
                'ntap', 'MP3:5', 'MP4:9', 'MS2:1', 'dummy:MP1', 'ntap'],
        lanes=MIRROR_LANES + ['vp', 'vn', 'su'], gates=['vp', 'refs_n'], start=0.9),
    Row('vp2', ['ntap', 'SW1:8', 'dummy:MP1', 'MP6:1', 'MP4:10', 'MP3:4', 'ntap',
                'MP2:2', 'MP1:2', 'MP3:1', 'MP1:2', 'MP2:2',
                'ntap', 'MP3:4', 'MP4:10', 'MP6:1', 'dummy:MP1', 'ntap'],
        lanes=MIRROR_LANES + ['vp', 'vn', 'sb'], gates=['vp', 'refs_n'], start=0.9),
    Row('pc1', ['ntap', 'SW1:8', 'dummy:MP5', 'MP5:16', 'ntap',
                'MP9:5', 'MP8:1', 'MP7:1', 'MP8:1', 'MP9:5',
                'ntap', 'MP5:16', 'dummy:MP5', 'ntap'],
        lanes=MIRROR_LANES + ['a', 'pc'], gates=['pc', 'refs_n'], start=0.9),
    Row('pc2', ['ntap', 'SW1:8', 'dummy:MP5', 'MP5:15', 'ntap',
                'MP9:5', 'MP7:1', 'MP8:1', 'MP7:1', 'MP9:6',
                'ntap', 'MP5:16', 'dummy:MP5', 'ntap'],
        lanes=MIRROR_LANES + ['a', 'pc'], gates=['pc', 'refs_n'], start=0.9),
]

# Metal3 trunks that join a net's lanes, each beside the units it serves
TRUNKS = {
    'vss': [1.3, 45.6, 66.2], 'vdd': [35.0, 56.0, 82.6],
    'vb1': [2.6], 'vr1': [3.2], 'refs_n': [3.8], 'ir1': [4.4], 'pd_i': [5.0], 'ns': [12.0], 'ir3': [14.0],
    'su': [20.0], 'vn': [22.0], 'sd': [24.0], 'nd': [24.6], 'vr3': [28.4], 'sb': [33.8], 'vp': [36.4],
    'pc': [40.2], 'a': [41.0], 'vb3': [61.0],
}

# signal ports: the edge, row and lanes that each leaves by
PORTS = {'vn': ('left', 'core', 'lanes'), 'vb1': ('left', 'switches', 'lanes'),
         'refs_n': ('left', 'switches', 'gates'), 'pass_n': ('left', 'switches', 'gates'),
         'pd_i': ('left', 'switches', 'gates'), 'pd_b': ('left', 'switches', 'gates'),
         'vb3': ('right', 'switches', 'lanes'), 'vp': ('right', 'vp1', 'lanes')}


def um(value):
    return '%gu' % value


def width_of(net):
    return RAIL if net in ('vdd', 'vss') else LANE


def union(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def shapes_of(variant, name):
    """The boxes of one layer in a PCell variant, without texts."""
    found = set()
    for shape in variant.shapes(variant.layout().layer(*parts.LAYERS[name])).each():
        if not shape.is_text():
            b = shape.dbbox()
            found.add((round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3)))
    return sorted(found)


class Unit:
    """A PCell with the shapes that the script adds to it, placed at x in its row.

    rising lists the Metal1 (net, x, low, high) that goes up to a lane over the row, falling
    what goes down to a gate lane under it.
    """

    def __init__(self, variant, shapes, rising, falling, box, gap=GAP):
        self.variant = variant
        self.shapes = shapes
        self.rising = rising
        self.falling = falling
        self.box = box
        self.gap = gap
        self.x = 0.0


def mos(layout, device, fingers, dummy=False):
    finger = device.w / device.ng
    variant = layout.create_cell(device.kind, 'SG13_dev',
                                 {'w': um(snap(finger * fingers)), 'l': um(device.l), 'ng': str(fingers)})
    drain, gate, source, bulk = (device.nets[3],) * 4 if dummy else device.nets
    if bulk != {'nmos': 'vss', 'pmos': 'vdd'}[device.kind]:
        raise PlanError('bias: X%s has its bulk on %s, where only vdd and vss have taps' % (device.name, bulk))
    poly = shapes_of(variant, 'GatPoly')
    strips = [b for b in shapes_of(variant, 'Metal1') if b[2] - b[0] < 0.3]

    # Take the strips up, sources on the even ones
    rising = [(source if i % 2 == 0 else drain, (s[0] + s[2]) / 2, s[1], s[3]) for i, s in enumerate(strips)]

    # Join the gate fingers with a contacted poly bar below Activ
    left, right = poly[0][0], poly[-1][2]
    if right - left < 0.3:
        middle = (left + right) / 2
        left, right = middle - 0.15, middle + 0.15
    shapes = [('GatPoly', left, BAR_POLY[0], right, max(BAR_POLY[1], min(p[1] for p in poly)))]
    count = max(1, int((right - left - 0.14 + 0.18) / 0.34 + 1e-6))
    start = snap((left + right) / 2 - (count * 0.34 - 0.18) / 2)
    for i in range(count):
        shapes.append(('Cont', start + i * 0.34, BAR_CONT[0], start + i * 0.34 + 0.16, BAR_CONT[1]))
    bar_left, bar_right = start - 0.05, start + count * 0.34 - 0.18 + 0.05
    if bar_right - bar_left < 0.5:
        middle = (bar_left + bar_right) / 2
        bar_left, bar_right = snap(middle - 0.25), snap(middle + 0.25)

    # Tie a dummy's gate to its first strip
    falling = []
    if dummy:
        s = strips[0]
        shapes.append(('Metal1', s[0], BAR_M1[0], bar_right, BAR_M1[1]))
        shapes.append(('Metal1', s[0], BAR_M1[0], s[2], s[1] + 0.1))
    else:
        shapes.append(('Metal1', bar_left, BAR_M1[0], bar_right, BAR_M1[1]))
        falling.append((gate, snap((bar_left + bar_right) / 2), BAR_M1[0], BAR_M1[1]))
    box = union(shapes_of(variant, 'Activ') + poly + strips + [s[1:] for s in shapes])
    return Unit(variant, shapes, rising, falling, box)


def resistor(layout, device, segments):
    variant = layout.create_cell('rppd', 'SG13_dev', {
        'w': um(device.w), 'l': um(snap(device.l / segments)), 'b': '0',
        'NumberOfSegments': str(segments), 'SegmentConnection': 'Serial', 'SegmentSpacing': um(device.w + 1.0)})
    heads = [p for p in shapes_of(variant, 'Metal1') if p[2] - p[0] < device.w + 0.1]
    lower = sorted((p for p in heads if p[3] < 0), key=lambda p: p[0])
    upper = sorted((p for p in heads if p[1] > 0), key=lambda p: p[0])

    # Bring out the first segment's lower head and the last segment's free head
    first = lower[0]
    falling = [(device.nets[0], (first[0] + first[2]) / 2, first[1], first[3])]
    rising = []
    last = upper[-1] if segments % 2 else lower[-1]
    end = (device.nets[1], (last[0] + last[2]) / 2, last[1], last[3])
    (rising if segments % 2 else falling).append(end)
    b = variant.dbbox()
    return Unit(variant, [], rising, falling, (b.left, b.bottom, b.right, b.top), RESISTOR_GAP)


def tap(layout, kind, height):
    variant = layout.create_cell(kind, 'SG13_dev', {'w': '1u', 'l': um(height)})
    metal = shapes_of(variant, 'Metal1')
    net = 'vdd' if kind == 'ntap1' else 'vss'
    b = variant.dbbox()
    return Unit(variant, [], [(net, 0.5, min(m[1] for m in metal), max(m[3] for m in metal))], [],
                (b.left, b.bottom, b.right, b.top))


def line_up(units, x):
    """Place units side by side from x; returns the right end."""
    previous = None
    for u in units:
        if previous:
            x += max(previous.gap, u.gap)
        u.x = snap(x - u.box[0])
        x = u.x + u.box[2]
        previous = u
    return x


def middle_of(row, units):
    """The centre of a mirror row's middle block, between its second and third ntaps."""
    taps = [i for i, entry in enumerate(row.units) if entry == 'ntap']
    first, last = units[taps[1] + 1], units[taps[2] - 1]
    return (first.x + first.box[0] + last.x + last.box[2]) / 2


class Bias:
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell(CELL)
        ports, devices = read_subckt(os.path.join(ROOT, NETLIST), CELL)
        if set(ports) != set(PORTS) | {'vdd', 'vss'}:
            raise PlanError('bias: PORTS lists %s where %s has %s' % (sorted(PORTS), NETLIST, sorted(ports)))
        self.devices = {d.name: d for d in devices if d.name not in CORE_DRAWN}
        self.placed = collections.Counter()
        self.lanes = collections.defaultdict(list)      # net: [(row, kind, y)]
        self.reach = collections.defaultdict(list)      # (row, kind, net): x of each terminal

    def units(self, row):
        """A row's units, its taps as tall as its tallest transistor."""
        height = 2.0
        for entry in row.units:
            first, _, second = entry.partition(':')
            device = self.devices.get(second if first == 'dummy' else first)
            if device and device.kind in ('nmos', 'pmos'):
                height = max(height, device.w / device.ng)
        units = []
        for entry in row.units:
            name, _, count = entry.partition(':')
            if name in ('ptap', 'ntap'):
                units.append(tap(self.layout, name + '1', height))
                continue
            if name == 'dummy':
                units.append(mos(self.layout, self.device(count), 1, dummy=True))
                continue
            device = self.device(name)
            if device.kind == 'rppd':
                self.placed[name] += 1
                units.append(resistor(self.layout, device, int(count or 1)))
            else:
                self.placed[name] += int(count or device.ng)
                units.append(mos(self.layout, device, int(count or device.ng)))
        return units

    def device(self, name):
        if name not in self.devices:
            raise PlanError('bias: a row places %s, but %s has no X%s' % (name, NETLIST, name))
        return self.devices[name]

    def check_placed(self):
        for name, device in self.devices.items():
            needed = device.ng if device.kind in ('nmos', 'pmos') else 1
            if self.placed[name] != needed:
                raise PlanError('bias: the rows place %d of X%s where %s has %d'
                                % (self.placed[name], name, NETLIST, needed))

    @staticmethod
    def lane_heights(row, base):
        """The y of each lane over the row and under it."""
        over, y = {}, base + row.start
        for i, net in enumerate(row.lanes):
            y += width_of(net) / 2 if i else 0.0
            over[net] = snap(y)
            y += width_of(net) / 2 + SPACE
        under, y = {}, base - GATE_LANE
        for i, net in enumerate(row.gates):
            y -= width_of(net) / 2 if i else 0.0
            under[net] = snap(y)
            y -= width_of(net) / 2 + SPACE
        return over, under

    @staticmethod
    def depth(row):
        """From a row's Activ down to the lower edge of its lowest gate lane."""
        return GATE_LANE + sum(width_of(n) + SPACE for n in row.gates) - SPACE - width_of(row.gates[-1]) / 2

    def draw_row(self, row, units, base):
        """Draw a row's units and their stubs; returns the top of its metal."""
        over, under = self.lane_heights(row, base)
        for u in units:
            self.cell.insert(pya.DCellInstArray(u.variant.cell_index(), pya.DTrans(pya.DVector(u.x, base))))
            for name, x1, y1, x2, y2 in u.shapes:
                rect(self.cell, name, u.x + x1, base + y1, u.x + x2, base + y2)
            for kind, terminals, lanes in (('lanes', u.rising, over), ('gates', u.falling, under)):
                for net, x, low, high in terminals:
                    if net not in lanes:
                        raise PlanError('bias: row %s has no %s lane for %s' % (row.name, kind, net))
                    self.tie(u.x + x, base + low, base + high, lanes[net])
                    self.reach[row.name, kind, net].append(u.x + x)

        # Leave out a signal lane that nothing reaches
        for kind, lanes in (('lanes', over), ('gates', under)):
            for net, y in lanes.items():
                port = PORTS.get(net, ())[1:] == (row.name, kind)
                if self.reach[row.name, kind, net] or port or net in ('vdd', 'vss'):
                    self.lanes[net].append((row.name, kind, y))
        return max([base + u.box[3] for u in units] + [y + width_of(n) / 2 for n, y in over.items()])

    def tie(self, x, low, high, y):
        """A Metal1 stub from a terminal to its lane at y, and a Via1 onto the lane."""
        half = PAD / 2

        # Widen a short stub to its pad, which would leave a notch against a wide terminal
        side = PAD / 2 if min(abs(y - low), abs(y - high)) < 0.5 else STUB / 2
        if y - half < low:
            rect(self.cell, 'Metal1', x - side, y, x + side, low + 0.1)
        elif y + half > high:
            rect(self.cell, 'Metal1', x - side, high - 0.1, x + side, y)
        via(self.cell, 'Metal1', 'Metal2', x - half, y - half, x + half, y + half)

    def draw_lanes(self, width):
        """Draw each lane over its terminals and trunks, and a port's out to its edge."""
        for net, lanes in self.lanes.items():
            for row, kind, y in lanes:
                port = PORTS.get(net, ())[1:] == (row, kind)
                xs = self.reach[row, kind, net] + TRUNKS.get(net, [])
                x1, x2 = min(xs) - 0.4, max(xs) + 0.4
                if port:
                    side = PORTS[net][0]
                    x1, x2 = (0.0, x2) if side == 'left' else (x1, width)
                    parts.label(self.cell, 'Metal2', 0.1 if side == 'left' else width - 0.1, y, net)
                rect(self.cell, 'Metal2', x1, y - width_of(net) / 2, x2, y + width_of(net) / 2)

    def draw_trunks(self, height):
        """Join each net's lanes on its Metal3 trunks, and the rails to their straps."""
        drawn = []
        for net, lanes in self.lanes.items():
            if len(lanes) > 1 and not TRUNKS.get(net):
                raise PlanError('bias: %s has %d lanes and no trunk' % (net, len(lanes)))
        for net, xs in TRUNKS.items():
            ys = [y for row, kind, y in self.lanes[net]]
            width = RAIL_TRUNK if net in ('vdd', 'vss') else TRUNK
            low, high = min(ys) - 0.3, max(ys) + 0.3
            if net == 'vss':
                low = 0.0
            if net == 'vdd':
                high = height
            for x in xs:
                for other, ox, ow, olow, ohigh in drawn:
                    if abs(ox - x) < (ow + width) / 2 + 0.25 and olow < high and low < ohigh:
                        raise PlanError('bias: the trunks of %s at %.2f and %s at %.2f touch' % (net, x, other, ox))
                drawn.append((net, x, width, low, high))
                rect(self.cell, 'Metal3', x - width / 2, low, x + width / 2, high)
                for row, kind, y in self.lanes[net]:
                    half = width_of(net) / 2
                    via(self.cell, 'Metal2', 'Metal3', x - width / 2, y - half, x + width / 2, y + half)


def draw(layout):
    bias = Bias(layout)
    lower = [(row, bias.units(row)) for row in ROWS]
    mirrors = [(row, bias.units(row)) for row in MIRRORS]

    # Line the lower rows up from the left edge
    right = max(line_up(units, EDGE) for row, units in lower)

    # Line the mirror rows up on the middles of their middle blocks
    for row, units in mirrors:
        line_up(units, 0.0)
    middles = [middle_of(row, units) for row, units in mirrors]
    starts = [units[0].x + units[0].box[0] for row, units in mirrors]
    centre = max(m - s for m, s in zip(middles, starts)) + EDGE
    for (row, units), m in zip(mirrors, middles):
        for u in units:
            u.x = snap(u.x + centre - m)
        right = max(right, units[-1].x + units[-1].box[2])
    width = snap(right + EDGE)

    # Stack the rows on the vss strap
    base = STRAP + 0.4 + bias.depth(ROWS[0])
    bases = {}
    for i, (row, units) in enumerate(lower + mirrors):
        bases[row.name] = base
        top = bias.draw_row(row, units, base)
        following = (ROWS + MIRRORS)[i + 1] if i + 1 < len(ROWS + MIRRORS) else None
        if following:
            base = snap(top + ROW_GAP + bias.depth(following))
    height = snap(top + ROW_GAP + STRAP)
    for row, units in lower + mirrors:
        print('bias: row %-8s at %6.2f: %s' % (row.name, bases[row.name],
              ' '.join('%s@%.1f' % (e, u.x + u.box[0]) for e, u in zip(row.units, units))))

    # Cover the switches and the mirrors with one n-well
    wells = [(u.x + u.variant.dbbox().left, bases[row.name] + u.variant.dbbox().bottom,
              u.x + u.variant.dbbox().right, bases[row.name] + u.variant.dbbox().top)
             for row, units in [lower[-1]] + mirrors for u in units]
    rect(bias.cell, 'NWell', *union(wells))

    # Draw the lanes, the trunks and the straps
    bias.draw_lanes(width)
    bias.draw_trunks(height)
    rect(bias.cell, 'Metal3', 0.0, 0.0, width, STRAP)
    rect(bias.cell, 'Metal3', 0.0, height - STRAP, width, height)
    parts.label(bias.cell, 'Metal3', width / 2, STRAP / 2, 'vss')
    parts.label(bias.cell, 'Metal3', width / 2, height - STRAP / 2, 'vdd')
    loop_capacitor(bias, width)
    bias.check_placed()
    return bias.cell


def loop_capacitor(bias, width):
    """XCB over the lower rows, its bottom plate on the vss strap and its top plate fed from a trunk."""
    cap = bias.device('CB')
    if cap.w != cap.l or cap.nets[1] != 'vss':
        raise PlanError('bias: the script draws XCB square with its bottom plate on vss')
    bias.placed['CB'] += 1
    plate = parts.cmim(bias.cell, snap((width - cap.w) / 2), 0.6, cap.w)
    stack = (plate.left + 1.4, 0.3, plate.right - 1.4, STRAP - 0.3)
    via(bias.cell, 'Metal3', 'Metal5', *stack)

    # Feed the top plate from an island over its net's trunk
    net = cap.nets[0]
    trunk = min(TRUNKS[net], key=lambda t: abs(t - plate.center().x))
    if not plate.left + 1.8 < trunk < plate.right - 1.8:
        raise PlanError('bias: the %s trunk at %.1f misses the loop capacitor' % (net, trunk))
    y = snap(plate.top + 0.6 + 2.0)
    via(bias.cell, 'Metal3', 'Metal4', trunk - TRUNK / 2, y - TRUNK / 2, trunk + TRUNK / 2, y + TRUNK / 2)
    island = via(bias.cell, 'Metal4', 'TopMetal1', trunk - 1.0, y - 1.0, trunk + 1.0, y + 1.0)
    rect(bias.cell, 'TopMetal1', island.left, plate.top - 3.0, island.right, island.top)


if __name__ == '__main__':
    layout = pya.Layout()
    layout.technology_name = 'sg13g2'
    layout.dbu = 0.001
    top = draw(layout)
    box = top.dbbox()
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    print('bias: wrote %s, %.2f x %.2f um' % (OUTPUT, box.width(), box.height()))
