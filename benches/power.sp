Taflo supply current of each block after lock
* ----------------------------------------------------------------------------
* power.sp  Supply power of each block after lock
* ----------------------------------------------------------------------------
* The five blocks are wired as in cells/taflo.spice, with its wire loads,
* but each draws its supply through its own 1 Ohm sense resistor. Sense
* with resistors, not 0 V sources: five 0 V sources in the supply made a
* 4 us run take over ten times as long.
.include $ROOT/benches/code_drive.spice

* Nominal code, end time
.param code=22 tstop=60u
.csparam tstop={tstop}
.csparam supply={vdd}

* Supply and one sense resistor a block
vvdd vdd 0 {vdd}
rreference vdd vdd_reference 1
rcore vdd vdd_core 1
ramplifier vdd vdd_amplifier 1
roscillator vdd vdd_oscillator 1
rdivider vdd vdd_divider 1

* Enable with a 2 ns edge through 10 kOhm
ven enable_drive 0 pwl(0 0 2u 0 {2u+2n} {vdd})
ren enable_drive en 10k

* Code pins
xcode code5 code4 code3 code2 code1 code0 vdd code_drive first={code} second={code}

* Blocks
xreference vdd_reference 0 en pbias pcasc nbias reference
xcore vdd_core 0 pbias pcasc code5 code4 code3 code2 code1 code0
+     charge charge_b transfer reset select_ref1 select_ref2 select_ref3
+     select_feed1 select_feed2 select_feed3 vref vfvc core
xamplifier vdd_amplifier 0 en hold nbias vfvc vref chop chop_b ctrl amplifier
xoscillator vdd_oscillator 0 en nbias ctrl clk clk_b out oscillator
xdivider vdd_divider 0 en clk clk_b charge charge_b transfer reset chop chop_b
+        select_ref1 select_ref2 select_ref3 select_feed1 select_feed2 select_feed3 hold
+        divider
cload out 0 20f

* Wire loads of cells/taflo.spice
cwire_hold hold 0 6f
cwire_pbias pbias 0 8f
cwire_pcasc pcasc 0 8f
cwire_nbias nbias 0 12f
cwire_vref vref 0 5f
cwire_vfvc vfvc 0 5f
cwire_ctrl ctrl 0 6f
cwire_clk clk 0 6f
cwire_clk_b clk_b 0 6f
cwire_charge charge 0 8f
cwire_charge_b charge_b 0 8f
cwire_transfer transfer 0 8f
cwire_reset reset 0 8f
cwire_chop chop 0 6f
cwire_chop_b chop_b 0 6f
cwire_select_ref1 select_ref1 0 8f
cwire_select_ref2 select_ref2 0 8f
cwire_select_ref3 select_ref3 0 8f
cwire_select_feed1 select_feed1 0 8f
cwire_select_feed2 select_feed2 0 8f
cwire_select_feed3 select_feed3 0 8f

* Gear at 1 fC and 3 ns, as the lock bench
.option method=gear chgtol=1e-15 klu

* Means over the last 12 us, four modulation cycles at 4 MHz
.control
set num_threads=1
option numdgt=10
save v(out) @rreference[i] @rcore[i] @ramplifier[i] @roscillator[i] @rdivider[i] i(vvdd)
tran 1n $&tstop 0 3n
let start = tstop - 12u
meas tran i_reference avg @rreference[i] from=$&start to=$&tstop
meas tran i_core avg @rcore[i] from=$&start to=$&tstop
meas tran i_amplifier avg @ramplifier[i] from=$&start to=$&tstop
meas tran i_oscillator avg @roscillator[i] from=$&start to=$&tstop
meas tran i_divider avg @rdivider[i] from=$&start to=$&tstop
meas tran i_total avg i(vvdd) from=$&start to=$&tstop
let p_reference_uw = i_reference * supply * 1e6
let p_core_uw = i_core * supply * 1e6
let p_amplifier_uw = i_amplifier * supply * 1e6
let p_oscillator_uw = i_oscillator * supply * 1e6
let p_divider_uw = i_divider * supply * 1e6
let p_total_uw = -i_total * supply * 1e6
echo "p_reference_uw = $&p_reference_uw"
echo "p_core_uw = $&p_core_uw"
echo "p_amplifier_uw = $&p_amplifier_uw"
echo "p_oscillator_uw = $&p_oscillator_uw"
echo "p_divider_uw = $&p_divider_uw"
echo "p_total_uw = $&p_total_uw"
.endc
.end
