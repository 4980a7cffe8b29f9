# ------------------------------------------------------------------------------
# driver.py  switch gate driver schematic
# ------------------------------------------------------------------------------
import os
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from device_sheet import write_capacitors, write_cell

V, G = 'VSTORE', 'VSS'
ports = [('VSTORE', 'io'), ('VSS', 'io'), ('TRIP', 'in'), ('EN', 'in'), ('BIAS_OK', 'in'),
         ('GATE', 'out'), ('AWAKE', 'out')]
devices = [
    # enable gate
    ('hvp', 'M1', '0.3u', '40u', 1, ('SLEEP', 'TRIP', V, V), 'NAND pull-up, long for nA crossover'),
    ('hvp', 'M2', '0.3u', '40u', 1, ('SLEEP', 'EN', V, V), 'NAND pull-up, long for nA crossover'),
    ('hvp', 'M3', '0.3u', '40u', 1, ('SLEEP', 'BIAS_OK', V, V), 'NAND pull-up, long for nA crossover'),
    ('hvn', 'M4', '0.3u', '10u', 1, ('SLEEP', 'TRIP', 'STACK1', G), 'NAND stack, three in series'),
    ('hvn', 'M5', '0.3u', '10u', 1, ('STACK1', 'EN', 'STACK2', G), 'NAND stack, three in series'),
    ('hvn', 'M6', '0.3u', '10u', 1, ('STACK2', 'BIAS_OK', G, G), 'NAND stack, three in series'),
    # inverter
    ('hvp', 'M7', '0.3u', '10u', 1, ('SNAP', 'SLEEP', V, V), 'HV long, limits crossover, one device so no node hangs between'),
    ('hvn', 'M8', '0.3u', '10u', 1, ('SNAP', 'SLEEP', G, G), 'HV long, limits crossover'),
    # buffer
    ('hvp', 'M13', '0.3u', '4u', 1, ('HOLD', 'SNAP', V, V), 'HV buffer, limits crossover'),
    ('hvn', 'M14', '0.3u', '4u', 1, ('HOLD', 'SNAP', G, G), 'HV buffer, limits crossover'),
    ('lvp', 'M15', '0.5u', '0.13u', 1, ('AWAKE', 'HOLD', V, V), 'predriver, sharp rise'),
    ('lvn', 'M16', '0.3u', '0.3u', 1, ('AWAKE', 'HOLD', G, G), 'predriver pull-down'),
    ('lvp', 'M21', '2u', '0.13u', 1, ('HOLD', 'BIAS_OK', V, V), 'holds HOLD at storage until bias runs, from 0.1 V at 0 C'),
    # output
    ('lvp', 'M17', '8u', '0.13u', 1, ('GATE', 'AWAKE', V, V), 'pull-up, keeps GATE above 90% of storage on a cold ramp from 0.2 V, ss 0 C'),
    ('lvn', 'M18', '1u', '0.13u', 1, ('GATE', 'AWAKE', G, G), '1.1 pF in 50 ns at ss 1.0 V'),
]
loads = [
    ('C1', '2f', 'TRIP', G, 'input wire'),
    ('C2', '2f', 'EN', G, 'input wire'),
    ('C3', '2f', 'BIAS_OK', G, 'input wire'),
    ('C8', '5f', 'GATE', G, 'output strap'),
]
# Each switching node gets a MIM capacitor so that its edge has a designed
# speed of microseconds rather than the nanoseconds of a few femtofarads.
edges = [
    ('C4', '12e-6', '12e-6', 'SLEEP', G, 'about 220 fF'),
    ('C5', '12e-6', '12e-6', 'SNAP', G, 'about 220 fF'),
    ('C6', '8e-6', '8e-6', 'HOLD', G, 'about 100 fF'),
    ('C7', '8e-6', '8e-6', 'AWAKE', G, 'about 100 fF'),
    ('C9', '5e-6', '5e-6', 'STACK1', G, 'about 37 fF'),
    ('C10', '5e-6', '5e-6', 'STACK2', G, 'about 37 fF'),
]
write_cell('driver', 'switch gate driver with enable interlock', ports, devices, loads)

write_capacitors('driver', edges)
