# Row placement and channel routing

import collections
import math
import os

import pya

from netlist import Device, PlanError, read_subckt  # noqa: F401
from parts import snap

LAYERS = {
    'activ': (1, 0), 'poly': (5, 0), 'cont': (6, 0), 'nwell': (31, 0),
    'm1': (8, 0), 'm1pin': (8, 2), 'via1': (19, 0), 'm2': (10, 0), 'via2': (29, 0),
    'm3': (30, 0), 'via3': (49, 0), 'm4': (50, 0), 'via4': (66, 0), 'm5': (67, 0),
    'topvia1': (125, 0), 'tm1': (126, 0),
    'm2label': (10, 25), 'm3label': (30, 25),
}


GAP = 0.3           # between the boxes of neighbouring units
RESISTOR_GAP = 0.6  # beside an rppd, for its SalBlock and EXTBlock
WELL_GAP = 0.8      # between units in and out of an n-well (NW.c, NW.d)
MARGIN = 0.2        # between a row and its channels
TRACK = 0.29        # track width, a via with 0.05 of metal around
SPACE = 0.31        # between tracks of one channel
END = 0.35          # track beyond its last via
SLOT = 0.3          # grid of trunk positions
VIA = 0.19
CUT_PITCH = 0.48    # via arrays, at the space of V1.b1
STRAP = 3.0         # vdd and vss straps
EDGE = 2.4          # trunk lanes of vdd and vss on either side of the rows
TAP_WIDTH = 1.0     # NBL.a for ntap1
LATCHUP = 19.9      # LU.a and LU.b, 20 um from a transistor to its tap

# gate bar under the fingers, relative to the bottom of Activ
BAR_BOTTOM, BAR_TOP = -0.48, -0.18
BAR_M1 = (-0.46, -0.20)
BAR_CONT = (-0.41, -0.25)


def um(value):
    return '%gu' % value


class Unit:
    """One placed thing of a row: a PCell, its extra shapes and its terminals."""

    def __init__(self, cell, shapes, terminals, box, well, gap=GAP):
        self.cell = cell
        self.shapes = shapes          # (layer, x1, y1, x2, y2)
        self.terminals = terminals    # (net, side, x, y, stub width, carries current)
        self.box = box                # (x1, y1, x2, y2), without well and implant
        self.well = well              # 'p' in an n-well, else 'n'
        self.gap = gap                # least space to a neighbour's box
        self.mirror = False           # drawn upside down
        self.offset = 0.0             # height of the cell's origin in the unit
        self.cellbox = cell_box(cell)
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


def union(*groups):
    every = [b for group in groups for b in group]
    return (min(b[0] for b in every), min(b[1] for b in every), max(b[2] for b in every), max(b[3] for b in every))


def mos_unit(layout, kind, w, l, ng, nets, dummy=False):
    drain, gate, source, _ = nets
    cell = layout.create_cell(kind, 'SG13_dev', {'w': um(w), 'l': um(l), 'ng': str(ng)})
    fingers = boxes(cell, layout, LAYERS['poly'])
    strips = [b for b in boxes(cell, layout, LAYERS['m1']) if b[2] - b[0] < 0.3]
    strips.sort(key=lambda b: b[0])
    terminals = []

    # Take source and drain up from each strip, source first
    for i, s in enumerate(strips):
        net = source if i % 2 == 0 else drain
        terminals.append((net, 'top', snap((s[0] + s[2]) / 2), s[3], 0.16, True))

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
    if dummy:
        # Tie a dummy's gate to its source strip, which keeps its rail out of the channel below
        s = strips[0]
        shapes.append(('m1', s[0], BAR_M1[0], m1_right, BAR_M1[1]))
        shapes.append(('m1', s[0], BAR_M1[0], s[2], s[1] + 0.1))
    else:
        shapes.append(('m1', m1_left, BAR_M1[0], m1_right, BAR_M1[1]))
        terminals.append((gate, 'bottom', snap((m1_left + m1_right) / 2), BAR_M1[0], 0.16, False))

    core = [boxes(cell, layout, LAYERS[name]) for name in ('activ', 'poly', 'm1')]
    box = union(*core, [s[1:] for s in shapes])
    return Unit(cell, shapes, terminals, box, 'p' if kind == 'pmos' else 'n')


