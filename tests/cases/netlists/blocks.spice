* ----------------------------------------------------------------------------
* blocks.spice  Two blocks sharing a gate subcircuit, for the device count
* ----------------------------------------------------------------------------
.subckt gate VDD VSS A Y
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends gate

.subckt first VDD VSS A Y
XONE VDD VSS A MID gate
XTWO VDD VSS MID
+ Y gate
XLOAD Y VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XR MID VSS VSS sky130_fd_pr__res_high_po_1p41 L=10
.ends first

.subckt second VDD VSS A Y
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.5 ps=2 w=1 l=20
XTHREE VDD VSS A Y first
.ends second
