# ------------------------------------------------------------------------------
# switch.py  load switch schematic
# ------------------------------------------------------------------------------
import os
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from device_sheet import write_cell

V, G = 'VSTORE', 'VSS'
ports = [('VSTORE', 'io'), ('VSS', 'io'), ('GATE', 'in'), ('VLOAD', 'io')]
devices = [
    ('lvp', 'M1', '190u', '0.3u', 40, ('VLOAD', 'GATE', V, V),
     'L at the Ron/leakage knee, 4.75 um fingers\n190 um for 39 Ohm at 0.9 V, ss 0 C'),
]
loads = [
    ('C1', '20f', 'GATE', G, 'gate bus along the array'),
    ('C2', '10f', 'VLOAD', G, 'load strap'),
]
write_cell('switch', 'load switch from storage to electrode', ports, devices, loads)
