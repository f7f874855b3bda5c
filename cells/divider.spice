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

.subckt divider VDD VSS EN CLK CLK_B CHARGE CHARGE_B TRANSFER RESET

* Enable inverter
XENABLE_P ENABLE_B EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENABLE_N ENABLE_B EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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

.ends divider
