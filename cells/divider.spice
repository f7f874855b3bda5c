* ----------------------------------------------------------------------------
* divider.spice  Converter phases, chopper, pair rotation and hold
* ----------------------------------------------------------------------------
*
* A two-bit down counter on the oscillator's two non-overlapping phases
* makes the converter states. Each master is open while CLK is high and
* each slave while CLK_B is high, so the state moves only inside CLK_B.
* EN low clears the counter to S3.
*
*     state     S3   S0   S1   S2
*     BIT1 BIT0 00   11   10   01
*
*     CHARGE   = BIT1                       (S0 and S1)
*     TRANSFER = S2 and CLK high
*     RESET    = S3 and CLK high, or EN low
*     ADVANCE  = S1 and CLK high, once the first transfer is done
*     CHOP     = BIT0                       (toggles in every CLK_B)
*
* The decodes gated by CLK see no state change, because the state moves
* two stage delays after CLK falls, and CHARGE and CHOP follow one bit
* each, so nothing glitches where S3 moves to S0 and both bits change.
*
* The pair rotation counts modulo 3 on two flops, ROTATE1 <= NOR(ROTATE1,
* ROTATE2) and ROTATE2 <= ROTATE1, from 00 (pair 1) to 10 (pair 2) and
* 01 (pair 3). Its masters take the next state while TRANSFER is high and
* its slaves move while ADVANCE is high, late in the charge window where
* FEED sits close to VREF. The one wrong state, 11, puts pairs 2 and 3 on
* VREF and goes to 01 at the next advance, and a wrong master is
* overwritten at the next transfer, so every start is one-hot after at
* most two advances.
*
* HOLD keeps CTRL at VSS from EN until the RESET after the first transfer,
* one converter period once the ring runs, about 3 us at its floor at tt.
* C_H has then been shared once with a ramp taken at the floor, so the
* loop acquires from the floor frequency with V_FVC above VREF however C_H
* started, and lock from EN waits for one period more than the reference.
* A second transfer would cut what is left of a full C_H to a third, at
* the cost of another floor period against the 25 us lock.

.subckt divider VDD VSS EN CLK CLK_B CHARGE CHARGE_B TRANSFER RESET CHOP CHOP_B
+ SELECT_REF1 SELECT_REF2 SELECT_REF3 SELECT_FEED1 SELECT_FEED2 SELECT_FEED3 HOLD

* ----------------------------------------------------------------------------
* Counter
* ----------------------------------------------------------------------------

* Phase complements
XCLK_INVERTED_P CLK_INVERTED CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCLK_INVERTED_N CLK_INVERTED CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCLK_B_INVERTED_P CLK_B_INVERTED CLK_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCLK_B_INVERTED_N CLK_B_INVERTED CLK_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Clocked inverters store on their output nodes, with no keeper. The
* phases never overlap, so each storage node has one driver at a time and
* no latch loop can settle the wrong way under a coarse time step. A node
* holds for at most one VCO cycle, 1.1 us at the ring's floor at ff_hot,
* where a master's stored low rises to 0.5 V by the time its slave
* closes: the off clock PMOS leaks once the data PMOS turns on. L = 0.3
* on that device keeps it there (0.65 V at L = 0.15).

