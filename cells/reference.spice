* ----------------------------------------------------------------------------
* reference.spice  Subthreshold beta multiplier with start-up and enable
* ----------------------------------------------------------------------------
*
* The loop is a beta multiplier whose NMOS pair runs in weak inversion. Its
* right side is 32 units of the pair and carries both diode units of PBIAS
* (2*I) through R_S. Its left side is one unit fed by a narrow copy of the
* mirror (about 0.65*I). The current densities differ by K = 10, so
*
*     I = n*V_T*ln(K) / (2*R_S),    n about 1.3 at this inversion level,
*
* and a weak-inversion device carrying I has g_m = ln(K)/(2*R_S): constant
* g_m, set by one high-poly resistor.
*
* PBIAS is two diode-connected unit stacks, which doubles the conductance of
* the loop's slowest node against the core's gate load. PCASC is PBIAS less
* 2*I*R_CASCODE = 0.19 V, so every unit, the diodes included, sits at a
* source-drain voltage of V_SG(unit) - V_SG(cascode) + 0.19 V = 0.31 to
* 0.35 V over the corners.
*
* Supply current at tt: 200 nA diodes, 65 nA left branch, 50 nA NBIAS.

.subckt reference VDD VSS EN PBIAS PCASC NBIAS

* Enable inverter
XENABLE_P ENABLE_B EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENABLE_N ENABLE_B EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PBIAS diodes, two unit stacks
XDIODE1_M DIODE1_MID PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIODE1_C PBIAS PCASC DIODE1_MID VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIODE2_M DIODE2_MID PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIODE2_C PBIAS PCASC DIODE2_MID VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* R_CASCODE, 20 strips of 47.5 kOhm
XRC1 PBIAS RC1 VSS sky130_fd_pr__res_high_po_1p41 L=205
XRC2 RC1 RC2 VSS sky130_fd_pr__res_high_po_1p41 L=205
XRC3 RC2 RC3 VSS sky130_fd_pr__res_high_po_1p41 L=205
XRC4 RC3 RC4 VSS sky130_fd_pr__res_high_po_1p41 L=205
XRC5 RC4 RC5 VSS sky130_fd_pr__res_high_po_1p41 L=205
XRC6 RC5 RC6 VSS sky130_fd_pr__res_high_po_1p41 L=205
XRC7 RC6 RC7 VSS sky130_fd_pr__res_high_po_1p41 L=205
XRC8 RC7 RC8 VSS sky130_fd_pr__res_high_po_1p41 L=205
XRC9 RC8 RC9 VSS sky130_fd_pr__res_high_po_1p41 L=205
XRC10 RC9 RC10 VSS sky130_fd_pr__res_high_po_1p41 L=205
XRC11 RC10 RC11 VSS sky130_fd_pr__res_high_po_1p41 L=205
XRC12 RC11 RC12 VSS sky130_fd_pr__res_high_po_1p41 L=205
XRC13 RC12 RC13 VSS sky130_fd_pr__res_high_po_1p41 L=205
XRC14 RC13 RC14 VSS sky130_fd_pr__res_high_po_1p41 L=205
XRC15 RC14 RC15 VSS sky130_fd_pr__res_high_po_1p41 L=205
XRC16 RC15 RC16 VSS sky130_fd_pr__res_high_po_1p41 L=205
XRC17 RC16 RC17 VSS sky130_fd_pr__res_high_po_1p41 L=205
XRC18 RC17 RC18 VSS sky130_fd_pr__res_high_po_1p41 L=205
XRC19 RC18 RC19 VSS sky130_fd_pr__res_high_po_1p41 L=205
XRC20 RC19 PCASC VSS sky130_fd_pr__res_high_po_1p41 L=205

