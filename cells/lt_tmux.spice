* ==============================================================================
* lt_tmux.spice  transmission gate from VTH to the ATB pin
* ==============================================================================

.subckt lt_tmux VDD VSS VTH ATB EN

* L 0.5 keeps the off leakage under 1 nA at ff_hot
xn  VTH EN  ATB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp  VTH ENB ATB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enable inverter
xip ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends lt_tmux
