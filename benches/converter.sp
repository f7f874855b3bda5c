Taflo converter at both supply ends
* ----------------------------------------------------------------------------
* converter.sp  Core converter clocked by its phases at 4 MHz
* ----------------------------------------------------------------------------
*
* The converter runs once at 1.62 V and once at 1.98 V, at the corner's
* process and temperature. The divider takes a 4 MHz clock. C_H starts empty, far from its settled
* value, and the converter runs for fourteen 1 us updates. Each figure comes
* from edges found in the waveforms:
*   share             (VFVC after - before)/(A - VFVC before), first transfer
*   ramp_v            A - B 60 ns after the last charge window closes
*   charge_error_pct  ramp_v against the mid-window slope times the window
*                     (C*slope is I_F, so this is C*ramp against I_F*T/2)
*   vfvc_v            VFVC averaged over the last update, as the op-amp
*                     integrates it (B moves a few mV at each switch edge)
* The printed share is the lower of the two runs, ramp, charge error and
* VFVC are those at 1.62 V, and charge_supply_pct is the charge error at
* 1.98 V less that at 1.62 V.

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

* Device under test
xcore VDD 0 PBIAS PCASC CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ CHARGE CHARGE_B TRANSFER RESET SELECT_REF1 SELECT_REF2 SELECT_REF3
+ SELECT_FEED1 SELECT_FEED2 SELECT_FEED3 VREF VFVC core

* Op-amp input loads, PMOS gates of about 20 fF
XLOAD_VFVC VDD VFVC VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOAD_VREF VDD VREF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58

* C_H empty at the start
.ic v(VFVC)=0

.control
set num_threads=1
save v(charge) v(transfer) v(vdd) v(vfvc) v(xcore.a) v(xcore.b)
foreach supply 1.62 1.98
alterparam vdd = $supply
reset
tran 0.1n 16u 0 2n
* Samples on a 0.1 ns grid, index = time/0.1 ns
linearize
let grid = 0.1e-9
let half = 0.5*v(vdd)[0]
let charging = v(charge) gt half
let sharing = v(transfer) gt half
let ramp = v(xcore.a) - v(xcore.b)
let hold = v(vfvc) - v(xcore.b)

* First charge window
let first = vecmin(time + (1 - charging))
let start = floor(first/grid + 0.5)
let update = floor(1e-6/grid + 0.5)

* First transfer, for the share
let low = start
let high = start + update - 1
let open = vecmin(time[low,high] + (1 - sharing[low,high]))
let close = open + mean(sharing[low,high])*1e-6
let before = floor(open/grid + 0.5) - 5
let after = floor(close/grid + 0.5) - 5
let share = (hold[after] - hold[before])/(ramp[before] - hold[before])

* Last charge window, for the ramp and the charge
let low = start + 13*update - 100
let high = low + update - 1
let rise = vecmin(time[low,high] + (1 - charging[low,high]))
let window = mean(charging[low,high])*1e-6
let early = floor((rise + 0.3*window)/grid + 0.5)
let late = floor((rise + 0.7*window)/grid + 0.5)
let slope = (ramp[late] - ramp[early])/(time[late] - time[early])
let closed = floor((rise + window + 60e-9)/grid + 0.5)
let ramp_v = ramp[closed]
let charge_error_pct = 100*(ramp_v/(slope*window) - 1)
let window_ns = window*1e9
let vfvc_v = mean(v(vfvc)[low,high])

* Keep each supply's figures
if $supply = 1.62
set share_low = "$&share"
set ramp_low = "$&ramp_v"
set error_low = "$&charge_error_pct"
set window_low = "$&window_ns"
set vfvc_low = "$&vfvc_v"
else
set share_high = "$&share"
set error_high = "$&charge_error_pct"
end
end

* Figures
let share = ($share_low + $share_high - abs($share_low - $share_high))/2
let charge_supply_pct = $error_high - $error_low
echo "share = $&share"
echo "ramp_v = $ramp_low"
echo "charge_error_pct = $error_low"
echo "charge_supply_pct = $&charge_supply_pct"
echo "window_ns = $window_low"
echo "vfvc_v = $vfvc_low"
.endc
.end
