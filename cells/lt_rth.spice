* ==============================================================================
* lt_rth.spice  threshold resistor, 62.5 kOhm in res_high_po
* ==============================================================================

.subckt lt_rth VTH VSS

* Four 1.41/66.6 segments of 15.6 kOhm each. The bench reference is this same
* cell, so the absolute sheet resistance cancels from the threshold.
xr1 VTH n1  VSS sky130_fd_pr__res_high_po w=1.41 l=66.6
xr2 n1  n2  VSS sky130_fd_pr__res_high_po w=1.41 l=66.6
xr3 n2  n3  VSS sky130_fd_pr__res_high_po w=1.41 l=66.6
xr4 n3  VSS VSS sky130_fd_pr__res_high_po w=1.41 l=66.6

* 0.5 pF MIM against kickback, 31 ns with the resistor
xcf VTH VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.ends lt_rth
