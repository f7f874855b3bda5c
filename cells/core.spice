* ----------------------------------------------------------------------------
* core.spice  Mirror pair, trimmed strings and charge converter
* ----------------------------------------------------------------------------
*
* f = n*M/(2*C*R_EFF), R_EFF = R_H - M*R_G, n = 4, M = 2.
* Both strings are R = R_BASE + code*R_LSB in strips: base 69, trim
* segments 32 16 8 4 2 1, so R(63)/R(0) = 132/69 = 1.913 in strips, and
* the bypass switches cancel in R_EFF, one step 0.995 % of the range centre.
* k = M*R_G/R_H = 0.578 flattens R_EFF from 0 to 70 C at tt.
* Code 22 is the nominal code, 4.000 MHz at tt. It centres the ten
* transistor and passive corners, which need codes 0.7 to 61.5.
*
* The six mirror units form three pairs. The divider rotates the pair
* that feeds VREF once per converter period, so over three periods every
* unit feeds VREF for one and FEED for two, and the mean of M is 2 with
* no unit mismatch in it.

.subckt core VDD VSS PBIAS PCASC CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ CHARGE CHARGE_B TRANSFER RESET SELECT_REF1 SELECT_REF2 SELECT_REF3
+ SELECT_FEED1 SELECT_FEED2 SELECT_FEED3 VREF VFVC

* Mirror units, common centroid D 1 2 3 3 2 1 D
XDUMMY1 VDD VDD VDD VDD core_unit
XU1A VDD PBIAS PCASC PAIR1 core_unit
XU2A VDD PBIAS PCASC PAIR2 core_unit
XU3A VDD PBIAS PCASC PAIR3 core_unit
XU3B VDD PBIAS PCASC PAIR3 core_unit
XU2B VDD PBIAS PCASC PAIR2 core_unit
XU1B VDD PBIAS PCASC PAIR1 core_unit
XDUMMY2 VDD VDD VDD VDD core_unit

* Pair selection, one pair to VREF and two to FEED
* Minimum length, against the plan's long channel: an off switch has its
* gate at VSS and both terminals at 0.26 V or more, so its channel is far
* off and drain junction leakage (0.5 pA at ff and 70 C) is all it leaks.
* A short channel keeps the charge that one switch turning on and another
* turning off trade with VREF each period small (0.7 fC each).
XREF1  PAIR1 SELECT_REF1  VREF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFEED1 PAIR1 SELECT_FEED1 FEED VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XREF2  PAIR2 SELECT_REF2  VREF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFEED2 PAIR2 SELECT_FEED2 FEED VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XREF3  PAIR3 SELECT_REF3  VREF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFEED3 PAIR3 SELECT_FEED3 FEED VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Code inverters, high code opens the bypass
XI5 VDD VSS CODE5 BYPASS5 core_inverter
XI4 VDD VSS CODE4 BYPASS4 core_inverter
XI3 VDD VSS CODE3 BYPASS3 core_inverter
XI2 VDD VSS CODE2 BYPASS2 core_inverter
XI1 VDD VSS CODE1 BYPASS1 core_inverter
XI0 VDD VSS CODE0 BYPASS0 core_inverter

* R_H string, VREF to VSS
* Trim segments sit at the VSS end, LSB lowest, where the bypass
* switches see the largest gate drive.
XH_BASE VREF HIGH5 VSS core_high69
XH5 HIGH5 HIGH4 VSS core_high32
XH4 HIGH4 HIGH3 VSS core_high16
XH3 HIGH3 HIGH2 VSS core_high8
XH2 HIGH2 HIGH1 VSS core_high4
XH1 HIGH1 HIGH0 VSS core_high2
XH0 HIGH0 VSS VSS core_high1

* R_H bypass switches
* Size each at about half the width of its R_G partner, so that its
* resistance is M times that switch's and the two cancel in R_EFF at every
* code. Equal switches added four switch resistances at the carry from 31
* to 32, a step of 1.14 % of the range centre. W = 2.1 in place of 2.0
* evens out the lower gate drive of the R_H switches, which sit higher.
XSH5 HIGH5 BYPASS5 HIGH4 VSS sky130_fd_pr__nfet_01v8 W=2.1 L=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XSH4 HIGH4 BYPASS4 HIGH3 VSS sky130_fd_pr__nfet_01v8 W=2.1 L=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XSH3 HIGH3 BYPASS3 HIGH2 VSS sky130_fd_pr__nfet_01v8 W=2.1 L=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XSH2 HIGH2 BYPASS2 HIGH1 VSS sky130_fd_pr__nfet_01v8 W=2.1 L=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XSH1 HIGH1 BYPASS1 HIGH0 VSS sky130_fd_pr__nfet_01v8 W=2.1 L=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XSH0 HIGH0 BYPASS0 VSS VSS sky130_fd_pr__nfet_01v8 W=2.1 L=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78

* R_G string, B to VSS
XG_BASE B GENERIC5 VSS core_generic69
XG5 GENERIC5 GENERIC4 VSS core_generic32
XG4 GENERIC4 GENERIC3 VSS core_generic16
XG3 GENERIC3 GENERIC2 VSS core_generic8
XG2 GENERIC2 GENERIC1 VSS core_generic4
XG1 GENERIC1 GENERIC0 VSS core_generic2
XG0 GENERIC0 VSS VSS core_generic1

