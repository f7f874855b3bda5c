..
   ----------------------------------------------------------------------------
   corners.rst  Corner span of the trim and crossed-corner runs
   ----------------------------------------------------------------------------

=================================
Taflo corner span and crossings
=================================

Note that every run of this document simulated the core's schematic,
which since the core was drawn carries neither wire loads nor the body
capacitance of the generic-poly strips. The signed-off benches simulate the
extracted core, on which the ``reach`` bench needed codes 61.41 to 61.80 at
ss_cold and 0.94 to 1.20 at ff_hot on five seeds (development run with the
R_H bypass switches at 2.1 µm), against 63.96 to 64.30 and 2.07 to 2.24
here. The step sizes of section 3 do not depend on that difference.

1. Trim range
=============

The loop sets f = n·M/(2·C·R_EFF) with R_EFF = R_H − M·R_G, n = 4 and
M = 2. One 6-bit code trims both strings, and a higher code gives a lower
frequency. The trim must reach every die. The code needed for 4.000 MHz at
1.8 V and 27 °C, over the transistor and passive corners and three sigma of
mismatch, must lie between codes 0.5 and 62.5, so that half a code is left
at each end. Every step must stay under 1 % of the range centre.

The needed code is solved as the bench ``reach`` solves it. The core's block
bench ``core_values`` runs at codes 0 and 63, each value of the design
equation is taken as linear in the code between them, and the code that
gives 4.000 MHz by the equation is found as a real number. The equation
holds the mean mirror ratio over the three rotation states (``m_ratio``)
and the mean op-amp offset over the two chopper phases (``offset_mv``),
which add −V_OS/I_R to R_EFF.

2. Runs
=======

Every figure in this document comes from the schematic, simulated in
ngspice on the kit's models with no layout extracted. The runs are made by
``tools/corner_span.py``, which calls ``signoff sim`` on the configuration
``runs/corners.toml`` once for each bench and corner, at most two at once
with one ngspice thread each, and keeps its runs in ``build/corners``. The
tables of sections 3 to 5 are its output. ``make span`` writes those of
sections 3 and 4, and ``make crossings`` those of section 5. Neither runs
in CI. The rows judged in section 5 are judged by ``signoff sim``, and the
script only tabulates its verdicts.

The configuration includes ``signoff/taflo.toml``, and with it the blocks,
the benches, the project's rows and the locked limits with their corners
tt, ss_cold and ff_hot. It adds the corners in the table below.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 14 14 22

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
     - Used in
   * - tt_low, tt_high
     - tt
     - 1.80 V
     - 27 °C
     - low, high
     - sections 3 and 5
   * - ss_low, ss_high
     - ss
     - 1.80 V
     - 27 °C
     - low, high
     - sections 3 and 5
   * - ff_low, ff_high
     - ff
     - 1.80 V
     - 27 °C
     - low, high
     - sections 3 and 5
   * - sf_low, sf_high
     - sf
     - 1.80 V
     - 27 °C
     - low, high
     - sections 3 and 5
   * - fs_low, fs_high
     - fs
     - 1.80 V
     - 27 °C
     - low, high
     - sections 3 and 5
   * - ss_cold_high
     - ss
     - 1.62 V
     - 0 °C
     - high
     - section 5
   * - ff_hot_1v62_low, ff_hot_1v62_high
     - ff
     - 1.62 V
     - 70 °C
     - low, high
     - section 5

The kit moves its res and cap corners together, so "low" passives are
res_low with cap_low and "high" passives res_high with cap_high. The
locked corner ss_cold (ss, low passives, 1.62 V, 0 °C) also runs in
section 5, and ss_cold and ff_hot (ff, high passives, 1.98 V, 70 °C) in
section 4, where the bench ``reach`` works at 1.8 V and 27 °C with their
models.

3. Corner span
==============

3.1 Parts of the needed code
----------------------------

The needed code is split into parts. The ideal core has the tt strings
without their bypass switches, M = 2, no offset and the drawn MIM
capacitance, and its needed code is the same for every corner. Each part is
the change of the needed code when one group of values goes from its ideal
to its simulated value, taken in the order of the table below, so that the
ideal code and the parts add up to the needed code. One code moves the
frequency by about 0.99 % at the range centre, and the figure of each
corner is given in section 3.2.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Part
     - Values that change
     - Source in the circuit
   * - Sheet and MIM
     - R_H and R_G of the tt strings at the corner's passives, without
       their switches, and C as the drawn MIM unit at the cap corner
     - The kit's res corner (sheet and head resistance of both polys) and
       cap corner (MIM capacitance per area and edge), read from the kit's
       parameter file that the run included
   * - Poly width
     - R_H and R_G without their switches at the transistor corner, against
       tt at the same passives
     - The kit's poly width, which belongs to the transistor corner and
       moves the two strips in opposite directions
   * - Switches
     - R_H and R_G with the drop on their conducting bypass switches
       (``switch_h_pct``, ``switch_g_pct``)
     - The bypass switches XSH0 to XSH5 and XSG0 to XSG5, all six
       conducting at code 0 and none at code 63
   * - Mirror ratio
     - ``m_ratio`` in place of 2
     - The mirror units' drain voltages (VREF against FEED), which rotation
       does not cancel
   * - Op-amp offset
     - ``offset_mv`` in place of 0
     - The amplifier's systematic offset, which chopping does not cancel
   * - Converter charge
     - The equation's C (``c_pf``, from the slope of the ramp on C) in place
       of the drawn MIM capacitance
     - Capacitance to VSS on A and on FEED, which the ramp charges with C,
       7.6 fF at tt and code 22. Of this, the junctions of the steering,
       transfer, reset and pair switches make 2.1 fF and those of the
       mirror cascodes' drains 1.0 fF, found in copies of that run with
       their junction areas set to zero. The rest was not traced.

