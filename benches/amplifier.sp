Taflo amplifier as a follower with its oscillator load
* ----------------------------------------------------------------------------
* amplifier.sp  Follower loop gain, phase margin, gain and offset
* ----------------------------------------------------------------------------
*
* The reference biases the amplifier, which runs as a unity-gain follower
* with OUT fed back to INN and loaded by the oscillator's CTRL input. The
* loop is broken for AC by a 1e15 H inductor from OUT to INN and a 1 F
* capacitor from INN to the test source, so DC closes the loop and AC sees
* it open. The return ratio is A = -v(out)/v(inn).

* Supply and enable, EN tied high through 10 kOhm
vsupply vdd 0 {vdd}
ren vdd en 10k

* Bias
xref vdd 0 en pbias pcasc nbias reference

* Core mirror as the reference's load, six units and two dummies
xunit1 vdd pbias pcasc feed amplifier_unit
xunit2 vdd pbias pcasc feed amplifier_unit
xunit3 vdd pbias pcasc feed amplifier_unit
xunit4 vdd pbias pcasc feed amplifier_unit
xunit5 vdd pbias pcasc vref amplifier_unit
xunit6 vdd pbias pcasc vref amplifier_unit
xdummy1 vdd pbias pcasc vdd amplifier_unit
xdummy2 vdd pbias pcasc vdd amplifier_unit
rfeed feed 0 650k
rvref vref 0 2.3Meg

* Common mode near 0.46 V through a source impedance
vcm cm 0 0.46
rcm cm inp 10k

* Amplifier under test
xamp vdd 0 en nbias inp inn out amplifier

* Loop break
lbreak out inn 1e15
cbreak inn test 1
vtest test 0 dc 0 ac 1

* Oscillator on OUT, its clock output loaded as in the macro
xosc vdd 0 en nbias out clk clk_b osc_out oscillator
cosc osc_out 0 20f

* Unit PMOS stack of the core's mirror
.subckt amplifier_unit VDD PBIAS PCASC OUT
XM MID PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC OUT PCASC MID VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends amplifier_unit

* Start the operating point in the reference's running state, not at zero
.nodeset v(pbias)={vdd-1.2} v(pcasc)={vdd-1.4} v(nbias)=0.6 v(xref.gate)=0.45

.control
set num_threads=1

* Operating point, refused if the reference sits in its zero state
op
let nbias_op = v(nbias)
let offset_op = (v(out) - v(inp))*1e3
set offset_mv = "$&offset_op"
if nbias_op lt 0.4
  echo "error: reference not running at the operating point, NBIAS $&nbias_op V"
  quit 1
end

* Return ratio
ac dec 40 1m 100Meg
let a = -v(out)/v(inn)
let a_db = db(a)
let a_deg = cph(a)*180/pi
meas ac ugf when a_db=0 fall=last > /dev/null
meas ac phase_ugf find a_deg at=$&ugf > /dev/null
meas ac gain_low find a_db at=1m > /dev/null

* Figures
let phase_margin_deg = 180 + phase_ugf
let ugf_khz = ugf/1e3
let dc_gain_db = gain_low
echo "phase_margin_deg = $&phase_margin_deg"
echo "ugf_khz = $&ugf_khz"
echo "dc_gain_db = $&dc_gain_db"
echo "offset_mv = $offset_mv"
.endc
.end
