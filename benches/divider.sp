Taflo divider phases from two 4 MHz clock phases
* ----------------------------------------------------------------------------
* divider.sp  Phase timing, non-overlap and current of the divider
* ----------------------------------------------------------------------------

.param vdd=1.8

* Supplies, divider apart from the clock fixture
VDD VDD 0 {vdd}
VFIX FIX 0 {vdd}

* Enable, rising at 0.5 us
VEN EN_SOURCE 0 PWL(0 0 0.5u 0 0.501u {vdd})
REN EN_SOURCE EN 10k

* Clock fixture, the oscillator's two phases at 4 MHz
* CLK is high over [175, 250) ns and CLK_B over [50, 125) ns of each
* 250 ns period, as the ring's taps give them, with 1 ns edges through
* 10 kOhm and a buffer of two inverters for real edges.
VCLOCK CLOCK_SOURCE 0 PULSE(0 {vdd} 175n 1n 1n 74n 250n)
VCLOCKB CLOCKB_SOURCE 0 PULSE(0 {vdd} 50n 1n 1n 74n 250n)
RCLOCK CLOCK_SOURCE CLOCK_IN 10k
RCLOCKB CLOCKB_SOURCE CLOCKB_IN 10k
XCLOCK1_P CLOCK_MID CLOCK_IN FIX FIX sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCLOCK1_N CLOCK_MID CLOCK_IN 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCLOCK2_P CLK CLOCK_MID FIX FIX sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XCLOCK2_N CLK CLOCK_MID 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCLOCKB1_P CLOCKB_MID CLOCKB_IN FIX FIX sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCLOCKB1_N CLOCKB_MID CLOCKB_IN 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCLOCKB2_P CLK_B CLOCKB_MID FIX FIX sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XCLOCKB2_N CLK_B CLOCKB_MID 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwire_clk CLK 0 6f
Cwire_clk_b CLK_B 0 6f

* Device under test
XDIVIDER VDD 0 EN CLK CLK_B CHARGE CHARGE_B TRANSFER RESET CHOP CHOP_B
+ SELECT_REF1 SELECT_REF2 SELECT_REF3 SELECT_FEED1 SELECT_FEED2 SELECT_FEED3 HOLD divider
* Hold load, the amplifier's two hold gates and the route
XLOAD_HOLD1 0 HOLD 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLOAD_HOLD2 0 HOLD 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwire_hold HOLD 0 6f

* Core gate load: one switch gate each and the route to the core
XLOAD_CHARGE 0 CHARGE 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLOAD_CHARGE_B 0 CHARGE_B 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLOAD_TRANSFER 0 TRANSFER 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLOAD_RESET 0 RESET 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwire_charge CHARGE 0 8f
Cwire_charge_b CHARGE_B 0 8f
Cwire_transfer TRANSFER 0 8f
Cwire_reset RESET 0 8f

* Amplifier chopper load, two switch gates a phase and the route
XLOAD_CHOP1 0 CHOP 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLOAD_CHOP2 0 CHOP 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLOAD_CHOP_B1 0 CHOP_B 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLOAD_CHOP_B2 0 CHOP_B 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwire_chop CHOP 0 6f
Cwire_chop_b CHOP_B 0 6f

* Pair selection load, one switch gate each and the route to the core
XLOAD_REF1 0 SELECT_REF1 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLOAD_REF2 0 SELECT_REF2 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLOAD_REF3 0 SELECT_REF3 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLOAD_FEED1 0 SELECT_FEED1 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLOAD_FEED2 0 SELECT_FEED2 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLOAD_FEED3 0 SELECT_FEED3 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwire_select_ref1 SELECT_REF1 0 8f
Cwire_select_ref2 SELECT_REF2 0 8f
Cwire_select_ref3 SELECT_REF3 0 8f
Cwire_select_feed1 SELECT_FEED1 0 8f
Cwire_select_feed2 SELECT_FEED2 0 8f
Cwire_select_feed3 SELECT_FEED3 0 8f

.control
set num_threads=1
* Use Gear: the trapezoidal rule rings in the supply current.
option method=gear
save v(CLK) v(CHARGE) v(CHARGE_B) v(TRANSFER) v(RESET) v(EN) i(VDD) v(VDD) v(CHOP) v(CHOP_B) v(SELECT_REF1) v(SELECT_REF2) v(SELECT_REF3) v(SELECT_FEED1) v(SELECT_FEED2) v(SELECT_FEED3)
tran 0.1n 8.2u 0 0.5n

