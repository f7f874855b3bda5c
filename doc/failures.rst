..
   ----------------------------------------------------------------------------
   failures.rst  Design failures met, with cause and fix
   ----------------------------------------------------------------------------

=======================
Taflo design failures
=======================

Each failure below was met in simulation while the design was worked out.
The section gives the block, what was seen, its cause and the fix that was
kept. Its figures come from those development runs in ngspice, of the
schematic unless a note names the extracted core, not from the CI run,
which does not make them again.

1. Reference
============

1.1 Slow settling of the bias lines
-----------------------------------

With a single diode-connected PBIAS unit and a 1.9 MΩ cascode resistor the
reference took 16 to 28 µs to settle. The resistor's 1.2 pF to substrate
and the core's gate load on a 2 MΩ node made a pole at 5.7 µs. Two diode
units through 0.95 MΩ and a narrow left branch bring the pole to about 2 µs
and the settling to 6 to 10 µs.

1.2 Late start of the cascodes
------------------------------

The start-up kick pulled PBIAS alone, so the cascodes stayed off while
PCASC followed slowly through the cascode resistor. The kick now pulls both
lines.

1.3 A weak start-up injector
----------------------------

A weaker PBIAS injector (L = 20 µm) failed the first operating point at
ss_cold with a time step too small. That variant was dropped.

1.4 Single wide devices off by the narrow-width effect
------------------------------------------------------

Drawn as one device of the total width, the right side (W = 64 µm) carried
26 % more current than 32 units of W = 2 µm at tt, 39 % more at ss_cold
and 15 % more at ff_hot at the same bias, which moves K and so I. As 32
fingers of the total width (nf = 32) it matched at tt but was 6 % strong at
ss_cold and 4 % weak at ff_hot, because the kit shifts the threshold at a
corner by the total width. A single PMOS diode of W = 2 µm carried about
half of two units of W = 1 µm. Each merged device is now one instance
with m and mult set to its number of units, which gave exactly the units'
current at all three corners (operating points of single devices).

1.5 Kick overshoot after the merge
----------------------------------

With the units merged and R_CASCODE in narrow high poly, the loop's small
signal time constant fell from 2.2 to 1.5 µs at tt and from 2.6 to 1.7 µs
at ff_hot, but the enable time was still 5.8 µs at tt and 6.4 µs at
ff_hot. The kick pulled PBIAS to 0.2 V within 0.3 µs and ended only when
NBIAS reached the threshold of its sense device, 0.6 µs after EN, with the
unit current at 8 to 12 times its final value. Injectors of L = 12 µm cut
that peak to 3 to 8 times but not the time (6.1 to 6.6 µs), and injectors
of L = 20 µm failed the operating point at ss_cold as in 1.3. The kick now
stops on a unit copy of PBIAS.

1.6 Loop stalled without a lift of GATE
---------------------------------------

A kick stopped on PBIAS alone left GATE to charge from the left branch's
65 nA into the right side's 0.45 pF of gate, and the enable time rose to
16 to 20 µs. Followers on KICK now lift GATE and NBIAS during the kick.
With GATE lifted alone, NBIAS settled 4.6 to 5.4 µs after EN.

1.7 Long injectors loading KICK
-------------------------------

With the PBIAS and PCASC injectors at L = 16 µm, their gates took charge
from KICK's 50 fF capacitor at EN, KICK fell from 1.62 to 1.15 V at
ss_cold, and the GATE follower lifted GATE to only 0.4 V. The injectors are
now L = 0.5 µm, and one long switch at their foot, gated by EN, sets the
slew of PBIAS.

1.8 Charge on STOP
------------------

STOP fell to −0.4 to −0.5 V at EN and while PBIAS fell, from the clear
device's channel charge and from the sense device's gate charge, and the
sense had to return that charge before STOP could rise, so PBIAS
overshot. Minimum devices (L = 0.15 µm) for the clear and for KICK_END cut
the peak unit current at ff_hot from 3.4 to 2.8 times its final value,
and the slower slew of 1.10 brings it to 2.0 times.

1.9 A narrow sense device
-------------------------

