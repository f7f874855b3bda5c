Taflo mirror unit current against its drain voltage
* ----------------------------------------------------------------------------
* cascode.sp  Mirror unit current at the VREF and FEED drain levels
* ----------------------------------------------------------------------------
*
* A VREF unit's drain sits at VREF (0.46 V) and a FEED unit's at 0.26 to
* 0.46 V, so the rotation leaves the current difference between the two
* drain levels in M. Two copies of the core's unit, biased by the
* reference, hold their drains at 0.46 and 0.26 V, and the bench prints
* their currents and the share by which the lower drain's current
* differs.

* Supply and enable
Vvdd VDD 0 {vdd}
Ven  EN  0 {vdd}

* Reference for PBIAS and PCASC
XREFERENCE VDD 0 EN PBIAS PCASC NBIAS reference

* Unit at the VREF level, W=1 L=20 under a W=1 L=2 cascode
XM_HIGH CASCODE_HIGH PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC_HIGH DRAIN_HIGH PCASC CASCODE_HIGH VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vhigh DRAIN_HIGH 0 0.46

* Unit at the lowest FEED level
XM_LOW CASCODE_LOW PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC_LOW DRAIN_LOW PCASC CASCODE_LOW VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vlow DRAIN_LOW 0 0.26

* Gear integration: the reference starts in a transient, as in the macro
.option method=gear

.control
set num_threads=1
save i(vhigh) i(vlow)
tran 10n 20u 0 50n

* Currents averaged over the last 2 us
meas tran high_a avg i(vhigh) from=18u to=20u > /dev/null
meas tran low_a avg i(vlow) from=18u to=20u > /dev/null
let i_high_na = high_a*1e9
let i_low_na = low_a*1e9
let error_pct = (low_a/high_a - 1)*100
echo "i_high_na = $&i_high_na"
echo "i_low_na = $&i_low_na"
echo "error_pct = $&error_pct"
.endc
.end
