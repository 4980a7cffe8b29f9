# ------------------------------------------------------------------------------
# ibias.py  nanoamp current reference schematic
# ------------------------------------------------------------------------------
import os
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from device_sheet import write_capacitors, write_cell

V, G = 'VSTORE', 'VSS'
ports = [('VSTORE', 'io'), ('VSS', 'io'), ('PBIAS', 'out'), ('NBIAS', 'out'), ('BIAS_OK', 'out'),
         ('RESET', 'out')]
devices = []


def add(kind, width, length, nets, note, fingers=1):
    devices.append((kind, 'M%d' % (len(devices) + 1), width, length, fingers, nets, note))


def series(kind, top, bottom, gate, count, stem, note):
    # unit devices in series from top to bottom, body on the rail
    nets = [top] + ['%s%d' % (stem, index) for index in range(1, count)] + [bottom]
    body = V if kind.endswith('p') else G
    for index in range(count):
        upper, lower = nets[index], nets[index + 1]
        pins = (lower, gate, upper, body) if kind.endswith('p') else (upper, gate, lower, body)
        add(kind, '1u', '10u', pins, note if index == 0 else 'series unit')


# mirror, four units in series per branch
series('lvp', V, 'PBIAS', 'PBIAS', 4, 'pdiode', 'PBIAS diode, quarter unit')
series('lvp', V, 'gate', 'PBIAS', 4, 'pgate', 'into the pair diode')
series('lvp', V, 'scm', 'PBIAS', 4, 'pscm', 'into the self-cascode')
series('lvp', V, 'NBIAS', 'PBIAS', 4, 'pnbias', 'into the NBIAS diode')

# weak-inversion pair
add('hvn', '1u', '5u', ('gate', 'gate', G, G), 'HV diode, sharp turn-off')
add('lvn', '1u', '10u', ('PBIAS', 'gate', 'cascode', G), 'cascode against drain pull')
add('hvn', '8u', '5u', ('cascode', 'gate', 'degen', G), '8x pair device, PTAT drop at degen', fingers=4)

# self-cascode resistor
add('lvn', '0.15u', '350u', ('scm', 'scm', 'degen', G), 'moderate inversion, sets I_unit')
add('lvn', '0.15u', '350u', ('degen', 'scm', G, G), 'triode under the PTAT drop')

# NBIAS diode
series('lvn', 'NBIAS', G, 'NBIAS', 3, 'ndiode', '3 units match a unit sink at 4x')

# start-up
add('lvp', '1u', '10u', ('sense', 'PBIAS', V, V), 'core-running sense')
series('lvn', 'sense', G, G, 4, 'sleak', 'leakage pull-down, gate off')
add('lvp', '1u', '10u', ('kick', 'sense', V, V), 'injector while the core is off')
add('lvp', '1u', '10u', ('gate', 'sense', 'kick', V), 'into the pair diode')
add('lvp', '1u', '160u', ('scm', 'sense', 'kick', V), 'into the self-cascode, long so its release barely moves the core')

# bias-running detector behind a thick-oxide level gate; okq is high only
# while the core's mirror out-pulls an off thin-oxide leak
add('hvp', '0.3u', '10u', ('oklevel', G, V, V), 'thick oxide, passes nothing below about 0.45 V')
add('lvp', '1u', '10u', ('okq', 'PBIAS', 'oklevel', V), 'two units against the leak')
add('lvp', '1u', '10u', ('okq', 'PBIAS', 'oklevel', V), 'second unit')
add('lvn', '1u', '16u', ('okq', G, G, G), 'off leak, 5 pA at ss 0 C, 1 nA at ff 70 C')
add('lvp', '1u', '1u', (G, V, 'okq', V), 'drains okq when a collapse leaves it above storage')

# RESET reads okq against storage: a thin-oxide pull-up that conducts from
# 0.2 V and a thick-oxide pull-down that cannot
add('lvp', '0.15u', '2u', ('RESET', 'okq', V, V), 'thin oxide, on once okq is 0.2 V under storage')
add('hvn', '0.3u', '0.5u', ('RESET', 'okq', G, G), 'thick oxide, ignores a stale okq below 0.4 V')
add('lvp', '0.3u', '1u', ('BIAS_OK', 'RESET', V, V), 'thin oxide, defined from 0.2 V')
add('lvn', '0.3u', '1u', ('BIAS_OK', 'RESET', G, G), 'thin oxide, defined from 0.2 V')

loads = [
    ('C1', '10f', 'PBIAS', G, 'bias line to the blocks'),
    ('C2', '10f', 'NBIAS', G, 'bias line to the blocks'),
    ('C3', '2f', 'BIAS_OK', G, 'line to the driver'),
    ('C4', '2f', 'gate', G, 'wire'),
    ('C5', '2f', 'degen', G, 'wire'),
    ('C6', '2f', 'scm', G, 'wire'),
    ('C7', '1f', 'cascode', G, 'wire'),
    ('C8', '1f', 'sense', G, 'wire'),
    ('C9', '1f', 'okq', G, 'wire'),
    ('C10', '1f', 'kick', G, 'wire'),
    ('C11', '1f', 'oklevel', G, 'wire'),
    ('C12', '2f', 'RESET', G, 'line to the driver'),
]

# The sense node carries about 1 pF so that the injector's release is slow
# enough for the solver to follow, and okq 1 pF for the same reason. RESET
# is tied to storage so that a rise faster than its pull-up can follow still
# asserts it, and BIAS_OK to ground so that it stays low meanwhile.
edges = [
    ('C13', '26e-6', '26e-6', 'sense', G, 'about 1 pF, slows the injector release'),
    ('C14', '5e-6', '5e-6', 'RESET', V, 'about 40 fF to storage, follows a fast rise'),
    ('C15', '4e-6', '4e-6', 'BIAS_OK', G, 'about 25 fF, holds BIAS_OK low on a fast rise'),
    ('C16', '26e-6', '26e-6', 'okq', G, 'about 1 pF, so that okq moves over milliseconds'),
]

write_cell('ibias', 'nanoamp current reference with start-up', ports, devices, loads)

write_capacitors('ibias', edges)