* Bit 0 master, MASTER0 = BIT0 while CLK is high
XMASTER0_PD MASTER0_P BIT0_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMASTER0_PC MASTER0 CLK_INVERTED MASTER0_P VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMASTER0_NC MASTER0 CLK MASTER0_N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMASTER0_ND MASTER0_N BIT0_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Bit 0 slave, BIT0 = not MASTER0 while CLK_B is high
XSLAVE0_PD SLAVE0_P MASTER0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSLAVE0_PC BIT0 CLK_B_INVERTED SLAVE0_P VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSLAVE0_NC BIT0 CLK_B SLAVE0_N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSLAVE0_ND SLAVE0_N MASTER0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBIT0_B_P BIT0_B BIT0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBIT0_B_N BIT0_B BIT0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Bit 1 master, MASTER1 = BIT1 xor BIT0 while CLK is high
XMASTER1_PA MASTER1_PA BIT1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMASTER1_PB MASTER1_PA BIT0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMASTER1_PC MASTER1_PB BIT1_B MASTER1_PA VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMASTER1_PD MASTER1_PB BIT0_B MASTER1_PA VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMASTER1_PCLK MASTER1 CLK_INVERTED MASTER1_PB VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMASTER1_NCLK MASTER1 CLK MASTER1_N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMASTER1_NA MASTER1_N BIT1 MASTER1_NA VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMASTER1_NB MASTER1_NA BIT0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMASTER1_NC MASTER1_N BIT1_B MASTER1_NC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMASTER1_ND MASTER1_NC BIT0_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Bit 1 slave, BIT1 = not MASTER1 while CLK_B is high
XSLAVE1_PD SLAVE1_P MASTER1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSLAVE1_PC BIT1 CLK_B_INVERTED SLAVE1_P VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSLAVE1_NC BIT1 CLK_B SLAVE1_N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSLAVE1_ND SLAVE1_N MASTER1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBIT1_B_P BIT1_B BIT1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBIT1_B_N BIT1_B BIT1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Clear to S3, masters high and slaves low
* The oscillator holds CLK low and CLK_B high while EN is low, so the
* slaves are open and agree with the masters. The slave clears hold a
* bench whose clock runs before EN, and they act in S3 with CLK high too,
* where the slaves hold 00 anyway.
XCLEAR_MASTER0 MASTER0 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCLEAR_MASTER1 MASTER1 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCLEAR_SLAVE0 BIT0 RESET VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCLEAR_SLAVE1 BIT1 RESET VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Phase decode
* ----------------------------------------------------------------------------

* Decode tree, precharged while CLK is low
* Domino nodes: the inputs hold still while CLK is high, so each node
* falls at most once and the others float high for one CLK phase.
XPRECHARGE_TRANSFER TRANSFER_N CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPRECHARGE_RESET RESET_N CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPRECHARGE_ADVANCE ADVANCE_N CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFOOT DECODE_FOOT CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* S2 and S3, BIT1 low
XDECODE_LOW DECODE_LOW BIT1_B DECODE_FOOT VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDECODE_TRANSFER TRANSFER_N BIT0 DECODE_LOW VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDECODE_RESET RESET_N BIT0_B DECODE_LOW VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* S1, BIT1 high and BIT0 low, once started
XDECODE_HIGH DECODE_HIGH BIT1 DECODE_FOOT VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDECODE_ADVANCE DECODE_ADVANCE BIT0_B DECODE_HIGH VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDECODE_STARTED ADVANCE_N STARTED DECODE_ADVANCE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TRANSFER
XTRANSFER_P TRANSFER TRANSFER_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTRANSFER_N TRANSFER TRANSFER_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RESET, or EN low
XRESET_PA RESET RESET_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRESET_PB RESET EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRESET_NA RESET RESET_N RESET_M VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRESET_NB RESET_M EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ADVANCE
XADVANCE_P ADVANCE ADVANCE_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XADVANCE_N ADVANCE ADVANCE_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CHARGE, BIT1 buffered
XCHARGE_P CHARGE BIT1_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCHARGE_N CHARGE BIT1_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CHARGE_B = NOR(BIT1, CHARGE), break-before-make on both edges
* At the end of charge CHARGE_B rises only once CHARGE has fallen, 0.63
* to 1.51 ns later over the corners, so C holding its ramp is never tied
* to B through both switches. At the start
* it falls one gate ahead of CHARGE, and the few fC that I_F puts on FEED
* in between go to C with the rest of the window's charge.
XCHARGE_B_PA CHARGE_B_P BIT1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCHARGE_B_PB CHARGE_B CHARGE CHARGE_B_P VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCHARGE_B_NA CHARGE_B BIT1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCHARGE_B_NB CHARGE_B CHARGE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Chopper
* ----------------------------------------------------------------------------

* CHOP = BIT0, break-before-make
* Cross-coupled NORs: each output starts to rise only once the other has
* started to fall, and its two-PMOS rise reaches the switches' threshold
* (about 1 V, at 0.46 V) well after the fall has passed it. The toggle
* rides on the CLK_B edge, clear of TRANSFER, and the gap between the
* half-supply crossings is 0.22 to 0.54 ns over the corners (divider
* bench): the input and load switches are all open that long, and the
* amplifier's gates and drains hold their charge.
XCHOP_PA CHOP_P BIT0_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCHOP_PB CHOP CHOP_B CHOP_P VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCHOP_NA CHOP BIT0_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCHOP_NB CHOP CHOP_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCHOP_B_PA CHOP_B_P BIT0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCHOP_B_PB CHOP_B CHOP CHOP_B_P VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCHOP_B_NA CHOP_B BIT0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCHOP_B_NB CHOP_B CHOP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Hold
* ----------------------------------------------------------------------------