3.2 Results
-----------

.. generated span begin

The table below gives, for each combination, the code needed for 4.000 MHz
by the design equation and its parts in codes. It comes from the schematic,
from ``signoff sim runs/corners.toml core_values --corner CORNER --schematic
--at code=0,1,...,63`` for CORNER = tt and each combination, through codes 0
and 63 as ``taflo.reach`` solves them. The ideal core (tt strings without
their switches, M = 2, no offset, the drawn 0.9999 pF) needs code 24.62, and
the parts of each row add to it to give the needed code. The last row gives
the spread of each part over the ten combinations.

.. list-table::
   :header-rows: 1

   * - Combination
     - Needed code
     - Sheet and MIM
     - Poly width
     - Switches
     - Mirror ratio
     - Op-amp offset
     - Converter charge
   * - tt
     - 23.92
     - +0.00
     - +0.00
     - +0.00
     - -0.00
     - +0.00
     - -0.71
   * - tt_low
     - 58.69
     - +35.15
     - +0.00
     - +0.00
     - -0.00
     - +0.00
     - -1.09
   * - tt_high
     - 5.00
     - -19.13
     - +0.00
     - +0.00
     - -0.00
     - +0.00
     - -0.50
   * - ss_low
     - 64.12
     - +35.15
     - +5.56
     - -0.00
     - +0.00
     - +0.00
     - -1.21
   * - ss_high
     - 8.08
     - -19.13
     - +3.14
     - +0.00
     - -0.00
     - +0.00
     - -0.56
   * - ff_low
     - 53.73
     - +35.15
     - -5.07
     - +0.00
     - +0.00
     - +0.00
     - -0.97
   * - ff_high
     - 2.18
     - -19.13
     - -2.87
     - +0.01
     - -0.00
     - +0.00
     - -0.45
   * - sf_low
     - 58.76
     - +35.15
     - +0.00
     - +0.00
     - -0.00
     - +0.00
     - -1.02
   * - sf_high
     - 5.03
     - -19.13
     - +0.00
     - +0.00
     - -0.00
     - +0.00
     - -0.47
   * - fs_low
     - 58.62
     - +35.15
     - -0.00
     - +0.00
     - -0.00
     - +0.00
     - -1.16
   * - fs_high
     - 4.96
     - -19.13
     - -0.00
     - +0.00
     - -0.00
     - +0.00
     - -0.54
   * - spread of the ten
     -  
     - 54.28
     - 10.63
     - 0.01
     - 0.00
     - 0.00
     - 0.76

The ten combinations need codes 2.18 (ff_high) to 64.12 (ss_low), a span of
61.94 codes. The margin to code 0.5 is +1.68 codes and the margin to code
62.5 is -1.62 codes. One code is 0.995 % of the period at the range centre
at tt (0.995 to 0.995 % over the eleven corners).

The table below gives the trim range of each corner from the same runs: the
frequency by the equation at codes 0 and 63, one code as a share of the
period at the range centre (the middle of the periods at codes 0 and 63),
the largest and the smallest step of the period between neighbouring codes
over that centre, the number of steps of 1 % or more, the largest and the
smallest step with the mirror ratio and offset of one rotation state and one
chopper phase (static), the drawn MIM capacitance from the kit's parameters
at that corner and the equation's C at the nominal code 22.

