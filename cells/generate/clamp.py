# ------------------------------------------------------------------------------
# clamp.py  storage shunt clamp schematic
# ------------------------------------------------------------------------------
import os
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from device_sheet import write_cell

V, G = 'VSTORE', 'VSS'
ports = [('VSTORE', 'io'), ('VSS', 'io'), ('HALF', 'in'), ('VREF0', 'in'), ('PBIAS', 'in'), ('NBIAS', 'in')]

# The channel resistor M7 under the drive device makes the shunt nearly
# linear above a few tens of nA. That keeps the loop crossover with 500 pF
# under the DRIVE pole, and it bounds the shunt near 1.3 uA when the store
# is held above the onset by a stiff source.
devices = [
    # input pair
    ('lvn', 'M1', '1u', '4u', 1, ('DRIVE', 'HALF', 'TAIL', G), 'HALF side, one unit'),
    ('lvn', 'M2', '7u', '4u', 7, ('MIRROR', 'VREF0', 'TAIL', G), 'seven units, 60 mV in weak inversion'),
    ('lvp', 'M3', '1u', '0.5u', 1, ('MIRROR', 'MIRROR', V, V), 'mirror diode'),
    ('lvp', 'M4', '1u', '0.5u', 1, ('DRIVE', 'MIRROR', V, V), 'mirror output, short L limits the gain'),
    ('lvn', 'M5', '1u', '10u', 1, ('TAIL', 'NBIAS', G, G), 'tail, one bias unit'),
    # shunt
    ('lvp', 'M6', '0.5u', '0.5u', 1, ('SINK', 'DRIVE', 'SOURCE', V), 'small gate keeps DRIVE fast'),
    ('hvp', 'M7', '0.3u', '20u', 1, ('SOURCE', G, V, V), 'channel resistor, thick oxide has no gate leak'),
    ('hvn', 'M8', '1u', '1u', 1, ('SINK', 'SINK', G, G), 'shunt mirror diode, HV for low leakage'),
    ('lvn', 'M9', '1u', '10u', 1, ('SINK', 'NBIAS', G, G), 'bleeds drive leakage off the mirror'),
    ('hvn', 'M10', '10u', '1u', 10, ('VSTORE', 'SINK', G, G), 'shunt, ten mirror units'),
]
loads = [
    ('C1', '2f', 'HALF', G, 'input wire'),
    ('C2', '2f', 'VREF0', G, 'input wire'),
    ('C3', '2f', 'PBIAS', V, 'bias wire'),
    ('C4', '2f', 'NBIAS', G, 'bias wire'),
    ('C5', '1f', 'DRIVE', G, 'local wire'),
    ('C6', '1f', 'MIRROR', G, 'local wire'),
    ('C7', '1f', 'TAIL', G, 'local wire'),
    ('C8', '2f', 'SINK', G, 'local wire'),
    ('C9', '1f', 'SOURCE', G, 'local wire'),
]
write_cell('clamp', 'storage shunt clamp above 1.22 V', ports, devices, loads)
