Taflo charge leaving VREF per converter period
* ----------------------------------------------------------------------------
* vref_charge.sp  Charge the pair rotation takes from VREF each period
* ----------------------------------------------------------------------------
*
* The core runs on its divider at 4 MHz with VREF held at 0.47 V, near the
* level where the ramp ends in lock, so the source takes every charge
* that the pair selection moves. The charge leaving VREF in a converter
* period is T times the source's quiet current less its mean current over
* whole rotation cycles (6 us). The quiet current is read 100 ns into
* each charge window, where no pair switch moves. The bench runs at 1.62
* and 1.98 V and at 0 and 70 C, at the corner's process, and prints the
* charge at each point, the largest, and the spread.

.include $ROOT/benches/code_drive.spice

* Nominal code, 4.000 MHz at tt
.param code = 22

* Supply and bias
Vvdd VDD 0 {vdd}
Ven  EN_DRIVE 0 {vdd}
Ren  EN_DRIVE EN 10k
xreference VDD 0 EN PBIAS PCASC NBIAS reference
Cwire_pbias PBIAS 0 8f
Cwire_pcasc PCASC 0 8f
Cwire_nbias NBIAS 0 12f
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
+ SELECT_REF1 SELECT_REF2 SELECT_REF3 SELECT_FEED1 SELECT_FEED2 SELECT_FEED3 divider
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

* Device under test
xcore VDD 0 PBIAS PCASC CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ CHARGE CHARGE_B TRANSFER RESET SELECT_REF1 SELECT_REF2 SELECT_REF3
+ SELECT_FEED1 SELECT_FEED2 SELECT_FEED3 VREF VFVC core

* VREF held, the op-amp input load on VFVC
Vhold VREF 0 0.47
XLOAD_VFVC VDD VFVC VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58

* C_H empty at the start
.ic v(VFVC)=0

.option method=gear
.control
set num_threads=1
save v(charge) i(vhold)
let charges = vector(4)
let index = 0
foreach celsius 0 70
foreach supply 1.62 1.98
alterparam vdd = $supply
reset
option temp=$celsius
tran 0.5n 11u 0 2n
let half = 0.9
meas tran first_rise when v(charge)=half rise=5 > /dev/null
let window_end = first_rise + 6u
meas tran mean_current avg i(vhold) from=$&first_rise to=$&window_end > /dev/null
let quiet = 0
let k = 0
while k lt 6
  let sample_time = first_rise + k*1u + 100n
  meas tran quiet_current find i(vhold) at=$&sample_time > /dev/null
  let quiet = quiet + quiet_current/6
  let k = k + 1
end
let charges[index] = (quiet - mean_current)*1e-6*1e15
let index = index + 1
end
end

* Figures
let largest = max(abs(vecmax(charges)), abs(vecmin(charges)))
let spread = vecmax(charges) - vecmin(charges)
let charge_cold_low = charges[0]
let charge_cold_high = charges[1]
let charge_hot_low = charges[2]
let charge_hot_high = charges[3]
echo "charge_cold_low_fc = $&charge_cold_low"
echo "charge_cold_high_fc = $&charge_cold_high"
echo "charge_hot_low_fc = $&charge_hot_low"
echo "charge_hot_high_fc = $&charge_hot_high"
echo "charge_largest_fc = $&largest"
echo "charge_spread_fc = $&spread"
.endc
.end