def rppd_unit(layout, w, l, segments, nets):
    cell = layout.create_cell('rppd', 'SG13_dev', {
        'w': um(w), 'l': um(snap(l / segments)), 'b': '0',
        'NumberOfSegments': str(segments), 'SegmentConnection': 'Serial',
        'SegmentSpacing': um(w + 1.0)})
    pins = boxes(cell, layout, LAYERS['m1pin'])
    lower = sorted((p for p in pins if p[3] < 0), key=lambda p: p[0])
    upper = sorted((p for p in pins if p[1] > 0), key=lambda p: p[0])
    stub = snap(w) if w >= 2.0 else max(0.2, snap(w - 0.1))

    # Bring out the first segment's lower head and the last segment's free head
    first = lower[0]
    terminals = [(nets[0], 'bottom', snap((first[0] + first[2]) / 2), first[1], stub, True)]
    if segments % 2:
        last = upper[-1]
        terminals.append((nets[1], 'top', snap((last[0] + last[2]) / 2), last[3], stub, True))
    else:
        last = lower[-1]
        terminals.append((nets[1], 'bottom', snap((last[0] + last[2]) / 2), last[1], stub, True))
    return Unit(cell, [], terminals, cell_box(cell), 'n', RESISTOR_GAP)


def tap_unit(layout, kind, height, net):
    cell = layout.create_cell(kind, 'SG13_dev', {'w': um(TAP_WIDTH), 'l': um(height)})
    metal = boxes(cell, layout, LAYERS['m1'])
    top = max(b[3] for b in metal)

    # Measure from the tap's nBuLay: Magic reads p+ Activ over a small nBuLay as a pnpMPA.
    well = 'p' if kind == 'ntap1' else 'n'
    return Unit(cell, [], [(net, 'top', TAP_WIDTH / 2, top, TRACK, True)], cell_box(cell), well)


def flip(unit, about=0.0):
    """Turn a unit upside down about the height given, by default its Activ's lower edge."""
    def turn(b):
        return (b[0], 2 * about - b[3], b[2], 2 * about - b[1])
    unit.mirror = not unit.mirror
    unit.offset = 2 * about - unit.offset
    unit.terminals = [(net, 'top' if side == 'bottom' else 'bottom', x, 2 * about - y, stub, current)
                      for net, side, x, y, stub, current in unit.terminals]
    unit.shapes = [(name,) + turn(b) for name, *b in unit.shapes]
    unit.box = turn(unit.box)
    unit.cellbox = turn(unit.cellbox)
    return unit


def expand(source, devices, rows):
    """Check that every finger and segment is placed once; return the row entries."""
    table = {d.name: d for d in devices}
    placed = {d.name: 0 for d in devices}
    needed = {d.name: (1 if d.kind == 'rppd' else d.ng) for d in devices}
    out = []
    for r, entries in enumerate(rows):
        row = []
        for entry in entries:
            name, _, count = entry.partition(':')
            if name in ('ptap', 'ntap', 'fill'):
                row.append((name, None, 0))
                continue
            if name.startswith('|'):
                row.append(('mark', name[1:], 0))
                continue
            if name == 'dummy':
                name, count = count, ''
            if name not in table:
                raise PlanError('row %d places %s, but %s has no X%s' % (r, entry, source, name))
            device = table[name]
            if entry.startswith('dummy:'):
                row.append(('dummy', device, 1))
                continue
            n = int(count) if count else (1 if device.kind == 'rppd' else device.ng)
            placed[name] += 1 if device.kind == 'rppd' else n
            row.append(('device', device, n))
        out.append(row)
    for name, n in placed.items():
        if n == 0:
            raise PlanError('%s has X%s, which no row places' % (source, name))
        if n != needed[name]:
            raise PlanError('%s placed %d times where it needs %d' % (name, n, needed[name]))
    return out