A sense device of W = 0.42 µm stopped the kick at about 0.7 times the
final unit current at ss_cold, where the narrow-width effect makes it
strong (a W = 0.5 µm device carries 0.99, 1.57 and 0.79 times a W = 1 µm
unit's current at tt, ss_cold and ff_hot), and the loop then needed
3.4 µs from EN there. A unit copy (W = 1 µm) gives 2.4 µs, at 8 % more
loop time constant for its gate.

1.10 Foot switch of L = 20 µm
-----------------------------

The foot switch sets the slew, and the slower the slew the closer the kick
ends to the final state. At L = 20 µm the transient's operating point
failed at ss_cold (time step too small), as in 1.3. At L = 14 to 19 µm it
did not, and L = 19 µm gave enable times of 0.5, 2.7 and 3.2 µs at tt,
ss_cold and ff_hot.

2. Amplifier
============

2.1 Overshoot on large steps
----------------------------

With the second stage at the tail current (100 nA) its gate node fell to VSS
on large input steps and OUT overshot by 40 %. The second stage now runs at
1.5 times the tail current (150 nA).

2.2 Chopper charge between the pins
-----------------------------------

The first chopped cut, with minimum switches wired straight to INP and INN
and the L = 2 µm second stage, left a chopped offset sigma of 0.20 mV on ten
seeds at tt, a charge sigma of 0.07 fC per period on the pins, and a
systematic 0.15 fC per period from VREF to VFVC once INN saw a string like
R_H. The channel charge split differently on C_H and on the string, and the
pair drains, which swap between the X and MIRROR levels at each toggle,
pumped their capacitance times the first stage's imbalance into X.
Always-on isolation devices on both pins brought the systematic charge
under 0.01 fC and its sigma to 0.03 fC per period. Stage 2, bias and load
units of L = 8 µm halve the imbalance's slope with OUT and cut its spread.

2.3 Chopper bench read too early
--------------------------------

The chopper bench first read the offset at 8 to 10 µs, but the follower
settles with a time constant of about 3 µs through the zero resistor's
doublet, and one seed read 0.47 mV against 0.79 mV settled. The bench now
reads over 20 to 24 µs. Capacitance added on the pair gates halved the
charge sigma but made the gates a 9 MΩ switched resistor between VFVC and
VREF, and was dropped.

3. Core
=======

3.1 R_H read low at code 63 with high passives
-----------------------------------------------

The hold-source current settles through the strips' substrate capacitance
with a time constant of about 1 µs, and a 6 µs level left 0.4 % of the step
in the reading. Each level of ``core_values`` is now held for 16 µs.

3.2 Node B too soft without strip capacitance
---------------------------------------------

The kit's generic-poly model has no capacitance to substrate, so node B
jumped ±15 mV at every switch edge. An estimate of the strip capacitance
(17.9 fF at each end of every R_G strip) is part of the schematic until the
layout is extracted, and B now moves ±3 mV.

3.3 Charge lost while both steering switches conduct
----------------------------------------------------

While CHARGE and CHARGE_B overlap, C fills only to I_F times the B switch's
resistance and the rest of I_F goes to B, about 0.18 % of charge per
nanosecond of overlap. A weaker B switch (L = 0.5 µm) made the loss larger
(−0.47 % against −0.27 %) through its own channel charge and was dropped.
The divider keeps the overlap between 0.6 and 1.2 ns over the corners
(``make_ns`` of its bench).

3.4 Pair currents read from single samples
------------------------------------------

On the extracted core the hold current of ``core_values`` alternated by
tenths of a nA between consecutive time points, and the mirror ratio of the
three rotation states, each read from one sample, scattered by 0.25 % at
ss_cold and code 63 against 0.03 % at tt. The bench now averages every
reading over the 0.5 µs before its point, and holds each rotation state
8 µs so that B settles through R_G's strip capacitance.

3.5 Trim range moved by the rotation and by extraction
------------------------------------------------------

With the rotation, ff with high passives needed code 0.51 by the design
equation, which leaves nothing for mismatch. Shortening both strips by
0.8 % moved every corner up by 0.8 code, and the extracted core then moved
the frequency down by 0.4 % and ff_hot back to codes 0.24 to 0.42 on five
seeds. Both strips are now 1.8 % shorter than in the first cut (R_H
108.57 µm, R_G 218.69 µm), and the end corners need codes 0.81 to 1.07
(ff_hot) and 61.4 to 61.79 (ss_cold) on five seeds of the extracted core.

3.6 Steps over 1 % at the carries
---------------------------------

Fifteen steps of every corner were 1 % of the range centre or more, the
largest 1.142 % (ss with low passives, code 31 to 32, schematic). They were
the carries over two bits or more. At code 31 one bypass switch conducts
and at code 32 five do, so four more switch resistances entered each
string. A unit step is 0.99 % of the range centre, so a carry may add only
about 1 % of a step. The six bypass switches of each string were equal
(R_H 1.2 µm, R_G 4 µm), so the R_H switches added about 1.3 times the
resistance that M times the R_G switches took off.

The R_H switches are now 2.1 µm wide, so that each has about M times the
resistance of its R_G partner and the pair cancels in R_EFF at every code.
Runs of ``core_values`` at codes 0, 15, 16, 30 to 33, 47, 48 and 63 at
ss with low passives gave a largest step of 1.0005 % at 2.0 µm, 0.9955 %
at 2.1 µm and 0.9974 % at 2.2 µm (schematic). The R_H switches sit higher
in their string than the R_G switches in theirs, so they see less gate
drive and need a little more than half the width. The cancellation also
lifts one code from 0.990 to 0.995 % of the range centre, because the
switches no longer add to R_EFF at code 0. Over all 64 codes at the eleven
corners of ``make span`` (schematic) the largest step is now 0.997 %, and
no step is 1 % or more.

4. Oscillator
=============

4.1 Crowbar current in the output restorer
------------------------------------------

A starved inverter followed by an inverter or a NAND, and later a Schmitt
trigger with starved feedback, drew 0.3 to 1 µA of crowbar current at
ff_hot, and the Schmitt trigger sat in a static fight. A Muller C-element on
RING1 and RING4 with a starved keeper replaced them. Each of its switching
events is started by one slow ring node while the other holds the opposite
stack off.

4.2 Mirror ratio three times off
--------------------------------

A single W = 6 µm PMOS diode against W = 1 µm starving devices gave a
ratio three times off through the narrow-width effect. The mirror is made
of repeated units of one width.

4.3 Floor too close to the range
--------------------------------

With a 1:1 mirror the floor frequency reached 2.4 MHz at ss_cold, too close
to the 2.5 MHz bottom of the range. The V-to-I branch now carries twice the
stage current.

4.4 Short first clock pulse
---------------------------

An enable switch at the V-to-I drain dumped charge onto the PMOS diode node
at enable and gave a 36 ns first clock pulse at ff_hot. Pull-ups on the bias
lines made start-up slow instead. The switches now sit at the resistor's
foot and at the floor unit's drain, with no pull-ups.

5. Divider
==========

5.1 Counter steps lost in the closed loop
-----------------------------------------

With CLK_B made from CLK by an inverter, the master-slave flops on the
falling edge of CLK lost or doubled states in the closed loop: the charge
window held three or five cycles in a third of the converter periods at
tt, and the loop never locked. Both latches of a flop were open for an
inverter delay at each clock edge, and ngspice's time steps of 1 to 5 ns
spanned that overlap. Weak keepers, and a local non-overlap generator with
gaps of a few gate delays, still failed at steps of 2 to 5 ns. The
oscillator now makes two non-overlapping phases from its ring taps (CLK
and CLK_B, each about 30 % of a period, with gaps of two stage delays or
about 50 ns), and the flops are clocked inverters that store on their
output nodes with no keeper.

5.2 Trapezoidal ringing on the flop nodes
-----------------------------------------

With the trapezoidal rule every node of the flops rang from step to step
after each clock edge, and a latch settled to the wrong state when a step
spanned the edge. The loop benches use Gear integration.

5.3 Divider state at time zero
------------------------------

A bench whose clock ran before EN rose left the slave node of each flop at
an arbitrary value from the operating point, because the slave is open only
while CLK_B is high. A second clear transistor pulls the slave node low
while EN is low, so the clear no longer depends on the clock.

5.4 Rotation counter flipped by coarse time steps
-------------------------------------------------

The first rotation counter was a ring of static flops, each latch with a
clocked keeper, on phases that came once per converter period (S2 with CLK
for the masters, S1 with CLK for the slaves). In the closed loop its state
stopped being one-hot within a few periods, two pairs fed VREF at once, and
the loop fell to the ring's floor frequency. In the lock bench's time steps
of up to 20 ns a step spanned the slave's clock edge, and the kick through
the slave stage's gates flipped the master latch. With a 1 ns step limit
the same circuit worked. The counter's flops are now the Johnson
counter's own cell, clocked every VCO cycle on CLK_B and CLK, with an input
that holds their own output except in S1, so every node is refreshed each
cycle and stores on a driven gate.

The divider was then rebuilt with a two-bit counter, a rotation counter
that counts modulo 3 once per converter period and gates that take each
switch pair's partner as an input (section 13 of the plan). The notes
below come from that work, schematic divider and extracted core.

5.5 Rotation nodes leaking at the ring's floor
----------------------------------------------

With L = 0.15 on the clocked PMOS of the rotation flops and on the clear
PMOS, the divider on a 1.1 us clock (the ring's floor at ff_hot) at ff and
70 C lost its count: a slave's stored low rose through the inverter
threshold within 2 us, the state fell from pair 2 back to pair 1, and the
rotation ran 1, 2, 1, 2. An off PMOS whose series partner is on leaks
about a nanoampere there. Those devices now have L = 0.5, and the worst
stored low rises by 35 mV in a period (development run at 1.98 V). The
counter's master clock PMOS went from L = 0.15 to 0.3 for the same
reason: its stored low reached 0.65 V by the time its slave closed, and
now reaches 0.5 V.

5.6 Divider over its power budget
---------------------------------

The first cut of the new divider drew 0.41 uA at 4 MHz with its loads at
tt (0.74 uW against 0.7). A run with each group of devices on its own
supply source showed the chopper's two lines at 84 nA and the bit 1
inverter at 35 nA, most of it charging the L = 2 delay inverter that made
CHARGE_B lag CHARGE. CHARGE_B is now NOR(BIT1, CHARGE), which breaks
before it makes at both ends of the window with no delay stage, the
chopper gates use minimum PMOS, and the RESET and TRANSFER drivers are
minimum width: 0.67 uW. The NOR removes the 0.8 ns overlap at the start
of charge, and with it a loss of 0.17 % of the window's charge (converter
bench at tt, charge_error_pct from -0.19 to -0.02 %).

5.7 Pair break over a whole CLK phase
-------------------------------------

A variant that held every selection gate low for the whole CLK phase in
S1, a gap of 76 ns at 4 MHz, took the open pairs' drains from 0.47 to
1.62 V, into the cascodes' triode region (vref_charge deck at tt, 1.8 V,
27 C). The charge then rides on the units' gate capacitance to PBIAS and
PCASC. The deck read 0.38 fC from VREF, so the row itself did not catch
it, but the bias lines of all six units take each such kick. The kept
gates make each gap one gate rise, 0.7 to 1.9 ns over the corners, and
the drains move by about 10 mV.

