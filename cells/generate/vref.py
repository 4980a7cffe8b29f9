# ------------------------------------------------------------------------------
# vref.py  threshold-difference reference schematic with 4-bit trim
# ------------------------------------------------------------------------------
import json
import os
import sys

sys.dont_write_bytecode = True
here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, here)
from device_sheet import local_loads, write_capacitors, write_cell

with open(os.path.join(here, 'vref.json')) as sheet:
    size = json.load(sheet)

V, G = 'VSTORE', 'VSS'
ports = [('VSTORE', 'io'), ('VSS', 'io'), ('PBIAS', 'in'), ('NBIAS', 'in'),
         ('TRIM3', 'in'), ('TRIM2', 'in'), ('TRIM1', 'in'), ('TRIM0', 'in'),
         ('VREF', 'out'), ('VREF0', 'out'), ('ARM', 'in')]
devices = []


def add(kind, width, length, nets, note):
    devices.append((kind, 'M%d' % (len(devices) + 1), width, length, 1, nets, note))


# quarter-unit bias
chain = [V, 'panchor1', 'panchor2', 'panchor3', 'anchor']
for index in range(4):
    add('lvp', '1u', '10u', (chain[index + 1], 'PBIAS', chain[index], V),
        'quarter unit into the HV diode' if index == 0 else 'series unit')

# HV threshold and LV followers
diode = (size['diode_w'], size['diode_l'])
add('hvn', *diode, ('anchor', 'anchor', G, G), 'HV threshold, narrow for density')
add('hvn', *diode, ('VREF0', 'anchor', G, G), 'sink for the VREF0 follower')
add('hvn', *diode, ('VREF', 'anchor', G, G), 'sink for the trimmed follower')
add('lvn', size['follower_w'], size['follower_l'], ('fixedtop', 'anchor', 'VREF0', G),
    'LV follower, size sets zero drift')
add('lvn', size['cascode_w'], size['cascode_l'], (V, 'anchor', 'fixedtop', G),
    'cascode, negative Vgs keeps follower saturated')
add('lvn', size['cascode_w'], size['cascode_l'], (V, 'anchor', 'trimtop', G),
    'cascode for the trim tree')

# trim inverters, HV pull-down for low leakage
for bit in range(4):
    add('lvp', '0.5u', '1u', ('trim%d_inverted' % bit, 'TRIM%d' % bit, V, V),
        'static input, no through-current')
    add('hvn', '0.5u', '1u', ('trim%d_inverted' % bit, 'TRIM%d' % bit, G, G), 'HV, low leakage')


# PMOS switch tree on the follower drains, TRIM3 nearest the cascode
def node(prefix):
    return 'tree' + prefix if prefix else 'trimtop'


for level, bit in enumerate([3, 2, 1, 0]):
    for index in range(2 ** level):
        prefix = format(index, '0%db' % level) if level else ''
        for value in (0, 1):
            gate = 'TRIM%d' % bit if value == 0 else 'trim%d_inverted' % bit
            add('lvp', '1u', '1u', (node(prefix + str(value)), gate, node(prefix), V),
                'switch, no DC when open')

# geometric followers, one per code
for code in range(16):
    width = '%.3fu' % (size['follower_w_um'] * size['ratio'] ** (code - 8))
    add('lvn', width, size['follower_l'], (node(format(code, '04b')), 'anchor', 'VREF', G),
        'code %d, width ratio sets the step' % code)

# Until the driver arms, a unit more current charges the anchor, so VREF
# settles in a fifth of the time and overshoots upward, the safe side.
add('lvp', '1u', '10u', ('boost', 'PBIAS', V, V), 'one unit, four times the anchor current')
add('lvp', '0.5u', '0.5u', ('anchor', 'ARM', 'boost', V), 'open once armed')

loads = [
    ('C1', '1f', 'trim0_inverted', G, 'wire'),
    ('C2', '1f', 'trim1_inverted', G, 'wire'),
    ('C3', '1f', 'trim2_inverted', G, 'wire'),
    ('C4', '1f', 'trim3_inverted', G, 'wire'),
    ('C5', '5f', 'VREF', G, 'line to the comparator'),
    ('C6', '5f', 'VREF0', G, 'line to the clamp'),
    ('C7', '3f', 'anchor', G, 'wire'),
    ('C8', '3f', 'trimtop', G, 'wire'),
    ('C9', '1f', 'fixedtop', G, 'wire'),
    ('C10', '1f', 'boost', G, 'wire'),
]

loads += local_loads(ports, devices, loads, '5f', len(loads) + 1)

write_cell('vref', 'threshold-difference reference with 4-bit trim', ports, devices, loads)

# The boost node swings between a bias unit and storage as ARM opens its
# switch; a MIM gives that edge microseconds, so the solver can follow it.
write_capacitors('vref', [('C%d' % (len(loads) + 1), '4e-6', '4e-6', 'boost', G, 'about 25 fF')])
