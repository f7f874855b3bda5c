* ----------------------------------------------------------------------------
* amplifier.spice  Two-stage Miller loop integrator with PMOS input
* ----------------------------------------------------------------------------
*
* The loop uses this op-amp open loop as its integrator, INP = VFVC and
* INN = VREF, so OUT rises when INP > INN. The pair works in weak
* inversion on a tail of I_TAIL = I_unit from NBIAS, so
*
*     g_m1 = I_TAIL/(2*n*V_T) = ln(K)/(4*R_S)*(n_REF/n),
*
* the reference's constant g_m, and g_m1/(2*pi*C_C) = 92 kHz at tt.
*
* R_Z in series with C_C puts the zero at 1/(2*pi*C_C*(R_Z - 1/g_m2)),
* about 120 kHz at tt. That is 3.5 times the typical loop crossover of
* 36 kHz and at the crossover of the fastest loop (85 to 95 kHz at 2.3
* times the typical gain), where it returns about 35 degrees of the
* converter's lag and sampling delay. R_Z and R_S are the same high poly,
* so the zero tracks g_m1 and stays above g_m1/(2*pi*C_C): the follower's
* gain flattens at 0.7 to 0.9 above the zero and crosses unity once.
*
* Stage 2 carries 1.5*I_TAIL, so it always outruns the slewing C_C current,
* X never falls to VSS, and a large step recovers with no overshoot.
*
* Supply current at tt: 25 nA bias, 100 nA tail, 150 nA stage 2.

.subckt amplifier VDD VSS EN NBIAS INP INN OUT

* Enable inverter
XENABLE_P ENABLE_B EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENABLE_N ENABLE_B EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Bias, four NBIAS units in series, 25 nA
XSINK1 BIAS NBIAS SINK1 VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSINK2 SINK1 NBIAS SINK2 VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSINK3 SINK2 NBIAS SINK3 VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSINK4 SINK3 NBIAS SINK4 VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSINK_ON SINK4 EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBIAS BIAS BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Tail, four bias units, 100 nA
XTAIL1 TAIL BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL2 TAIL BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL3 TAIL BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL4 TAIL BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Input pair, wells on TAIL
* W/L 16 holds the pair in weak inversion with 6.5 fF on INP, so the hold
* capacitor on VFVC grows by about 1 %.
XINP X INP TAIL TAIL sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XINN MIRROR INN TAIL TAIL sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Mirror load, diode on the INN side
* With INP cut off the whole tail pulls X low, so OUT goes high.
XLOAD_DIODE MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLOAD X MIRROR VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Stage 2, three load units for 150 nA, no systematic offset
XDRIVE1 OUT X VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDRIVE2 OUT X VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDRIVE3 OUT X VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE1 OUT BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE2 OUT BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE3 OUT BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE4 OUT BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE5 OUT BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE6 OUT BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Compensation, C_C 1.6 pF
XCC X COMP sky130_fd_pr__cap_mim_m3_1 W=28.1 L=28.1

* R_Z, 10 strips of 94.8 kOhm
XRZ1 COMP RZ1 VSS sky130_fd_pr__res_high_po_1p41 L=410
XRZ2 RZ1 RZ2 VSS sky130_fd_pr__res_high_po_1p41 L=410
XRZ3 RZ2 RZ3 VSS sky130_fd_pr__res_high_po_1p41 L=410
XRZ4 RZ3 RZ4 VSS sky130_fd_pr__res_high_po_1p41 L=410
XRZ5 RZ4 RZ5 VSS sky130_fd_pr__res_high_po_1p41 L=410
XRZ6 RZ5 RZ6 VSS sky130_fd_pr__res_high_po_1p41 L=410
XRZ7 RZ6 RZ7 VSS sky130_fd_pr__res_high_po_1p41 L=410
XRZ8 RZ7 RZ8 VSS sky130_fd_pr__res_high_po_1p41 L=410
XRZ9 RZ8 RZ9 VSS sky130_fd_pr__res_high_po_1p41 L=410
XRZ10 RZ9 OUT VSS sky130_fd_pr__res_high_po_1p41 L=410

* Off levels
XOFF_BIAS BIAS EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF_X X ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF_OUT OUT ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wire loads
* Estimated as 0.1 fF/um of met2 over field for the route lengths of a
* floor plan with C_C and R_Z beside the devices.
Cwire_x    X    VSS 2f
Cwire_out  OUT  VSS 2f
Cwire_bias BIAS VSS 2f
Cwire_tail TAIL VSS 1f

.ends amplifier