.. list-table::
   :header-rows: 1

   * - Corner
     - f at code 0 (MHz)
     - f at code 63 (MHz)
     - One code (%)
     - Largest step (%)
     - Smallest step (%)
     - Steps of 1 % or more
     - Largest step, static (%)
     - Smallest step, static (%)
     - Drawn C (pF)
     - Equation's C (pF)
   * - tt
     - 5.3862
     - 2.8160
     - 0.995
     - 0.996 (8 to 9)
     - 0.990
     - 0
     - 0.997 (14 to 15)
     - 0.989
     - 0.9999
     - 1.0075
   * - tt_low
     - 7.4010
     - 3.8693
     - 0.995
     - 0.996 (8 to 9)
     - 0.989
     - 0
     - 0.998 (28 to 29)
     - 0.990
     - 0.8824
     - 0.8900
   * - tt_high
     - 4.2896
     - 2.2427
     - 0.995
     - 0.996 (0 to 1)
     - 0.990
     - 0
     - 0.997 (32 to 33)
     - 0.990
     - 1.1244
     - 1.1320
   * - ss_low
     - 7.7156
     - 4.0340
     - 0.995
     - 0.995 (5 to 6)
     - 0.991
     - 0
     - 0.996 (45 to 46)
     - 0.991
     - 0.8824
     - 0.8905
   * - ss_high
     - 4.4684
     - 2.3363
     - 0.995
     - 0.995 (2 to 3)
     - 0.992
     - 0
     - 0.996 (46 to 47)
     - 0.991
     - 1.1244
     - 1.1325
   * - ff_low
     - 7.1143
     - 3.7191
     - 0.995
     - 0.996 (4 to 5)
     - 0.988
     - 0
     - 0.998 (20 to 21)
     - 0.988
     - 0.8824
     - 0.8894
   * - ff_high
     - 4.1263
     - 2.1572
     - 0.995
     - 0.997 (0 to 1)
     - 0.989
     - 0
     - 0.997 (50 to 51)
     - 0.988
     - 1.1244
     - 1.1314
   * - sf_low
     - 7.4057
     - 3.8715
     - 0.995
     - 0.996 (24 to 25)
     - 0.989
     - 0
     - 0.997 (48 to 49)
     - 0.989
     - 0.8824
     - 0.8895
   * - sf_high
     - 4.2917
     - 2.2437
     - 0.995
     - 0.996 (14 to 15)
     - 0.990
     - 0
     - 0.998 (48 to 49)
     - 0.990
     - 1.1244
     - 1.1315
   * - fs_low
     - 7.3969
     - 3.8672
     - 0.995
     - 0.996 (0 to 1)
     - 0.989
     - 0
     - 0.997 (26 to 27)
     - 0.989
     - 0.8824
     - 0.8905
   * - fs_high
     - 4.2876
     - 2.2418
     - 0.995
     - 0.996 (6 to 7)
     - 0.990
     - 0
     - 0.998 (49 to 50)
     - 0.990
     - 1.1244
     - 1.1325

The largest step is 0.997 % of the range centre, at ff_high from code 0 to
1, under the 1 % limit. With the ratio and offset of one rotation state and
one chopper phase in place of the means, the largest step is 0.998 %, at
sf_high from code 48 to 49, under the limit.

.. generated span end

4. Mismatch
===========

.. generated mismatch begin

The table below gives the code needed for 4.000 MHz at the two locked end
corners under mismatch, 5 fixed seeds each, from the schematic, by ``signoff
sim runs/corners.toml reach --corner CORNER --schematic --samples 5`` (bench
``reach``, the design equation from ``core_values`` at codes 0 and 63 at 1.8
V and 27 °C). The nominal code is that of the same transistor and passive
corner without mismatch from the table of section 3. The margin is that of
the worst seed to code 0.5 at the low end and to code 62.5 at the high end.
The last column is signoff's verdict on the row ``trim_reach``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal
     - Seed 1
     - Seed 2
     - Seed 3
     - Seed 4
     - Seed 5
     - Sigma
     - Margin
     - trim_reach
   * - ss_cold
     - 64.12
     - 64.16
     - 64.21
     - 64.30
     - 63.96
     - 64.02
     - 0.14
     - -1.80
     - missed on the schematic
   * - ff_hot
     - 2.18
     - 2.24
     - 2.21
     - 2.18
     - 2.10
     - 2.07
     - 0.07
     - +1.57
     - met on the schematic

The table below gives the spread of ten fixed seeds of ``core_values`` at tt
at code 22, from the schematic, by ``signoff sim runs/corners.toml
core_values --corner tt --schematic --samples 10``. The figure before the
cancellation is that of one rotation state and one chopper phase. The figure
after it is the mean over the three rotation states and the two phases, as
the loop sees it. Each is a sample standard deviation, as a share of the
mean where it is given in %.

.. list-table::
   :header-rows: 1

   * - Figure
     - Sigma before
     - Sigma after
   * - Mirror ratio
     - 0.807 % (m_static_ratio)
     - 0.000 % (m_ratio)
   * - Op-amp offset
     - 5.372 mV (offset_static_mv)
     - 0.010 mV (offset_mv)
   * - Frequency by the equation
     - 3.615 % (f_static_mhz)
     - 0.088 % (f_equation_mhz)
   * - Frequency sigma in codes at tt
     -  
     - 0.09 (three sigma 0.26)

With three sigma of 0.26 codes from the ten seeds at tt, the margin is +1.41
codes at the low end (ff_high) and -1.89 codes at the high end (ss_low). The
span plus six sigma needs 62.47 of the 62 codes between 0.5 and 62.5.

.. generated mismatch end

5. Crossings
============

Each block's shortest bench ran once at every crossing that the ranges of
the specification allow: ss at 0 °C and 1.62 V with both passive corners,
ff at 70 °C and 1.62 V with both passive corners, and every transistor
corner against both passive corners at 1.8 V and 27 °C. Each bench is
judged by the rows that signoff/taflo.toml and the locked limits hold on
it, with the limits unchanged. The core's ``core_values`` has no row, and
its figures at the nominal code are shown. So is the converter's charge
error, which no row holds.

.. generated crossings begin

