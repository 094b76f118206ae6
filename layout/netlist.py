# Netlist reader for the layout scripts

import collections
import re

MODELS = {'sg13_lv_nmos': 'nmos', 'sg13_lv_pmos': 'pmos', 'rppd': 'rppd', 'cap_cmim': 'cmim'}
SCALE = {'': 1e6, 'm': 1e3, 'u': 1.0, 'n': 1e-3, 'p': 1e-6}

Device = collections.namedtuple('Device', 'name kind w l ng nets')


class PlanError(Exception):
    pass


def length(text):
    """A SPICE length in um."""
    match = re.fullmatch(r'([-+0-9.eE]+)([a-z]?)', text.lower())
    if not match or match.group(2) not in SCALE:
        raise PlanError('cannot read the length ' + text)
    return round(float(match.group(1)) * SCALE[match.group(2)], 6)


def read_subckt(path, name):
    """The ports and devices of one subcircuit; devices lose the X of their names."""
    lines = []
    with open(path) as netlist:
        for line in netlist:
            line = line.split('$')[0].rstrip()
            if line.startswith('+') and lines:
                lines[-1] += ' ' + line[1:]
            elif line.strip() and not line.lstrip().startswith('*'):
                lines.append(line)

    ports, devices = None, []
    for line in lines:
        words = line.split()
        if words[0].lower() == '.subckt' and words[1] == name:
            ports = words[2:]
        elif ports is not None and words[0].lower() == '.ends':
            break
        elif ports is not None and words[0][0] in 'xX':
            positional = [w for w in words[1:] if '=' not in w]
            params = dict(w.split('=', 1) for w in words[1:] if '=' in w)
            model, nets = positional[-1], tuple(positional[:-1])
            if model not in MODELS:
                raise PlanError('%s: %s is a %s, which no row can draw' % (path, words[0], model))
            # a MOS written as one finger with m = N is drawn as one device of N fingers
            fingers = int(params.get('m', '1'))
            if fingers != 1 and (model not in ('sg13_lv_nmos', 'sg13_lv_pmos') or params.get('ng', '1') != '1'):
                raise PlanError('%s: %s has m=%s; only a one-finger MOS may carry m'
                                % (path, words[0], params['m']))
            devices.append(Device(words[0][1:], MODELS[model], length(params['w']) * fingers, length(params['l']),
                                  int(params.get('ng', 1)) * fingers, nets))
    if ports is None:
        raise PlanError('%s has no subcircuit %s' % (path, name))
    return ports, devices
