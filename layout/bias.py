# Vanlume bias block layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import Block, PlanError, STRAP, read_subckt, write_alone  # noqa: E402

CELL = 'vanlume_bias'
NETLIST = 'ip/bias.spice'
OUTPUT = 'build/gds/vanlume_bias.gds'
ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), '..')

# decoupling capacitors that the core draws
CORE_DRAWN = ('C1', 'C3')

# Rows from the bottom up. An entry NAME:N is a unit of N fingers of a transistor or a
# resistor in N serial segments; dummy:NAME is one finger of NAME tied off; fill takes
# up the width that the widest row leaves.
# Each vp row is symmetric about its middle, where the odd finger of MP4 or MP3 sits, so
# MP1 to MP4 share one centroid. Each pmos row carries a quarter of SW1 at its left end,
# which moves every middle alike. An ntap at each third keeps every pmos within LU.a's 20 um.
ROWS = [
    ['ptap', 'dummy:MN1', 'MN2a', 'MN2b', 'MN1', 'MN2c', 'MN2d', 'dummy:MN1', 'ptap', 'QN', 'RPD:12',
     'fill', 'RS:1', 'MV:4', 'QB', 'ptap'],
    ['ptap', 'RC:3', 'RSD:10', 'ptap', 'ntap', 'QSD', 'fill', 'MZ', 'MS3', 'ptap', 'Q3a', 'Q3b',
     'ntap', 'SW3', 'P3', 'ntap'],
    ['ptap', 'Q1b', 'Q1a', 'MR1a', 'MR1b', 'MR1c', 'MR1d', 'ptap', 'ntap', 'P1', 'ntap', 'MF', 'fill',
     'MSS:8', 'MSD', 'MSS:8', 'ptap', 'MR3a', 'MR3b', 'MR3c', 'MR3d', 'ptap'],
    ['ntap', 'SW1:8', 'QP', 'dummy:MP1', 'MS2:1', 'MP4:9', 'MP3:5', 'ntap', 'MP1:2', 'MP2:2', 'MP4:1',
     'MP2:2', 'MP1:2', 'ntap', 'MP3:5', 'MP4:9', 'MS2:1', 'dummy:MP1', 'QC', 'ntap'],
    ['ntap', 'SW1:8', 'QS1', 'MS1', 'dummy:MP1', 'MP6:1', 'MP4:10', 'MP3:4', 'ntap', 'MP2:2', 'MP1:2',
     'MP3:1', 'MP1:2', 'MP2:2', 'ntap', 'MP3:4', 'MP4:10', 'MP6:1', 'dummy:MP1', 'ntap'],
    ['ntap', 'SW1:8', 'dummy:MP5', 'MP5:16', 'ntap', 'MP9:5', 'MP8:1', 'MP7:1', 'MP8:1', 'MP9:5',
     'ntap', 'MP5:16', 'dummy:MP5', 'ntap'],
    ['ntap', 'SW1:8', 'dummy:MP5', 'MP5:15', 'ntap', 'MP9:5', 'MP7:1', 'MP8:1', 'MP7:1',
     'MP9:6', 'ntap', 'MP5:16', 'dummy:MP5', 'ntap'],
]

# signal ports: the cell edge that each one leaves by
# The core takes the left ports up beside its vss channel, which they meet only below the vss
# rail, so refs_n leaves by row 3's gates and not by SW1's upper quarters.
PORTS = {'vb1': 'left', 'vn': 'left', 'pd_i': 'left', 'pd_b': 'left', 'refs_n': 'left:3', 'pass_n': 'left',
         'vb3': 'right', 'vp': 'right'}


def draw(layout):
    ports, devices = read_subckt(os.path.join(ROOT, NETLIST), CELL)
    if set(ports) != set(PORTS) | {'vdd', 'vss'}:
        raise PlanError('bias: PORTS lists %s where %s has %s' % (sorted(PORTS), NETLIST, sorted(ports)))
    caps = [d for d in devices if d.kind == 'cmim' and d.name not in CORE_DRAWN]
    block = Block(layout, CELL, NETLIST, [d for d in devices if d.kind != 'cmim'], ROWS)
    block.route(PORTS)
    block.draw()
    top, width = block.top, block.width

    # Place the capacitor on the vss strap
    cap = caps[0]
    side = cap.w + 1.2
    plate = block.cap(cap, (width - side) / 2, 0.0)
    plate_top = plate[3]

    # Take the bottom plate down to the strap
    stack_left, stack_right = plate[0] + 2.0, plate[2] - 2.0
    block.rect('m4', stack_left, 0.3, stack_right, STRAP - 0.3)
    block.cuts('via3', stack_left, 0.4, stack_right, STRAP - 0.4)
    block.cuts('via4', stack_left, 0.4, stack_right, STRAP - 0.4)

    # Feed the top plate from an island above it
    block.feed(cap.nets[0], plate, plate_top + 2.0)
    return top


if __name__ == '__main__':
    write_alone(draw, OUTPUT, 'bias')