5.8 Sixteen dividers in one deck
--------------------------------

The first rotation bench put one divider a start in one deck, eighteen in
all. ngspice spent 81 s in subcircuit expansion alone, against 0.5 s for
the divider bench's one divider, and the run took 436 s. The bench now
runs one divider sixteen times, each start set by .ic lines that take
their values from parameters, in 53 s.

5.9 Fault run voided at ff_hot
------------------------------

With the planted TRANSFER decode in S1, the rotation's masters and slaves
were open together and the selection stopped moving at ff_hot, so the
divider bench's measures of the selection gaps found no edge and the run
gave no figure at all. The bench now marks a pair that does not move as a
selection error with a 1000 ns gap, which fails the gap charge row, and
divider_gap reads the overlap as before.

6. Loop benches
===============

6.1 Frequency error and noise from coarse time steps
----------------------------------------------------

With the default charge tolerance (10 fC) a time step spanned the switch
edges of the converter. The locked frequency came out 0.25 % high and the
frequency of single converter periods scattered by 0.15 %. A charge
tolerance of 1 fC brought the error down, and the step bench, whose band
of 1 % of a four-code step is 0.025 to 0.1 % of frequency, ran at 0.1 fC.

The largest time step matters as much. Six runs of 30 µs from one start
near lock (tt, code 22, extracted core) were compared on their
modulation-cycle means, as their scatter about a smooth fit and their mean
at 25 µs against the run at 0.1 fC and 20 ns.

