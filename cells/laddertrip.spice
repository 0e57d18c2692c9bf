* ==============================================================================
* laddertrip.spice  top level of the trip comparator
* ==============================================================================

.include lt_bias.spice
.include lt_core.spice
.include lt_rth.spice
.include lt_comp.spice
.include lt_tmux.spice
.include lt_start.spice

.subckt laddertrip VDD VSS IREF REF_OK SENSE D0 D1 D2 D3 D4 D5 HYST_DIS ATB_EN ATB TRIP READY

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

* The replica's diode connection (IREF to VG), the mirror's (X1 to XG) and
* the dump rail amplifier's (RA to RG) close here, so VG is the IREF net, the
* mirror gate line is X1 and the dump rail cascode's gate is RG.
xbias VDD VSS IREF IREF VCN VBP VTAIL                 lt_bias
xcore VDD VSS IREF VCN VBP D0 D1 D2 D3 D4 D5 X1 X1 VTH RG RG lt_core
xrth  VTH VSS                                         lt_rth
xcmp  VDD VSS SENSE VTH VTAIL HYST_DIS READY TRIP     lt_comp
xmux  VDD VSS VTH ATB ATB_EN                          lt_tmux
xst   VDD VSS IREF VTAIL REF_OK READY                 lt_start

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* Lengths from a floorplan sketch with the core in the middle, at about
* 0.1 fF/um for metal 1 and 2 over field. Nets inside lt_core carry their
* extracted capacitance instead.

cw_vg    IREF  VSS 60f
cw_vcn   VCN   VSS 20f
cw_vbp   VBP   VSS 20f
cw_vtail VTAIL VSS 30f
cw_vth   VTH   VSS 40f
cw_sense SENSE VSS 20f
cw_trip  TRIP  VSS 20f
cw_ready READY VSS 20f

.ends laddertrip
