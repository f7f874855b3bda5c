..
   ----------------------------------------------------------------------------
   corners.rst  Corner span of the trim and crossed-corner runs
   ----------------------------------------------------------------------------

=================================
Taflo corner span and crossings
=================================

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
tables of sections 3 to 5 are its output: ``make span`` writes those of
sections 3 and 4, and ``make crossings`` those of section 5. Neither runs
in CI. The rows judged in section 5 are judged by ``signoff sim``, and the
script only tabulates its verdicts.

The configuration includes the locked limits with their corners tt,
ss_cold and ff_hot, and adds the corners in the table below.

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
       does not cancel, and the reading of the three rotation states
   * - Op-amp offset
     - ``offset_mv`` in place of 0
     - The amplifier's systematic offset, which chopping does not cancel
   * - Converter charge
     - The equation's C (``c_pf``, from the slope of the ramp on C) in place
       of the drawn MIM capacitance
     - Capacitance to VSS on A and on FEED, which the ramp charges with C:
       wire loads, junctions of the steering, transfer and reset switches,
       and the pair switches and mirror drains that FEED reaches

3.2 Results
-----------

.. generated span begin

.. generated span end

4. Mismatch
===========

.. generated mismatch begin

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

The reference ran ``reference`` at each crossing, on the schematic, by ``signoff sim runs/corners.toml reference --corner CORNER --schematic``. The table below gives each row's figure, its limit and signoff's verdict, and figures that no row holds where they are shown.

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