* R_G bypass switches
* W = 4 keeps the six in series under 0.5 % of R_G(0) at ss, 1.62 V, 70 C.
XSG5 GENERIC5 BYPASS5 GENERIC4 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSG4 GENERIC4 BYPASS4 GENERIC3 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSG3 GENERIC3 BYPASS3 GENERIC2 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSG2 GENERIC2 BYPASS2 GENERIC1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSG1 GENERIC1 BYPASS1 GENERIC0 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSG0 GENERIC0 BYPASS0 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Steering pair
* Minimum size: 0.3 fC of channel charge against 200 fC a window.
* Keep the CHARGE and CHARGE_B overlap short: while both conduct, C fills
* to I_F times the B switch's resistance within a few ns and the rest of
* I_F goes to B, about 0.18 % of the window's charge per ns.
XSA FEED CHARGE A VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSB FEED CHARGE_B B VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Transfer and reset switches
* Every switch node sits 0.18 V or more above VSS, so an off switch has
* a negative gate-source voltage and leaks far below 50 pA hot.
XST A TRANSFER VFVC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSR A RESET B VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Converter capacitors, top plate first
* C is one 22.21 um unit (999.9 fF). C_H is one 15.66 um unit (499.9 fF),
* too small a value for a 20 um unit.
XC A B sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCH VFVC B sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

.ends core

* Mirror unit, 100 nA, W=1 L=20 under a W=1 L=2 cascode
.subckt core_unit VDD PBIAS PCASC OUT
XM CASCODE PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC OUT PCASC CASCODE VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends core_unit

* Code inverter, static input
.subckt core_inverter VDD VSS IN OUT
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends core_inverter

* R_H strip, high poly 1.41 um
* 108.57 um places the range so that ss with low passives and ff with
* high passives both keep their codes, under three-sigma mismatch, inside
* 0.5 to 62.5. Code 22 then gives about 4.01 MHz at tt.
.subckt core_high1 TOP BOTTOM VSS
XR TOP BOTTOM VSS sky130_fd_pr__res_high_po_1p41 l=108.57
.ends core_high1

* R_H strips in binary series groups
.subckt core_high2 TOP BOTTOM VSS
X1 TOP MIDDLE VSS core_high1
X2 MIDDLE BOTTOM VSS core_high1
.ends core_high2

.subckt core_high4 TOP BOTTOM VSS
X1 TOP MIDDLE VSS core_high2
X2 MIDDLE BOTTOM VSS core_high2
.ends core_high4

.subckt core_high8 TOP BOTTOM VSS
X1 TOP MIDDLE VSS core_high4
X2 MIDDLE BOTTOM VSS core_high4
.ends core_high8

.subckt core_high16 TOP BOTTOM VSS
X1 TOP MIDDLE VSS core_high8
X2 MIDDLE BOTTOM VSS core_high8
.ends core_high16

.subckt core_high32 TOP BOTTOM VSS
X1 TOP MIDDLE VSS core_high16
X2 MIDDLE BOTTOM VSS core_high16
.ends core_high32

.subckt core_high64 TOP BOTTOM VSS
X1 TOP MIDDLE VSS core_high32
X2 MIDDLE BOTTOM VSS core_high32
.ends core_high64

.subckt core_high69 TOP BOTTOM VSS
X1 TOP UPPER VSS core_high64
X2 UPPER LOWER VSS core_high4
X3 LOWER BOTTOM VSS core_high1
.ends core_high69

* R_G strip, generic poly 1.5 um
* The kit's res_generic_po has two terminals and no capacitance to the
* substrate, and Magic extracts none for its body. The extracted netlist
* that the benches simulate gets the strip's 35 fF over field oxide,
* half at each end, from tools/core_extracted.py, or B reads far too soft.
* 218.69 um sets k. At 1.5 um rather than 1.0 um the poly width shift of the
* transistor corner moves R_G by 1.5 % instead of 2.3 %, which keeps all ten
* corners inside the trim range.
.subckt core_generic1 TOP BOTTOM VSS
XR TOP BOTTOM sky130_fd_pr__res_generic_po w=1.5 l=218.69
.ends core_generic1

* R_G strips in binary series groups
.subckt core_generic2 TOP BOTTOM VSS
X1 TOP MIDDLE VSS core_generic1
X2 MIDDLE BOTTOM VSS core_generic1
.ends core_generic2

.subckt core_generic4 TOP BOTTOM VSS
X1 TOP MIDDLE VSS core_generic2
X2 MIDDLE BOTTOM VSS core_generic2
.ends core_generic4

.subckt core_generic8 TOP BOTTOM VSS
X1 TOP MIDDLE VSS core_generic4
X2 MIDDLE BOTTOM VSS core_generic4
.ends core_generic8

.subckt core_generic16 TOP BOTTOM VSS
X1 TOP MIDDLE VSS core_generic8
X2 MIDDLE BOTTOM VSS core_generic8
.ends core_generic16

.subckt core_generic32 TOP BOTTOM VSS
X1 TOP MIDDLE VSS core_generic16
X2 MIDDLE BOTTOM VSS core_generic16
.ends core_generic32

.subckt core_generic64 TOP BOTTOM VSS
X1 TOP MIDDLE VSS core_generic32
X2 MIDDLE BOTTOM VSS core_generic32
.ends core_generic64

.subckt core_generic69 TOP BOTTOM VSS
X1 TOP UPPER VSS core_generic64
X2 UPPER LOWER VSS core_generic4
X3 LOWER BOTTOM VSS core_generic1
.ends core_generic69
