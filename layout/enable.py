# Vanlume enable cell layout

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import Block, PlanError, read_subckt  # noqa: E402

CELL = 'vanlume_enable'
NETLIST = 'ip/enable.spice'
OUTPUT = 'build/gds/vanlume_enable.gds'
ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), '..')

# Rows from the bottom up, each gate's nmos and pmos in one column. An nmos row is drawn
# upside down (flip), so that it shares its gate band with the pmos row above it. An
# entry NAME:N is a resistor in N serial segments; |NAME lines a column up across rows.
ROWS = [
    ['flip', '|a', 'Ni3', 'Ni4', 'Na1', 'Na2', 'No', '|g', 'Ng1', 'Ng2', 'Ng3', 'Ng4', 'Ng5', 'Ng6', 'Ng7', 'Ng8', 'Ng9',
     '|e', 'Ne', 'Nl1', 'Nl2', 'Nh1', 'Nh2', '|d', 'Nd1', 'Rd:6', 'Nd2', 'Nd3', '|b', 'Nb1', 'Nb2', 'ptap',
     '|f', 'Nf1', 'Nf2', 'Nf3', 'Nf4', 'Nf5', 'Nf6'],
    ['ntap', '|a', 'Pi3', 'Pi4', 'Pa1', 'Pa2', 'Po', '|g', 'Pg1', 'Pg2', 'Pg3', 'Pg4', 'Pg5', 'Pg6', 'Pg7', 'Pg8', 'Pg9',
     '|e', 'Pe2', 'Pe', 'Pl1', 'Pl2', 'Ph1', 'Ph2', 'ntap', '|d', 'Pd1', 'Pd2', 'Pd3', '|b', 'Pb1', 'Pb2', 'Pe1', 'Pe2x',
     '|f', 'Pf1', 'Pf2', 'Pf3', 'Pf4', 'Pf5', 'Pf6', 'ntap'],
    ['flip', 'ptap', '|w', 'Nw1', 'Nw2', 'Np1', 'Np2', 'Nt1', 'Nt2', '|u', 'Nu', 'Nu1', 'Nn1', 'Nn2', 'Nn3',
     '|r', 'Nr1', 'Nr2', 'Nr3', 'Nq1', 'Nq2', 'Ne1', 'Re:6', 'Ne2', 'Rgk:4'],
    ['ntap', '|w', 'Pw', 'Pp1', 'Pp2', 'Pt1', 'Pt2', '|u', 'Pu', 'Pu2', 'Pu1', 'Pn1', 'Pn2', 'Pn3', 'ntap',
     '|r', 'Pq1', 'Pq2', 'Pr', 'ntap'],
    ['flip', 'ptap', '|k', 'Nk1', 'Nk2', 'Nk6', '|c', 'Nc1', 'Nc2', 'Nc3', '|s', 'Ns3', 'Ns4', 'Ns1', 'Ns2',
     '|fa', 'Nfa', 'Nfb', 'Nk3', 'Rkf:3', 'Nkr1', 'Nkr2', 'Rfc', 'Rk1', 'Rk2'],
    ['ntap', '|k', 'Pk1', 'Pk2', 'Pk6', '|c', 'Pc1', 'Pc2', 'Pc3', '|s', 'Ps3', 'Ps4', 'Ps1', 'Ps2',
     '|fa', 'Pfa', 'Pfb', 'Pfc', 'ntap', 'Pk3', 'ntap'],
]

# resistors drawn with their first net at the top
FLIPPED = ('Rk2',)

# signal ports: the cell edge that each one leaves by
PORTS = {'en': 'left', 'pd': 'left', 'vp': 'right', 'pd_i': 'right', 'pd_b': 'right', 'refs_n': 'right',
         'pass_n': 'right', 'stack_n': 'right', 'boost_n': 'right', 'sr3_n': 'right', 'k': 'right'}

# straps of vdd and vss
STRAP = 1.5

# The kick's path carries the charge of 3.4 pF in about a nanosecond.
WIDE = {'kd': 2.0, 'k1': 2.0, 'k': 2.0}


def draw(layout):
    ports, devices = read_subckt(os.path.join(ROOT, NETLIST), CELL)
    if set(ports) != set(PORTS) | {'vdd', 'vss'}:
        raise PlanError('enable: PORTS lists %s where %s has %s' % (sorted(PORTS), NETLIST, sorted(ports)))
    block = Block(layout, CELL, NETLIST, [d for d in devices if d.kind != 'cmim'], ROWS, FLIPPED, STRAP)
    block.route(PORTS, WIDE)
    block.draw()
    return block.top


def main():
    layout = pya.Layout()
    layout.technology_name = 'sg13g2'
    layout.dbu = 0.001
    top = draw(layout)
    box = top.dbbox()
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    print('enable: wrote %s, %.2f x %.2f um' % (OUTPUT, box.width(), box.height()))


if __name__ == '__main__':
    main()
