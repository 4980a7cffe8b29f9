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
    ('hvn', 'M17', '0.5u', '1u', 1, ('TRIP', 'DECIDE', 'FALL', G), 'thick oxide, thin-oxide off current exceeds a unit'),
    ('lvn', 'M19', '1u', '10u', 1, ('FALL', 'NBIAS', G, G), 'pull-down limited to one unit'),
    # arming latch, TRIP held low until the first valid decision
    ('lvp', 'M20', '1u', '10u', 1, ('ARM_HEAD', 'PBIAS', V, V), 'half unit as two in series'),
    ('lvp', 'M21', '1u', '10u', 1, ('ARM_PULL', 'PBIAS', 'ARM_HEAD', V), 'second of the pair'),
    ('lvp', 'M22', '0.5u', '2u', 1, ('ARMED_B', 'ARMED', 'ARM_PULL', V), 'pull-up off once armed'),
    ('hvn', 'M23', '0.5u', '1u', 1, ('ARMED_B', 'DECIDE', 'ARM_SET', G), 'set on HALF below VREF, thick oxide for low leakage'),
    ('lvn', 'M24', '1u', '10u', 1, ('ARM_SET', 'NBIAS', G, G), 'set needs bias, one unit'),
    ('hvn', 'M25', '0.5u', '1u', 1, ('ARMED_B', 'ARMED', G, G), 'hold, thick oxide for low leakage'),
    ('lvp', 'M26', '1u', '10u', 1, ('ARM_TOP', 'PBIAS', V, V), 'inverter pull-up, half unit, stacked for low leakage'),
    ('lvp', 'M30', '1u', '10u', 1, ('ARM_LIMIT', 'PBIAS', 'ARM_TOP', V), 'second of the pair'),
    ('lvp', 'M27', '0.5u', '2u', 1, ('ARMED', 'ARMED_B', 'ARM_LIMIT', V), 'ARMED inverter'),
    ('hvn', 'M28', '0.5u', '1u', 1, ('ARMED', 'ARMED_B', G, G), 'thick oxide, thin-oxide off current beats the half unit'),
    ('hvn', 'M29', '0.5u', '1u', 1, ('TRIP', 'ARMED_B', G, G), 'holds TRIP low until armed'),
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
    ('C13', '1f', 'FALL', G, 'local wire'),
    ('C14', '1f', 'ARM_HEAD', G, 'local wire'),
    ('C15', '1f', 'ARM_PULL', G, 'local wire'),
    ('C16', '1f', 'ARM_SET', G, 'local wire'),
    ('C17', '2f', 'ARMED', G, 'local wire'),
    ('C18', '1f', 'ARM_LIMIT', G, 'local wire'),
    ('C20', '1f', 'ARMED_B', G, 'local wire'),
    ('C21', '1f', 'ARM_TOP', G, 'local wire'),
]
# the latch starts unarmed through MIM capacitors
couplings = [
    ('C19', '5e-6', '5e-6', 'ARMED_B', V, 'starts unarmed, about 37 fF'),
    ('C22', '5e-6', '5e-6', 'ARMED', G, 'starts unarmed, about 37 fF'),
    ('C23', '3e-6', '3e-6', 'DECIDE', G, 'finite decision slew, about 13 fF'),
]
write_cell('comparator', 'hysteretic wake comparator', ports, devices, loads)

with open('cells/comparator.sch', 'a') as sheet:
    for index, (name, width, length, plus, minus, note) in enumerate(couplings):
        x, y = -400 + 200 * index, 400
        sheet.write('C {sg13g2_pr/cap_cmim.sym} %d %d 0 0 {name=%s model=cap_cmim w=%s l=%s m=1 spiceprefix=X}\n'
                    % (x, y, name, width, length))
        sheet.write('T {%s} %d %d 0 0 0.2 0.2 {}\n' % (note, x + 20, y + 40))
        sheet.write('C {lab_pin.sym} %d %d 0 1 {name=lc%d lab=%s}\n' % (x, y - 30, 2 * index + 1, plus))
        sheet.write('C {lab_pin.sym} %d %d 0 1 {name=lc%d lab=%s}\n' % (x, y + 30, 2 * index + 2, minus))