The reference ran ``reference`` at each crossing, on the schematic, by
``signoff sim runs/corners.toml reference --corner CORNER --schematic``. The
table below gives each row's figure, its limit and signoff's verdict, and
figures that no row holds where they are shown.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bench
     - Row
     - Figure
     - Limit
     - Verdict
   * - ss_cold
     - reference
     - reference_enable
     - 6.421 us
     - at most 20
     - met on the schematic
   * - ss_cold_high
     - reference
     - reference_enable
     - 8.407 us
     - at most 20
     - met on the schematic
   * - ff_hot_1v62_low
     - reference
     - reference_enable
     - 7 us
     - at most 20
     - met on the schematic
   * - ff_hot_1v62_high
     - reference
     - reference_enable
     - 9.333 us
     - at most 20
     - met on the schematic
   * - tt_low
     - reference
     - reference_enable
     - 7.012 us
     - at most 20
     - met on the schematic
   * - tt_high
     - reference
     - reference_enable
     - 9.227 us
     - at most 20
     - met on the schematic
   * - ss_low
     - reference
     - reference_enable
     - 7.187 us
     - at most 20
     - met on the schematic
   * - ss_high
     - reference
     - reference_enable
     - 9.433 us
     - at most 20
     - met on the schematic
   * - ff_low
     - reference
     - reference_enable
     - 6.818 us
     - at most 20
     - met on the schematic
   * - ff_high
     - reference
     - reference_enable
     - 9.04 us
     - at most 20
     - met on the schematic
   * - sf_low
     - reference
     - reference_enable
     - 7.095 us
     - at most 20
     - met on the schematic
   * - sf_high
     - reference
     - reference_enable
     - 9.295 us
     - at most 20
     - met on the schematic
   * - fs_low
     - reference
     - reference_enable
     - 6.939 us
     - at most 20
     - met on the schematic
   * - fs_high
     - reference
     - reference_enable
     - 9.129 us
     - at most 20
     - met on the schematic

The core ran ``core_tc`` and ``core_values`` at each crossing, on the
schematic, by ``signoff sim runs/corners.toml core_tc --corner CORNER
--schematic`` and ``signoff sim runs/corners.toml core_values --corner
CORNER --schematic``. The table below gives each row's figure, its limit and
signoff's verdict, and figures that no row holds where they are shown.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bench
     - Row
     - Figure
     - Limit
     - Verdict
   * - ss_cold
     - core_tc
     - reff_drift_cold
     - 0.3808 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - ss_cold
     - core_tc
     - reff_drift_hot
     - -0.07287 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - ss_cold_high
     - core_tc
     - reff_drift_cold
     - 0.3351 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - ss_cold_high
     - core_tc
     - reff_drift_hot
     - -0.004318 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - ff_hot_1v62_low
     - core_tc
     - reff_drift_cold
     - 0.2084 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - ff_hot_1v62_low
     - core_tc
     - reff_drift_hot
     - 0.186 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - ff_hot_1v62_high
     - core_tc
     - reff_drift_cold
     - 0.169 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - ff_hot_1v62_high
     - core_tc
     - reff_drift_hot
     - 0.2446 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - tt_low
     - core_tc
     - reff_drift_cold
     - 0.2886 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - tt_low
     - core_tc
     - reff_drift_hot
     - 0.06523 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - tt_high
     - core_tc
     - reff_drift_cold
     - 0.2467 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - tt_high
     - core_tc
     - reff_drift_hot
     - 0.1279 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - ss_low
     - core_tc
     - reff_drift_cold
     - 0.381 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - ss_low
     - core_tc
     - reff_drift_hot
     - -0.07302 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - ss_high
     - core_tc
     - reff_drift_cold
     - 0.3352 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - ss_high
     - core_tc
     - reff_drift_hot
     - -0.004421 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - ff_low
     - core_tc
     - reff_drift_cold
     - 0.208 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - ff_low
     - core_tc
     - reff_drift_hot
     - 0.1865 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - ff_high
     - core_tc
     - reff_drift_cold
     - 0.1687 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - ff_high
     - core_tc
     - reff_drift_hot
     - 0.2449 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - sf_low
     - core_tc
     - reff_drift_cold
     - 0.2888 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - sf_low
     - core_tc
     - reff_drift_hot
     - 0.06483 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - sf_high
     - core_tc
     - reff_drift_cold
     - 0.2469 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - sf_high
     - core_tc
     - reff_drift_hot
     - 0.1276 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - fs_low
     - core_tc
     - reff_drift_cold
     - 0.2883 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - fs_low
     - core_tc
     - reff_drift_hot
     - 0.06569 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - fs_high
     - core_tc
     - reff_drift_cold
     - 0.2465 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - fs_high
     - core_tc
     - reff_drift_hot
     - 0.1282 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - ss_cold
     - core_values
     - no row
     - f_equation_mhz 5.828, m_ratio 2, offset_mv 0.008058
     -  
     - ran
   * - ss_cold_high
     - core_values
     - no row
     - f_equation_mhz 3.377, m_ratio 2, offset_mv 0.008047
     -  
     - ran
   * - ff_hot_1v62_low
     - core_values
     - no row
     - f_equation_mhz 5.384, m_ratio 2, offset_mv 0.005899
     -  
     - ran
   * - ff_hot_1v62_high
     - core_values
     - no row
     - f_equation_mhz 3.121, m_ratio 2, offset_mv 0.006089
     -  
     - ran
   * - tt_low
     - core_values
     - no row
     - f_equation_mhz 5.612, m_ratio 2, offset_mv 0.00604
     -  
     - ran
   * - tt_high
     - core_values
     - no row
     - f_equation_mhz 3.253, m_ratio 2, offset_mv 0.005989
     -  
     - ran
   * - ss_low
     - core_values
     - no row
     - f_equation_mhz 5.851, m_ratio 2, offset_mv 0.00653
     -  
     - ran
   * - ss_high
     - core_values
     - no row
     - f_equation_mhz 3.388, m_ratio 2, offset_mv 0.006513
     -  
     - ran
   * - ff_low
     - core_values
     - no row
     - f_equation_mhz 5.394, m_ratio 2, offset_mv 0.005563
     -  
     - ran
   * - ff_high
     - core_values
     - no row
     - f_equation_mhz 3.129, m_ratio 2, offset_mv 0.005485
     -  
     - ran
   * - sf_low
     - core_values
     - no row
     - f_equation_mhz 5.615, m_ratio 2, offset_mv 0.005426
     -  
     - ran
   * - sf_high
     - core_values
     - no row
     - f_equation_mhz 3.254, m_ratio 2, offset_mv 0.005405
     -  
     - ran
   * - fs_low
     - core_values
     - no row
     - f_equation_mhz 5.609, m_ratio 2, offset_mv 0.006927
     -  
     - ran
   * - fs_high
     - core_values
     - no row
     - f_equation_mhz 3.251, m_ratio 2, offset_mv 0.006895
     -  
     - ran

