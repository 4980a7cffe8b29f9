# ------------------------------------------------------------------------------
# comparator.py  hysteretic wake comparator schematic
# ------------------------------------------------------------------------------
import os
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from device_sheet import write_cell

V, G = 'VSTORE', 'VSS'
ports = [('VSTORE', 'io'), ('VSS', 'io'), ('HALF', 'in'), ('VREF', 'in'), ('AWAKE', 'in'),
         ('PBIAS', 'in'), ('NBIAS', 'in'), ('TRIP', 'out')]
devices = [
    # input pair and mirror
    ('lvn', 'M1', '6u', '6u', 1, ('MIRROR', 'HALF', 'TAIL', G), 'input pair, 36 um2 for matching'),
    ('lvn', 'M2', '6u', '6u', 1, ('OUT1', 'VREF', 'TAIL', G), 'copy of M1'),
    ('lvn', 'M0', '1u', '10u', 1, ('TAIL', 'NBIAS', G, G), 'tail, one unit'),
    ('lvp', 'M3', '2u', '8u', 1, ('MIRROR', 'MIRROR', V, V), 'mirror diode, 16 um2 for matching'),
    ('lvp', 'M4', '2u', '8u', 1, ('OUT1', 'MIRROR', V, V), 'mirror output, copy of M3'),
    # trip shift while awake
    ('lvp', 'M5', '12.4u', '2u', 1, ('EXTRA', 'MIRROR', V, V), 'sets the 100 mV shift, short to keep MIRROR light'),
    ('lvp', 'M6', '0.5u', '2u', 1, ('OUT1', 'AWAKE_B', 'EXTRA', V), 'switch, long for low leakage'),
    ('lvp', 'M7', '0.5u', '2u', 1, ('AWAKE_B', 'AWAKE', V, V), 'AWAKE inverter'),
    ('hvn', 'M8', '0.5u', '1u', 1, ('AWAKE_B', 'AWAKE', G, G), 'thick oxide, low leakage'),
    # second stage with bias-limited feedback
    ('lvp', 'M9', '0.5u', '1.25u', 1, ('DECIDE', 'OUT1', V, V), 'small gate keeps OUT1 light'),
    ('lvn', 'M10', '1u', '10u', 1, ('DECIDE', 'NBIAS', 'SINK', G), 'load, a third unit as three in series'),
    ('lvn', 'M11', '1u', '10u', 1, ('SINK', 'NBIAS', 'SINK_LOW', G), 'second of three'),
    ('lvn', 'M18', '1u', '10u', 1, ('SINK_LOW', 'NBIAS', G, G), 'third of three'),
    ('hvn', 'M12', '0.5u', '1u', 1, ('DECIDE', 'TRIP', 'LATCH', G), 'feedback switch, thick oxide'),
    ('lvn', 'M13', '1u', '10u', 1, ('LATCH', 'NBIAS', 'LATCH_SINK', G), 'feedback half unit'),
    ('lvn', 'M14', '1u', '10u', 1, ('LATCH_SINK', 'NBIAS', G, G), 'second of the series pair'),
    # output inverter
    ('lvp', 'M15', '1u', '10u', 1, ('LIMIT', 'PBIAS', V, V), 'pull-up limited to one unit'),
    ('hvp', 'M16', '0.5u', '1u', 1, ('TRIP', 'DECIDE', 'LIMIT', V), 'thick oxide, needs more headroom than M17'),
    ('hvn', 'M17', '0.5u', '1u', 1, ('TRIP', 'DECIDE', G, G), 'thick oxide, thin-oxide off current exceeds a unit'),
]
loads = [
    ('C1', '2f', 'OUT1', G, 'OUT1 strap'),
    ('C2', '1f', 'DECIDE', G, 'local wire'),
    ('C3', '2f', 'TRIP', G, 'TRIP strap'),
    ('C4', '1f', 'MIRROR', G, 'local wire'),
    ('C5', '1f', 'TAIL', G, 'local wire'),
    ('C6', '1f', 'EXTRA', G, 'local wire'),
    ('C7', '1f', 'AWAKE_B', G, 'local wire'),
    ('C8', '1f', 'SINK', G, 'local wire'),
    ('C9', '1f', 'SINK_LOW', G, 'local wire'),
    ('C10', '1f', 'LATCH', G, 'local wire'),
    ('C11', '1f', 'LATCH_SINK', G, 'local wire'),
    ('C12', '1f', 'LIMIT', G, 'local wire'),
]
write_cell('comparator', 'hysteretic wake comparator', ports, devices, loads)