The table below gives the six runs.

=============  ==========  =========  ===========  ========
Tolerance      Largest     Scatter    Mean at      CPU time
               step                   25 µs
=============  ==========  =========  ===========  ========
1 fC           20 ns       0.054 %    +0.21 %      161 s
1 fC           3 ns        0.017 %    −0.06 %      164 s
1 fC           2 ns        0.025 %    −0.08 %      182 s
1 fC           1 ns        0.006 %    +0.01 %      222 s
0.1 fC         20 ns       0.006 %    reference    255 s
0.1 fC         2 ns        0.007 %    +0.01 %      255 s
=============  ==========  =========  ===========  ========

The lock bench, which the trimmed bench runs, now takes steps of at most
3 ns at 1 fC, for a third of the scatter at the same CPU time. The step
bench took steps of at most 1 ns at 1 fC, which at tt was as quiet as
0.1 fC and 13 % cheaper. At ff_hot it was not (6.10), and the step bench
now runs at 0.1 fC and 1 ns.

6.2 Output edges between time points
------------------------------------

The output's sub-ns edges fall between time points, so a converter period
timed on OUT scattered by 0.08 %. The step bench times periods on the first
ring node, whose 20 ns edges are resolved, with 0.3 V of hysteresis against
kicks near the threshold.

6.3 Mismatch draws of the calibration bench
-------------------------------------------

Under mismatch the code picked from the core's block bench gave 3.71 to
4.09 MHz in the loop, because the block bench drew the mismatch of its own
load transistors before the core, so its core differed from the core in
the loop. The block bench now places the reference and the core first, in
the order of the macro.

6.4 Charge tolerance changed during a run
-----------------------------------------

Starting the step bench at a charge tolerance of 1 fC and tightening it
to 0.1 fC after lock, with ngspice's ``stop`` and ``resume``, ended the
run at the stop with ``Too many iterations without convergence``. The step
bench runs at 0.1 fC throughout.

6.5 Loop too slow at ff_hot
---------------------------

The step bench at ff_hot, code 2 (extracted core, 1 fC and 1 ns) gave no
figure, because the levels before the step and after the return differed
by more than 1 % of the step. Its modulation-cycle means show why. The
loop settled as one exponential with a time constant of 13 to 15 µs
(fits over the acquisition, the step and the return), so that at 53 µs
it was still 1.2 % below its settled 3.93 MHz, and by that time constant
a four-code step would need about 64 µs to come within 1 % of the step,
past the 50 µs of step_settle. The oscillator bench gives the main cause.
Its gain at 4 MHz is 5.1 MHz/V at ff_hot against 7.6 at tt and 10.5 at
ss_cold, and by the design equations the op-amp's g_m1 (a high-poly R_S,
hot) and the converter's gain at low codes are lower there too. The
time constant put the loop's crossover at ff_hot and code 2 near 11 kHz.
The trimmed bench reads the loop at 46 to 55 µs, so at ff_hot it read
the frequency low, by about 1.2 % if the loop at code 1 settles as the
step run at code 2 does. That estimate is about half of the 2.2 % of
model_agreement there, and trim_spread takes the difference between the
residuals of its two runs, at the point and at 1.8 V and 27 °C. The
tighter time steps of 6.1 do not change it: the trimmed bench at 70 °C
and 1.98 V read −1.058 % with them, against −1.003 % before.

The fix is a smaller C_C, which raises the loop gain at every corner.
Step runs at the slowest point (ff_hot, code 2) and at the fastest
(ss_cold, code 57) were made for three values.

The table below gives the overshoot and settling time of those runs.

=======  =============  ================  ==================================
C_C      Time constant  ff_hot, code 2    ss_cold, code 57
         ff_hot, code 2
=======  =============  ================  ==================================
1.6 pF   13 to 15 µs    no figure         2.66 %, 26.6 µs (commit 33d51fe)
1.07 pF  7 to 10 µs     no figure         0.85 %, 18.3 µs
0.8 pF   6.5 to 7.5 µs  1.13 %, 37.1 µs   0.70 %, 15.6 µs
=======  =============  ================  ==================================

Overshoot and settling fall together at ss_cold, so the faster loop is
still far from its phase margin limit there. C_C is now 0.8 pF.