* Window of six converter periods after the second charge window
let half = v(VDD)[0]/2
let runt_ns = 25
meas tran charge_start when v(CHARGE)=half rise=2 > /dev/null
let window_start = charge_start + 20n
let window_end = window_start + 6u

* Gaps: CHARGE to TRANSFER, TRANSFER to RESET, RESET to CHARGE
let min_gap = 1e3
let charge_sum = 0
let make_sum = 0
let break_sum = 0
let narrow = 0
let k = 1
while k le 5
  meas tran charge_fall when v(CHARGE)=half fall=$&k td=$&window_start > /dev/null
  meas tran transfer_rise when v(TRANSFER)=half rise=$&k td=$&window_start > /dev/null
  meas tran transfer_fall when v(TRANSFER)=half fall=$&k td=$&window_start > /dev/null
  meas tran reset_rise when v(RESET)=half rise=$&k td=$&window_start > /dev/null
  meas tran reset_fall when v(RESET)=half fall=$&k td=$&window_start > /dev/null
  meas tran charge_rise when v(CHARGE)=half rise=$&k td=$&window_start > /dev/null
  meas tran charge_end when v(CHARGE)=half fall=1 td=$&charge_rise > /dev/null
  * make_ns is negative where CHARGE_B falls ahead of CHARGE
  let charge_early = charge_rise - 20n
  meas tran charge_b_fall when v(CHARGE_B)=half fall=1 td=$&charge_early > /dev/null
  meas tran charge_b_rise when v(CHARGE_B)=half rise=1 td=$&charge_end > /dev/null
  let gaps = vector(3)
  let gaps[0] = (transfer_rise - charge_fall)*1e9
  let gaps[1] = (reset_rise - transfer_fall)*1e9
  let gaps[2] = (charge_rise - reset_fall)*1e9
  let min_gap = min(min_gap, vecmin(gaps))
  let charge_sum = charge_sum + (charge_end - charge_rise)*1e9
  let make_sum = make_sum + (charge_b_fall - charge_rise)*1e9
  let break_sum = break_sum + (charge_b_rise - charge_end)*1e9
  * Pulses of TRANSFER and RESET narrower than 25 ns, against about
  * 75 ns for a CLK phase at 4 MHz
  if (transfer_fall - transfer_rise)*1e9 lt runt_ns
    let narrow = narrow + 1
  end
  if (reset_fall - reset_rise)*1e9 lt runt_ns
    let narrow = narrow + 1
  end
  let k = k + 1
end

* Overlap of any two of CHARGE, TRANSFER, RESET
let inside = time ge window_start and time le window_end
let high_charge = v(CHARGE) gt half
let high_transfer = v(TRANSFER) gt half
let high_reset = v(RESET) gt half
let clash = inside and ((high_charge and high_transfer) or (high_transfer and high_reset) or (high_reset and high_charge))
let clash_points = vecmax(clash)
if clash_points gt 0
  let min_gap = -1
end

* Edges in the window: a runt adds a rise to the expected six
let points = length(time)
let extra = 0
foreach node CHARGE CHARGE_B TRANSFER RESET
  let high = v($node) gt half
  let rising = (high[1,points-1] gt high[0,points-2]) and inside[0,points-2]
  let rises = mean(rising)*(points-1)
  let extra = extra + rises - 6
end
let runts = narrow + extra

* Chopper, break-before-make gap and edges while TRANSFER is high
let chop_gap = 1e3
let k = 1
while k le 12
  meas tran chop_fall when v(CHOP)=half fall=$&k td=$&window_start > /dev/null
  meas tran chop_b_rise when v(CHOP_B)=half rise=1 td=$&chop_fall > /dev/null
  meas tran chop_b_fall when v(CHOP_B)=half fall=$&k td=$&window_start > /dev/null
  meas tran chop_rise when v(CHOP)=half rise=1 td=$&chop_b_fall > /dev/null
  let chop_gap = min(chop_gap, (chop_b_rise - chop_fall)*1e9)
  let chop_gap = min(chop_gap, (chop_rise - chop_b_fall)*1e9)
  let k = k + 1
end
let chop_high = v(CHOP) gt half
let chop_moves = (chop_high[1,points-1] ne chop_high[0,points-2]) and inside[0,points-2] and high_transfer[0,points-2]
let chop_in_transfer = vecmax(chop_moves)

* Chop edges: four a converter period
let chop_rising = (chop_high[1,points-1] gt chop_high[0,points-2]) and inside[0,points-2]
let chop_edges = mean(chop_rising)*(points-1)*2

