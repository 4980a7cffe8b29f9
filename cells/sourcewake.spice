* ------------------------------------------------------------------------------
* sourcewake.spice  top level of the power-gating macro
* ------------------------------------------------------------------------------

.subckt sourcewake VSTORE VSS VLOAD EN TRIM3 TRIM2 TRIM1 TRIM0

* ---------------------------------------------------------------- blocks
xbias     VSTORE VSS PBIAS NBIAS BIAS_OK RESET                         ibias
xref      VSTORE VSS PBIAS NBIAS TRIM3 TRIM2 TRIM1 TRIM0 VREF VREF0 ARM  vref
xdivider  VSTORE VSS HALF                                              divider
xcomp     VSTORE VSS HALF VREF AWAKE PBIAS NBIAS TRIP
+         LADDER0 LADDER1 LADDER2 LADDER3 LADDER4 LADDER5              comparator
xclamp    VSTORE VSS HALF VREF0 PBIAS NBIAS                            clamp
xdriver   VSTORE VSS TRIP EN BIAS_OK RESET PBIAS GATE AWAKE ARM       driver
xswitch   VSTORE VSS GATE VLOAD                                        switch

* ---------------------------------------------------------------- divider wells
* The divider's two arms each sit in a well of 82 um x 9.2 um tied to the
* arm's source. The lower well's junction to the substrate, the kit's
* ddnwpsub, puts its current and about 100 fF on HALF; it is placed here
* because the sign-off tool does not take ddnwpsub inside a cell netlist, and
* the kit's isolbox, which it simulates but cannot match or extract, stopped
* transients here once its isolated p-well was shorted to the well. The upper well's junction lies across the store
* itself, where the store and the stack's wells swamp its 100 fF and its
* picoamps, and with it in ngspice stops at the arming on slow rises, so it is
* left out.
xwell_lower HALF VSS ddnwpsub l=82u w=9.2u

* ---------------------------------------------------------------- comparator wells
* The six elements of the comparator's release ladder each sit in a well of
* 2.5 um x 8 um tied to the element's source, LADDER0 (TOP) down to LADDER5.
* Their junctions are placed here, as the divider's are, because the sign-off
* checks take neither ddnwpsub nor isolbox inside a drawn cell.
xwell_ladder0 LADDER0 VSS ddnwpsub l=8u w=2.5u
xwell_ladder1 LADDER1 VSS ddnwpsub l=8u w=2.5u
xwell_ladder2 LADDER2 VSS ddnwpsub l=8u w=2.5u
xwell_ladder3 LADDER3 VSS ddnwpsub l=8u w=2.5u
xwell_ladder4 LADDER4 VSS ddnwpsub l=8u w=2.5u
xwell_ladder5 LADDER5 VSS ddnwpsub l=8u w=2.5u

* ---------------------------------------------------------------- wires between blocks
* Estimated from a floorplan of about 120 um x 80 um at 0.1 fF/um of Metal2.
* Bias, reference, reset and arming lines run past every block; TRIP, AWAKE
* and GATE are local.
xw_pbias   PBIAS    VSS  cparasitic C=12f
xw_nbias   NBIAS    VSS  cparasitic C=12f
xw_vref    VREF     VSS  cparasitic C=6f
xw_vref0   VREF0    VSS  cparasitic C=8f
xw_half    HALF     VSS  cparasitic C=6f
xw_trip    TRIP     VSS  cparasitic C=3f
xw_awake   AWAKE    VSS  cparasitic C=4f
xw_biasok  BIAS_OK  VSS  cparasitic C=8f
xw_reset   RESET    VSS  cparasitic C=8f
xw_arm     ARM      VSS  cparasitic C=8f
xw_gate    GATE     VSS  cparasitic C=5f
xw_en      EN       VSS  cparasitic C=6f

.ends sourcewake
