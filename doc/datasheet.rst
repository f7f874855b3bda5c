.. ---------------------------------------------------------------------------
.. datasheet.rst  Taflo 4.000 MHz clock macro, datasheet
.. ---------------------------------------------------------------------------

=====================================
Taflo 4.000 MHz on-chip clock, SKY130
=====================================

1. Description
==============

Taflo is a 4.000 MHz clock macro for SKY130 that draws about 6 µW from a
1.62 to 1.98 V supply. A one-time search at power-up trims it against a
32.768 kHz reference to within ±3 % of 4.000 MHz over supply and 0 to
70 °C. The macro is a frequency-locked loop. A weak-inversion
beta-multiplier reference feeds two cascode mirror branches. One branch
drops I_R across a trimmed high-poly string R_H to make VREF. The other
charges a capacitor C for n = 4 VCO cycles in a switched-capacitor
converter, which shares its charge with a hold capacitor C_H over a
generic-poly string R_G. A chopped two-stage Miller op-amp integrates the
difference between the held voltage and VREF and drives a current-starved
five-stage ring oscillator. At lock the reference current cancels and

    f = n·M / (2·C·(R_H − M·R_G − V_OS/I_R))

with the mirror ratio M = 2 and the op-amp's residual offset V_OS. R_G
sits under both capacitors and cancels the temperature coefficient of R_H
in R_EFF = R_H − M·R_G. The six mirror units rotate in three pairs and
the op-amp is chopped every VCO cycle, so neither mismatch sets the
frequency. One 6-bit code trims R_H and R_G together, and a higher code
gives a lower frequency.

1.1 Block diagram
-----------------

The macro connects five transistor blocks. The search logic is a separate
synthesised block that drives the code pins.

::

         EN                                   CODE5..CODE0 <---- search logic
         |                                          |             (taflo_search)
   +-----v------+   PBIAS, PCASC    +---------------v---------------+
   | reference  |------------------>| core (drawn)                  |
   +-----+------+                   |  pair on VREF  -> I_R*R_H     |---+ VREF
         |                          |  pairs on FEED -> C, C_H, R_G |-+ | VFVC
         | NBIAS                    +---------------^---------------+ | |
         |                          converter phases, pair selection | |
         |                          +---------------+---------------+ | |
         |                          | divider                       | | |
         |                          +---+-----------^---------------+ | |
         |               CHOP, CHOP_B   |           | CLK, CLK_B      | |
         |      +------------+<---------+   +-------+-------+         | |
         +----->| amplifier  |------------->| oscillator    |--> OUT  | |
                +--^------^--+   CTRL       +---------------+         | |
                INN|   INP|                                           | |
                   |      +-------------------------------------------+ |
                   +----------------------------------------------------+

2. Pins
=======

The macro's pins are listed below.

====== ========= ===========================================================
Pin    Direction Function
====== ========= ===========================================================
VDD    supply    1.62 to 1.98 V
VSS    supply    ground
EN     in        enable, active high, from a CMOS driver
CODE5  in        trim code, MSB
CODE4  in        trim code
CODE3  in        trim code
CODE2  in        trim code
CODE1  in        trim code
CODE0  in        trim code, LSB
OUT    out       4.000 MHz clock, rated for a 20 fF load
====== ========= ===========================================================

The search logic ``taflo_search`` (``rtl/``) has the ports below. It runs
on the macro's own clock.

=========== ========= ===== =====================================================
Port        Direction Width Function
=========== ========= ===== =====================================================
clock       in        1     VCO clock from OUT, 4 MHz nominal, up to about 12 MHz
reference   in        1     32.768 kHz reference, asynchronous to clock
reset_n     in        1     asynchronous reset, active low, release synchronised
code_select in        1     high drives code from code_pins in place of the search
code_pins   in        6     code in code-pin mode
code        out       6     trim code to CODE5..CODE0, 32 during reset
done        out       1     search finished and code held
=========== ========= ===== =====================================================

3. Operation
============

3.1 Power-up search
-------------------

