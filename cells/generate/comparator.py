# ------------------------------------------------------------------------------
# comparator.py  hysteretic wake comparator schematic
# ------------------------------------------------------------------------------
import os
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from device_sheet import write_capacitors, write_cell

V, G = 'VSTORE', 'VSS'
ports = [('VSTORE', 'io'), ('VSS', 'io'), ('HALF', 'in'), ('VREF', 'in'), ('AWAKE', 'in'),
         ('PBIAS', 'in'), ('NBIAS', 'in'), ('TRIP', 'out')]
devices = [
    # input pair
    ('lvn', 'M1', '4u', '4u', 1, ('LEFT', 'HALF', 'TAIL', G), 'weak inversion, 16 um2 for matching'),
    ('lvn', 'M2', '4u', '4u', 1, ('RIGHT', 'VREF', 'TAIL', G), 'copy of M1'),
    ('lvn', 'M0', '2u', '10u', 1, ('TAIL', 'NBIAS', G, G), 'tail, two units for the wake delay'),
    # cross-coupled load
    ('lvp', 'M3', '0.5u', '4u', 1, ('LEFT', 'LEFT', V, V), 'diode, one load unit'),
    ('lvp', 'M4', '0.5u', '4u', 1, ('RIGHT', 'RIGHT', V, V), 'diode, one load unit'),
    ('lvp', 'M5', '0.6u', '4u', 1, ('RIGHT', 'LEFT', V, V), '1.2 units, regenerates with about 5 mV of hysteresis'),
    ('lvp', 'M6', '0.6u', '4u', 1, ('LEFT', 'RIGHT', V, V), '1.2 units, regenerates with about 5 mV of hysteresis'),
    # trip shift while awake
    ('lvp', 'M7', '5.25u', '1u', 1, ('RIGHT', 'LEFT', 'HOLD', V), '42 units hold RIGHT, about 100 mV lower release; short to keep LEFT light'),
    ('lvp', 'M8', '1u', '1u', 1, ('HOLD', 'AWAKE_B', V, V), 'switch, on while awake'),
    ('lvp', 'M9', '0.5u', '2u', 1, ('AWAKE_B', 'AWAKE', V, V), 'AWAKE inverter'),
    ('hvn', 'M10', '0.5u', '1u', 1, ('AWAKE_B', 'AWAKE', G, G), 'thick oxide, low leakage'),
    # output
    ('lvp', 'M11', '2u', '4u', 1, ('ASLEEP', 'RIGHT', V, V), 'four units, beats the one-unit sink until RIGHT lets go'),
    ('lvn', 'M12', '1u', '10u', 1, ('ASLEEP', 'NBIAS', G, G), 'one unit, sets the wake edge of ASLEEP'),
    ('hvp', 'M13', '0.3u', '10u', 1, ('TRIP', 'ASLEEP', V, V), 'TRIP inverter, weak by length, no bias line'),
    ('hvn', 'M14', '0.5u', '1u', 1, ('TRIP', 'ASLEEP', G, G), 'thick oxide, thin-oxide off current beats a unit'),
]
loads = [
    ('C1', '2f', 'TAIL', G, 'local wire'),
    ('C2', '1f', 'HOLD', G, 'local wire'),
    ('C3', '2f', 'AWAKE_B', G, 'local wire'),
]
# Each switching node gets a MIM capacitor so that its edge has a designed
# speed of a few microseconds at nanoamps.
edges = [
    ('C6', '5e-6', '5e-6', 'LEFT', G, 'about 37 fF'),
    ('C7', '5e-6', '5e-6', 'RIGHT', G, 'about 37 fF'),
    ('C8', '5e-6', '5e-6', 'ASLEEP', G, 'about 37 fF'),
    ('C9', '5e-6', '5e-6', 'TRIP', G, 'about 37 fF'),
]
write_cell('comparator', 'hysteretic wake comparator', ports, devices, loads)

write_capacitors('comparator', edges)
