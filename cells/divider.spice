* ----------------------------------------------------------------------------
* divider.spice  Divide-by-four converter phases with non-overlap
* ----------------------------------------------------------------------------
*
* Johnson counter Q1 <= not Q2, Q2 <= Q1. The flops run on the
* oscillator's two non-overlapping phases: each master is open while CLK
* is high, each slave while CLK_B is high, so the state moves only inside
* CLK_B, two stage delays after CLK falls. States S0 = 10, S1 = 11,
* S2 = 01, S3 = 00. EN low clears to S3.
*
*     CHARGE   = Q1                           (S0 and S1)
*     TRANSFER = S2 and CLK high
*     RESET    = S3 and CLK high, or EN low
*     CHARGE_B = CHARGE inverted three times  (make at start, break at end)
*
* TRANSFER and RESET are gated by CLK, which ends two stage delays before
* the state can move, so no decode sees a state change and RESET always
* ends well before CHARGE starts.
*
* Two more clocks cancel mismatch in the loop:
*
*     CHOP     = Q1 xor Q2, toggling at every state change, so the op-amp's
*                offset changes sign every VCO cycle and never while
*                TRANSFER is high
*     SELECT   = one-hot three-state ring counter, advancing once per
*                converter period while S1 and CLK are high, late in the
*                charge window, where FEED sits close to VREF
*
* Both drive switches through break-before-make pairs, so a switch pair
* never shorts its two nodes. EN low clears CHOP low and SELECT to pair 1.

* Flip-flop, master open while PHASE_M is high, slave while PHASE_S is
* high. Cleared while EN is low.
* Clocked inverters store on their output nodes, with no keeper. The
* phases never overlap, so each storage node has one driver at a time and
* no latch loop can settle the wrong way. A node holds for at most one
* period of the ring's floor frequency (about 1.1 us at ff_hot), against
* tens of pA of leakage on about 3 fF, which is under 20 mV.
.subckt divider_flop VDD VSS EN ENABLE_B PHASE_M PHASE_M_B PHASE_S PHASE_S_B D Q Q_B

* Master, MASTER = not D while PHASE_M is high
XMP_D MASTER_P D VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_C MASTER PHASE_M_B MASTER_P VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_C MASTER PHASE_M MASTER_N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_D MASTER_N D VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Clear, MASTER high while EN is low
* The oscillator holds PHASE_M low and PHASE_S high while EN is low, so
* the master driver is off and the slave driver agrees with the clear.
XCLEAR MASTER EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Slave, SLAVE = not MASTER while PHASE_S is high
XSP_D SLAVE_P MASTER VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP_C SLAVE PHASE_S_B SLAVE_P VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN_C SLAVE PHASE_S SLAVE_N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN_D SLAVE_N MASTER VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Clear, SLAVE low while EN is low
XCLEAR_SLAVE SLAVE ENABLE_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Outputs
XQB_P Q_B SLAVE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQB_N Q_B SLAVE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQ_P Q Q_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQ_N Q Q_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends divider_flop

* Rotation input select, NEXT_B = not (ADVANCE ? PREVIOUS : OWN)
.subckt divider_select VDD VSS ADVANCE ADVANCE_B PREVIOUS OWN NEXT_B
XPA TOP ADVANCE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB TOP PREVIOUS VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPC NEXT_B ADVANCE_B TOP VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPD NEXT_B OWN TOP VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA NEXT_B ADVANCE MIDDLE_A VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB MIDDLE_A PREVIOUS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC NEXT_B ADVANCE_B MIDDLE_B VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND MIDDLE_B OWN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends divider_select

* Break-before-make pair from one logic level
* ON_HIGH = IN and IN delayed, ON_LOW = neither, so each output turns on
* one delay after the other has turned off. Two L = 4 inverters on
* 2 fF give the delay, 3 to 8 ns over the corners.
.subckt divider_nonoverlap VDD VSS IN ON_HIGH ON_LOW

