* ==============================================================================
* lt_core.spice  drawn core: ladder, steering, rail cascodes, mirror
* ==============================================================================

.include lt_ladder.spice
.include lt_cascode.spice
.include lt_mirror.spice

.subckt lt_core VDD VSS VG VCN VBP D0 D1 D2 D3 D4 D5 X1 XG VTH RA RG
xlad VDD VSS VG D0 D1 D2 D3 D4 D5 IO1 IO2  lt_ladder
xcas VDD VSS VCN VBP IO1 IO2 X1 X2 RA RG   lt_cascode
xmir VDD VSS VG VBP X1 XG X2 VTH           lt_mirror
.ends lt_core
