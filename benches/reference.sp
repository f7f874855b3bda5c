Taflo reference with its loads, enable and supply ramp
* ----------------------------------------------------------------------------
* reference.sp  Reference currents, supply current and start-up times
* ----------------------------------------------------------------------------
*
* Two copies of the reference run in one transient. Copy A has a steady
* supply and EN rising at 5 us through 10 kOhm. Copy B sees a supply ramp of
* {tramp} from 1 us with EN tied to its supply through 10 kOhm. Each drives
* the loads of the next stages: the core's mirror as eight unit stacks, the
* amplifier, and the oscillator's floor current as three unit NMOS. The
* enable time is read on a core unit (enable_us) and on an NBIAS unit
* (nbias_enable_us).

* Ramp time
.param tramp=1u

* ----------------------------------------------------------------------------
* Copy A, enable step
* ----------------------------------------------------------------------------

* Supplies, the reference alone on its own ammeter
vsupply_a vdd_a 0 {vdd}
vmeter_a vdd_a vdd_ref_a 0

* Enable through a source impedance
ven_a en_src_a 0 pwl(0 0 5u 0 5.001u {vdd})
ren_a en_src_a en_a 10k

xref_a vdd_ref_a 0 en_a pbias_a pcasc_a nbias_a reference

* Core mirror, I_R in two units into R_H, I_F in four into R_G, two dummies
xcore_a1 vdd_a pbias_a pcasc_a feed_a reference_unit
xcore_a2 vdd_a pbias_a pcasc_a feed_a reference_unit
xcore_a3 vdd_a pbias_a pcasc_a feed_a reference_unit
xcore_a4 vdd_a pbias_a pcasc_a vref_a reference_unit
xcore_a5 vdd_a pbias_a pcasc_a vref_a reference_unit
xdummy_a1 vdd_a pbias_a pcasc_a vdd_a reference_unit
xdummy_a2 vdd_a pbias_a pcasc_a vdd_a reference_unit
rfeed_a feed_a 0 870k
rvref_a vref_a 0 2.3Meg

* Unit current, the fourth I_F unit into a fixed voltage
xunit_a vdd_a pbias_a pcasc_a unit_a reference_unit
vunit_a unit_a 0 0.26

* Amplifier, both inputs on VREF
rhold_a 0 hold_a 10k
xamp_a vdd_a 0 en_a hold_a nbias_a vref_a vref_a 0 vdd_a ctrl_a amplifier
cctrl_a ctrl_a 0 30f

* Oscillator floor current, three unit NMOS
xosc_a1 vdd_a nbias_a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xosc_a2 vdd_a nbias_a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Sink current, the third unit NMOS into a fixed voltage
xsink_a sink_a nbias_a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
vsink_a sink_a 0 0.6

* ----------------------------------------------------------------------------
* Copy B, supply ramp with EN tied high
* ----------------------------------------------------------------------------

vsupply_b vdd_b 0 pwl(0 0 1u 0 {1u+tramp} {vdd})
ren_b vdd_b en_b 10k

xref_b vdd_b 0 en_b pbias_b pcasc_b nbias_b reference

xcore_b1 vdd_b pbias_b pcasc_b feed_b reference_unit
xcore_b2 vdd_b pbias_b pcasc_b feed_b reference_unit
xcore_b3 vdd_b pbias_b pcasc_b feed_b reference_unit
xcore_b4 vdd_b pbias_b pcasc_b vref_b reference_unit
xcore_b5 vdd_b pbias_b pcasc_b vref_b reference_unit
xdummy_b1 vdd_b pbias_b pcasc_b vdd_b reference_unit
xdummy_b2 vdd_b pbias_b pcasc_b vdd_b reference_unit
rfeed_b feed_b 0 870k
rvref_b vref_b 0 2.3Meg

xunit_b vdd_b pbias_b pcasc_b unit_b reference_unit
vunit_b unit_b 0 0.26

rhold_b 0 hold_b 10k
xamp_b vdd_b 0 en_b hold_b nbias_b vref_b vref_b 0 vdd_b ctrl_b amplifier
cctrl_b ctrl_b 0 30f

xosc_b1 vdd_b nbias_b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xosc_b2 vdd_b nbias_b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xosc_b3 vdd_b nbias_b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Unit PMOS stack of the core's mirror
.subckt reference_unit VDD PBIAS PCASC OUT
XM MID PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC OUT PCASC MID VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends reference_unit

* Ramp time as a node, for the control block
vmark_tramp mark_tramp 0 {tramp}
rmark_tramp mark_tramp 0 1Meg

.option method=gear
.tran 10n {1u+tramp+100u} 0 50n

.control
set num_threads=1
save i(vmeter_a) i(vunit_a) i(vsink_a) i(vunit_b) v(en_a) v(vdd_b) v(mark_tramp)
run

* Final values, the last 5 us
let tend = time[length(time)-1]
let tavg = tend - 5u
meas tran unit_final avg i(vunit_a) from=$&tavg to=$&tend > /dev/null
meas tran sink_final avg i(vsink_a) from=$&tavg to=$&tend > /dev/null
meas tran supply_final avg i(vmeter_a) from=$&tavg to=$&tend > /dev/null
meas tran ramp_final avg i(vunit_b) from=$&tavg to=$&tend > /dev/null

* Refuse a reference that never left its zero state
if unit_final lt 30n
  echo "error: copy A never started, unit current $&unit_final A"
  quit 1
end
if ramp_final lt 30n
  echo "error: copy B never started, unit current $&ramp_final A"
  quit 1
end

* Figures
let i_unit_na = unit_final*1e9
let i_sink_na = -sink_final*1e9
let i_supply_ua = supply_final*1e6

* Enable, last time outside 5 % after the EN rise at 5 us
let off_a = abs(i(vunit_a)/unit_final - 1) gt 0.05
let enable_us = (vecmax(off_a*time) - 5u)*1e6
let off_sink = abs(i(vsink_a)/sink_final - 1) gt 0.05
let nbias_enable_us = (vecmax(off_sink*time) - 5u)*1e6

* Ramp, last time outside 5 % after the ramp ends
let off_b = abs(i(vunit_b)/ramp_final - 1) gt 0.05
let ramp_end = 1u + v(mark_tramp)[0]
let ramp_us = (vecmax(off_b*time) - ramp_end)*1e6
if ramp_us lt 0
  let ramp_us = 0
end

echo "i_unit_na = $&i_unit_na"
echo "i_sink_na = $&i_sink_na"
echo "i_supply_ua = $&i_supply_ua"
echo "enable_us = $&enable_us"
echo "nbias_enable_us = $&nbias_enable_us"
echo "ramp_us = $&ramp_us"
.endc
.end