* Right side of the pair, 32 units
XRIGHT1 PCASC GATE DEGEN VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRIGHT2 PCASC GATE DEGEN VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRIGHT3 PCASC GATE DEGEN VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRIGHT4 PCASC GATE DEGEN VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRIGHT5 PCASC GATE DEGEN VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRIGHT6 PCASC GATE DEGEN VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRIGHT7 PCASC GATE DEGEN VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRIGHT8 PCASC GATE DEGEN VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRIGHT9 PCASC GATE DEGEN VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRIGHT10 PCASC GATE DEGEN VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRIGHT11 PCASC GATE DEGEN VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRIGHT12 PCASC GATE DEGEN VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRIGHT13 PCASC GATE DEGEN VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRIGHT14 PCASC GATE DEGEN VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRIGHT15 PCASC GATE DEGEN VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRIGHT16 PCASC GATE DEGEN VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRIGHT17 PCASC GATE DEGEN VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRIGHT18 PCASC GATE DEGEN VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRIGHT19 PCASC GATE DEGEN VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRIGHT20 PCASC GATE DEGEN VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRIGHT21 PCASC GATE DEGEN VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRIGHT22 PCASC GATE DEGEN VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRIGHT23 PCASC GATE DEGEN VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRIGHT24 PCASC GATE DEGEN VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRIGHT25 PCASC GATE DEGEN VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRIGHT26 PCASC GATE DEGEN VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRIGHT27 PCASC GATE DEGEN VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRIGHT28 PCASC GATE DEGEN VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRIGHT29 PCASC GATE DEGEN VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRIGHT30 PCASC GATE DEGEN VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRIGHT31 PCASC GATE DEGEN VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRIGHT32 PCASC GATE DEGEN VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* R_S, 8 strips of 48.0 kOhm
XRS1 DEGEN RS1 VSS sky130_fd_pr__res_high_po_1p41 L=207
XRS2 RS1 RS2 VSS sky130_fd_pr__res_high_po_1p41 L=207
XRS3 RS2 RS3 VSS sky130_fd_pr__res_high_po_1p41 L=207
XRS4 RS3 RS4 VSS sky130_fd_pr__res_high_po_1p41 L=207
XRS5 RS4 RS5 VSS sky130_fd_pr__res_high_po_1p41 L=207
XRS6 RS5 RS6 VSS sky130_fd_pr__res_high_po_1p41 L=207
XRS7 RS6 RS7 VSS sky130_fd_pr__res_high_po_1p41 L=207
XRS8 RS7 VSS VSS sky130_fd_pr__res_high_po_1p41 L=207

* Left branch
* Narrow mirror device: its width error moves K a little and nothing else.
XLEFT_M LEFT_MID PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEFT_C GATE PCASC LEFT_MID VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Left side of the pair, inversion coefficient near 0.15
XLEFT GATE GATE VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NBIAS branch, half current
* Two units in series at I/2 set the gate voltage of one unit at I, so NBIAS
* keeps the unit convention for 50 nA.
XNBIAS_M1 NBIAS_MID1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBIAS_M2 NBIAS_MID2 PBIAS NBIAS_MID1 VDD sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBIAS_C NBIAS PCASC NBIAS_MID2 VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBIAS_D1 NBIAS NBIAS NBIAS_LOW VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBIAS_D2 NBIAS_LOW NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Off levels
XOFF_PBIAS PBIAS EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF_PCASC PCASC EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF_GATE GATE ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF_NBIAS NBIAS ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Start-up
* KICK is dynamic, so the branch draws nothing once the loop runs. It is
* precharged while EN is low and carried up with VDD by its capacitor on a
* supply ramp, then discharged for good when NBIAS rises.
XKICK_PRE KICK EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKICK_CAP KICK VDD sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XKICK_SENSE KICK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Pull both lines down, so the cascodes conduct at once
XINJECT_PCASC PCASC KICK INJECT VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINJECT_PBIAS PBIAS KICK INJECT VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINJECT_ON INJECT EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wire loads
* Estimated as 0.1 fF/um of met2 over field for the route lengths of a
* floor plan with the resistor array beside the mirror and the pair.
Cwire_pbias PBIAS VSS 3f
Cwire_pcasc PCASC VSS 3f
Cwire_nbias NBIAS VSS 2f
Cwire_gate  GATE  VSS 3f
Cwire_degen DEGEN VSS 2f
Cwire_kick  KICK  VSS 1f

.ends reference