The core ran ``core_tc`` and ``core_values`` at each crossing, on the schematic, by ``signoff sim runs/corners.toml core_tc --corner CORNER --schematic`` and ``signoff sim runs/corners.toml core_values --corner CORNER --schematic``. The table below gives each row's figure, its limit and signoff's verdict, and figures that no row holds where they are shown.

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
     - 0.3665 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - ss_cold
     - core_tc
     - reff_drift_hot
     - -0.05084 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - ss_cold_high
     - core_tc
     - reff_drift_cold
     - 0.3245 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - ss_cold_high
     - core_tc
     - reff_drift_hot
     - 0.01199 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - ff_hot_1v62_low
     - core_tc
     - reff_drift_cold
     - 0.1994 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - ff_hot_1v62_low
     - core_tc
     - reff_drift_hot
     - 0.2001 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - ff_hot_1v62_high
     - core_tc
     - reff_drift_cold
     - 0.1624 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - ff_hot_1v62_high
     - core_tc
     - reff_drift_hot
     - 0.2551 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - tt_low
     - core_tc
     - reff_drift_cold
     - 0.2785 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - tt_low
     - core_tc
     - reff_drift_hot
     - 0.08111 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - tt_high
     - core_tc
     - reff_drift_cold
     - 0.2393 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - tt_high
     - core_tc
     - reff_drift_hot
     - 0.1396 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - ss_low
     - core_tc
     - reff_drift_cold
     - 0.3684 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - ss_low
     - core_tc
     - reff_drift_hot
     - -0.05319 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - ss_high
     - core_tc
     - reff_drift_cold
     - 0.3259 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - ss_high
     - core_tc
     - reff_drift_hot
     - 0.01027 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - ff_low
     - core_tc
     - reff_drift_cold
     - 0.2 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - ff_low
     - core_tc
     - reff_drift_hot
     - 0.1992 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - ff_high
     - core_tc
     - reff_drift_cold
     - 0.1628 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - ff_high
     - core_tc
     - reff_drift_hot
     - 0.2544 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - sf_low
     - core_tc
     - reff_drift_cold
     - 0.2796 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - sf_low
     - core_tc
     - reff_drift_hot
     - 0.0795 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - sf_high
     - core_tc
     - reff_drift_cold
     - 0.2401 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - sf_high
     - core_tc
     - reff_drift_hot
     - 0.1385 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - fs_low
     - core_tc
     - reff_drift_cold
     - 0.2773 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - fs_low
     - core_tc
     - reff_drift_hot
     - 0.08299 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - fs_high
     - core_tc
     - reff_drift_cold
     - 0.2384 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - fs_high
     - core_tc
     - reff_drift_hot
     - 0.141 %
     - at least -0.55, at most 0.55
     - met on the schematic
   * - ss_cold
     - core_values
     - no row
     - f_equation_mhz 5.819, m_ratio 2, offset_mv 0.00807
     -  
     - ran
   * - ss_cold_high
     - core_values
     - no row
     - f_equation_mhz 3.373, m_ratio 2, offset_mv 0.008126
     -  
     - ran
   * - ff_hot_1v62_low
     - core_values
     - no row
     - f_equation_mhz 5.377, m_ratio 2, offset_mv 0.005914
     -  
     - ran
   * - ff_hot_1v62_high
     - core_values
     - no row
     - f_equation_mhz 3.118, m_ratio 2, offset_mv 0.006178
     -  
     - ran
   * - tt_low
     - core_values
     - no row
     - f_equation_mhz 5.605, m_ratio 2, offset_mv 0.006053
     -  
     - ran
   * - tt_high
     - core_values
     - no row
     - f_equation_mhz 3.25, m_ratio 2, offset_mv 0.006068
     -  
     - ran
   * - ss_low
     - core_values
     - no row
     - f_equation_mhz 5.843, m_ratio 2, offset_mv 0.006544
     -  
     - ran
   * - ss_high
     - core_values
     - no row
     - f_equation_mhz 3.385, m_ratio 2, offset_mv 0.006594
     -  
     - ran
   * - ff_low
     - core_values
     - no row
     - f_equation_mhz 5.389, m_ratio 2, offset_mv 0.005575
     -  
     - ran
   * - ff_high
     - core_values
     - no row
     - f_equation_mhz 3.127, m_ratio 2, offset_mv 0.005563
     -  
     - ran
   * - sf_low
     - core_values
     - no row
     - f_equation_mhz 5.609, m_ratio 2, offset_mv 0.005439
     -  
     - ran
   * - sf_high
     - core_values
     - no row
     - f_equation_mhz 3.252, m_ratio 2, offset_mv 0.005491
     -  
     - ran
   * - fs_low
     - core_values
     - no row
     - f_equation_mhz 5.602, m_ratio 2, offset_mv 0.006938
     -  
     - ran
   * - fs_high
     - core_values
     - no row
     - f_equation_mhz 3.248, m_ratio 2, offset_mv 0.006968
     -  
     - ran

The amplifier ran ``amplifier`` at each crossing, on the schematic, by ``signoff sim runs/corners.toml amplifier --corner CORNER --schematic``. The table below gives each row's figure, its limit and signoff's verdict, and figures that no row holds where they are shown.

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
     - amplifier_stability
     - 115.6 deg
     - at least 60
     - met on the schematic
   * - ss_cold_high
     - amplifier
     - amplifier_stability
     - 121.6 deg
     - at least 60
     - met on the schematic
   * - ff_hot_1v62_low
     - amplifier
     - amplifier_stability
     - 118.9 deg
     - at least 60
     - met on the schematic
   * - ff_hot_1v62_high
     - amplifier
     - amplifier_stability
     - 125.1 deg
     - at least 60
     - met on the schematic
   * - tt_low
     - amplifier
     - amplifier_stability
     - 118 deg
     - at least 60
     - met on the schematic
   * - tt_high
     - amplifier
     - amplifier_stability
     - 124.1 deg
     - at least 60
     - met on the schematic
   * - ss_low
     - amplifier
     - amplifier_stability
     - 116.4 deg
     - at least 60
     - met on the schematic
   * - ss_high
     - amplifier
     - amplifier_stability
     - 122.5 deg
     - at least 60
     - met on the schematic
   * - ff_low
     - amplifier
     - amplifier_stability
     - 119.3 deg
     - at least 60
     - met on the schematic
   * - ff_high
     - amplifier
     - amplifier_stability
     - 125.4 deg
     - at least 60
     - met on the schematic
   * - sf_low
     - amplifier
     - amplifier_stability
     - 116.9 deg
     - at least 60
     - met on the schematic
   * - sf_high
     - amplifier
     - amplifier_stability
     - 122.7 deg
     - at least 60
     - met on the schematic
   * - fs_low
     - amplifier
     - amplifier_stability
     - 119 deg
     - at least 60
     - met on the schematic
   * - fs_high
     - amplifier
     - amplifier_stability
     - 125.4 deg
     - at least 60
     - met on the schematic