The amplifier ran ``amplifier`` at each crossing, on the schematic, by
``signoff sim runs/corners.toml amplifier --corner CORNER --schematic``. The
table below gives each row's figure, its limit and signoff's verdict, and
figures that no row holds where they are shown.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bench
     - Row
     - Figure
     - Limit
     - Verdict
   * - ss_cold
     - amplifier
     - amplifier_balance
     - -1.819 mV
     - at least -3, at most 3
     - met on the schematic
   * - ss_cold
     - amplifier
     - amplifier_stability
     - 105.3 deg
     - at least 60
     - met on the schematic
   * - ss_cold_high
     - amplifier
     - amplifier_balance
     - -1.935 mV
     - at least -3, at most 3
     - met on the schematic
   * - ss_cold_high
     - amplifier
     - amplifier_stability
     - 112.5 deg
     - at least 60
     - met on the schematic
   * - ff_hot_1v62_low
     - amplifier
     - amplifier_balance
     - -2.104 mV
     - at least -3, at most 3
     - met on the schematic
   * - ff_hot_1v62_low
     - amplifier
     - amplifier_stability
     - 104.6 deg
     - at least 60
     - met on the schematic
   * - ff_hot_1v62_high
     - amplifier
     - amplifier_balance
     - -2.244 mV
     - at least -3, at most 3
     - met on the schematic
   * - ff_hot_1v62_high
     - amplifier
     - amplifier_stability
     - 109.1 deg
     - at least 60
     - met on the schematic
   * - tt_low
     - amplifier
     - amplifier_balance
     - -1.945 mV
     - at least -3, at most 3
     - met on the schematic
   * - tt_low
     - amplifier
     - amplifier_stability
     - 106.1 deg
     - at least 60
     - met on the schematic
   * - tt_high
     - amplifier
     - amplifier_balance
     - -2.067 mV
     - at least -3, at most 3
     - met on the schematic
   * - tt_high
     - amplifier
     - amplifier_stability
     - 112.1 deg
     - at least 60
     - met on the schematic
   * - ss_low
     - amplifier
     - amplifier_balance
     - -1.892 mV
     - at least -3, at most 3
     - met on the schematic
   * - ss_low
     - amplifier
     - amplifier_stability
     - 104.9 deg
     - at least 60
     - met on the schematic
   * - ss_high
     - amplifier
     - amplifier_balance
     - -2.011 mV
     - at least -3, at most 3
     - met on the schematic
   * - ss_high
     - amplifier
     - amplifier_stability
     - 111.4 deg
     - at least 60
     - met on the schematic
   * - ff_low
     - amplifier
     - amplifier_balance
     - -2 mV
     - at least -3, at most 3
     - met on the schematic
   * - ff_low
     - amplifier
     - amplifier_stability
     - 107.1 deg
     - at least 60
     - met on the schematic
   * - ff_high
     - amplifier
     - amplifier_balance
     - -2.125 mV
     - at least -3, at most 3
     - met on the schematic
   * - ff_high
     - amplifier
     - amplifier_stability
     - 112.4 deg
     - at least 60
     - met on the schematic
   * - sf_low
     - amplifier
     - amplifier_balance
     - -2.024 mV
     - at least -3, at most 3
     - met on the schematic
   * - sf_low
     - amplifier
     - amplifier_stability
     - 105.5 deg
     - at least 60
     - met on the schematic
   * - sf_high
     - amplifier
     - amplifier_balance
     - -2.151 mV
     - at least -3, at most 3
     - met on the schematic
   * - sf_high
     - amplifier
     - amplifier_stability
     - 111.7 deg
     - at least 60
     - met on the schematic
   * - fs_low
     - amplifier
     - amplifier_balance
     - -1.866 mV
     - at least -3, at most 3
     - met on the schematic
   * - fs_low
     - amplifier
     - amplifier_stability
     - 106.7 deg
     - at least 60
     - met on the schematic
   * - fs_high
     - amplifier
     - amplifier_balance
     - -1.984 mV
     - at least -3, at most 3
     - met on the schematic
   * - fs_high
     - amplifier
     - amplifier_stability
     - 112.1 deg
     - at least 60
     - met on the schematic

