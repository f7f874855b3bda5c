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
bench takes steps of at most 1 ns at 1 fC, as quiet as 0.1 fC and 13 %
cheaper.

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