The trimmed bench, which reads the loop at the same times, then read the
point at ff_hot, 70 °C and 1.98 V at 4.007 MHz in place of 3.903 MHz,
with model_agreement at 0.43 % in place of 2.2 % and a drift of −0.68 %
in place of −1.06 % (clean-clone run of commit 8abbfb8). The loop read
before it settled was the larger part of both misses.

6.6 Start near lock from an operating point
-------------------------------------------

To skip the acquisition, a lock run was started from the operating point
with EN high and the locked CTRL and VFVC set as initial conditions. The
converter has no consistent operating point. The divider sat in the charge
state, so A rose to 1.32 V with no path for I_F, B fell to 0 V, and the op-
amp's first stage, unbalanced by the set VFVC, left X at 0.67 V against
0.53 V locked. The first transfer moved VFVC from 0.46 to 0.88 V, the
reference lines were kicked, and the loop took 20 µs to come back, as long
as the acquisition that it was meant to skip. The benches start from EN.

6.7 Creep before the step at tt
--------------------------------

In the clean-clone run of commit 8abbfb8 the step bench gave no figure at
tt and code 2 (5.14 MHz). The level in the 6 µs before the step and the
level after the return differed by 0.06 % of frequency against a band of
0.053 % (1 % of the step): after the main acquisition the loop still crept
by about 0.01 % over the last 10 µs before the step at 62 µs. The step
now comes at 75 µs and the return at 123 µs, and a development run at tt
and code 2 then gave 0.45 % overshoot and 31.8 µs of settling. A step run
at ss_cold and code 2 took about 30 minutes in CI, at signoff's default
limit, so the step bench now has 45 minutes. With the later step that
point took about 35 minutes alone and gave 0.21 % and 33.4 µs.

6.8 Looser solver settings
--------------------------

To cut the CPU time of the loop benches, the lock bench at tt and code 22
(extracted core, 55 µs, as the trimmed bench runs it) was run with one
solver setting changed at a time and read on its last three modulation
cycles.

The table below gives the runs, all on this machine at the same time.

==================  ========  ==========  ============
Setting             CPU time  Frequency   Against base
==================  ========  ==========  ============
base (3 ns, 1 fC)   210 s     4.0246 MHz  reference
trtol = 15          117 s     4.0356 MHz  +0.27 %
trtol = 30          99 s      4.0332 MHz  +0.21 %
reltol = 2e-3       118 s     4.0332 MHz  +0.21 %
largest step 10 ns  218 s     4.0326 MHz  +0.20 %
bypass = 1          150 s     4.0303 MHz  +0.14 %
==================  ========  ==========  ============

Every cheaper setting moved the frequency by 0.14 to 0.27 %, against a
model_agreement limit of 0.5 % and a step band of 0.025 to 0.1 %, and
bypass also moved the lock time from 35.2 to 39.0 µs. None was taken.
Eight copies of a 10 µs run at once took 24.1 s of CPU time each against
22.6 s for two, so the loop's cost does not come from sharing the
machine. It is about 5 CPU-seconds per µs once locked, 155 time points
per VCO period.

6.9 Repeated loop runs of the trimmed bench
-------------------------------------------

