Taflo reference start-up from a supply ramp
* ----------------------------------------------------------------------------
* startup.sp  Reference settling after a supply ramp
* ----------------------------------------------------------------------------
.include $ROOT/benches/code_drive.spice

* Ramp time, nominal code
.param tramp=1u code=22
.csparam tstop={1u+tramp+100u}

* Supply ramp from zero, enable tied to the supply through 10 kOhm
vvdd vdd 0 pwl(0 0 1u 0 {1u+tramp} {vdd})
ren vdd en 10k

* Reference with the loads of the macro: the core's mirror pair, the
* amplifier's bias and the ring's floor unit, with the top level's wires
xreference vdd 0 en pbias pcasc nbias reference
Cwire_pbias pbias 0 8f
Cwire_pcasc pcasc 0 8f
Cwire_nbias nbias 0 12f

* Core with the converter parked: reset and transfer on, charge steered to B
xcode code5 code4 code3 code2 code1 code0 vdd code_drive first={code} second={code}
rreset vdd reset 10k
rtransfer vdd transfer 10k
rcharge_b vdd charge_b 10k
rcharge 0 charge 10k
* Pair selection parked at pair 1, as the cleared divider leaves it
rselect_ref1 vdd select_ref1 10k
rselect_ref2 0 select_ref2 10k
rselect_ref3 0 select_ref3 10k
rselect_feed1 0 select_feed1 10k
rselect_feed2 vdd select_feed2 10k
rselect_feed3 vdd select_feed3 10k
xcore vdd 0 pbias pcasc code5 code4 code3 code2 code1 code0 charge charge_b transfer reset
+ select_ref1 select_ref2 select_ref3 select_feed1 select_feed2 select_feed3 vref vfvc core

* Amplifier on the converter's outputs
* Chopper parked in its cleared phase
rchop 0 chop 10k
rchop_b vdd chop_b 10k
* Hold released, as the divider leaves it once running
rhold 0 hold 10k
xamplifier vdd 0 en hold nbias vfvc vref chop chop_b ctrl amplifier

* Ring held stopped: its NBIAS load, the floor unit's gate, is the same
* stopped or running, and a running ring would make the 1 ms ramp a run of
* 4,400 cycles.
xoscillator vdd 0 0 nbias ctrl clk clk_b out oscillator

* The reference current is read as VREF, the I_R branch across the fixed
* R_H string.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
option method=gear
save v(vdd) v(vref)
tran 1n $&tstop 0 50n
wrdata startup.dat v(vdd) v(vref)
.endc
.end