* START high from EN until the first transfer, HOLD until the RESET after
* Both are dynamic, so they cost no static current. EN low precharges
* them, and on a supply ramp with EN tied high their capacitors to VDD
* carry them to 83 to 87 % of the supply, while the ring stands until the
* reference's NBIAS is up. Each falls for good: TRANSFER and RESET
* discharge them again every converter period. HOLD drives the
* amplifier's two hold gates from its 50 fF node.
XSTART_PRECHARGE START EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTART_END START TRANSFER VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTART_CAPACITOR START VDD sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XSTARTED_P STARTED START VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTARTED_N STARTED START VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOLD_PRECHARGE HOLD EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOLD_END HOLD RESET HOLD_M VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOLD_STARTED HOLD_M STARTED VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOLD_CAPACITOR HOLD VDD sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* ----------------------------------------------------------------------------
* Pair rotation
* ----------------------------------------------------------------------------

* These nodes hold for up to one converter period, 4.4 us at the ring's
* floor at ff_hot, so the clocked PMOS and the clear PMOS have L = 0.5:
* at L = 0.15 they lifted a stored low through the inverter threshold
* within 2 us at ff and 70 C, and the count lost pair 3. At L = 0.5 the worst
* stored low rises by 35 mV in a period.

* Rotate 1 master, NOR(ROTATE1, ROTATE2) while TRANSFER is high
XMASTER_ROTATE1_PA MASTER_ROTATE1_PA ROTATE1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMASTER_ROTATE1_PB MASTER_ROTATE1_PB ROTATE2 MASTER_ROTATE1_PA VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMASTER_ROTATE1_PC MASTER_ROTATE1 TRANSFER_N MASTER_ROTATE1_PB VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMASTER_ROTATE1_NC MASTER_ROTATE1 TRANSFER MASTER_ROTATE1_N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMASTER_ROTATE1_NA MASTER_ROTATE1_N ROTATE1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMASTER_ROTATE1_NB MASTER_ROTATE1_N ROTATE2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Rotate 1 slave, ROTATE1_B = not MASTER_ROTATE1 while ADVANCE is high
XSLAVE_ROTATE1_PD SLAVE_ROTATE1_P MASTER_ROTATE1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSLAVE_ROTATE1_PC ROTATE1_B ADVANCE_N SLAVE_ROTATE1_P VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSLAVE_ROTATE1_NC ROTATE1_B ADVANCE SLAVE_ROTATE1_N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSLAVE_ROTATE1_ND SLAVE_ROTATE1_N MASTER_ROTATE1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XROTATE1_P ROTATE1 ROTATE1_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XROTATE1_N ROTATE1 ROTATE1_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Rotate 2 master, MASTER_ROTATE2 = not ROTATE1 while TRANSFER is high
XMASTER_ROTATE2_PD MASTER_ROTATE2_P ROTATE1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMASTER_ROTATE2_PC MASTER_ROTATE2 TRANSFER_N MASTER_ROTATE2_P VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMASTER_ROTATE2_NC MASTER_ROTATE2 TRANSFER MASTER_ROTATE2_N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMASTER_ROTATE2_ND MASTER_ROTATE2_N ROTATE1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Rotate 2 slave, ROTATE2 = not MASTER_ROTATE2 while ADVANCE is high
XSLAVE_ROTATE2_PD SLAVE_ROTATE2_P MASTER_ROTATE2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSLAVE_ROTATE2_PC ROTATE2 ADVANCE_N SLAVE_ROTATE2_P VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSLAVE_ROTATE2_NC ROTATE2 ADVANCE SLAVE_ROTATE2_N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSLAVE_ROTATE2_ND SLAVE_ROTATE2_N MASTER_ROTATE2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XROTATE2_B_P ROTATE2_B ROTATE2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XROTATE2_B_N ROTATE2_B ROTATE2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Clear to pair 1 while START is high
* ADVANCE waits for STARTED, so no slave drives against its clear. The
* clear ends at the first transfer, so a power-up with EN tied high
* starts at pair 1 too.
XCLEAR_ROTATE1 ROTATE1_B STARTED VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCLEAR_ROTATE2 ROTATE2 START VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Pair selection, break-before-make
* ----------------------------------------------------------------------------

