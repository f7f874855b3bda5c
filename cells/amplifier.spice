* ----------------------------------------------------------------------------
* amplifier.spice  Chopped two-stage Miller loop integrator, PMOS input
* ----------------------------------------------------------------------------
*
* The loop uses this op-amp open loop as its integrator, INP = VFVC and
* INN = VREF, so OUT rises when INP > INN. The pair works in weak
* inversion on a tail of I_TAIL = I_unit from NBIAS, so
*
*     g_m1 = I_TAIL/(2*n*V_T) = ln(K)/(4*R_S)*(n_REF/n),
*
* the reference's constant g_m, and g_m1/(2*pi*C_C) = 184 kHz at tt.
*
* R_Z in series with C_C puts the zero at 1/(2*pi*C_C*(R_Z - 1/g_m2)),
* about 240 kHz at tt. R_Z and R_S are the same high poly, so the zero
* tracks g_m1 and stays above g_m1/(2*pi*C_C): the follower's gain
* flattens at 0.7 to 0.9 above the zero and crosses unity once.
*
* C_C = 0.8 pF sets the loop's speed at ff_hot, its slowest corner: the
* ring's gain there is half of ss_cold's, and with 1.6 pF the loop at
* code 2 settled with a 14 us time constant, past step_settle. At 0.8 pF
* it settles in 6.5 to 7.5 us there, and ss_cold, the fastest corner,
* still steps with under 1 % overshoot (step bench, extracted core).
*
* Stage 2 carries 1.5*I_TAIL, so it always outruns the slewing C_C current,
* X never falls to VSS, and a large step recovers with no overshoot.
*
* Chopping. With CHOP_B high XINP takes INP and DRAIN_N is the diode, as
* in the unchopped amplifier. With CHOP high both gates and both drains
* swap, so the offset of the pair and of the load changes sign while OUT
* still rises with INP. The divider toggles the phase four times per
* converter period with a few ns of break-before-make, and C_C averages
* the two signs. On ten seeds at tt, with C_C = 1.6 pF, the chopper
* bench gave 3.0 mV sigma with CHOP held and 0.19 mV chopped (schematic).
*
* What chopping leaves:
*   balance   X less MIRROR has the same sign in both phases. It gives
*             b/A_1 of offset, and at each toggle the pair drains swap
*             between the X and MIRROR levels and pump C_D*b into X:
*             together about 0.07 mV of input offset per mV of b. Stage 2
*             and its bias are L = 8 units for this: half the CLM (b moves
*             -3.4 mV per V of OUT, not -7.7) and less mismatch (b sigma
*             1.2 mV on ten seeds, 2.0 mV with L = 2).
*             At the ring's 4 MHz CTRL (0.74 to 1.11 V over the corners)
*             b is -0.3 to -1.9 mV.
*   switches  Each load switch's channel charge reaches X, and the kit
*             gives a minimum NMOS about 55 mV of Vt sigma, so each adds
*             about 0.08 mV sigma. This is the largest residual, and it
*             does not fall with switch size (C_ox*W*L*sigma_Vt is flat).
*   charge    The input switches trade channel charge with INP and INN at
*             every toggle. XISO_P and XISO_N give both pins the same small
*             node at the edges, so each pin gets back what it gave.
*
* The pair's gates (about 7.5 fF each) alternate between INP and INN, a
* switched capacitor of 2*C_G*f_CHOP = 30 nS (33 MOhm) from VFVC to VREF.
* It carries only their difference, which the loop holds near zero.
*
* Supply current at tt: 25 nA bias, 100 nA tail, 150 nA stage 2.

.subckt amplifier VDD VSS EN HOLD NBIAS INP INN CHOP CHOP_B OUT