* Delay
XD1_P DELAY1 IN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1_N DELAY1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2_P DELAYED DELAY1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2_N DELAYED DELAY1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ON_HIGH, NAND then inverter
XAH_PA HIGH_N IN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAH_PB HIGH_N DELAYED VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAH_NA HIGH_N IN HIGH_M VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAH_NB HIGH_M DELAYED VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOH_P ON_HIGH HIGH_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XOH_N ON_HIGH HIGH_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ON_LOW, NOR then inverter
XAL_PA LOW_M IN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XAL_PB LOW_N DELAYED LOW_M VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XAL_NA LOW_N IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAL_NB LOW_N DELAYED VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOL_P ON_LOW LOW_N_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XOL_N ON_LOW LOW_N_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIL_P LOW_N_B LOW_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIL_N LOW_N_B LOW_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

Cwire_delayed DELAYED VSS 2f

.ends divider_nonoverlap

.subckt divider VDD VSS EN CLK CLK_B CHARGE CHARGE_B TRANSFER RESET CHOP CHOP_B
+ SELECT_REF1 SELECT_REF2 SELECT_REF3 SELECT_FEED1 SELECT_FEED2 SELECT_FEED3 HOLD

* Enable inverter
XENABLE_P ENABLE_B EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENABLE_N ENABLE_B EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Amplifier hold, while EN is low
XHOLD_P HOLD EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOLD_N HOLD EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Phase complements for the clocked inverters
XCLOCK_P CLOCK_I CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCLOCK_N CLOCK_I CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCLOCKB_P CLOCK_B_I CLK_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCLOCKB_N CLOCK_B_I CLK_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Johnson counter
XFLOP1 VDD VSS EN ENABLE_B CLK CLOCK_I CLK_B CLOCK_B_I Q2_B Q1 Q1_B divider_flop
XFLOP2 VDD VSS EN ENABLE_B CLK CLOCK_I CLK_B CLOCK_B_I Q1 Q2 Q2_B divider_flop

* TRANSFER, S2 and CLK
XTRA_P TRANSFER_N Q1_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTRB_P TRANSFER_N Q2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTRC_P TRANSFER_N CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTRC_N TRANSFER_N CLK TRANSFER_M VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTRB_N TRANSFER_M Q2 TRANSFER_S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTRA_N TRANSFER_S Q1_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTRO_P TRANSFER TRANSFER_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTRO_N TRANSFER TRANSFER_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RESET, S3 and CLK, or EN low
XRSA_P RESET_N Q1_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSB_P RESET_N Q2_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSC_P RESET_N CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSC_N RESET_N CLK RESET_M VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSB_N RESET_M Q2_B RESET_S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSA_N RESET_S Q1_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSO_PA RESET RESET_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRSO_PB RESET EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRSO_NA RESET RESET_N RESET_O VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRSO_NB RESET_O EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* CHARGE, Q1 buffered
XCHI_P CHARGE_N Q1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCHI_N CHARGE_N Q1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCHO_P CHARGE CHARGE_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCHO_N CHARGE CHARGE_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CHARGE_B, three inversions of CHARGE
* L = 1 in the first two sets the make and break time.
XCD1_P CHARGE_D1 CHARGE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCD1_N CHARGE_D1 CHARGE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCD2_P CHARGE_D2 CHARGE_D1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCD2_N CHARGE_D2 CHARGE_D1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCBO_P CHARGE_B CHARGE_D2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCBO_N CHARGE_B CHARGE_D2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CHOP, Q1 xor Q2
* One bit moves at a time, so the AOI22 makes no glitch even while a
* flop's Q and Q_B are both high or both low.
XXOR_PA CHOP_P Q1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XXOR_PB CHOP_P Q2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XXOR_PC CHOP_RAW Q1_B CHOP_P VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XXOR_PD CHOP_RAW Q2_B CHOP_P VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XXOR_NA CHOP_RAW Q1 XOR_M1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXOR_NB XOR_M1 Q2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXOR_NC CHOP_RAW Q1_B XOR_M2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXOR_ND XOR_M2 Q2_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCHOP VDD VSS CHOP_RAW CHOP CHOP_B divider_nonoverlap

