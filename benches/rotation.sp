Taflo pair rotation recovery and hold count from two 4 MHz clock phases
* ----------------------------------------------------------------------------
* rotation.sp  Pair rotation back to one-hot, and the hold count
* ----------------------------------------------------------------------------
*
* The divider runs on the clock fixture of the divider bench. Sixteen runs
* start it with EN high, the hold count done and its four rotation storage
* nodes (two masters, two slaves) in each of their sixteen combinations,
* so that every wrong state is among them. The counter starts in S0,
* where the first advance comes before any transfer refreshes the
* masters, so a wrong master reaches the slaves. The selection is read
* before the first advance and after each of three, and a start needs as
* many converter periods as advances until the selection is one-hot from
* then on, one pair on VREF and the others on FEED, in the order 1, 2, 3.
* Two more runs count the hold, one from EN rising with the clock running
* and one from a 0.5 us supply ramp with EN tied high and the phases
* stopped until 0.6 us, as the ring stands until the reference's NBIAS is
* up.
*   periods_to_one_hot   largest over the sixteen starts and the ramp
*   hold_transfers       transfers from EN rising to HOLD falling
*   hold_periods         EN rising to HOLD falling, in 1 us converter periods
*   ramp_hold_v          HOLD at the end of the ramp
*   ramp_hold_transfers  transfers from the ramp to HOLD falling
*   ramp_periods         periods to one-hot after the ramp

* Run: mode 0 a start, 1 the hold from EN, 2 the ramp; start bits
* MASTER_ROTATE1, MASTER_ROTATE2, ROTATE1_B, ROTATE2
.param vdd=1.8
.param mode=0
.param master1=0 master2=0 slave1=0 slave2=0
.csparam supply_v = {vdd}

* Supplies, divider apart from the clock fixture
VDD VDD 0 PWL(0 {mode == 2 ? 0 : vdd} 0.5u {vdd})
VFIX FIX 0 {vdd}

* Enable: high, rising at 0.6 us in the gap after CLK_B, or with the ramp
VEN EN_SOURCE 0 PWL(0 {mode == 0 ? vdd : 0} 0.5u {mode == 1 ? 0 : vdd} 0.6u {mode == 1 ? 0 : vdd} 0.601u {vdd})
REN EN_SOURCE EN 10k

* Clock fixture, the oscillator's two phases at 4 MHz
* CLK is high over [175, 250) ns and CLK_B over [50, 125) ns of each
* 250 ns period, as the ring's taps give them, with 1 ns edges through
* 10 kOhm and a buffer of two inverters for real edges. After the ramp
* they start 0.6 us later.
.param delay = {mode == 2 ? 0.6u : 0}
VCLOCK CLOCK_SOURCE 0 PULSE(0 {vdd} {175n + delay} 1n 1n 74n 250n)
VCLOCKB CLOCKB_SOURCE 0 PULSE(0 {vdd} {50n + delay} 1n 1n 74n 250n)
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

* Loads, the gates and routes of the divider bench, lumped per line
Cload_charge CHARGE 0 9f
Cload_charge_b CHARGE_B 0 9f
Cload_transfer TRANSFER 0 9f
Cload_reset RESET 0 9f
Cload_chop CHOP 0 8f
Cload_chop_b CHOP_B 0 8f
Cload_hold HOLD 0 8f
Cload_select_ref1 SELECT_REF1 0 9f
Cload_select_ref2 SELECT_REF2 0 9f
Cload_select_ref3 SELECT_REF3 0 9f
Cload_select_feed1 SELECT_FEED1 0 9f
Cload_select_feed2 SELECT_FEED2 0 9f
Cload_select_feed3 SELECT_FEED3 0 9f

* Storage nodes at the start
* A start: counter in S0 with its masters set for S1, hold count done.
* The ramp: every node at 0 V. The hold from EN: EN low clears them.
.param high = {mode == 2 ? 0 : vdd}
.ic v(xdivider.bit1)={high} v(xdivider.bit0)={high} v(xdivider.master1)=0 v(xdivider.master0)={high}
.ic v(xdivider.start)={mode == 1 ? vdd : 0} v(hold)={mode == 1 ? vdd : 0}
.ic v(xdivider.master_rotate1)={master1*high} v(xdivider.master_rotate2)={master2*high}
.ic v(xdivider.rotate1_b)={slave1*high} v(xdivider.rotate2)={slave2*high}

.control
set num_threads=1
* Use Gear: the trapezoidal rule rings on the dynamic nodes.
option method=gear
save v(VDD) v(EN) v(TRANSFER) v(HOLD)
+ v(SELECT_REF1) v(SELECT_REF2) v(SELECT_REF3) v(SELECT_FEED1) v(SELECT_FEED2) v(SELECT_FEED3)

