# ------------------------------------------------------------------------------
# driver.py  switch gate driver schematic
# ------------------------------------------------------------------------------
import os
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from device_sheet import write_cell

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
    # Schmitt trigger
    ('hvp', 'M7', '0.3u', '15u', 1, ('UPPER', 'SLEEP', V, V), 'Schmitt input, HV long'),
    ('hvp', 'M8', '0.3u', '15u', 1, ('SNAP', 'SLEEP', 'UPPER', V), 'Schmitt input, HV long'),
    ('hvn', 'M9', '0.3u', '15u', 1, ('SNAP', 'SLEEP', 'LOWER', G), 'Schmitt input, HV long'),
    ('hvn', 'M10', '0.3u', '15u', 1, ('LOWER', 'SLEEP', G, G), 'Schmitt input, HV long'),
    ('hvp', 'M11', '0.3u', '10u', 1, ('SINK', 'SINK', 'UPPER', V), 'drop, keeps feedback at nA'),
    ('hvp', 'M12', '0.3u', '10u', 1, (G, 'SNAP', 'SINK', V), 'hysteresis feedback'),
    ('hvn', 'M19', '0.3u', '10u', 1, ('SOURCE', 'SOURCE', 'LOWER', G), 'drop, keeps feedback at nA'),
    ('hvn', 'M20', '0.3u', '10u', 1, (V, 'SNAP', 'SOURCE', G), 'hysteresis feedback'),
    # buffer
    ('hvp', 'M13', '0.3u', '4u', 1, ('HOLD', 'SNAP', V, V), 'HV buffer, limits crossover'),
    ('hvn', 'M14', '0.3u', '4u', 1, ('HOLD', 'SNAP', G, G), 'HV buffer, limits crossover'),
    ('lvp', 'M15', '0.5u', '0.13u', 1, ('AWAKE', 'HOLD', V, V), 'predriver, sharp rise'),
    ('lvn', 'M16', '0.3u', '0.3u', 1, ('AWAKE', 'HOLD', G, G), 'predriver pull-down'),
    ('lvp', 'M21', '0.3u', '1u', 1, ('HOLD', 'BIAS_OK', V, V), 'holds HOLD high until bias runs'),
    # output
    ('lvp', 'M17', '0.3u', '2u', 1, ('GATE', 'AWAKE', V, V), 'weak pull-up, switch off in us'),
    ('lvn', 'M18', '1u', '0.13u', 1, ('GATE', 'AWAKE', G, G), '1.1 pF in 50 ns at ss 1.0 V'),
]
loads = [
    ('C1', '2f', 'TRIP', G, 'input wire'),
    ('C2', '2f', 'EN', G, 'input wire'),
    ('C3', '2f', 'BIAS_OK', G, 'input wire'),
    ('C4', '2f', 'SLEEP', G, 'local wire'),
    ('C5', '2f', 'SNAP', G, 'local wire'),
    ('C6', '2f', 'HOLD', G, 'local wire'),
    ('C7', '3f', 'AWAKE', G, 'local wire'),
    ('C8', '5f', 'GATE', G, 'output strap'),
    ('C9', '1f', 'UPPER', G, 'local wire'),
    ('C10', '1f', 'LOWER', G, 'local wire'),
    ('C11', '1f', 'SINK', G, 'local wire'),
    ('C12', '1f', 'SOURCE', G, 'local wire'),
    ('C13', '1f', 'STACK1', G, 'local wire'),
    ('C14', '1f', 'STACK2', G, 'local wire'),
]
write_cell('driver', 'switch gate driver with enable interlock', ports, devices, loads)