* Rotation advance, S1 decoded
XADV_PA ADVANCE_B Q1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XADV_PB ADVANCE_B Q2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XADV_NA ADVANCE_B Q1 ADVANCE_M VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XADV_NB ADVANCE_M Q2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XADV_P ADVANCE ADVANCE_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XADV_N ADVANCE ADVANCE_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Rotation counter, one-hot ring
* Every flop is clocked every VCO cycle, on the phases of the Johnson
* counter taken the other way round (master open while CLK_B is high,
* slave while CLK is high), and its input holds its own output except in
* S1. So the ring moves in the CLK-high half of S1, late in the charge
* window, and each node stores for at most one cycle with no keeper, as
* in the Johnson counter. A static ring on once-a-period phases flipped
* its latches in ngspice whenever a time step spanned a phase edge.
* Flop 1 holds SELECT1 inverted, so that the common clear to Q low
* starts the ring at pair 1. While EN is low CLK_B is high, so these
* masters are open, and each input (its own cleared output) drives the
* master the way the clear pulls it.
XNEXT1 VDD VSS ADVANCE ADVANCE_B SELECT3 SELECT1 NEXT1_B divider_select
XNEXT2 VDD VSS ADVANCE ADVANCE_B SELECT1 SELECT2 NEXT2_B divider_select
XNEXT3 VDD VSS ADVANCE ADVANCE_B SELECT2 SELECT3 NEXT3_B divider_select
XNEXT2_P NEXT2 NEXT2_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNEXT2_N NEXT2 NEXT2_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNEXT3_P NEXT3 NEXT3_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNEXT3_N NEXT3 NEXT3_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XROT1 VDD VSS EN ENABLE_B CLK_B CLOCK_B_I CLK CLOCK_I NEXT1_B HOLD1 SELECT1 divider_flop
XROT2 VDD VSS EN ENABLE_B CLK_B CLOCK_B_I CLK CLOCK_I NEXT2 SELECT2 SELECT2_B divider_flop
XROT3 VDD VSS EN ENABLE_B CLK_B CLOCK_B_I CLK CLOCK_I NEXT3 SELECT3 SELECT3_B divider_flop

* Selection switch gates, break-before-make
XSELECT1 VDD VSS SELECT1 SELECT_REF1 SELECT_FEED1 divider_nonoverlap
XSELECT2 VDD VSS SELECT2 SELECT_REF2 SELECT_FEED2 divider_nonoverlap
XSELECT3 VDD VSS SELECT3 SELECT_REF3 SELECT_FEED3 divider_nonoverlap

* Wire loads
* Estimated as 0.1 fF/um of metal 1 over field for routes of 5 um inside
* the counter and 10 um from each output driver to the block's pin.
Cwire_clock_i CLOCK_I VSS 0.5f
Cwire_clock_b_i CLOCK_B_I VSS 0.5f
Cwire_q1 Q1 VSS 0.5f
Cwire_q1_b Q1_B VSS 0.5f
Cwire_q2 Q2 VSS 0.5f
Cwire_q2_b Q2_B VSS 0.5f
Cwire_charge CHARGE VSS 1f
Cwire_charge_b CHARGE_B VSS 1f
Cwire_transfer TRANSFER VSS 1f
Cwire_reset RESET VSS 1f
Cwire_chop CHOP VSS 1f
Cwire_chop_b CHOP_B VSS 1f
Cwire_select_ref1 SELECT_REF1 VSS 1f
Cwire_select_ref2 SELECT_REF2 VSS 1f
Cwire_select_ref3 SELECT_REF3 VSS 1f
Cwire_select_feed1 SELECT_FEED1 VSS 1f
Cwire_select_feed2 SELECT_FEED2 VSS 1f
Cwire_select_feed3 SELECT_FEED3 VSS 1f

.ends divider
