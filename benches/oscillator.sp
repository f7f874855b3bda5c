Taflo oscillator tuning range, gain, current and duty
* ----------------------------------------------------------------------------
* oscillator.sp  Frequency against CTRL, supply current and duty
* ----------------------------------------------------------------------------

.param vdd=1.8

* Supplies, oscillator apart from its bias and its load
VDD VDD 0 {vdd}
VBIAS BIAS_SUPPLY 0 {vdd}
VLOAD LOAD_SUPPLY 0 {vdd}

* Reference, enabled from the start so that NBIAS is settled
VREF_EN REF_EN_SOURCE 0 {vdd}
RREF_EN REF_EN_SOURCE REF_EN 10k
XREFERENCE BIAS_SUPPLY 0 REF_EN PBIAS PCASC NBIAS reference

* Enable of ring and divider, rising at 100 ns
VEN EN_SOURCE 0 PWL(0 0 100n 0 101n {vdd})
REN EN_SOURCE EN 10k

* Control voltage through the amplifier's output impedance
VCTRL CTRL_SOURCE 0 0
RCTRL CTRL_SOURCE CTRL 100k

* Device under test
XOSCILLATOR VDD 0 EN NBIAS CTRL CLK CLK_B OUT oscillator

* Clock load: the divider, its core gates and the routes between blocks
XDIVIDER LOAD_SUPPLY 0 EN CLK CLK_B CHARGE CHARGE_B TRANSFER RESET CHOP CHOP_B
+ SELECT_REF1 SELECT_REF2 SELECT_REF3 SELECT_FEED1 SELECT_FEED2 SELECT_FEED3 HOLD divider
* Hold load, the amplifier's two hold gates and the route
XLOAD_HOLD1 0 HOLD 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLOAD_HOLD2 0 HOLD 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwire_hold HOLD 0 6f
Cwire_clk CLK 0 6f
Cwire_clk_b CLK_B 0 6f
Cload_charge CHARGE 0 9f
Cload_charge_b CHARGE_B 0 9f
Cload_transfer TRANSFER 0 9f
Cload_reset RESET 0 9f
Cload_chop CHOP 0 8f
Cload_chop_b CHOP_B 0 8f
Cload_select_ref1 SELECT_REF1 0 9f
Cload_select_ref2 SELECT_REF2 0 9f
Cload_select_ref3 SELECT_REF3 0 9f
Cload_select_feed1 SELECT_FEED1 0 9f
Cload_select_feed2 SELECT_FEED2 0 9f
Cload_select_feed3 SELECT_FEED3 0 9f

* Output pin load
Cout OUT 0 20f

.csparam supply_v = {vdd}

.control
set num_threads=1
* Use Gear: the trapezoidal rule rings in the supply current.
option method=gear
save v(CLK) v(OUT) i(VDD)

* Results, kept in the constant plot across the runs
let half = supply_v/2
let settle = 1.5u
let frequency = 0
let first = 0
let second = 0
let edges = 0
let stop = 0
let last = 0
let f_floor = 0
let f_min = 0
let f_max = 0
let ctrl_top = supply_v - 0.2
let ctrl_a = 0.7
let ctrl_b = 1.0
let ctrl_next = 0
let ctrl_4 = 0
let ctrl_low = 0
let ctrl_high = 0
let target = 4
let f_a = 0
let f_b = 0
let f_low = 0
let f_high = 0
let error_mhz = 1
let step = 0
let kv = 0
let i_4 = 0
let duty = 0

* Each run measures the clock over its whole cycles after settling

* Floor, CTRL = 0, slower to start
let settle = 3u
alter VCTRL dc = 0
tran 0.5n 8.5u 0 2n
let stop = time[length(time)-1]
meas tran first when v(CLK)=half rise=1 td=$&settle > /dev/null
meas tran second when v(CLK)=half rise=2 td=$&settle > /dev/null
let edges = floor((stop - first)/(second - first))
meas tran last when v(CLK)=half rise=$&edges td=$&settle > /dev/null
let frequency = (edges - 1)/(last - first)/1e6
let f_floor = frequency

* Bottom of the range, CTRL = 0.2 V
alter VCTRL dc = 0.2
tran 0.5n 8.5u 0 2n
let stop = time[length(time)-1]
meas tran first when v(CLK)=half rise=1 td=$&settle > /dev/null
meas tran second when v(CLK)=half rise=2 td=$&settle > /dev/null
let edges = floor((stop - first)/(second - first))
meas tran last when v(CLK)=half rise=$&edges td=$&settle > /dev/null
let frequency = (edges - 1)/(last - first)/1e6
let f_min = frequency