Every point of the trimmed bench ran two loop runs, one at the point and
one at 1.8 V and 27 °C for the drift. The second is the same run for the
four points of a corner and for both temperatures of a mismatch sample,
so 18 of the 36 loop runs repeated another. The bench now names that run
by its deck (the cells' text in place of their path, without comments),
and the first point to need it runs it beside the point folders while
the others wait on a lock and read its frequency. The tt corner of the
bench (four points and six mismatch runs) then ran 14 loop runs in place
of 20, 3,636 CPU-seconds and 790 s of wall time (development run). Its
first version wrote the shared frequency as NumPy's repr, which no point
could read back, so the test's stand-in for the lock figures now returns
NumPy scalars as ``post.lock`` does.

6.10 Wander of the step levels at ff_hot
----------------------------------------

In the clean-clone run of commit b3327b1 the step bench gave no figure at
ff_hot, codes 30 and 57, because the levels before the step and after the
return differed by more than the band. At code 30 they differed by
1.87 kHz against a band of 1.07 kHz (1 % of a 107 kHz step, 0.038 % of
frequency). The modulation-cycle means at ff_hot wandered by about 0.1 %
with a period near 20 µs, a standard deviation of 0.03 to 0.06 % over
each level's span, against 0.005 to 0.015 % at tt and ss_cold once
settled. The same start at ff_hot and code 30 was run to 80 µs with one
setting changed at a time.

The table below gives those runs, read on the modulation-cycle means
from 40 µs.

==================  ========  ==========  ==========================
Setting             CPU time  Mean        Means after 50 µs
==================  ========  ==========  ==========================
1 fC, 1 ns          367 s     2.8373 MHz  wander by ±0.1 %
1 fC, 0.5 ns        660 s     2.8390 MHz  settle smoothly
0.1 fC, 1 ns        538 s     2.8389 MHz  settle smoothly
0.1 fC, 3 ns        447 s     2.8381 MHz  wander by ±0.03 %
==================  ========  ==========  ==========================

The wander is numerical. The two tighter settings agree within 0.005 %,
and 1 fC at 1 ns also read the level 0.06 % low. The step bench now runs
at 0.1 fC and 1 ns, the cheaper of the two, which costs about 47 % more
CPU time. In the clean-clone run of commit 67afe6e the step rows were
met at eight points, ff_hot among them, and the run at ss_cold and code 2
had not finished after the bench's 60 minutes. In the clean-clone run of
commit abc412d, with 90 minutes, that run took 40 minutes and met both
rows (0.19 %, 34.2 µs). The lock and trimmed
benches stay at 1 fC and 3 ns. Their error at ff_hot was not measured,
and the step deck at 1 fC and 1 ns read 0.06 % low there.

7. Benches
==========

7.1 Measure lines taken as figures
----------------------------------

ngspice's ``meas`` prints ``name = value`` lines, which signoff reads as
figures. The block benches sample the waveforms with ``let`` on a
linearized grid, or send ``meas`` output to ``/dev/null``.

7.2 Ringing of ammeter currents
-------------------------------

The trapezoidal method made the ammeter currents of the reference bench ring
at every time step after the EN edge, so the enable time read 97 µs. The
bench uses the gear method.

7.3 Bias stand-in disturbed by the hold steps
---------------------------------------------

An ideal-source stand-in for the reference read R_H 0.06 % low, because the
test steps disturbed its bias. With the real reference the two-point R_H
agrees with a DC check to 1e-4.

7.4 Charge leaving VREF read at a ramping instant
-------------------------------------------------

Bench ``vref_charge`` read about 2 fC a period on the extracted core (1.78
to 2.01 fC over the corners) against 0.54 fC on the schematic. It took the
charge as T times a quiet current, read 100 ns into each charge window,
less the mean current. At that instant the two FEED pairs ramp with A at
about 0.4 mV/ns, and the drawn core couples each pair node to VREF with
0.56 to 1.38 fF, which the schematic did not carry. Read at other instants
of the period, the same run at tt, 1.8 V and 27 °C gave 1.88 fC up to
450 ns into the window and 0.39 to 0.60 fC between 600 and 900 ns, where
FEED sits on B and nothing moves. The coupled current returns within each
period, so it is no charge taken from VREF.

The bench now runs each point twice, with the divider rotating the pairs
and with pair 1 held on VREF through 1 Ω, and takes T times the difference
of the two mean currents over one rotation cycle. At tt the charge is 0.35
to 0.68 fC (development run of the extracted core), and a window of two
rotation cycles gave the same to 0.03 fC.

7.5 Hold line of the chopper bench on INP's capacitor
-----------------------------------------------------

When the amplifier gained its HOLD pin, the chopper bench tied it to a
net named hold that was already INP's hold capacitor, fed from 0.46 V
through 10 kOhm. The new 10 kOhm from that net to ground held INP and HOLD
near 0.23 V. It was found by reading the bench, not by a run. The
amplifier's HOLD pin now has a net of its own (release), tied to ground
through 10 kOhm.

8. Model
========

8.1 Loop read before it settles at ff_hot, 0 °C, 1.62 V
-------------------------------------------------------

The trimmed bench at ff_hot, 1.62 V and 0 °C (code 1, extracted core)
read 4.0704 MHz against 3.9976 MHz by the fitted model without the VREF
charge, a miss of 1.79 %. The lock bench run for 60 µs at the same point
and code gave a lock time of 47.7 µs, and its modulation-cycle means
were still falling at the end.

The table below gives those means.

==========  ==========
Middle      Mean
==========  ==========
30.6 µs     5.1393 MHz
38.3 µs     4.3993 MHz
46.8 µs     4.1198 MHz
49.7 µs     4.0727 MHz
52.6 µs     4.0505 MHz
55.6 µs     4.0263 MHz
==========  ==========

The acquisition overshoots from the ring's floor to 5.14 MHz and then
settles slowly at that corner, where the ring's gain is lowest. The
trimmed bench reads its loop over 46 to 55 µs, so it reads that tail and
not the locked frequency, which the last means put near 4.0 MHz. The
miss is in the loop's reading, not in the model, and the same reading
sets ``f_trimmed`` and ``trim_spread`` there. A loop run that is settled
when it is read (a longer run at the slow corner, or an acquisition with
less overshoot) is needed, and ``model_agreement`` stays open at that
point.

8.2 Charge taken from VREF by the pair rotation
-----------------------------------------------

At ss_cold, 1.62 V and 0 °C (code 61, extracted core) the model without
the VREF charge read 3.9984 MHz against 4.0304 MHz from the loop, 0.79 %
low. Settled loops at tt read high in the same way (4.026 MHz from the lock
bench at code 22 against 4.016 MHz by the model). The ``vref_charge`` deck
with VREF held at the lock level of that point (0.602 V, I_R·R_H at code
61) in place of 0.47 V gave 0.734 fC per converter period. With that
charge the model gives 4.0324 MHz there, 0.05 % from the loop.

The model now carries the charge q. It lowers VREF by q·R_H/T, so the
locked frequency solves A/f = R_D − (q·R_H/(n·I_R))·f. Bench
``model_charge`` holds VREF at I_R·R_H of the searched code with the pairs
rotating, and q is T times the static I_R − V_REF/R_H of ``core_values``
less the source's mean current over one rotation cycle. Both currents are
means over the three pairs, so a pair's mismatch does not enter q. The
model bench runs it at 1.8 V and 27 °C, and the trimmed bench also at its
point. The 0.05 % above used the held-against-rotating charge of the
``vref_charge`` deck at the point, and the trimmed bench has not been run
whole at ss_cold with ``model_charge``.

The trimmed bench at ff_hot, 1.62 V and 0 °C with ``model_charge`` (commit
48f6b0d) searched code 2, with 0.488 fC at 1.8 V and 27 °C and 0.345 fC
at the point, and gave 3.9598 MHz by the model against 4.0065 MHz from the
loop, read while it settles as in 8.1 (lock time 46.0 µs in that run). The
miss there is 1.17 %. The same run's loop at 1.8 V and 27 °C, code 2, gave
3.9833 MHz against 3.9792 MHz by the model, 0.10 %. The bench took 23.3
CPU-minutes.

8.3 Amplifier slips hidden by the chopper
-----------------------------------------

Two slips in stage 2 of the amplifier moved the offset of ``core_values``
at tt from 0.006 mV to 0.207 mV (one of the three drive units left out)
and to −0.197 mV (the drive units at L = 4 µm), 0.1 % of frequency. The
balance of the first stage reaches the input at about 0.07 mV per mV, and
the chopper cancels the rest. Neither is a useful planted fault. A load
chopper switch on the wrong phase gives 102 mV at tt, and is the planted
fault ``fault_circuit_model``.

8.4 Charge run without the divider
----------------------------------

The model bench listed the reference, the core and the amplifier, and
ngspice stopped on the charge deck with an unknown subcircuit, because
only listed blocks reach the netlist. The bench now lists the divider.

8.5 Trimmed points past their time limit
----------------------------------------

Two single-point runs of the trimmed bench (ff_hot and ss_cold at 1.62 V
and 0 °C) ran past the bench's 20 minutes of wall time with 15.5 and 16.0
CPU-minutes each, while four other jobs shared the machine. Their point
loop runs had finished and gave the figures of 8.1 and 8.2. The limit is
now 30 minutes.

8.6 Model high at ff_hot with settled loop readings
---------------------------------------------------

The trimmed bench now ends each loop run once its reading agrees with
the one before it within 0.25 % (two spans of three modulation cycles).
In the clean-clone run of commit 830ce77 the ff_hot points ran to 58 to
76 µs and read 3.946 to 3.957 MHz at code 2, against 3.963 to 3.978 MHz
by the model, so ``model_agreement`` gave 0.54 to 0.69 % at three of the
four points and 0.15 % at 70 °C and 1.98 V. The loop at 1.8 V and 27 °C
read 3.962 MHz at 67 µs against the search's 3.979 MHz. Its
modulation-cycle means still fell by about 0.2 % every 9 µs there
(4.002 MHz at 46 µs, 3.969 at 54 µs, 3.958 at 62 µs), so the settled
frequency lies lower still. The model's VREF charge term (0.49 fC at
ff_hot, about +0.6 % of frequency) brought the model to the loop at
ss_cold (8.2), and at ff_hot it is not borne out. The cause was not
found in this run, and ``model_agreement`` stays open at ff_hot.