* Enable inverter
XENABLE_P ENABLE_B EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENABLE_N ENABLE_B EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Bias, four NBIAS units in series, 25 nA
XSINK1 BIAS NBIAS SINK1 VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSINK2 SINK1 NBIAS SINK2 VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSINK3 SINK2 NBIAS SINK3 VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSINK4 SINK3 NBIAS SINK4 VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSINK_ON SINK4 EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PMOS units W/L = 2/8, in moderate inversion: a current ratio error
* moves X less than in weak inversion, and L = 8 halves the stage-2 CLM
* that moves the balance with OUT.
XBIAS BIAS BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Tail, four bias units, 100 nA
XTAIL1 TAIL BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL2 TAIL BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL3 TAIL BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL4 TAIL BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Pin isolation, always on
* About 70 kOhm (57 to 99 over the corners): each pin's switches see a
* few fF at the edges, not C_H on one pin and VREF's string on the other,
* so channel charge splits alike on both. Without them 0.15 fC a period
* went from VREF to VFVC. Each puts about 7 fF of channel from its pin to
* VDD.
XISO_P INP VDD INP_LOCAL VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XISO_N INN VDD INN_LOCAL VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Input chopper, four matched NMOS switches
* Minimum W and L: each edge moves about 0.4 fC of channel charge, and
* the four switches see the same gate swing and the same 7 fF gate node,
* so what one edge puts on a pin the next edge takes back. Every switch
* has its drain on the pair's gate and its source on the pin side, so
* that layout keeps the four alike. NMOS alone: at 0.46 V a PMOS switch
* would have 0.46 V of gate drive.
XCHOP_PP GATE_P CHOP_B INP_LOCAL VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCHOP_NN GATE_N CHOP_B INN_LOCAL VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCHOP_PN GATE_N CHOP INP_LOCAL VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCHOP_NP GATE_P CHOP INN_LOCAL VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Input pair, wells on TAIL
* W/L 16 holds the pair in weak inversion with 6.5 fF on each gate.
* XINP takes INP while CHOP_B is high, as in the unchopped amplifier.
XINP DRAIN_P GATE_P TAIL TAIL sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XINN DRAIN_N GATE_N TAIL TAIL sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Mirror load, each device under its pair device
* L = 8 for the same reasons as stage 2, whose units these are.
XLOAD_P DRAIN_P MIRROR VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLOAD_N DRAIN_N MIRROR VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Load chopper, diode on the INN side
* CHOP_B makes DRAIN_N the diode and DRAIN_P the output X. CHOP swaps
* both, so the pair and the load offsets change sign together while OUT
* still rises with INP. No switch carries DC current (MIRROR and X are
* gates and C_C), so on-resistance sets no offset: minimum size.
XDIODE_N DRAIN_N CHOP_B MIRROR VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOUTPUT_P DRAIN_P CHOP_B X VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDIODE_P DRAIN_P CHOP MIRROR VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOUTPUT_N DRAIN_N CHOP X VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Stage 2, three load units for 150 nA, balanced with the load
XDRIVE1 OUT X VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDRIVE2 OUT X VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDRIVE3 OUT X VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE1 OUT BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE2 OUT BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE3 OUT BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE4 OUT BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE5 OUT BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOURCE6 OUT BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Compensation, C_C 0.8 pF
XCC X COMP sky130_fd_pr__cap_mim_m3_1 W=20 L=20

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

* CTRL hold, OUT and X at VSS while HOLD is high
XHOLD_X X HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOLD_OUT OUT HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wire loads
* Estimated as 0.1 fF/um of met2 over field for the route lengths of a
* floor plan with C_C and R_Z beside the devices.
Cwire_x    X    VSS 2f
Cwire_out  OUT  VSS 2f
Cwire_bias BIAS VSS 2f
Cwire_tail TAIL VSS 1f
Cwire_gate_p GATE_P VSS 1f
Cwire_gate_n GATE_N VSS 1f
Cwire_drain_p DRAIN_P VSS 1f
Cwire_drain_n DRAIN_N VSS 1f
Cwire_mirror MIRROR VSS 1f
Cwire_chop CHOP VSS 2f
Cwire_chop_b CHOP_B VSS 2f

.ends amplifier