* Top of the range, CTRL = VDD - 0.2 V
let settle = 1.5u
alter VCTRL dc = $&ctrl_top
tran 0.5n 3.5u 0 2n
let stop = time[length(time)-1]
meas tran first when v(CLK)=half rise=1 td=$&settle > /dev/null
meas tran second when v(CLK)=half rise=2 td=$&settle > /dev/null
let edges = floor((stop - first)/(second - first))
meas tran last when v(CLK)=half rise=$&edges td=$&settle > /dev/null
let frequency = (edges - 1)/(last - first)/1e6
let f_max = frequency

* Secant search for 4 MHz from 0.7 V and 1.0 V
alter VCTRL dc = $&ctrl_a
tran 0.5n 4u 0 2n
let stop = time[length(time)-1]
meas tran first when v(CLK)=half rise=1 td=$&settle > /dev/null
meas tran second when v(CLK)=half rise=2 td=$&settle > /dev/null
let edges = floor((stop - first)/(second - first))
meas tran last when v(CLK)=half rise=$&edges td=$&settle > /dev/null
let frequency = (edges - 1)/(last - first)/1e6
let f_a = frequency
while step lt 8
  alter VCTRL dc = $&ctrl_b
  tran 0.5n 4u 0 2n
  let stop = time[length(time)-1]
  meas tran first when v(CLK)=half rise=1 td=$&settle > /dev/null
  meas tran second when v(CLK)=half rise=2 td=$&settle > /dev/null
  let edges = floor((stop - first)/(second - first))
  meas tran last when v(CLK)=half rise=$&edges td=$&settle > /dev/null
  let frequency = (edges - 1)/(last - first)/1e6
  let f_b = frequency
  let error_mhz = abs(f_b - target)
  if error_mhz lt 0.01
    break
  end
  let ctrl_next = ctrl_b + (target - f_b)*(ctrl_b - ctrl_a)/(f_b - f_a)
  let ctrl_a = ctrl_b
  let f_a = f_b
  let ctrl_b = ctrl_next
  let step = step + 1
end
let ctrl_4 = ctrl_b

* Gain, 50 mV either side of the 4 MHz point
let ctrl_low = ctrl_4 - 0.05
alter VCTRL dc = $&ctrl_low
tran 0.5n 4u 0 2n
let stop = time[length(time)-1]
meas tran first when v(CLK)=half rise=1 td=$&settle > /dev/null
meas tran second when v(CLK)=half rise=2 td=$&settle > /dev/null
let edges = floor((stop - first)/(second - first))
meas tran last when v(CLK)=half rise=$&edges td=$&settle > /dev/null
let frequency = (edges - 1)/(last - first)/1e6
let f_low = frequency
let ctrl_high = ctrl_4 + 0.05
alter VCTRL dc = $&ctrl_high
tran 0.5n 4u 0 2n
let stop = time[length(time)-1]
meas tran first when v(CLK)=half rise=1 td=$&settle > /dev/null
meas tran second when v(CLK)=half rise=2 td=$&settle > /dev/null
let edges = floor((stop - first)/(second - first))
meas tran last when v(CLK)=half rise=$&edges td=$&settle > /dev/null
let frequency = (edges - 1)/(last - first)/1e6
let f_high = frequency
let kv = (f_high - f_low)/0.1

* Current and duty cycle at 4 MHz, over whole cycles
alter VCTRL dc = $&ctrl_4
tran 0.5n 5u 0 2n
let stop = time[length(time)-1]
meas tran first when v(CLK)=half rise=1 td=$&settle > /dev/null
meas tran second when v(CLK)=half rise=2 td=$&settle > /dev/null
let edges = floor((stop - first)/(second - first))
meas tran last when v(CLK)=half rise=$&edges td=$&settle > /dev/null
let frequency = (edges - 1)/(last - first)/1e6
meas tran current avg i(VDD) from=$&first to=$&last > /dev/null
let clock_high = v(OUT) gt half
meas tran high_share avg clock_high from=$&first to=$&last > /dev/null
let i_4 = -current*1e6
let duty = 100*high_share

echo "f_floor_mhz = $&f_floor"
echo "f_min_mhz = $&f_min"
echo "f_max_mhz = $&f_max"
echo "ctrl_4mhz_v = $&ctrl_4"
echo "kv_mhz_per_v = $&kv"
echo "i_ua = $&i_4"
echo "duty_pct = $&duty"
echo "search: $&step steps, last error $&error_mhz MHz, final run $&frequency MHz"
.endc
.end