def make_units(layout, row, flipped, upside_down):
    units = []
    height = 0.0
    for what, device, n in row:
        if what in ('device', 'dummy') and device.kind in ('nmos', 'pmos'):
            height = max(height, device.w / device.ng)
    for what, device, n in row:
        if what == 'fill':
            units.append(None)
        elif what == 'mark':
            units.append(device)
        elif what == 'ptap':
            units.append(tap_unit(layout, 'ptap1', max(height, 2.0), 'vss'))
        elif what == 'ntap':
            units.append(tap_unit(layout, 'ntap1', max(height, 2.0), 'vdd'))
        elif device.kind == 'rppd':
            units.append(rppd_unit(layout, device.w, device.l, n, device.nets))
            if device.name in flipped:
                flip(units[-1], (units[-1].box[1] + units[-1].box[3]) / 2)
        elif what == 'dummy':
            rail = 'vss' if device.kind == 'nmos' else 'vdd'
            units.append(mos_unit(layout, device.kind, device.w / device.ng, device.l, 1, (rail,) * 4, True))
        else:
            units.append(mos_unit(layout, device.kind, device.w * n / device.ng, device.l, n, device.nets))
    if upside_down:
        for u in units:
            if isinstance(u, Unit):
                flip(u)
    return units


def well_runs(units):
    """The row's units in runs of one well."""
    runs = []
    for u in units:
        if runs and runs[-1][-1].well == u.well:
            runs[-1].append(u)
        else:
            runs.append([u])
    return runs


def gap(a, b):
    return max(a.gap, b.gap) if a.well == b.well else WELL_GAP


def cut_places(low, high, size=VIA):
    """Centres of an array of cuts that fits between low and high, at least one."""
    pitch = CUT_PITCH if size == VIA else 2 * size
    count = max(1, int((high - low - size) / pitch + 1e-6) + 1)
    start = (low + high) / 2 - (count - 1) * pitch / 2
    return [snap(start + k * pitch) for k in range(count)]


