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

.. generated crossings end

6. Findings
===========