let worst = 0
let pair = vector(4)

* Sample times: before the first advance (175 ns), then 500 ns after
* each of three; the ramp's 600 ns later and 250 ns on, since its
* counter starts in S3 and its first advance waits for the hold count
let sample_time = vector(4)
let sample_time[0] = 100n
let sample_time[1] = 675n
let sample_time[2] = 1675n
let sample_time[3] = 2675n
let ramp_shift = 1.85u

* Sixteen starts and the ramp
foreach start 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let bits = $start
  if $start lt 16
    let bit_master1 = floor(bits/8)
    let bit_master2 = floor(bits/4) % 2
    let bit_slave1 = floor(bits/2) % 2
    let bit_slave2 = bits % 2
    alterparam mode = 0
    alterparam master1 = $&bit_master1
    alterparam master2 = $&bit_master2
    alterparam slave1 = $&bit_slave1
    alterparam slave2 = $&bit_slave2
    let shift = 0
    let stop = 2.7u
  else
    alterparam mode = 2
    let shift = ramp_shift
    let stop = 2.7u + ramp_shift
  end
  reset
  tran 0.1n $&stop 0 1n
  let half = supply_v/2

  * Pair on VREF at each sample, 1, 2 or 3 where one-hot, else 0:
  * one SELECT_REF high and each SELECT_FEED the complement of its REF
  let k = 0
  while k lt 4
    let at = sample_time[k] + shift
    meas tran ref1 find v(SELECT_REF1) at=$&at > /dev/null
    meas tran ref2 find v(SELECT_REF2) at=$&at > /dev/null
    meas tran ref3 find v(SELECT_REF3) at=$&at > /dev/null
    meas tran feed1 find v(SELECT_FEED1) at=$&at > /dev/null
    meas tran feed2 find v(SELECT_FEED2) at=$&at > /dev/null
    meas tran feed3 find v(SELECT_FEED3) at=$&at > /dev/null
    let on = (ref1 gt half) + (ref2 gt half) + (ref3 gt half)
    let apart = ((ref1 gt half) ne (feed1 gt half)) and ((ref2 gt half) ne (feed2 gt half)) and ((ref3 gt half) ne (feed3 gt half))
    let pair[k] = 0
    if on eq 1 and apart
      let pair[k] = (ref1 gt half) + 2*(ref2 gt half) + 3*(ref3 gt half)
    end
    let k = k + 1
  end

  * First sample from which every sample is one-hot and one pair on
  let periods = 4
  let good = 1
  let k = 3
  while k ge 0
    if pair[k] eq 0
      let good = 0
    end
    if k lt 3
      if pair[k + 1] ne (pair[k] % 3) + 1
        let good = 0
      end
    end
    if good
      let periods = k
    end
    let k = k - 1
  end
  echo "start $start: pairs $&pair, periods $&periods"
  let worst = max(worst, periods)
end

* The ramp ran last: HOLD at its end, and transfers until HOLD fell
meas tran ramp_hold find v(HOLD) at=0.58u > /dev/null
meas tran ramp_hold_fall when v(HOLD)=half fall=1 td=0.58u > /dev/null
let points = length(time)
let between = (time ge 0.58u) and (time le ramp_hold_fall)
let high = v(TRANSFER) gt half
let rising = (high[1,points-1] gt high[0,points-2]) and between[0,points-2]
let ramp_hold_transfers = mean(rising)*(points-1)
let ramp_hold_v = ramp_hold
* Keep the ramp's figures as text: the next run starts a new plot
set ramp_hold_text = "$&ramp_hold_v"
set ramp_transfers_text = "$&ramp_hold_transfers"
set ramp_periods_text = "$&periods"

* Hold count from EN
alterparam mode = 1
reset
tran 0.1n 2.2u 0 1n
let half = supply_v/2
meas tran en_rise when v(EN)=half rise=1 > /dev/null
meas tran hold_fall when v(HOLD)=half fall=1 td=$&en_rise > /dev/null
let points = length(time)
let between = (time ge en_rise) and (time le hold_fall)
let high = v(TRANSFER) gt half
let rising = (high[1,points-1] gt high[0,points-2]) and between[0,points-2]
let hold_transfers = mean(rising)*(points-1)
let hold_periods = (hold_fall - en_rise)/1u

echo "periods_to_one_hot = $&worst"
echo "hold_transfers = $&hold_transfers"
echo "hold_periods = $&hold_periods"
echo "ramp_hold_v = $ramp_hold_text"
echo "ramp_hold_transfers = $ramp_transfers_text"
echo "ramp_periods = $ramp_periods_text"
.endc
.end