The oscillator ran ``oscillator`` at each crossing, on the schematic, by
``signoff sim runs/corners.toml oscillator --corner CORNER --schematic``.
The table below gives each row's figure, its limit and signoff's verdict,
and figures that no row holds where they are shown.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bench
     - Row
     - Figure
     - Limit
     - Verdict
   * - ss_cold
     - oscillator
     - oscillator_low_reach
     - 1.728 MHz
     - at most 2.5
     - met on the schematic
   * - ss_cold
     - oscillator
     - oscillator_high_reach
     - 11.04 MHz
     - at least 7.5
     - met on the schematic
   * - ss_cold_high
     - oscillator
     - oscillator_low_reach
     - 1.307 MHz
     - at most 2.5
     - met on the schematic
   * - ss_cold_high
     - oscillator
     - oscillator_high_reach
     - 8.559 MHz
     - at least 7.5
     - met on the schematic
   * - ff_hot_1v62_low
     - oscillator
     - oscillator_low_reach
     - 1.521 MHz
     - at most 2.5
     - met on the schematic
   * - ff_hot_1v62_low
     - oscillator
     - oscillator_high_reach
     - 10.75 MHz
     - at least 7.5
     - met on the schematic
   * - ff_hot_1v62_high
     - oscillator
     - oscillator_low_reach
     - 1.117 MHz
     - at most 2.5
     - met on the schematic
   * - ff_hot_1v62_high
     - oscillator
     - oscillator_high_reach
     - 8.052 MHz
     - at least 7.5
     - met on the schematic
   * - tt_low
     - oscillator
     - oscillator_low_reach
     - 1.373 MHz
     - at most 2.5
     - met on the schematic
   * - tt_low
     - oscillator
     - oscillator_high_reach
     - 11.43 MHz
     - at least 7.5
     - met on the schematic
   * - tt_high
     - oscillator
     - oscillator_low_reach
     - 1.021 MHz
     - at most 2.5
     - met on the schematic
   * - tt_high
     - oscillator
     - oscillator_high_reach
     - 8.603 MHz
     - at least 7.5
     - met on the schematic
   * - ss_low
     - oscillator
     - oscillator_low_reach
     - 1.428 MHz
     - at most 2.5
     - met on the schematic
   * - ss_low
     - oscillator
     - oscillator_high_reach
     - 11.98 MHz
     - at least 7.5
     - met on the schematic
   * - ss_high
     - oscillator
     - oscillator_low_reach
     - 1.066 MHz
     - at most 2.5
     - met on the schematic
   * - ss_high
     - oscillator
     - oscillator_high_reach
     - 8.985 MHz
     - at least 7.5
     - met on the schematic
   * - ff_low
     - oscillator
     - oscillator_low_reach
     - 1.318 MHz
     - at most 2.5
     - met on the schematic
   * - ff_low
     - oscillator
     - oscillator_high_reach
     - 10.96 MHz
     - at least 7.5
     - met on the schematic
   * - ff_high
     - oscillator
     - oscillator_low_reach
     - 0.9781 MHz
     - at most 2.5
     - met on the schematic
   * - ff_high
     - oscillator
     - oscillator_high_reach
     - 8.223 MHz
     - at least 7.5
     - met on the schematic
   * - sf_low
     - oscillator
     - oscillator_low_reach
     - 1.334 MHz
     - at most 2.5
     - met on the schematic
   * - sf_low
     - oscillator
     - oscillator_high_reach
     - 10.79 MHz
     - at least 7.5
     - met on the schematic
   * - sf_high
     - oscillator
     - oscillator_low_reach
     - 0.9948 MHz
     - at most 2.5
     - met on the schematic
   * - sf_high
     - oscillator
     - oscillator_high_reach
     - 8.134 MHz
     - at least 7.5
     - met on the schematic
   * - fs_low
     - oscillator
     - oscillator_low_reach
     - 1.392 MHz
     - at most 2.5
     - met on the schematic
   * - fs_low
     - oscillator
     - oscillator_high_reach
     - 11.54 MHz
     - at least 7.5
     - met on the schematic
   * - fs_high
     - oscillator
     - oscillator_low_reach
     - 1.033 MHz
     - at most 2.5
     - met on the schematic
   * - fs_high
     - oscillator
     - oscillator_high_reach
     - 8.595 MHz
     - at least 7.5
     - met on the schematic