The oscillator ran ``oscillator`` at each crossing, on the schematic, by ``signoff sim runs/corners.toml oscillator --corner CORNER --schematic``. The table below gives each row's figure, its limit and signoff's verdict, and figures that no row holds where they are shown.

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

The divider ran ``divider`` at each crossing, on the schematic, by ``signoff sim runs/corners.toml divider --corner CORNER --schematic``. The table below gives each row's figure, its limit and signoff's verdict, and figures that no row holds where they are shown.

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

The converter ran ``converter`` at each crossing, on the schematic, by ``signoff sim runs/corners.toml converter --corner CORNER --schematic``. The table below gives each row's figure, its limit and signoff's verdict, and figures that no row holds where they are shown.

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
     - -0.03003 %
     - at least -0.3, at most 0.3
     - met on the schematic
   * - ss_cold
     - converter
     - no row
     - charge_error_pct -0.2734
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
     - -0.05689 %
     - at least -0.3, at most 0.3
     - met on the schematic
   * - ss_cold_high
     - converter
     - no row
     - charge_error_pct -0.255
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
     - -0.03447 %
     - at least -0.3, at most 0.3
     - met on the schematic
   * - ff_hot_1v62_low
     - converter
     - no row
     - charge_error_pct -0.2473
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
     - -0.02514 %
     - at least -0.3, at most 0.3
     - met on the schematic
   * - ff_hot_1v62_high
     - converter
     - no row
     - charge_error_pct -0.2524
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
     - -0.03092 %
     - at least -0.3, at most 0.3
     - met on the schematic
   * - tt_low
     - converter
     - no row
     - charge_error_pct -0.2437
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
     - -0.04943 %
     - at least -0.3, at most 0.3
     - met on the schematic
   * - tt_high
     - converter
     - no row
     - charge_error_pct -0.2419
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
     - -0.0241 %
     - at least -0.3, at most 0.3
     - met on the schematic
   * - ss_low
     - converter
     - no row
     - charge_error_pct -0.2665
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
     - -0.07272 %
     - at least -0.3, at most 0.3
     - met on the schematic
   * - ss_high
     - converter
     - no row
     - charge_error_pct -0.2281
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
     - 0.04867 %
     - at least -0.3, at most 0.3
     - met on the schematic
   * - ff_low
     - converter
     - no row
     - charge_error_pct -0.2825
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
     - 0.04601 %
     - at least -0.3, at most 0.3
     - met on the schematic
   * - ff_high
     - converter
     - no row
     - charge_error_pct -0.299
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
     - -0.06303 %
     - at least -0.3, at most 0.3
     - met on the schematic
   * - sf_low
     - converter
     - no row
     - charge_error_pct -0.2928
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
     - -0.09372 %
     - at least -0.3, at most 0.3
     - met on the schematic
   * - sf_high
     - converter
     - no row
     - charge_error_pct -0.2962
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
     - -0.005592 %
     - at least -0.3, at most 0.3
     - met on the schematic
   * - fs_low
     - converter
     - no row
     - charge_error_pct -0.2562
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
     - -0.07135 %
     - at least -0.3, at most 0.3
     - met on the schematic
   * - fs_high
     - converter
     - no row
     - charge_error_pct -0.2218
     -  
     - ran

Every row was met at every crossing, and every bench ran.

.. generated crossings end

6. Findings
===========

