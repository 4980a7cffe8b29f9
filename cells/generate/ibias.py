# ------------------------------------------------------------------------------
# ibias.py  nanoamp current reference schematic
# ------------------------------------------------------------------------------
import os
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from device_sheet import write_capacitors, write_cell

V, G = 'VSTORE', 'VSS'
ports = [('VSTORE', 'io'), ('VSS', 'io'), ('PBIAS', 'out'), ('NBIAS', 'out'), ('BIAS_OK', 'out')]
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

# BIAS_OK detector, a current comparison on the okdetect capacitor
add('lvp', '1u', '10u', ('okhead', 'PBIAS', V, V), 'one unit, source on storage keeps its gate charge off PBIAS')
add('hvp', '1u', '10u', ('okdetect', G, 'okhead', V), 'holds BIAS_OK low below about 0.5 V, cascodes the edge')
series('lvn', 'okdetect', G, 'NBIAS', 8, 'okfoot', 'an eighth of I_unit')

# output inverters, thick oxide so a slow edge near 0.5 V passes picoamps
add('hvp', '1u', '5u', ('oklow', 'okdetect', V, V), 'thick oxide, no bias line, picoamps when off')
add('hvn', '1u', '5u', ('oklow', 'okdetect', G, G), 'thick oxide, no bias line, picoamps when off')
add('hvp', '1u', '5u', ('BIAS_OK', 'oklow', V, V), 'thick oxide, drives the driver gate to storage')
add('hvn', '1u', '5u', ('BIAS_OK', 'oklow', G, G), 'thick oxide, pulls BIAS_OK low while oklow is at storage')

loads = [
    ('C1', '10f', 'PBIAS', G, 'bias line to the blocks'),
    ('C2', '10f', 'NBIAS', G, 'bias line to the blocks'),
    ('C3', '3f', 'BIAS_OK', G, 'line to the driver'),
    ('C4', '2f', 'gate', G, 'wire'),
    ('C5', '2f', 'degen', G, 'wire'),
    ('C6', '2f', 'scm', G, 'wire'),
    ('C7', '1f', 'cascode', G, 'wire'),
    ('C8', '1f', 'sense', G, 'wire'),
    ('C9', '1f', 'okhead', G, 'wire'),
    ('C10', '1f', 'kick', G, 'wire'),
    ('C11', '1f', 'okdetect', G, 'wire'),
    ('C12', '1f', 'oklow', G, 'wire'),
]

# Switching nodes get MIM capacitors, and no stage has hysteresis. A node
# that swings between two nanoamp currents on femtofarads, or a loop that
# snaps, moves further in one long step than Newton can follow, and ngspice
# then stops. At a 1 ms step 1 pF acts as 1 nS, so a 50 pA imbalance moves
# sense or okdetect by 50 mV an iteration rather than by volts.
edges = [
    ('C13', '26e-6', '26e-6', 'sense', G, 'about 1 pF, slows the injector release'),
    ('C14', '26e-6', '26e-6', 'okdetect', G, 'about 1 pF, BIAS_OK edge over milliseconds'),
    ('C15', '8e-6', '8e-6', 'oklow', V, 'about 96 fF to storage, follows storage while unbiased'),
    ('C16', '8e-6', '8e-6', 'BIAS_OK', G, 'about 96 fF, holds BIAS_OK low while unbiased'),
]

write_cell('ibias', 'nanoamp current reference with start-up', ports, devices, loads)

write_capacitors('ibias', edges)
