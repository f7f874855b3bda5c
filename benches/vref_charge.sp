Taflo charge leaving VREF per converter period
* ----------------------------------------------------------------------------
* vref_charge.sp  Charge the pair rotation takes from VREF each period
* ----------------------------------------------------------------------------
*
* The core runs on its divider at 4 MHz with VREF held at 0.47 V, near the
* level where the ramp ends in lock, so the source takes every charge that
* the pair selection moves. Each point runs twice, with the divider rotating
* the pairs and with pair 1 held on VREF, and the charge leaving VREF in a
* converter period is T times the difference of the source's mean currents
* over one rotation cycle (3 us). The nodes that move in a period return by
* its end, so what they couple into the held VREF cancels in both means. A
* quiet current read at one instant did not: 100 ns into the charge window
* the FEED pairs ramp with A, and their drawn coupling to VREF added about
* 1.1 nA, read as 1.1 fC. The bench runs at 1.62 and 1.98 V and at 0 and 70
* C, at the corner's process, and prints the charge at each point, the
* largest, and the spread.

.include $ROOT/benches/code_drive.spice

* Nominal code, 4.000 MHz at tt, and pair rotation on (1) or held (0)
.param code = 22
.param rotate = 1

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

* Selection gates, from the divider or held with pair 1 on VREF
* 1 Ohm in series leaves the divider's edges as they are. The open path
* is 1 GOhm, under 2 nA of load on a gate line.
.param closed = 1
.param open = 1e9
Vselect_high SELECT_HIGH 0 {vdd}
Rrotate_ref1  SELECT_REF1  CORE_REF1  {rotate ? closed : open}
Rrotate_ref2  SELECT_REF2  CORE_REF2  {rotate ? closed : open}
Rrotate_ref3  SELECT_REF3  CORE_REF3  {rotate ? closed : open}
Rrotate_feed1 SELECT_FEED1 CORE_FEED1 {rotate ? closed : open}
Rrotate_feed2 SELECT_FEED2 CORE_FEED2 {rotate ? closed : open}
Rrotate_feed3 SELECT_FEED3 CORE_FEED3 {rotate ? closed : open}
Rhold_ref1    SELECT_HIGH  CORE_REF1  {rotate ? open : closed}
Rhold_ref2    0            CORE_REF2  {rotate ? open : closed}
Rhold_ref3    0            CORE_REF3  {rotate ? open : closed}
Rhold_feed1   0            CORE_FEED1 {rotate ? open : closed}
Rhold_feed2   SELECT_HIGH  CORE_FEED2 {rotate ? open : closed}
Rhold_feed3   SELECT_HIGH  CORE_FEED3 {rotate ? open : closed}

* Device under test
xcore VDD 0 PBIAS PCASC CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ CHARGE CHARGE_B TRANSFER RESET CORE_REF1 CORE_REF2 CORE_REF3
+ CORE_FEED1 CORE_FEED2 CORE_FEED3 VREF VFVC core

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
  let means = vector(2)
  foreach state 1 0
    alterparam vdd = $supply
    alterparam rotate = $state
    reset
    option temp=$celsius
    tran 0.5n 8u 0 2n
    let half = 0.9
    meas tran first_rise when v(charge)=half rise=5 > /dev/null
    let window_end = first_rise + 3u
    meas tran mean_current avg i(vhold) from=$&first_rise to=$&window_end > /dev/null
    let means[$state] = mean_current
  end
  let charges[index] = (means[0] - means[1])*1e-6*1e15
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
