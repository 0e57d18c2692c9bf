* stub
.subckt lt_comp VDD VSS INP INN VTAIL HYST_DIS OUT
.ends lt_comp
