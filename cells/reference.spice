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
* Repeated units are single devices. A device of m units carries m= and
* mult=, so it is m fingers of the unit's own width: the kit's width
* dependence and corner shifts then match the units exactly, and mult
* scales its mismatch as that of m units. A single W = 64 NMOS carries 15
* to 40 % more than 32 units of W = 2, and a single W = 2 PMOS about half
* of two units of W = 1 (doc/failures.rst 1.4). Each resistor is one
* instance of the total length of its drawn strips, which LVS adds up.
*
* Start-up. PBIAS is the slow node: the diodes' 1.5 uS against about
* 1.4 pF of gates gives the loop a time constant of 1.5 to 1.8 us. The
* kick therefore lands the loop near its end state and stops on PBIAS
* itself. At EN it pulls PBIAS and PCASC down through one long switch, which
* sets the slew, and lifts GATE and NBIAS through followers. A copy of the
* unit senses PBIAS and charges STOP, which discharges KICK for good once
* the unit current is about I. Nothing draws current once KICK is low.
*
* Supply current at tt: 200 nA diodes, 65 nA left branch, 50 nA NBIAS.

.subckt reference VDD VSS EN PBIAS PCASC NBIAS

* Enable inverter
XENABLE_P ENABLE_B EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENABLE_N ENABLE_B EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PBIAS diodes, two unit stacks as one device each
XDIODE_M DIODE_MID PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
XDIODE_C PBIAS PCASC DIODE_MID VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2

* R_CASCODE, 950 kOhm at tt
* Narrow high poly, drawn as five strips of about 191 um: a sixteenth of
* the body capacitance of the 1.41 um strips on PBIAS and PCASC.
XRC PBIAS PCASC VSS sky130_fd_pr__res_high_po_0p35 L=953.7

* Right side of the pair, 32 units
XRIGHT PCASC GATE DEGEN VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32 mult=32

* R_S, 384 kOhm at tt
* Drawn as eight strips of 207 um. The 8.4 um more stands for the heads of
* the seven strips that one instance leaves out.
XRS DEGEN VSS VSS sky130_fd_pr__res_high_po_1p41 L=1664.4

* Left branch
* Narrow mirror device: its width error moves K a little and nothing else.
XLEFT_M LEFT_MID PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEFT_C GATE PCASC LEFT_MID VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Left side of the pair, inversion coefficient near 0.15
XLEFT GATE GATE VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NBIAS branch, half current
* Two units in series at I/2 set the gate voltage of one unit at I, so NBIAS
* keeps the unit convention for 50 nA. The PMOS pair stays two devices, as
* the kit's models end at L = 20 um.
XNBIAS_M1 NBIAS_MID1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBIAS_M2 NBIAS_MID2 PBIAS NBIAS_MID1 VDD sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBIAS_C NBIAS PCASC NBIAS_MID2 VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* One long device for the two L = 8 units in series: L = 16.75 gives
* their gate voltage at 50 nA within 0.3 mV at all three corners.
XNBIAS_D NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16.75 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Off levels
XOFF_PBIAS PBIAS EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF_PCASC PCASC EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF_GATE GATE ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF_NBIAS NBIAS ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Kick
* KICK is precharged while EN is low and carried up with VDD by its
* capacitor on a supply ramp.
XKICK_PRE KICK EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKICK_CAP KICK VDD sky130_fd_pr__cap_mim_m3_1 W=5 L=5
* Pull both lines down, so the cascodes conduct at once
* The short switches keep KICK's load small. The long one below them sets
* the slew, 5 to 8 V/us over the corners, slow enough for the sense.
XINJECT_PCASC PCASC KICK INJECT VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINJECT_PBIAS PBIAS KICK INJECT VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINJECT_ON INJECT EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Lift GATE and NBIAS
* Without the lift GATE charges on 65 nA into the right side's 0.45 pF
* and the loop needs 16 to 20 us. LIFT is off while EN is low, so the
* followers never fight the off levels.
XLIFT_ON LIFT ENABLE_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLIFT_GATE LIFT KICK GATE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLIFT_NBIAS LIFT KICK NBIAS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Stop on PBIAS
* A unit copy, so that it fires at the same unit current at every corner.
* A narrow copy is strong at ss_cold and stopped the kick at 0.7 I there.
XSENSE STOP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTOP_CLEAR STOP ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKICK_END KICK STOP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wire loads
* Estimated as 0.1 fF/um of met2 over field for the route lengths of a
* floor plan with the resistor array beside the mirror and the pair.
Cwire_pbias PBIAS VSS 3f
Cwire_pcasc PCASC VSS 3f
Cwire_nbias NBIAS VSS 2f
Cwire_gate  GATE  VSS 3f
Cwire_degen DEGEN VSS 2f
Cwire_kick  KICK  VSS 1f
Cwire_stop  STOP  VSS 1f
Cwire_lift  LIFT  VSS 1f

.ends reference
