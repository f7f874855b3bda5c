* ----------------------------------------------------------------------------
* open.spice  A subcircuit with no .ends, which the count refuses
* ----------------------------------------------------------------------------
.subckt first VDD VSS A Y
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
