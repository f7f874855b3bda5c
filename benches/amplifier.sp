Taflo amplifier as a follower with its oscillator load
* ----------------------------------------------------------------------------
* amplifier.sp  Follower loop gain, phase margin, offset and balance
* ----------------------------------------------------------------------------
*
* The reference biases the amplifier, which runs as a unity-gain follower
* with OUT fed back to INN and loaded by the oscillator's CTRL input. The
* loop is broken for AC by a 1e15 H inductor from OUT to INN and a 1 F
* capacitor from INN to the test source, so DC closes the loop and AC sees
* it open. The return ratio is A = -v(out)/v(inn).
*
* CHOP and CHOP_B are held static, first with CHOP low, then with CHOP
* high, and each figure is the worse of the two phases. The phase margin
* is taken at the follower's operating point, OUT = 0.46 V. The balance
* (balance_mv, X less the diode node MIRROR) and the input offset
* (offset_mv, INN less INP) are what chopping cannot remove. Each is the
* largest over OUT from 0.7 to 1.2 V, which holds the ring's 4 MHz CTRL
* at every corner (0.74 to 1.11 V on the oscillator bench): a source in
* the feedback path shifts OUT above INN by 0.24 to 0.74 V.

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

* Chopper phase, static in each run, through 10 kOhm as from the divider
vchop chop_source 0 dc 0
vchop_b chop_b_source 0 dc {vdd}
rchop chop_source chop 10k
rchop_b chop_b_source chop_b 10k

* Amplifier under test
* Hold released, as the divider leaves it once running
rhold 0 hold 10k
xamp vdd 0 en hold nbias inp inn chop chop_b out amplifier

* Loop break, with the DC shift of OUT
lbreak out shift 1e15
vshift shift inn dc 0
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

* Supply value for the control section
.csparam supply_v = {vdd}

* Start the operating point in the reference's running state, not at zero
.nodeset v(pbias)={vdd-1.2} v(pcasc)={vdd-1.4} v(nbias)=0.6 v(xref.gate)=0.45

.control
set num_threads=1

* Worst figures over the two phases, kept in the constant plot
let offset_op = 0
let balance_op = 0
let margin = 0
let balance_worst = 0
let offset_worst = 0
let balance_low = 0
let balance_high = 0
let offset_low = 0
let offset_high = 0
let index = 0
let chop_v = 0
let chop_b_v = 0
let phase_margin_deg = 1000
let ugf_khz = 0
let dc_gain_db = 1000
let offset_mv = 0
let balance_mv = 0
let phase = 0

while phase lt 2
  * Phase, CHOP low first
  let chop_v = phase*supply_v
  let chop_b_v = supply_v - chop_v
  alter vchop dc = $&chop_v
  alter vchop_b dc = $&chop_b_v

  * Operating point, refused if the reference sits in its zero state
  op
  let nbias_op = v(nbias)
  if nbias_op lt 0.4
    echo "error: reference not running at the operating point, NBIAS $&nbias_op V"
    quit 1
  end
  let offset_op = (v(out) - v(inp))*1e3
  let balance_op = (v(xamp.x) - v(xamp.mirror))*1e3

  * Return ratio
  ac dec 40 1m 100Meg
  let a = -v(out)/v(inn)
  let a_db = db(a)
  let a_deg = cph(a)*180/pi
  meas ac ugf when a_db=0 fall=last > /dev/null
  meas ac phase_ugf find a_deg at=$&ugf > /dev/null
  meas ac gain_low find a_db at=1m > /dev/null
  let margin = 180 + phase_ugf
  echo "phase $&phase: margin $&margin deg, crossover $&ugf Hz, offset $&offset_op mV, balance $&balance_op mV"
  if margin lt phase_margin_deg
    let phase_margin_deg = margin
  end
  if ugf/1e3 gt ugf_khz
    let ugf_khz = ugf/1e3
  end
  if gain_low lt dc_gain_db
    let dc_gain_db = gain_low
  end

  * Balance and offset over the CTRL range
  dc vshift 0.24 0.74 0.05
  let balance_sweep = (v(xamp.x) - v(xamp.mirror))*1e3
  let offset_sweep = (v(inn) - v(inp))*1e3
  let balance_worst = 0
  let offset_worst = 0
  let index = 0
  while index lt length(balance_sweep)
    if abs(balance_sweep[index]) gt abs(balance_worst)
      let balance_worst = balance_sweep[index]
    end
    if abs(offset_sweep[index]) gt abs(offset_worst)
      let offset_worst = offset_sweep[index]
    end
    let index = index + 1
  end
  let balance_low = balance_sweep[0]
  let balance_high = balance_sweep[length(balance_sweep)-1]
  let offset_low = offset_sweep[0]
  let offset_high = offset_sweep[length(offset_sweep)-1]
  echo "phase $&phase: over OUT 0.7 to 1.2 V balance $&balance_low to $&balance_high mV, offset $&offset_low to $&offset_high mV"
  if abs(balance_worst) gt abs(balance_mv)
    let balance_mv = balance_worst
  end
  if abs(offset_worst) gt abs(offset_mv)
    let offset_mv = offset_worst
  end
  let phase = phase + 1
end

* Figures
echo "phase_margin_deg = $&phase_margin_deg"
echo "ugf_khz = $&ugf_khz"
echo "dc_gain_db = $&dc_gain_db"
echo "offset_mv = $&offset_mv"
echo "balance_mv = $&balance_mv"
.endc
.end
