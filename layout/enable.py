# Vanlume enable cell layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from parts import snap  # noqa: E402
from rows import Block, PlanError, read_subckt, write_alone  # noqa: E402

CELL = 'vanlume_enable'
NETLIST = 'ip/enable.spice'
OUTPUT = 'build/gds/vanlume_enable.gds'
ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), '..')

# Rows from the bottom up, each gate's nmos and pmos in one column. An nmos row is drawn
# upside down (flip), so that it shares its gate band with the pmos row above it. An
# entry NAME:N is a resistor in N serial segments; |NAME lines a column up across rows.
ROWS = [
    ['flip', 'ptap', '|a', 'Ni3', 'Ni4', 'Na1', 'Na2', 'No',
     '|g', 'Ng1', 'Ng2', 'Ng3', 'Ng4', 'Ng5', 'Ng6', 'Ng7', 'Ng8', 'Ng9', '|e', 'Ne', 'Nl1', 'Nl2', 'Nh1', 'Nh2',
     '|t', 'ptap', '|d', 'Nd1', 'Rd:6', 'Nd2', 'Nd3', '|b', 'Nb1', 'Nb2',
     '|f', 'Nf1', 'Nf2', 'Nf3', 'Nf4', 'Nf5', 'Nf6', 'ptap'],
    ['ntap', '|a', 'Pi3', 'Pi4', 'Pa1', 'Pa2', 'Po',
     '|g', 'Pg1', 'Pg2', 'Pg3', 'Pg4', 'Pg5', 'Pg6', 'Pg7', 'Pg8', 'Pg9', '|e', 'Pe2', 'Pe', 'Pl1', 'Pl2', 'Ph1', 'Ph2',
     '|t', 'ntap', '|d', 'Pd1', 'Pd2', 'Pd3', '|b', 'Pb1', 'Pb2', 'Pe1', 'Pe2x',
     '|f', 'Pf1', 'Pf2', 'Pf3', 'Pf4', 'Pf5', 'Pf6', 'ntap'],
    ['flip', 'ptap', '|w', 'Nw1', 'Nw2', 'Np1', 'Np2', 'Nt1', 'Nt2', '|u', 'Nu', 'Nu1', 'Nn1', 'Nn2', 'Nn3', 'ptap',
     '|r', 'Nr1', 'Nr2', 'Nr3', 'Nq1', 'Nq2', 'Ne1', 'Re:6', 'Ne2', 'Rgk:4', 'ptap'],
    ['ntap', '|w', 'Pw', 'Pp1', 'Pp2', 'Pt1', 'Pt2', '|u', 'Pu', 'Pu2', 'Pu1', 'Pn1', 'Pn2', 'Pn3', 'ntap',
     '|r', 'Pq1', 'Pq2', 'Pr', 'ntap'],
    ['flip', 'ptap', '|k', 'Nk1', 'Nk2', 'Nk6', '|c', 'Nc1', 'Nc2', 'Nc3', 'ptap', '|s', 'Ns3', 'Ns4', 'Ns1', 'Ns2',
     '|fa', 'Nfa', 'Nfb', 'Nk3', 'Nkr1', 'Nkr2', 'Rfc', 'Rkf:3', 'Rk1', 'Rk2', 'ptap'],
    ['ntap', '|k', 'Pk1', 'Pk2', 'Pk6', '|c', 'Pc1', 'Pc2', 'Pc3', '|s', 'Ps3', 'Ps4', 'Ps1', 'Ps2',
     '|fa', 'Pfa', 'Pfb', 'Pfc', 'ntap', 'Pk3', 'ntap'],
]

# resistors drawn with their first net at the top
FLIPPED = ('Rk2',)

# signal ports: the cell edge that each one leaves by
PORTS = {'en': 'left', 'pd': 'left', 'vp': 'right', 'pd_i': 'right', 'pd_b': 'right', 'refs_n': 'right',
         'pass_n': 'right', 'stack_n': 'right', 'boost_n': 'right', 'sr3_n': 'right', 'k': 'right'}