8.7 Model search under mismatch
-------------------------------

In the same run ``f_trimmed_mismatch`` gave 4.115 and 4.131 MHz on sample
1 at 0 and 70 °C (limit 4.12 MHz), 3.905 to 3.909 MHz on sample 2 and
3.926 to 3.937 MHz on sample 3. The search picked codes 20, 25 and 24
where the nominal die takes 23. Each sample's charge run gave a VREF
charge of −2.66, +2.17 and +1.35 fC, against 0.57 fC on the nominal die,
and the model moved each pick by two to three codes the wrong way.

The cause was the order of the charge deck's devices. Under mismatch
ngspice draws each device's deviation in the order of the netlist, and
``model_charge`` placed two NBIAS sinks and the divider before the core,
so its core was another die than the core of ``core_values`` and of the
loop (the slip of 6.3 again). The core now follows the reference, as in
the macro. A development run of the trimmed bench at tt on the three
samples then searched code 23 on each, and at 70 °C sample 1 gave
3.991 MHz (charge 0.62 fC, agreement 0.25 %) and sample 3 3.971 MHz
(0.57 fC, 0.31 %). Its other four points passed signoff's 30 minutes
while a clean-clone run shared the machine and gave no figure. That
clean-clone run, of commit 251050b, lost 8 of its 12 nominal trimmed
points to the same 30 minutes while it shared the machine with this one,
so the trimmed bench now has 45 minutes. ``vref_charge`` has the same order and
runs without mismatch, where the order draws nothing.

9. Search logic and its flow
============================

9.1 Unknown read on a concatenation
-----------------------------------

In Icarus, ``$isunknown({code, done})`` read true twice in one time step as
code_select fell, while each output alone read known in the same block.
The reset test counted two false unknown samples. It now tests each output
alone.

9.2 Code-pin check sampled too early
------------------------------------

The logic bench checked the code-pin mode in the same time step as
code_select rose, before done had followed, which gave one false failure.
The check now waits 1 ns after each change of code_select.

9.3 Settle wait timed from the wrong event
------------------------------------------

The logic bench timed the settle wait from the last change of the code,
which read 8 periods wherever the neighbour recount kept the same code.
It is now timed from each trial's start pulse.

