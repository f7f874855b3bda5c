Taflo charge that the pair rotation takes from VREF, for the model
* ----------------------------------------------------------------------------
* model_charge.sp  Source current holding VREF under the pair rotation
* ----------------------------------------------------------------------------
*
* The core runs on its divider at 4 MHz with the pairs rotating and VREF
* held by a source at {vref}, the level I_R*R_H where the loop locks at
* this code. The model takes the charge per converter period from the
* source's mean current over one rotation cycle (3 us) against the static
* I_R - V_REF/R_H of core_values, whose currents are means over the three
* rotation states, so a pair's mismatch does not enter it. C_H starts at
* VREF, near its settled level, so the cycle starts at the second window.

.include $ROOT/benches/code_drive.spice

* Nominal code, 4.000 MHz at tt, and VREF at its level there
.param code = 22
.param vref = 0.46

* Supply and bias
Vvdd VDD 0 {vdd}
Ven  EN_DRIVE 0 {vdd}
Ren  EN_DRIVE EN 10k
xreference VDD 0 EN PBIAS PCASC NBIAS reference
Cwire_pbias PBIAS 0 8f
Cwire_pcasc PCASC 0 8f
Cwire_nbias NBIAS 0 12f

* Device under test, right after the reference as in the macro, so that
* under mismatch it draws the same die as core_values and the loop
xcore VDD 0 PBIAS PCASC CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ CHARGE CHARGE_B TRANSFER RESET SELECT_REF1 SELECT_REF2 SELECT_REF3
+ SELECT_FEED1 SELECT_FEED2 SELECT_FEED3 VREF VFVC core

* NBIAS loads, unit sinks standing for the amplifier and oscillator tails
XSINK1 VDD NBIAS 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSINK2 VDD NBIAS 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Code pins, static through 10 kOhm
xcode CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDD code_drive first={code} second={code}

* Clock phases at 4 MHz, 1 ns edges through 10 kOhm, and divider enable
* at 0.5 us. CLK is high over [175, 250) ns and CLK_B over [50, 125) ns
* of each period, as the ring's taps give them.
Vclk        CLK_DRIVE   0 PULSE(0 {vdd} 175n 1n 1n 74n 250n)
Vclk_b      CLK_B_DRIVE 0 PULSE(0 {vdd} 50n 1n 1n 74n 250n)
Rclk        CLK_DRIVE   CLK   10k
Rclk_b      CLK_B_DRIVE CLK_B 10k
Ven_divider EN_DIVIDER_DRIVE 0 PWL(0 0 0.5u 0 0.501u {vdd})
Ren_divider EN_DIVIDER_DRIVE EN_DIVIDER 10k

* Phases from the divider, with the wire loads between the blocks
xdivider VDD 0 EN_DIVIDER CLK CLK_B CHARGE CHARGE_B TRANSFER RESET CHOP CHOP_B
+ SELECT_REF1 SELECT_REF2 SELECT_REF3 SELECT_FEED1 SELECT_FEED2 SELECT_FEED3 HOLD divider
* Hold load, the amplifier's two hold gates and the route
XLOAD_HOLD1 0 HOLD 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLOAD_HOLD2 0 HOLD 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwire_hold HOLD 0 6f
Cwire_charge   CHARGE   0 8f
Cwire_charge_b CHARGE_B 0 8f
Cwire_transfer TRANSFER 0 8f
Cwire_reset    RESET    0 8f
Cwire_select_ref1  SELECT_REF1  0 8f
Cwire_select_ref2  SELECT_REF2  0 8f
Cwire_select_ref3  SELECT_REF3  0 8f
Cwire_select_feed1 SELECT_FEED1 0 8f
Cwire_select_feed2 SELECT_FEED2 0 8f
Cwire_select_feed3 SELECT_FEED3 0 8f
* Chopper load, four switch gates of the amplifier and the route
Cload_chop   CHOP   0 8f
Cload_chop_b CHOP_B 0 8f

* VREF held, the op-amp input load on VFVC
Vhold VREF 0 {vref}
XLOAD_VFVC VDD VFVC VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58

* C_H at VREF at the start
.ic v(VFVC)={vref}

.option method=gear
.control
set num_threads=1
save v(charge) v(vdd) v(vref) i(vhold)
tran 0.5n 5u 0 2n
let half = 0.5*v(vdd)[0]
meas tran first_rise when v(charge)=half rise=2 > /dev/null
let window_end = first_rise + 3u
meas tran source_mean avg i(vhold) from=$&first_rise to=$&window_end > /dev/null
let source_na = source_mean*1e9
let held_v = v(vref)[0]
echo "source_na = $&source_na"
echo "held_v = $&held_v"
.endc
.end