* Pair selection, break-before-make gap, and one move of each pair
* every three periods in the order 1, 2, 3
* Each pair's gap where it leaves VREF (SELECT_REF falls, SELECT_FEED
* rises) and where it joins VREF (SELECT_FEED falls, SELECT_REF rises), at
* its first move each way in the window. While a pair is open its 200 nA
* charges its cascode drain, and a gap that differs between the two edges
* moves that much charge between VREF and FEED each period.
let select_gap = 1e3
let select_errors = 0
let gap_leave = vector(3)
let gap_join = vector(3)
let skew = 0
foreach pair 1 2 3
  let ref_high = v(SELECT_REF$pair) gt half
  let feed_high = v(SELECT_FEED$pair) gt half
  let both = inside and ref_high and feed_high
  if vecmax(both) gt 0
    let select_errors = select_errors + 1
  end
  let ref_rising = (ref_high[1,points-1] gt ref_high[0,points-2]) and inside[0,points-2]
  let ref_rises = mean(ref_rising)*(points-1)
  if ref_rises ne 2
    let select_errors = select_errors + 1
  end
  let feed_rising = (feed_high[1,points-1] gt feed_high[0,points-2]) and inside[0,points-2]
  let feed_rises = mean(feed_rising)*(points-1)
  let index = $pair - 1
  * A pair that does not move leaves no gap to measure: mark both gaps
  * 1000 ns, which fails the gap charge row
  let gap_leave[index] = 1e3
  let gap_join[index] = 0
  if ref_rises ge 1 and feed_rises ge 1
    meas tran ref_fall when v(SELECT_REF$pair)=half fall=1 td=$&window_start > /dev/null
    meas tran feed_rise when v(SELECT_FEED$pair)=half rise=1 td=$&ref_fall > /dev/null
    meas tran feed_fall when v(SELECT_FEED$pair)=half fall=1 td=$&window_start > /dev/null
    meas tran ref_rise when v(SELECT_REF$pair)=half rise=1 td=$&feed_fall > /dev/null
    let gap_leave[index] = (feed_rise - ref_fall)*1e9
    let gap_join[index] = (ref_rise - feed_fall)*1e9
  end
  let select_gap = min(select_gap, gap_leave[index])
  let select_gap = min(select_gap, gap_join[index])
  let skew = max(skew, abs(gap_join[index] - gap_leave[index]))
end
let gap_leave1 = gap_leave[0]
let gap_leave2 = gap_leave[1]
let gap_leave3 = gap_leave[2]
let gap_join1 = gap_join[0]
let gap_join2 = gap_join[1]
let gap_join3 = gap_join[2]
* Pair current 200 nA, so 1 ns of difference is 0.2 fC
let skew_charge = skew*0.2

* Exactly one pair on VREF at the middle of every period
let period_index = 0
while period_index lt 6
  let sample_time = window_start + (period_index + 0.5)*1u
  meas tran ref1_at find v(SELECT_REF1) at=$&sample_time > /dev/null
  meas tran ref2_at find v(SELECT_REF2) at=$&sample_time > /dev/null
  meas tran ref3_at find v(SELECT_REF3) at=$&sample_time > /dev/null
  let on_count = (ref1_at gt half) + (ref2_at gt half) + (ref3_at gt half)
  if on_count ne 1
    let select_errors = select_errors + 1
  end
  let period_index = period_index + 1
end

meas tran supply avg i(VDD) from=$&window_start to=$&window_end > /dev/null
let charge_ns = charge_sum/5
let make_ns = make_sum/5
let break_ns = break_sum/5
let i_ua = -supply*1e6
let p_uw = i_ua*v(VDD)[0]
echo "min_gap_ns = $&min_gap"
echo "charge_ns = $&charge_ns"
echo "make_ns = $&make_ns"
echo "break_ns = $&break_ns"
echo "runts = $&runts"
echo "i_ua = $&i_ua"
echo "chop_gap_ns = $&chop_gap"
echo "chop_edges = $&chop_edges"
echo "chop_in_transfer = $&chop_in_transfer"
echo "select_gap_ns = $&select_gap"
echo "select_errors = $&select_errors"
echo "gap_leave1_ns = $&gap_leave1"
echo "gap_join1_ns = $&gap_join1"
echo "gap_leave2_ns = $&gap_leave2"
echo "gap_join2_ns = $&gap_join2"
echo "gap_leave3_ns = $&gap_leave3"
echo "gap_join3_ns = $&gap_join3"
echo "select_skew_ns = $&skew"
echo "select_skew_fc = $&skew_charge"
echo "p_uw = $&p_uw"
.endc
.end
