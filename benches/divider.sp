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
XDIVIDER VDD 0 EN CLK CLK_B CHARGE CHARGE_B TRANSFER RESET divider

* Core gate load: one switch gate each and the route to the core
XLOAD_CHARGE 0 CHARGE 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLOAD_CHARGE_B 0 CHARGE_B 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLOAD_TRANSFER 0 TRANSFER 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLOAD_RESET 0 RESET 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwire_charge CHARGE 0 8f
Cwire_charge_b CHARGE_B 0 8f
Cwire_transfer TRANSFER 0 8f
Cwire_reset RESET 0 8f

.control
set num_threads=1
* Use Gear: the trapezoidal rule rings in the supply current.
option method=gear
save v(CLK) v(CHARGE) v(CHARGE_B) v(TRANSFER) v(RESET) v(EN) i(VDD) v(VDD)
tran 0.1n 7.2u 0 0.5n

* Window of five converter periods after the second charge window
let half = v(VDD)[0]/2
let runt_ns = 25
meas tran charge_start when v(CHARGE)=half rise=2 > /dev/null
let window_start = charge_start + 20n
let window_end = window_start + 5u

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
  meas tran charge_b_fall when v(CHARGE_B)=half fall=1 td=$&charge_rise > /dev/null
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

* Edges in the window: a runt adds a rise to the expected five
let points = length(time)
let extra = 0
foreach node CHARGE CHARGE_B TRANSFER RESET
  let high = v($node) gt half
  let rising = (high[1,points-1] gt high[0,points-2]) and inside[0,points-2]
  let rises = mean(rising)*(points-1)
  let extra = extra + rises - 5
end
let runts = narrow + extra

meas tran supply avg i(VDD) from=$&window_start to=$&window_end > /dev/null
let charge_ns = charge_sum/5
let make_ns = make_sum/5
let break_ns = break_sum/5
let i_ua = -supply*1e6
echo "min_gap_ns = $&min_gap"
echo "charge_ns = $&charge_ns"
echo "make_ns = $&make_ns"
echo "break_ns = $&break_ns"
echo "runts = $&runts"
echo "i_ua = $&i_ua"
.endc
.end
