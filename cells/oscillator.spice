* ----------------------------------------------------------------------------
* oscillator.spice  Current-starved five-stage ring with clock buffer
* ----------------------------------------------------------------------------
*
* The ring's stage current I_S is set by a resistor-degenerated V-to-I on
* CTRL plus one floor unit on NBIAS, mirrored 1:2 into every PMOS and
* NMOS starving device (a = 2: the V-to-I branch carries 2*I_S):
*
*     I_S = (100 nA + (V_CTRL - V_GS)/(n*R_DEGEN)) / 2,    f = k_F * I_S
*
* with k_F about 27 MHz/uA at tt, so K_V = k_F/(2*n*R_DEGEN), about
* 8 MHz/V at tt, and the floor (CTRL = 0) about 1.3 MHz.
* A Muller C-element on RING1 and RING4 restores the slow ring edges: it
* switches when both agree, so each switching event is started by one
* slow node while the other sits at a rail and holds the opposite stack
* off. Crowbar current is limited to the starved keeper's. A second
* C-element on RING1 and RING3 runs two stage delays later, and the two
* give CLK and CLK_B as non-overlapping phases for the divider.

.subckt oscillator VDD VSS EN NBIAS CTRL CLK CLK_B OUT

* Enable inverter
XENABLE_P ENABLE_B EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENABLE_N ENABLE_B EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* V-to-I, 1.26 MOhm at tt
* W/L = 2 keeps CONVERT in weak inversion, so 1/g_m is far below R.
* EN opens the resistor's foot, not the drain, so that the diode node is
* not yanked at enable.
XCONVERT PSTARVE CTRL DEGEN VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDEGEN DEGEN RBOTTOM VSS sky130_fd_pr__res_high_po_1p41 L=5400
XSWITCH RBOTTOM EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Floor current, one unit of 100 nA
XFLOOR1 FLOORD NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFLOORSWITCH PSTARVE EN FLOORD VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS diode, two units of W = 2
* L = 0.5 and W/L = 8 keep V_SG near 0.95 V at ss_cold, which leaves
* the V-to-I enough headroom for 12 MHz at 1.62 V.
XPDIODE1 PSTARVE PSTARVE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDIODE2 PSTARVE PSTARVE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS diode, fed by one PMOS unit (I_S)
XPCOPY NSTARVE PSTARVE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDIODE NSTARVE NSTARVE VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Ring, one starving unit each side per stage
* Repeat units of the diodes' width: a single W = 6 diode against W = 1
* starving devices gave a ratio three times off (narrow-width effect).
* The switches' gate area (W/L = 0.6/0.35 and 0.42/0.35) is the timing
* capacitance.
* Stage 1
XPS1 PTOP1 PSTARVE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPW1 RING1 RING5 PTOP1 VDD sky130_fd_pr__pfet_01v8 W=0.6 L=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNW1 RING1 RING5 NBOT1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNS1 NBOT1 NSTARVE VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Stage 2
XPS2 PTOP2 PSTARVE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPW2 RING2 RING1 PTOP2 VDD sky130_fd_pr__pfet_01v8 W=0.6 L=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNW2 RING2 RING1 NBOT2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNS2 NBOT2 NSTARVE VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Stage 3
XPS3 PTOP3 PSTARVE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPW3 RING3 RING2 PTOP3 VDD sky130_fd_pr__pfet_01v8 W=0.6 L=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNW3 RING3 RING2 NBOT3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNS3 NBOT3 NSTARVE VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Stage 4
XPS4 PTOP4 PSTARVE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPW4 RING4 RING3 PTOP4 VDD sky130_fd_pr__pfet_01v8 W=0.6 L=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNW4 RING4 RING3 NBOT4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNS4 NBOT4 NSTARVE VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Stage 5
XPS5 PTOP5 PSTARVE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPW5 RING5 RING4 PTOP5 VDD sky130_fd_pr__pfet_01v8 W=0.6 L=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNW5 RING5 RING4 NBOT5 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNS5 NBOT5 NSTARVE VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Ring hold, a consistent state but for RING1
* While EN is low the starving devices float off and these hold
* 1 0 1 0 1, so the ring starts from RING1 falling, with no short cycle.
XHOLD1 RING1 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOLD2 RING2 ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOLD3 RING3 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOLD4 RING4 ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOLD5 RING5 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* C-element set, RING1 and RING4 high, LATCH low
XSET1 LATCH RING1 SETMID VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSETHOLD LATCH SHARP SETMID VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSET4 SETMID RING4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* C-element reset, RING1 and RING4 low, LATCH high
XRESET1 LATCH RING1 RSTMID VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRESETHOLD LATCH SHARP RSTMID VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRESET4 RSTMID RING4 RSTTOP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRESETEN RSTTOP ENABLE_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLATCHSTOP LATCH ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* C-element keeper, starved
* Holds LATCH between events at about I_S, so either stack overcomes
* it as soon as its ring node crosses threshold.
XKPS KTOP PSTARVE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKPW LATCH SHARP KTOP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNW LATCH SHARP KBOT VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNS KBOT NSTARVE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* C-element output
* Weak L = 0.5 NMOS: it conducts in every crowbar path of this
* inverter, which keeps that current to tens of nA at ff_hot.
XSHP SHARP LATCH VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSHN SHARP LATCH VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Second C-element, RING1 and RING3
* Same cell as the first, on RING3 in place of RING4, so SHARP_LATE is
* SHARP two stage delays later.
XSET1_LATE LATCH_LATE RING1 SETMID_LATE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSETHOLD_LATE LATCH_LATE SHARP_LATE SETMID_LATE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSET3_LATE SETMID_LATE RING3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRESET1_LATE LATCH_LATE RING1 RSTMID_LATE VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRESETHOLD_LATE LATCH_LATE SHARP_LATE RSTMID_LATE VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRESET3_LATE RSTMID_LATE RING3 RSTTOP_LATE VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRESETEN_LATE RSTTOP_LATE ENABLE_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLATCHSTOP_LATE LATCH_LATE ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKPS_LATE KTOP_LATE PSTARVE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKPW_LATE LATCH_LATE SHARP_LATE KTOP_LATE VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNW_LATE LATCH_LATE SHARP_LATE KBOT_LATE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKNS_LATE KBOT_LATE NSTARVE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSHP_LATE SHARP_LATE LATCH_LATE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSHN_LATE SHARP_LATE LATCH_LATE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Two-phase clock
* In stage delays t_d, with RING1 rising at 0: SHARP is high over [0, 5)
* and SHARP_LATE over [2, 7). CLK = NOR(SHARP, SHARP_LATE) is high over
* [7, 10) and CLK_B = NOR(LATCH, LATCH_LATE) over [2, 5), so the two
* never overlap and each gap is two stage delays (about 50 ns). The
* divider's flops then need no fast edges or local non-overlap, and no
* simulator step can span a gap.
XCPA CLK_TOP SHARP VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XCPB CLK SHARP_LATE CLK_TOP VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XCNA CLK SHARP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCNB CLK SHARP_LATE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCBPA CLK_B_TOP LATCH VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XCBPB CLK_B LATCH_LATE CLK_B_TOP VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XCBNA CLK_B LATCH VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCBNB CLK_B LATCH_LATE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output buffer, 20 fF clock pin
XOP OUT SHARP VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XON OUT SHARP VSS VSS sky130_fd_pr__nfet_01v8 W=0.63 L=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

* Wire loads
* Estimated as 0.1 fF/um of metal 1 over field: 5 um per ring node,
* 20 um for each bias line across the ring, 10 um for each clock output.
Cwire_ring1 RING1 VSS 0.5f
Cwire_ring2 RING2 VSS 0.5f
Cwire_ring3 RING3 VSS 0.5f
Cwire_ring4 RING4 VSS 0.5f
Cwire_ring5 RING5 VSS 0.5f
Cwire_pstarve PSTARVE VSS 2f
Cwire_nstarve NSTARVE VSS 2f
Cwire_latch_late LATCH_LATE VSS 0.5f
Cwire_clk CLK VSS 1f
Cwire_clk_b CLK_B VSS 1f
Cwire_out OUT VSS 1f

.ends oscillator