The divider ran ``divider`` at each crossing, on the schematic, by ``signoff
sim runs/corners.toml divider --corner CORNER --schematic``. The table below
gives each row's figure, its limit and signoff's verdict, and figures that
no row holds where they are shown.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bench
     - Row
     - Figure
     - Limit
     - Verdict
   * - ss_cold
     - divider
     - divider_gap
     - 50.41 ns
     - at least 1
     - met on the schematic
   * - ss_cold_high
     - divider
     - divider_gap
     - 50.41 ns
     - at least 1
     - met on the schematic
   * - ff_hot_1v62_low
     - divider
     - divider_gap
     - 50.19 ns
     - at least 1
     - met on the schematic
   * - ff_hot_1v62_high
     - divider
     - divider_gap
     - 50.19 ns
     - at least 1
     - met on the schematic
   * - tt_low
     - divider
     - divider_gap
     - 50.18 ns
     - at least 1
     - met on the schematic
   * - tt_high
     - divider
     - divider_gap
     - 50.18 ns
     - at least 1
     - met on the schematic
   * - ss_low
     - divider
     - divider_gap
     - 50.29 ns
     - at least 1
     - met on the schematic
   * - ss_high
     - divider
     - divider_gap
     - 50.29 ns
     - at least 1
     - met on the schematic
   * - ff_low
     - divider
     - divider_gap
     - 50.14 ns
     - at least 1
     - met on the schematic
   * - ff_high
     - divider
     - divider_gap
     - 50.14 ns
     - at least 1
     - met on the schematic
   * - sf_low
     - divider
     - divider_gap
     - 50.11 ns
     - at least 1
     - met on the schematic
   * - sf_high
     - divider
     - divider_gap
     - 50.11 ns
     - at least 1
     - met on the schematic
   * - fs_low
     - divider
     - divider_gap
     - 50.32 ns
     - at least 1
     - met on the schematic
   * - fs_high
     - divider
     - divider_gap
     - 50.32 ns
     - at least 1
     - met on the schematic

The converter ran ``converter`` at each crossing, on the schematic, by
``signoff sim runs/corners.toml converter --corner CORNER --schematic``. The
table below gives each row's figure, its limit and signoff's verdict, and
figures that no row holds where they are shown.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bench
     - Row
     - Figure
     - Limit
     - Verdict
   * - ss_cold
     - converter
     - converter_share
     - 0.6593
     - at least 0.6
     - met on the schematic
   * - ss_cold
     - converter
     - converter_supply
     - -0.02995 %
     - at least -0.3, at most 0.3
     - met on the schematic
   * - ss_cold
     - converter
     - no row
     - charge_error_pct -0.2736
     -  
     - ran
   * - ss_cold_high
     - converter
     - converter_share
     - 0.6598
     - at least 0.6
     - met on the schematic
   * - ss_cold_high
     - converter
     - converter_supply
     - -0.05684 %
     - at least -0.3, at most 0.3
     - met on the schematic
   * - ss_cold_high
     - converter
     - no row
     - charge_error_pct -0.2552
     -  
     - ran
   * - ff_hot_1v62_low
     - converter
     - converter_share
     - 0.6593
     - at least 0.6
     - met on the schematic
   * - ff_hot_1v62_low
     - converter
     - converter_supply
     - -0.03445 %
     - at least -0.3, at most 0.3
     - met on the schematic
   * - ff_hot_1v62_low
     - converter
     - no row
     - charge_error_pct -0.2475
     -  
     - ran
   * - ff_hot_1v62_high
     - converter
     - converter_share
     - 0.6598
     - at least 0.6
     - met on the schematic
   * - ff_hot_1v62_high
     - converter
     - converter_supply
     - -0.02511 %
     - at least -0.3, at most 0.3
     - met on the schematic
   * - ff_hot_1v62_high
     - converter
     - no row
     - charge_error_pct -0.2526
     -  
     - ran
   * - tt_low
     - converter
     - converter_share
     - 0.6593
     - at least 0.6
     - met on the schematic
   * - tt_low
     - converter
     - converter_supply
     - -0.03084 %
     - at least -0.3, at most 0.3
     - met on the schematic
   * - tt_low
     - converter
     - no row
     - charge_error_pct -0.2438
     -  
     - ran
   * - tt_high
     - converter
     - converter_share
     - 0.6598
     - at least 0.6
     - met on the schematic
   * - tt_high
     - converter
     - converter_supply
     - -0.04933 %
     - at least -0.3, at most 0.3
     - met on the schematic
   * - tt_high
     - converter
     - no row
     - charge_error_pct -0.242
     -  
     - ran
   * - ss_low
     - converter
     - converter_share
     - 0.6593
     - at least 0.6
     - met on the schematic
   * - ss_low
     - converter
     - converter_supply
     - -0.02404 %
     - at least -0.3, at most 0.3
     - met on the schematic
   * - ss_low
     - converter
     - no row
     - charge_error_pct -0.2667
     -  
     - ran
   * - ss_high
     - converter
     - converter_share
     - 0.6598
     - at least 0.6
     - met on the schematic
   * - ss_high
     - converter
     - converter_supply
     - -0.07266 %
     - at least -0.3, at most 0.3
     - met on the schematic
   * - ss_high
     - converter
     - no row
     - charge_error_pct -0.2283
     -  
     - ran
   * - ff_low
     - converter
     - converter_share
     - 0.6593
     - at least 0.6
     - met on the schematic
   * - ff_low
     - converter
     - converter_supply
     - 0.04869 %
     - at least -0.3, at most 0.3
     - met on the schematic
   * - ff_low
     - converter
     - no row
     - charge_error_pct -0.2827
     -  
     - ran
   * - ff_high
     - converter
     - converter_share
     - 0.6598
     - at least 0.6
     - met on the schematic
   * - ff_high
     - converter
     - converter_supply
     - 0.04604 %
     - at least -0.3, at most 0.3
     - met on the schematic
   * - ff_high
     - converter
     - no row
     - charge_error_pct -0.2991
     -  
     - ran
   * - sf_low
     - converter
     - converter_share
     - 0.6594
     - at least 0.6
     - met on the schematic
   * - sf_low
     - converter
     - converter_supply
     - -0.06302 %
     - at least -0.3, at most 0.3
     - met on the schematic
   * - sf_low
     - converter
     - no row
     - charge_error_pct -0.293
     -  
     - ran
   * - sf_high
     - converter
     - converter_share
     - 0.6599
     - at least 0.6
     - met on the schematic
   * - sf_high
     - converter
     - converter_supply
     - -0.09371 %
     - at least -0.3, at most 0.3
     - met on the schematic
   * - sf_high
     - converter
     - no row
     - charge_error_pct -0.2964
     -  
     - ran
   * - fs_low
     - converter
     - converter_share
     - 0.6592
     - at least 0.6
     - met on the schematic
   * - fs_low
     - converter
     - converter_supply
     - -0.0144 %
     - at least -0.3, at most 0.3
     - met on the schematic
   * - fs_low
     - converter
     - no row
     - charge_error_pct -0.2564
     -  
     - ran
   * - fs_high
     - converter
     - converter_share
     - 0.6597
     - at least 0.6
     - met on the schematic
   * - fs_high
     - converter
     - converter_supply
     - -0.07394 %
     - at least -0.3, at most 0.3
     - met on the schematic
   * - fs_high
     - converter
     - no row
     - charge_error_pct -0.222
     -  
     - ran