After reset the search sets the code to 32 and measures the frequency at
each trial code. It waits two reference periods for the loop to settle,
then counts VCO cycles over four reference periods (488.28 cycles at
4.000 MHz). A bit is kept where 32 times the count is at least 15625, so
the comparison with 4.000 MHz is exact in integers. After the six bits,
the code and the code plus one are counted again and the nearer is kept,
so the error of the search is half a trim step plus one count. At code 63
the search stops without the neighbour counts. Once done it holds the code
and gates its own clock. The reference passes a two-flop synchroniser.
The timing is given below in reference periods of 30.52 µs.

============================================== ================= =================
Step                                           Reference periods Time
============================================== ================= =================
settle wait at each trial code                 2                 61.04 µs
count window                                   4                 122.07 µs
one trial                                      6                 183.1 µs
first reference edge after reset release       0 to 1            0 to 30.5 µs
whole search, 6 binary and 2 neighbour trials  48 to 49          1.465 to 1.495 ms
search ending at code 63                       36 to 37          1.099 to 1.129 ms
============================================== ================= =================

3.2 Code-pin mode
-----------------

With code_select high, code follows code_pins, done stays low and the
search waits at its start. When code_select falls, the search starts from
its first trial code. Raising code_select after done switches the code to
code_pins and lowers done at once. Lowering it again restores the held
code and done, because the gated clock no longer samples code_select.

4. Electrical characteristics
=============================

The characteristics below are the specification's rows with the figures
of the project's sign-off runs. Every figure comes from the loop or a
block on transistors with the core extracted and the other blocks as
schematics, except the model rows. They come from a clean-clone run of
commit 830ce77 (README section 2), except the step rows, which run
outside CI.

================== ===================== ====================== ====================== ======================
Row                Limit                 tt                     ss_cold                ff_hot
================== ===================== ====================== ====================== ======================
f_trimmed          3.88 to 4.12 MHz      3.980 to 3.983         3.997 to 4.017         3.946 to 3.957
f_trimmed_mismatch 3.88 to 4.12 MHz      3.905 to 4.131 (c)     not run                not run
trim_search        3.96 to 4.04 MHz      3.999, model           4.007, model           3.979, model
lock_time          at most 100 µs        36.22                  36.89                  33.86
step_overshoot     at most 25 %          0.09 to 0.58 (a)       0.19 to 0.36 (a)       0.26 to 3.98 (a)
step_settle        at most 50 µs         17.09 to 29.21 (a)     15.36 to 34.17 (a)     19.88 to 35.23 (a)
power              at most 12 µW         6.109                  not run                not run
model_agreement    at most 0.5 %         0.08 to 0.38           0.07 to 0.19           0.15 to 0.69 (b)
trim_spread        ±0.99 %               −0.24 to −0.15         −0.48 to +0.001        −0.39 to −0.12
================== ===================== ====================== ====================== ======================

(a) Earlier clean-clone run whose commit is not in this history, with the
design-equation code pick and the step at a fixed 75 µs. A development
run of the step bench as it is now gave 0.72 % and 16.7 µs at tt and
code 30.
(b) Not met (section 10).
(c) Before the charge deck's core was drawn as the loop's die. A
development run after the fix gave 3.971 and 3.991 MHz on two samples at
70 °C with code 23 (README section 2.1).

5. Curves
=========

The curves below are drawn by ``tools/datasheet_plots.py`` from the
records in ``doc/records/``, which name the run that made them. The
frequency against code and against temperature come from the model
fitted to the extracted core's block runs at each corner, with the code
that the model's search keeps at 1.8 V and 27 °C (23 at tt, 62 at
ss_cold, 2 at ff_hot). The lock transient and the line transient are running means over one
modulation cycle (12 VCO cycles) from the loop on transistors with the
core extracted. The step response comes from a development run of the
step bench at tt and code 30 (overshoot 0.72 %, settling 16.7 µs), which
stepped the code once the loop had settled at 57 µs and returned it at
84 µs.

.. image:: plots/model_code.png
   :width: 480

.. image:: plots/model_temperature.png
   :width: 480

.. image:: plots/lock.png
   :width: 480

.. image:: plots/step.png
   :width: 480

.. image:: plots/line.png
   :width: 480

6. Power by block
=================

The supply power of each block after lock is listed below. It comes from
the record ``power`` (``runs/records.toml``, ``benches/power.sp``), which
wires the five blocks as the macro does, each through its own 1 Ω sense
resistor, and takes the means over the last 12 µs of a 60 µs run from EN
at tt, 1.8 V, 27 °C and code 22 (development run with the core extracted
and the other blocks as schematics).