# Capacitors: the lower left corner of each one's Metal5, in um from the cell's. Each is fed
# from an island just above it, so a capacitor over another leaves 3.5 um between them.
CAPS = {
    'Ce': (10.0, 0.0), 'Cd': (23.3, 0.0), 'Ce2': (36.6, 0.0),
    'Cw': (0.0, 16.2), 'Cr': (24.9, 16.2),
    'Cu': (10.5, 44.0), 'Ck1': (27.0, 38.9),
}

# straps of vdd and vss
STRAP = 1.5

# The kick's path carries the charge of 3.4 pF in about a nanosecond.
WIDE = {'kd': 2.0, 'k1': 2.0, 'k': 2.0}


def draw(layout):
    ports, devices = read_subckt(os.path.join(ROOT, NETLIST), CELL)
    if set(ports) != set(PORTS) | {'vdd', 'vss'}:
        raise PlanError('enable: PORTS lists %s where %s has %s' % (sorted(PORTS), NETLIST, sorted(ports)))
    caps = {d.name: d for d in devices if d.kind == 'cmim'}
    if set(caps) != set(CAPS):
        raise PlanError('enable: CAPS places %s where %s has %s' % (sorted(CAPS), NETLIST, sorted(caps)))
    block = Block(layout, CELL, NETLIST, [d for d in devices if d.kind != 'cmim'], ROWS, FLIPPED, STRAP)

    # Land each capacitor's net on Metal3 under its plate where it has no trunk
    plates = {name: tuple(snap(v) for v in (x, y, x + caps[name].w + 1.2, y + caps[name].l + 1.2))
              for name, (x, y) in CAPS.items()}
    landings = []
    for name, plate in plates.items():
        low, high = block.span(caps[name].nets[0])
        landings.append((caps[name].nets[0], min(max((low + high) / 2, plate[0] + 1.8), plate[2] - 1.8)))
    block.route(PORTS, WIDE, landings)
    block.draw()

    # Place the capacitors and feed each top plate from an island above it
    metal4, islands = [], []
    for name, plate in plates.items():
        net = caps[name].nets[0]
        if block.cap(caps[name], plate[0], plate[1]) != plate or plate[2] > block.width:
            raise PlanError('enable: %s does not fit where CAPS puts it' % name)
        width = WIDE.get(net, 0.5)
        boxes, island = block.feed(net, plate, plate[3] + max(2.0, width + 1.0) / 2 + 0.3, width)
        metal4 += [(net, box) for box in boxes]
        islands.append(island)
    for a, (net, box) in enumerate(metal4):
        for other, near in metal4[a + 1:]:
            if other != net and box[0] < near[2] + 0.21 and near[0] < box[2] + 0.21 and \
                    box[1] < near[3] + 0.21 and near[1] < box[3] + 0.21:
                raise PlanError('enable: the Metal4 feeds of %s and %s meet' % (net, other))

    # Take the bottom plates down to the vss strap, or onto the plate below through Metal5
    for name, plate in plates.items():
        if plate[1] == 0.0:
            block.rect('m4', plate[0] + 1.0, 0.3, plate[2] - 1.0, STRAP - 0.3)
            block.cuts('via3', plate[0] + 1.0, 0.3, plate[2] - 1.0, STRAP - 0.3)
            block.cuts('via4', plate[0] + 1.0, 0.3, plate[2] - 1.0, STRAP - 0.3)
            continue
        under = [p for p in plates.values() if p[3] < plate[1] and p[0] < plate[2] and plate[0] < p[2]]
        if not under:
            raise PlanError('enable: %s has no capacitor under it to take its bottom plate to vss' % name)
        below = max(under, key=lambda p: p[3])
        left, right = max(plate[0], below[0]), min(plate[2], below[2])
        for x in [left + 0.5 * k for k in range(int((right - left - 2.0) / 0.5) + 1)]:
            if all(x + 2.3 < i[0] or i[2] < x - 0.3 or i[3] < below[3] or plate[1] < i[1] for i in islands):
                block.rect('m5', x, below[3] - 0.5, x + 2.0, plate[1] + 0.5)
                break
        else:
            raise PlanError('enable: no room for the bottom plate of %s to reach the one under it' % name)
    return block.top


if __name__ == '__main__':
    write_alone(draw, OUTPUT, 'enable')
