Taflo amplifier chopped as a follower
* ----------------------------------------------------------------------------
* chopper.sp  Chopped follower offset, ripple and input charge
* ----------------------------------------------------------------------------
*
* The reference biases the amplifier, which runs as a unity-gain follower
* at 0.46 V. INP sits on a 0.5 pF hold capacitor fed from 0.46 V through
* 10 kOhm, as VFVC sits on C_H. OUT returns to INN through a 2.3 MOhm
* high-poly string of R_H's width and area, so INN sees VREF's impedance
* and the chopper's channel charge splits between each pin and a pair gate
* as it does in the loop. CHOP and CHOP_B toggle at 2 MHz with 0.5 ns
* edges through 10 kOhm and 3 ns of break-before-make, starting from the
* operating point with CHOP low. The follower settles with about 3 us, so
* the figures come from eight whole chop cycles after 20 us:
*   offset_mv       mean of INN - INP, the input offset left by chopping
*   ripple_mv       peak-to-peak of OUT
*   charge_inp_fc   net charge into the INP pin per converter period (1 us)
*   charge_inn_fc   net charge into the INN pin per converter period
* Two operating points with CHOP held then give the unchopped offsets:
*   offset_low_mv   INN - INP with CHOP low, the wiring of the first cut
*   offset_high_mv  INN - INP with CHOP high
* OUT = INP + offset in the follower.

* Chop timing
.param period = 500n
.param gap = 3n
.param edge = 0.5n

* Supply and enable, EN tied high through 10 kOhm
vsupply vdd 0 {vdd}
ren vdd en 10k

* Bias
xref vdd 0 en pbias pcasc nbias reference

* Core mirror as the reference's load, six units and two dummies
xunit1 vdd pbias pcasc load_feed chopper_unit
xunit2 vdd pbias pcasc load_feed chopper_unit
xunit3 vdd pbias pcasc load_feed chopper_unit
xunit4 vdd pbias pcasc load_feed chopper_unit
xunit5 vdd pbias pcasc load_vref chopper_unit
xunit6 vdd pbias pcasc load_vref chopper_unit
xdummy1 vdd pbias pcasc vdd chopper_unit
xdummy2 vdd pbias pcasc vdd chopper_unit
rload_feed load_feed 0 650k
rload_vref load_vref 0 2.3Meg

* INP on the hold capacitor, 0.46 V through 10 kOhm
vcm cm 0 0.46
rcm cm hold 10k
chold hold 0 0.5p
vsense_inp hold inp 0

* Chop phases, CHOP_B high first, each high for period/2 - gap
vchop chop_source 0 pulse(0 {vdd} {gap} {edge} {edge} {period/2-gap-edge} {period})
vchop_b chop_b_source 0 pulse({vdd} 0 0 {edge} {edge} {period/2+gap-edge} {period})
rchop chop_source chop 10k
rchop_b chop_b_source chop_b 10k

* Amplifier under test, OUT on INN through the string
* Hold released, as the divider leaves it once running
rrelease 0 release 10k
xamp vdd 0 en release nbias inp inn chop chop_b out amplifier
xstring1 out string1 chopper_string
xstring2 string1 string2 chopper_string
xstring3 string2 string3 chopper_string
xstring4 string3 string4 chopper_string
xstring5 string4 string5 chopper_string
xstring6 string5 string6 chopper_string
vsense_inn string6 inn 0

* CTRL load, the ring's V-to-I gate and its route
cctrl out 0 25f

* R_H-like string, four 94.8 kOhm strips of 1.41 um high poly
.subckt chopper_string TOP BOTTOM
XR1 TOP R1 0 sky130_fd_pr__res_high_po_1p41 L=410
XR2 R1 R2 0 sky130_fd_pr__res_high_po_1p41 L=410
XR3 R2 R3 0 sky130_fd_pr__res_high_po_1p41 L=410
XR4 R3 BOTTOM 0 sky130_fd_pr__res_high_po_1p41 L=410
.ends chopper_string

* Unit PMOS stack of the core's mirror
.subckt chopper_unit VDD PBIAS PCASC OUT
XM MID PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC OUT PCASC MID VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends chopper_unit

* Supply value for the control section
.csparam supply_v = {vdd}

* Start the operating point in the reference's running state, not at zero
.nodeset v(pbias)={vdd-1.2} v(pcasc)={vdd-1.4} v(nbias)=0.6 v(xref.gate)=0.45

* Tight charge tolerance: the figures are fractions of a femtocoulomb
.option chgtol=1e-18 reltol=1e-4 abstol=1e-15

.control
set num_threads=1

* Figures, kept in the constant plot
let nbias_start = 0
let offset_mv = 0
let offset_low_mv = 0
let offset_high_mv = 0
let ripple_mv = 0
let charge_inp_fc = 0
let charge_inn_fc = 0

* Chopping from the operating point with CHOP low
save v(nbias) v(inp) v(inn) v(out) i(vsense_inp) i(vsense_inn)
tran 0.2n 24u 0 2n
let nbias_start = v(nbias)[0]
if nbias_start lt 0.4
  echo "error: reference not running at the start, NBIAS $&nbias_start V"
  quit 1
end

* Eight whole cycles after 20 us
let difference = v(inn) - v(inp)
meas tran offset_mean avg difference from=20u to=24u > /dev/null
meas tran out_high max v(out) from=20u to=24u > /dev/null
meas tran out_low min v(out) from=20u to=24u > /dev/null
meas tran charge_inp integ i(vsense_inp) from=20u to=24u > /dev/null
meas tran charge_inn integ i(vsense_inn) from=20u to=24u > /dev/null
let offset_mv = offset_mean*1e3
let ripple_mv = (out_high - out_low)*1e3
let charge_inp_fc = charge_inp*1e15/4
let charge_inn_fc = charge_inn*1e15/4

* Static phases, CHOP low then CHOP high
alter @vchop[pulse] = [ 0 0 0 1n 1n 1u 2u ]
alter @vchop_b[pulse] = [ $&supply_v $&supply_v 0 1n 1n 1u 2u ]
op
let offset_low_mv = (v(inn) - v(inp))*1e3
alter @vchop[pulse] = [ $&supply_v $&supply_v 0 1n 1n 1u 2u ]
alter @vchop_b[pulse] = [ 0 0 0 1n 1n 1u 2u ]
op
let offset_high_mv = (v(inn) - v(inp))*1e3

* Figures, charges per converter period of 1 us
echo "offset_mv = $&offset_mv"
echo "offset_low_mv = $&offset_low_mv"
echo "offset_high_mv = $&offset_high_mv"
echo "ripple_mv = $&ripple_mv"
echo "charge_inp_fc = $&charge_inp_fc"
echo "charge_inn_fc = $&charge_inn_fc"
.endc
.end