========== ============ ========
Block      Power (µW)   Share
========== ============ ========
reference  0.568        9 %
core       1.080        18 %
amplifier  0.479        8 %
oscillator 2.518        41 %
divider    1.464        24 %
total      6.109        100 %
========== ============ ========

The oscillator's share includes the 20 fF load on OUT.

7. Line transient
=================

A supply step changes the ring's swing at once, and its frequency goes as
its current over its swing, so the frequency jumps until the loop brings
it back at its own bandwidth. Bench ``line`` locks the loop from EN at
code 22, steps the supply by 100 mV in 1 µs at 42 µs, toward the middle
of the range (down at tt and ff_hot, up at ss_cold), and back at 67 µs.
It reads the peak error of modulation-cycle means against the level
before the step, after the step and after the return, and the time until
they stay within 1 % of it, the longer of the two. A run takes 17 to 28 CPU-minutes, so the
bench runs outside CI (``make line``, ``runs/records.toml``). The results
below come from development runs of the extracted core, one at each
corner, with the deck as committed.

======== ============== =============== ================= ====================
Corner   Supply (V)     Step error (%)  Return error (%)  Back within 1 % (µs)
======== ============== =============== ================= ====================
tt       1.80 to 1.70   3.36            3.09              14.4
ss_cold  1.62 to 1.72   3.23            3.06              12.4
ff_hot   1.98 to 1.88   2.60            2.96              20.5
======== ============== =============== ================= ====================

The stretch row ``line_stretch`` asks for 1 % and is missed at every
corner. A ring current that follows the supply would cancel most of the
jump, but it would move most of the ring's current off CTRL and change
the loop gain that the lock and step rows hold, so it was not taken.

8. Period jitter
================

The period jitter below is an estimate from ``.noise``, because ngspice
has no periodic noise analysis and its devices are silent in transient.
The record ``noise`` (``runs/records.toml``, ``benches/noise.sp``) runs
``.noise`` on the oscillator's current bias at its DC point, with CTRL
held at the level for 4.000 MHz, and refers the noise at the starving
mirror's gate to CTRL. Times the ring's gain K_V it is a frequency noise,
which the deck weights by the mean over one period and integrates above
the loop's corner. The loop follows its reference below that corner and
takes out slower noise. The estimate leaves out the ring devices' own
noise within a period and the amplifier's noise on CTRL. The figures are
listed below (development run of the schematic at tt).

================================================ ============
Figure                                           Estimate
================================================ ============
CTRL-referred noise above 50 kHz                 1.18 mV rms
ring gain K_V, oscillator bench                  7.59 MHz/V
period jitter above a 50 kHz loop corner         249 ps rms
period jitter with no loop suppression           291 ps rms
period jitter against the 250 ns period          0.10 %
================================================ ============

9. Layout
=========

The analog core is drawn by ``layout/core.py``, a klayout.db script, and
checked by ``signoff/core.toml`` with the kit's KLayout deck, Magic and
netgen (zero DRC errors, LVS match). It holds the mirror units in common
centroid with dummies, both trimmed strings as interleaved strip arrays
with dummy strips, the switches and code inverters, and C and C_H as MIM.
Its area is 146,380 µm² (``core.area_um2``). The reference, amplifier,
oscillator and divider are not drawn and are simulated as schematics with
estimated wire loads.

.. image:: core_layout.png
   :width: 480

The search logic is routed by the stock OpenROAD flow on sky130hd
(``doc/search_flow.rst``) to 461 cells with 4,479 µm² of cell area, taps
included, on a die of 100.6 µm square.

.. image:: search_layout.png
   :width: 320

10. Open items
==============

The open items are listed below. The project's list of them is
``signoff/pending``.

================== ==============================================================
Item               State
================== ==============================================================
model_agreement    0.54 to 0.69 % at three ff_hot points, where the fitted
                   model reads above the settled loop
step rows          run outside CI, one step run taking one to two hours on
                   the CI machine
CI time            564 CPU-minutes against the budget of 150 CPU-minutes
line_stretch       2.96 to 3.36 % against the stretch budget of 1 %
ripple_stretch     0.59 to 0.69 % against the stretch budget of 0.5 %
power_stretch      6.11 µW against the stretch budget of 6 µW
================== ==============================================================