class Block:
    """A cell of device rows with routing bands between them.

    Units take their terminals down or up to the band beside them on Metal1. Each band
    holds Metal2 tracks, packed so that nets whose spans do not meet share a track, and
    Metal3 trunks join the bands of a net. vdd and vss run on trunks at both edges to
    straps at the top and the bottom.
    """

    def __init__(self, layout, name, source, devices, rows, flipped=(), strap=STRAP):
        self.layout = layout
        self.strap = strap
        self.top = layout.create_cell(name)
        self.layer = {key: layout.layer(*spec) for key, spec in LAYERS.items()}
        for d in devices:
            if d.kind == 'nmos' and d.nets[3] != 'vss' or d.kind == 'pmos' and d.nets[3] != 'vdd':
                raise PlanError('%s: the wells and the substrate are tied to vdd and vss only' % d.name)

        # Build the units row by row
        self.upside_down = [bool(row) and row[0] == 'flip' for row in rows]
        rows = [row[1:] if down else row for row, down in zip(rows, self.upside_down)]
        plan = [make_units(layout, row, set(flipped), down)
                for row, down in zip(expand(source, devices, rows), self.upside_down)]
        for r, units in enumerate(plan):
            if None in units and any(isinstance(u, str) for u in units):
                raise PlanError('row %d has both fill and column marks' % r)

        # Line the marked columns up across rows
        marks = {}
        for _ in range(len(plan) + 1):
            found = {}
            ends = [self.place(units, marks, found) for units in plan]
            if found == marks:
                break
            marks = found
        self.inner = max(ends) - EDGE
        self.width = snap(self.inner + 2 * EDGE)

        # Spread the fill of rows that have it, and centre rows that have neither fill nor marks
        for units, end in zip(plan, ends):
            spare = self.inner - (end - EDGE)
            if None in units:
                self.place(units, {}, {}, spread=spare / units.count(None))
            elif not any(isinstance(u, str) for u in units):
                self.place(units, {}, {}, start=EDGE + spare / 2)
        self.rows = [[u for u in units if isinstance(u, Unit)] for units in plan]

    def span(self, net):
        """The lowest and highest x of a net's terminals."""
        xs = [u.x + t[2] for units in self.rows for u in units for t in u.terminals if t[0] == net]
        return min(xs), max(xs)

    @staticmethod
    def place(units, marks, found, start=EDGE, spread=0.0):
        """Place a row's units from start; returns its end and notes where each mark falls."""
        x = start
        previous = pending = None
        for u in units:
            if u is None:
                x += spread
                continue
            if isinstance(u, str):
                pending = u
                continue
            left = x + (gap(previous, u) if previous else 0.0)
            if pending:
                found[pending] = max(found.get(pending, 0.0), left)
                left = max(left, marks.get(pending, 0.0))
                pending = None
            u.x = snap(left - u.box[0])
            x = u.x + u.box[2]
            previous = u
        return x

    def check_latchup(self):
        """Keep every pmos within 20 um of an ntap in its n-well (LU.a) and each nmos near a ptap (LU.b)."""
        def outline(u):
            return (u.x + u.box[0], u.y + u.box[1], u.x + u.box[2], u.y + u.box[3])

        def far(box, taps):
            points = [(x, y) for y in (box[1], box[3])
                      for x in [box[0] + k * 0.5 for k in range(int((box[2] - box[0]) / 0.5) + 1)] + [box[2]]]
            return max(min(math.hypot(max(t[0] - x, x - t[2], 0), max(t[1] - y, y - t[3], 0)) for t in taps)
                       for x, y in points)

        ptaps = [outline(u) for units in self.rows for u in units if u.cell.name.startswith('ptap1')]
        for r, units in enumerate(self.rows):
            for run in well_runs(units):
                if run[0].well != 'p':
                    continue
                ntaps = [outline(u) for u in run if u.cell.name.startswith('ntap1')]
                for u in run:
                    if u.cell.name.startswith('pmos') and (not ntaps or far(outline(u), ntaps) > LATCHUP):
                        raise PlanError('row %d: a pmos at x = %.1f is too far from its n-well\'s tap (LU.a)'
                                        % (r, u.x))
            # LU.b asks only that some part of each nmos lie within reach of a ptap.
            for u in units:
                box = outline(u)
                near = min((math.hypot(max(t[0] - box[2], box[0] - t[2], 0), max(t[1] - box[3], box[1] - t[3], 0))
                            for t in ptaps), default=LATCHUP + 1)
                if u.cell.name.startswith('nmos') and near > LATCHUP:
                    raise PlanError('row %d: an nmos at x = %.1f is too far from a ptap (LU.b)' % (r, u.x))

    def rect(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer[name]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                                          snap(max(x1, x2)), snap(max(y1, y2))))

    def cuts(self, name, x1, y1, x2, y2, size=VIA):
        """An array of cuts inside the box."""
        for x in cut_places(min(x1, x2), max(x1, x2), size):
            for y in cut_places(min(y1, y2), max(y1, y2), size):
                self.rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def terminals(self, r):
        """Each terminal of row r: net, channel, x, y, stub width and whether it carries current."""
        for u in self.rows[r]:
            for net, side, x, y, stub, current in u.terminals:
                yield net, 2 * r + (side == 'top'), u.x + x, u.y + y, stub, current

    def make_bands(self):
        """Group the channels into bands, from the bottom up, with the rows between them.

        Channel 2r lies below row r and 2r+1 above it. The channels between a row drawn
        upside down and an upright one above it hold the gates of both and share a band.
        """
        count = len(self.rows)
        self.bands, self.band_of, self.merged, self.sequence = [], {}, set(), []

        def add(*channels):
            for c in channels:
                self.band_of[c] = len(self.bands)
            if len(channels) > 1:
                self.merged.add(len(self.bands))
            self.sequence.append(('band', len(self.bands)))
            self.bands.append(channels)

        add(0)
        for r in range(count):
            self.sequence.append(('row', r))
            if r + 1 < count and self.upside_down[r] and not self.upside_down[r + 1]:
                add(2 * r + 1, 2 * r + 2)
            else:
                add(2 * r + 1)
                if r + 1 < count:
                    add(2 * r + 2)

    def route(self, ports, wide=None, landings=()):
        """Route every net; ports maps a signal port to the edge it leaves by.

        An edge may name a row, as in 'left:3': the port then leaves by the band of that
        row's gates, where the block's neighbour expects it.

        wide gives nets a track width where they carry current. landings lists (net, x)
        places where a net that has no trunk must still reach Metal3, on the one band it has.
        """
        wide = wide or {}
        self.ports = {net: spec.partition(':')[0] for net, spec in ports.items()}
        self.make_bands()
        count, top_band = len(self.rows), len(self.bands) - 1

        # Collect each net's terminals by band
        reach = collections.defaultdict(lambda: collections.defaultdict(list))
        extent = collections.defaultdict(list)
        current = collections.defaultdict(set)
        below, above = collections.defaultdict(list), collections.defaultdict(list)
        for r in range(count):
            for net, c, x, y, stub, flows in self.terminals(r):
                b = self.band_of[c]
                reach[net][b].append(x)
                extent[b, net] += [x - max(stub, TRACK) / 2, x + max(stub, TRACK) / 2]
                if flows:
                    current[net].add(b)
                if b in self.merged:
                    (below if c % 2 else above)[b].append((net, x, max(stub, TRACK) / 2))
        for net in ports:
            if net not in reach:
                raise PlanError('port %s reaches no device' % net)
        self.widths = {(b, net): wide[net] if net in wide and b in current[net] else TRACK
                       for net in reach for b in reach[net]}
        self.trunk_width = {net: wide[net] if net in wide and len(current[net]) > 1 else TRACK for net in reach}

        # Assign trunks: rails at both edges, one Metal3 lane for any other net that spans bands
        self.trunks = {}
        taken = []
        wanted = [(net, min(bands), max(bands), None) for net, bands in reach.items()
                  if net not in ('vdd', 'vss') and len(bands) > 1]
        for net, x in landings:
            if len(reach[net]) == 1:
                b = next(iter(reach[net]))
                wanted.append((net, b, b, x))
                self.trunk_width[net] = max(0.5, wide.get(net, 0.0))
        for net, low, high, at in sorted(wanted, key=lambda w: w[1] - w[2]):
            half = self.trunk_width[net] / 2
            lanes = int((self.width - 2 * EDGE - 0.4 - 2 * half) / SLOT) + 1
            slots = [snap(EDGE + half + 0.2 + SLOT * k) for k in range(lanes)]
            if at is not None:
                order = sorted(slots, key=lambda s: (abs(s - at), s))
            else:
                order = sorted(slots, key=lambda s: (round(self.track_length(reach[net], s), 2), s))
            for x in order:
                if all(hi < low or high < lo or abs(x - tx) >= half + th + 0.22 for tx, th, lo, hi in taken):
                    taken.append((x, half, low, high))
                    self.trunks[net] = (x, low, high)
                    break
            else:
                raise PlanError('no Metal3 lane left for ' + net)

        # Take each signal port out of its named row's gate band, else the band nearest its edge
        self.exits = {}
        for net, spec in ports.items():
            edge, _, row = spec.partition(':')
            if row:
                band = self.band_of[2 * int(row) + self.upside_down[int(row)]]
                if band not in reach[net]:
                    raise PlanError('port %s has no terminal in the gate band of row %s' % (net, row))
                self.exits[net] = band
            elif edge == 'left':
                self.exits[net] = min(reach[net], key=lambda b: (min(reach[net][b]), b))
            else:
                self.exits[net] = min(reach[net], key=lambda b: (-max(reach[net][b]), b))

        # Pack each band's tracks
        self.tracks = []
        for b in range(len(self.bands)):
            spans = {}
            for net, bands in reach.items():
                if b not in bands:
                    continue
                xs = list(extent[b, net])
                if net in self.trunks:
                    tx, th = self.trunks[net][0], self.trunk_width[net] / 2
                    xs += [tx - th, tx + th]
                if net in ('vdd', 'vss'):
                    lo, hi = 0.5 - END, self.width - 0.5 + END
                else:
                    lo, hi = min(xs) - END + TRACK / 2, max(xs) + END - TRACK / 2
                if self.exits.get(net) == b:
                    lo, hi = (0.0, hi) if self.ports[net] == 'left' else (lo, self.width)
                spans[net] = (max(0.0, lo), min(self.width, hi))
            self.tracks.append(self.pack(b, spans, below[b], above[b], top_band))

        # Stack straps, bands and rows
        self.track_y, self.spans = {}, {}
        self.row_y = [None] * count
        y = self.strap + (-SPACE / 2 if self.tracks[0] and self.tracks[0][0][0][0] == 'vss' else 0.6)
        for what, i in self.sequence:
            if what == 'row':
                units = self.rows[i]
                base = snap(y + MARGIN - min(u.box[1] for u in units))
                for u in units:
                    u.y = base
                self.row_y[i] = (base + min(u.box[1] for u in units), base + max(u.box[3] for u in units))
                y = self.row_y[i][1] + MARGIN
                continue
            for track in self.tracks[i]:
                pitch = max(self.widths[i, net] for net, lo, hi in track) + SPACE
                for net, lo, hi in track:
                    self.track_y[i, net] = snap(y + pitch / 2)
                    self.spans[i, net] = (lo, hi)
                y += pitch
        joined = self.tracks[-1] and self.tracks[-1][-1][0][0] == 'vdd'
        self.height = snap(y + (-SPACE / 2 if joined else 0.6) + self.strap)
        self.check_latchup()

    def pack(self, b, spans, below, above, top_band):
        """Tracks of band b from the bottom up, each a list of (net, lo, hi).

        Nets whose spans do not meet share a track. In a shared gate band, a net whose stub
        comes up from below next to one that comes down from above takes a lower track.
        """
        lower = collections.defaultdict(set)
        for a, xa, ha in below:
            for c, xc, hc in above:
                if a != c and abs(xa - xc) < ha + hc + 0.18:
                    lower[c].add(a)
        rails = sorted(net for net in spans if net in ('vss', 'vdd') and b not in self.merged)
        remaining = sorted((net for net in spans if net not in rails), key=lambda n: (spans[n][0], n))
        tracks, placed = [], set()
        while remaining:
            track, last = [], -1.0
            for net in remaining:
                lo, hi = spans[net]
                if lower[net] <= placed and lo >= last + SPACE:
                    track.append((net, lo, hi))
                    last = hi
            if not track:
                raise PlanError('band %d: the gate stubs of %s cross each other' % (b, ', '.join(remaining)))
            placed |= {net for net, lo, hi in track}
            remaining = [net for net in remaining if net not in placed]
            tracks.append(track)

        # Put rails next to their row, or against their strap in the outermost bands
        rails = [[(net,) + spans[net]] for net in rails]
        channel = self.bands[b][0]
        if b == 0 or b != top_band and channel % 2 == 1:
            return rails + tracks
        return tracks + rails

    @staticmethod
    def track_length(bands, x):
        """The length of a net's tracks with its trunk at x."""
        return sum(max(max(xs), x) - min(min(xs), x) for xs in bands.values())

    def reach(self, net, y):
        """The place on a net's Metal3 nearest to height y."""
        x, low, high = self.trunks[net]
        ys = [self.track_y[b, net] for b in range(low, high + 1) if (b, net) in self.track_y]
        return x, min(max(y, min(ys)), max(ys))

    def draw(self):
        width, height = self.width, self.height

        # Draw the units and their stubs down or up to the tracks
        pads = collections.defaultdict(list)
        for r, units in enumerate(self.rows):
            for u in units:
                trans = pya.DTrans(pya.DTrans.M0 if u.mirror else pya.DTrans.R0, pya.DVector(u.x, u.y + u.offset))
                self.top.insert(pya.DCellInstArray(u.cell.cell_index(), trans))
                for name, x1, y1, x2, y2 in u.shapes:
                    self.rect(name, u.x + x1, u.y + y1, u.x + x2, u.y + y2)
            for net, c, x, ty, stub, flows in self.terminals(r):
                b = self.band_of[c]
                self.rect('m1', x - stub / 2, ty, x + stub / 2, self.track_y[b, net])
                pads[b, net].append((x - max(TRACK, stub) / 2, x + max(TRACK, stub) / 2))

            # Cover each run of pmos and ntaps with one n-well
            for run in well_runs(units):
                if run[0].well == 'p':
                    self.rect('nwell', min(u.x + u.cellbox[0] for u in run), run[0].y + min(u.cellbox[1] for u in run),
                              max(u.x + u.cellbox[2] for u in run), run[0].y + max(u.cellbox[3] for u in run))

        # Draw the stubs' pads and vias onto the tracks, one pad for stubs of a net that nearly meet
        for (b, net), spans in pads.items():
            y = self.track_y[b, net]
            tall = max(TRACK, self.widths[b, net] - 0.1) / 2
            spans.sort()
            groups = [list(spans[0])]
            for left, right in spans[1:]:
                if left < groups[-1][1] + 0.18:
                    groups[-1][1] = max(groups[-1][1], right)
                else:
                    groups.append([left, right])
            for left, right in groups:
                self.rect('m1', left, y - tall, right, y + tall)
                self.cuts('via1', left + 0.05, y - tall + 0.05, right - 0.05, y + tall - 0.05)

        # Draw the tracks with their trunks' vias, and signal ports to the edge
        for (b, net), y in self.track_y.items():
            lo, hi = self.spans[b, net]
            half = self.widths[b, net] / 2
            self.rect('m2', lo, y - half, hi, y + half)
            if net in self.trunks:
                x = self.trunks[net][0]
                side = self.trunk_width[net] / 2
                self.cuts('via2', x - side + 0.05, y - half + 0.05, x + side - 0.05, y + half - 0.05)
            if net in ('vss', 'vdd'):
                for x in ((0.5, width - 0.5) if net == 'vss' else (1.5, width - 1.5)):
                    self.cuts('via2', x - 0.25, y - half + 0.05, x + 0.25, y + half - 0.05)
            if self.exits.get(net) == b:
                x = 0.1 if self.ports[net] == 'left' else width - 0.1
                self.top.shapes(self.layer['m2label']).insert(pya.DText(net, pya.DTrans(snap(x), y)))

        # Draw the signal trunks across their bands
        for net, (x, low, high) in self.trunks.items():
            ys = [(self.track_y[b, net], self.widths[b, net]) for b in range(low, high + 1) if (b, net) in self.track_y]
            side = self.trunk_width[net] / 2
            bottom, top = min(ys), max(ys)
            end = (lambda w: max(0.15, w / 2 - 0.05)) if side > TRACK / 2 else (lambda w: 0.15)
            self.rect('m3', x - side, bottom[0] - end(bottom[1]), x + side, top[0] + end(top[1]))

        # Draw the rail trunks and the straps, joined along any rail that runs beside them
        levels = {net: [y for (b, n), y in self.track_y.items() if n == net] for net in ('vss', 'vdd')}
        for x in (0.5, width - 0.5):
            self.rect('m3', x - 0.3, 0, x + 0.3, max(levels['vss'] or [self.strap]) + 0.3)
        for x in (1.5, width - 1.5):
            self.rect('m3', x - 0.3, min(levels['vdd'] or [height - self.strap]) - 0.3, x + 0.3, height)
        low, high = self.strap, height - self.strap
        first, last = self.tracks[0][0][0], self.tracks[-1][-1][0]
        if first[0] == 'vss':
            low = self.track_y[0, 'vss'] + self.widths[0, 'vss'] / 2
            self.cuts('via2', 2.2, self.track_y[0, 'vss'] - 0.1, width - 2.2, self.track_y[0, 'vss'] + 0.1)
        if last[0] == 'vdd':
            band = len(self.bands) - 1
            high = self.track_y[band, 'vdd'] - self.widths[band, 'vdd'] / 2
            self.cuts('via2', 2.2, self.track_y[band, 'vdd'] - 0.1, width - 2.2, self.track_y[band, 'vdd'] + 0.1)
        self.rect('m3', 0, 0, width, low)
        self.rect('m3', 0, high, width, height)
        self.top.shapes(self.layer['m3label']).insert(pya.DText('vss', pya.DTrans(width / 2, self.strap / 2)))
        self.top.shapes(self.layer['m3label']).insert(pya.DText('vdd', pya.DTrans(width / 2, height - self.strap / 2)))

    def cap(self, device, x, y):
        """A cap_cmim with its cell's lower left corner at (x, y); returns the Metal5 box."""
        cell = self.layout.create_cell('cmim', 'SG13_dev', {'w': um(device.w), 'l': um(device.l)})
        b = cell_box(cell)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(snap(x - b[0]), snap(y - b[1])))))
        return (snap(x), snap(y), snap(x + b[2] - b[0]), snap(y + b[3] - b[1]))

    def feed(self, net, plate, y, width=0.5):
        """Feed a capacitor's top plate from a net through an island at height y above it.

        plate is the capacitor's Metal5 box. The island sits over the net's Metal3 where the
        plate allows, else beside it: Metal4 runs along the trunk's line to height y and then
        across to the island. Returns the Metal4 and island boxes.
        """
        tx, ty = self.reach(net, y)
        x = snap(min(max(tx, plate[0] + 1.8), plate[2] - 1.8))
        half, pad = width / 2, max(0.8, width) / 2
        island = max(2.0, width + 1.0) / 2
        side = self.trunk_width[net] / 2 - 0.05
        self.cuts('via3', tx - side, ty - side, tx + side, ty + side)
        metal4 = [(tx - pad, ty - pad, tx + pad, ty + pad), (tx - half, min(ty, y), tx + half, max(ty, y)),
                  (min(tx, x) - half, y - half, max(tx, x) + half, y + half),
                  (x - island, y - island, x + island, y + island)]
        for box in metal4:
            self.rect('m4', *box)
        self.cuts('via4', x - island + 0.1, y - island + 0.1, x + island - 0.1, y + island - 0.1)
        self.rect('m5', x - island, y - island, x + island, y + island)
        self.cuts('topvia1', x - island + 0.42, y - island + 0.42, x + island - 0.42, y + island - 0.42, 0.42)
        self.rect('tm1', x - island, y - island, x + island, y + island)
        self.rect('tm1', x - island, plate[3] - 3.0, x + island, y)
        return metal4, (x - island, y - island, x + island, y + island)


def write_alone(draw, output, label):
    """Draw one cell into a layout of its own and write it to output."""
    layout = pya.Layout()
    layout.technology_name = 'sg13g2'
    layout.dbu = 0.001
    top = draw(layout)
    box = top.dbbox()
    os.makedirs(os.path.dirname(output), exist_ok=True)
    layout.write(output)
    print('%s: wrote %s, %.2f x %.2f um' % (label, output, box.width(), box.height()))