Every row was met at every crossing, and every bench ran.

.. generated crossings end

6. Findings
===========

6.1 The span does not fit the trim
----------------------------------

The ten combinations need codes 2.18 (ff_high) to 64.12 (ss_low), a span of
61.94 codes, and with six sigma of mismatch from the ten seeds at tt they
need 62.47 of the 62 codes between 0.5 and 62.5 (sections 3.2 and 4, from
the schematic). No placement of the range holds them. As placed, ss_low
lies 1.62 codes above 62.5, so the row ``trim_reach`` misses at ss_cold for
every seed on the schematic (63.96 to 64.30) while ff_hot keeps 1.57 codes.

The sheet and MIM part spreads 54.28 codes. It is the kit's own spread of
R·C, which the trim exists to absorb. The switches, the mirror ratio and the
op-amp offset move the needed code by 0.01 codes or less at every corner,
and the converter charge narrows the span by 0.76 codes. The part that does
not fit is the poly width. It adds 5.56 codes at ss_low and takes 2.87 codes
at ff_high, 8.43 codes at the two ends of the span. At ss the transistor
corner lowers R_H by 0.77 % and raises R_G by 1.55 % against tt at the same
passives (ff the reverse), and the subtraction multiplies both by
1/(1 − k) ≈ 2.4, so R_EFF moves by 4.1 %. Of this, 1.9 % comes from R_H
(high poly, 1.41 µm, ``core_high1``) and 2.2 % from R_G (generic poly,
1.5 µm, ``core_generic1``). These shares come from the same span runs at
code 63, where no bypass switch conducts. A cut of 0.47 codes, about 6 % of
the poly width part, lets the span and six sigma fit, once the range is
centred again by the strip length.

6.2 Steps at the carries
------------------------

Every step is under 1 % of the range centre at every corner, the largest
0.997 % (ff_high, code 0 to 1) and 0.998 % with the ratio and offset of one
rotation state and one chopper phase (section 3.2). One code is 0.995 % of
the range centre, so a step may differ from it by only about 0.5 % of a
step. The carries once reached 1.142 % (ss_low, code 31 to 32), because
the six bypass switches of each string were equal (R_H 1.2 µm, R_G 4 µm).
At code 31 one bypass switch conducts and at code 32 five do, so four more
switch resistances entered each string, and the R_H switches added about
1.3 times what M times the R_G switches took off. The R_H switches are now
2.1 µm wide, so that each has about M times the resistance of its R_G
partner and the two cancel in R_EFF at every code. The cancellation also
took the switches out of R_EFF at code 0, which lifted one code from 0.990
to 0.995 % of the range centre and narrowed the span by 0.13 codes.

6.3 Crossings
-------------

Every row was met at every crossing, and every bench ran (section 5, from
the schematic, with the R_H bypass switches at 2.1 µm). No block stops
working or misses a row at a crossing. The closest figures to their limits
are the amplifier's balance, −2.24 mV against ±3 mV at ff_hot_1v62_high, the
R_EFF drift from 27 to 0 °C, 0.381 % against ±0.55 % at ss_low, and the
ring's highest frequency, 8.05 MHz against at least 7.5 MHz at
ff_hot_1v62_high.

6.4 What these runs leave out
-----------------------------

The needed codes come from the design equation on the core's block bench,
not from the closed loop. The converter's charge lost at the switch edges
(``charge_error_pct``, −0.22 to −0.30 % in section 5) is not in the
equation's C, which comes from the slope of the ramp. It lowers the loop's
frequency at a code, and so its needed code, by about a quarter of a code.
Every run is of the schematic, and none is of the extracted core.