9.4 Window tolerance at 2 MHz
-----------------------------

A fixed tolerance of ±0.01 reference periods on the count window failed
on the synchroniser's sampling at 2 MHz, where one clock cycle is 0.016
periods. The tolerance is now three clock cycles at the present
frequency.

9.5 Unparsed closing line of vvp
--------------------------------

vvp's "$finish called at" line was not parsed and the logic bench failed,
as it should on an unparsed line. The bench ends with ``$finish(0)``.

9.6 Ring frequency taken from the wrong corner
----------------------------------------------

The ring's highest frequency is not at ff_hot (7.59 MHz) but at ss_cold
(11.05 MHz, and 11.97 MHz at 1.98 V, a crossed point), schematic runs of
the oscillator bench. Timing the logic at ff_hot's figure would have left
it under-constrained. The SDC times the clock at 20 MHz, above every
corner.

9.7 Slowest Liberty view
------------------------

The first pick for the slow corner was ss_100C_1v60, but at 1.60 V the
kit's cells are slower cold (inv_2 0.034 ns against 0.027 ns at the first
table point, dfrtp_1 0.594 ns against 0.572 ns). The slow corner is
ss_n40C_1v60.

10. Line transient
==================

10.1 Loose tolerances in the line bench
---------------------------------------

To halve its cost, the line bench was run at 10 fC with time steps of at
most 10 ns in place of the lock bench's 1 fC and 3 ns. At tt the loop then
read 4.10 to 4.25 MHz at 30 to 40 µs, where it reads 4.04 MHz locked at
the lock bench's tolerances, and it wandered by 2 % after the return, so
the bench found no settling. The line bench runs at the lock bench's
tolerances and costs about 27 CPU-minutes at tt.

10.2 Zero-volt sense sources in the supply
------------------------------------------

The record of power by block first sensed each block's supply current
with a 0 V source between VDD and the block. A 4 µs run then took over
fourteen CPU-minutes where the same deck with 1 Ω sense resistors took
40 s, and the 60 µs run passed signoff's 30 minutes. The deck senses with
1 Ω resistors and reads their currents.

10.3 Sign-off past CI's time
----------------------------

A clean-clone run of commit 90cf2df was stopped after 34 minutes, still
in the trimmed bench. Each trimmed point ran a charge run of the model at
its own supply and temperature, which took about 15 minutes in that run
against about 1 minute at 1.8 V and 27 °C in a development run, before
its loop run, and the three line runs (17 to 28 CPU-minutes each) and
nine step runs were still to come, so the whole run would have passed
CI's 120 minutes. The trimmed points take the VREF charge from the
model's one charge run at 1.8 V and 27 °C, and the line transient runs
outside CI (``make line``).

The clean-clone run of commit 0572510 then showed where the trimmed bench
spends its wall time. Signoff gives each point a worker, and each point
ran its own loop and then waited for the loop at 1.8 V and 27 °C that
its corner shares, so after each wave of eight points only the two or
three shared runs worked while the other workers waited, and the step
runs, which queue behind the trimmed points, started late. Each point now
starts the shared run beside its own loop, so a wave takes one loop run
in place of two.

10.4 Step runs past CI's time on this machine
---------------------------------------------

The CI run of commit 22fbbca did not finish within its 120 minutes. On
the machine that CI runs on, a loop run costs about 9 CPU-seconds
per µs at the lock bench's tolerances (1 fC, 3 ns) during
acquisition, and the step bench's tolerances (0.1 fC, 1 ns) cost about
19 CPU-seconds per µs there and 35 to 40 once locked at 4 MHz, two to
three times the figures of 6.1 and 6.10. A step run of 171 µs therefore
took one to two hours, and at ss_cold and code 2, where the loop runs at
about 7 MHz, longer.

The step bench now runs each span until the loop has settled (taflo.step,
held at ngspice's prompt between looks). In a development run at tt and
code 30 it stepped at 57 µs, returned at 84 µs and ended at 105 µs, in
place of 75, 123 and 171 µs, and gave 0.72 % and 16.7 µs after about 65
CPU-minutes. Even so a single run needs about an hour, and the nine runs cannot share
CI's 120 minutes with the other benches, so the step bench runs outside
CI (``make step``) and the step rows are listed in ``signoff/pending``.

10.5 Cheaper tolerances and starts tried for the step bench
-----------------------------------------------------------

Three ways to cut the cost of a step run were tried, each in a
development run on this machine.

The table below gives them.

=====================================  ===========================================
Change                                 Result
=====================================  ===========================================
0.3 fC with steps of 2 ns              modulation-cycle means at ff_hot, code 30 scatter by 0.052 % from 40 µs, against a band of 0.038 %
C_H preset to 0.25 or 0.3 of VDD       at ff_hot the modulation-cycle means from 5 to 35 µs lie within 0.4 % of the run from an empty C_H, so lock comes no sooner
0.1 fC set after a stop at 1 fC        ngspice kept the first tolerance, with as many time points after the stop as without the change
=====================================  ===========================================

In the run from an empty C_H at tt the reference settled by 5.5 µs after
EN, CTRL stayed below 20 mV until 11 µs and then slewed at 0.09 V/µs to
1.0 V at 22 µs, so most of the acquisition is the op-amp's slew and the
overshoot that follows it.