* Each gate takes its partner as an input, so a pair's switch to one node
* starts to rise only once its switch to the other has started to fall,
* and the long PMOS stack makes that rise slow against the fall. Both
* edges of a pair then have the same depth from the CLK edge in S1, and
* the gap is one gate rise: 0.72 to 1.87 ns at half supply over the
* corners, the two edges of a pair within 0.17 ns of each other (0.03 fC
* at 200 nA). An open pair's 200 nA charges its cascode drain by about
* 10 mV in that time at ff and 70 C. A break of the whole CLK phase, 76
* ns at 4 MHz, took the open drains from 0.47 to 1.62 V, into the
* cascode's triode region, where the charge rides on the units' gate
* capacitance to PBIAS and PCASC. The PMOS stacks have the same series
* length in every gate, so all six rise alike. Pairs 2 and 3 decode from
* one bit, which holds in the three states of the count.

* Pair 1, state 00
XREF1_PA REF1_PA ROTATE1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XREF1_PB REF1_PB ROTATE2 REF1_PA VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XREF1_PC SELECT_REF1 SELECT_FEED1 REF1_PB VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XREF1_NA SELECT_REF1 ROTATE1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XREF1_NB SELECT_REF1 ROTATE2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XREF1_NC SELECT_REF1 SELECT_FEED1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFEED1_PA FEED1_P ROTATE1_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFEED1_PB FEED1_P ROTATE2_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFEED1_PC SELECT_FEED1 SELECT_REF1 FEED1_P VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFEED1_NA SELECT_FEED1 ROTATE1_B FEED1_N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFEED1_NB FEED1_N ROTATE2_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFEED1_NC SELECT_FEED1 SELECT_REF1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Pair 2, ROTATE1 high
XREF2_PA REF2_P ROTATE1_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XREF2_PB SELECT_REF2 SELECT_FEED2 REF2_P VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XREF2_NA SELECT_REF2 ROTATE1_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XREF2_NB SELECT_REF2 SELECT_FEED2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFEED2_PA FEED2_P ROTATE1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFEED2_PB SELECT_FEED2 SELECT_REF2 FEED2_P VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFEED2_NA SELECT_FEED2 ROTATE1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFEED2_NB SELECT_FEED2 SELECT_REF2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Pair 3, ROTATE2 high
XREF3_PA REF3_P ROTATE2_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XREF3_PB SELECT_REF3 SELECT_FEED3 REF3_P VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XREF3_NA SELECT_REF3 ROTATE2_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XREF3_NB SELECT_REF3 SELECT_FEED3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFEED3_PA FEED3_P ROTATE2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFEED3_PB SELECT_FEED3 SELECT_REF3 FEED3_P VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFEED3_NA SELECT_FEED3 ROTATE2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFEED3_NB SELECT_FEED3 SELECT_REF3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

* Estimated as 0.1 fF/um of metal 1 over field for routes of 5 um inside
* the block and 10 um from each output driver to the block's pin.
Cwire_clk_inverted CLK_INVERTED VSS 0.5f
Cwire_clk_b_inverted CLK_B_INVERTED VSS 0.5f
Cwire_bit0 BIT0 VSS 0.5f
Cwire_bit0_b BIT0_B VSS 0.5f
Cwire_bit1 BIT1 VSS 0.5f
Cwire_bit1_b BIT1_B VSS 0.5f
Cwire_transfer_n TRANSFER_N VSS 0.5f
Cwire_reset_n RESET_N VSS 0.5f
Cwire_advance_n ADVANCE_N VSS 0.5f
Cwire_advance ADVANCE VSS 0.5f
Cwire_rotate1 ROTATE1 VSS 0.5f
Cwire_rotate1_b ROTATE1_B VSS 0.5f
Cwire_rotate2 ROTATE2 VSS 0.5f
Cwire_rotate2_b ROTATE2_B VSS 0.5f
Cwire_charge CHARGE VSS 1f
Cwire_charge_b CHARGE_B VSS 1f
Cwire_transfer TRANSFER VSS 1f
Cwire_reset RESET VSS 1f
Cwire_chop CHOP VSS 1f
Cwire_chop_b CHOP_B VSS 1f
Cwire_hold HOLD VSS 1f
Cwire_select_ref1 SELECT_REF1 VSS 1f
Cwire_select_ref2 SELECT_REF2 VSS 1f
Cwire_select_ref3 SELECT_REF3 VSS 1f
Cwire_select_feed1 SELECT_FEED1 VSS 1f
Cwire_select_feed2 SELECT_FEED2 VSS 1f
Cwire_select_feed3 SELECT_FEED3 VSS 1f

.ends divider
