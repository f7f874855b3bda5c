..
   ----------------------------------------------------------------------------
   search_flow.rst  Search logic through the stock OpenROAD flow
   ----------------------------------------------------------------------------

==================================
Taflo search logic, routed block
==================================

The start-up search (``rtl/``, top module ``taflo_search``) is taken from
SystemVerilog to a routed sky130hd block by the kit's stock
OpenROAD-flow-scripts, unchanged, through one settings file
(``flow/config.mk``) and one SDC (``flow/constraint.sdc``). The bench
``flow`` of ``signoff/taflo.toml`` runs it with ``python3 -m taflo.flow``
in its own run folder and prints the worst slacks and the violations from
the flow's own reports.

1. Implementation
=================

Yosys reads the RTL with its built-in ``read_slang``. The RTL's clock gate,
a latch open while the clock is low and an AND gate, is replaced in the
flow by the library's integrated clock gate ``sky130_fd_sc_hd__dlclkp_1``
(``flow/taflo_clock_gate.v``), which has the same function and a gating
check that the timer knows. Every other module is synthesised as written.

The floorplan is sized by the flow at 40 % core utilisation with an aspect
ratio of 1, and the placement density is the platform's 0.60. Timing is
repaired at two corners at once, with a hold margin of 0.15 ns. The
corners use the kit's Liberty views nearest outside the supply and
temperature range of the macro, as listed below.

+--------+--------------------------------+---------------------------------------------+
| Corner | Liberty view                   | Reason                                      |
+========+================================+=============================================+
| slow   | ss, 1.60 V, −40 °C             | at 1.60 V the cells are slower cold than at |
|        |                                | 100 °C                                      |
+--------+--------------------------------+---------------------------------------------+
| fast   | ff, 1.95 V, −40 °C             | the kit has no view above 1.95 V, and the   |
|        |                                | flops' clock to output is shortest cold     |
+--------+--------------------------------+---------------------------------------------+

2. Constraints
==============

The VCO clock is timed at 20 MHz, well above the ring's highest frequency.
The oscillator bench reads its top frequency at the highest control
voltage as listed below (development runs of the schematic with
``signoff sim``).

+------------------------------+--------------------+
| Corner                       | f_max_mhz          |
+==============================+====================+
| tt                           | 9.80               |
+------------------------------+--------------------+
| ss_cold                      | 11.05              |
+------------------------------+--------------------+
| ff_hot                       | 7.59               |
+------------------------------+--------------------+
| ss_cold at 1.98 V (crossed)  | 11.97              |
+------------------------------+--------------------+

The other constraints are listed below. A 5 % derate, early and late, is
set on every cell and net.

+--------------------------------+----------------------------------------------------------+
| Item                           | Constraint                                               |
+================================+==========================================================+
| ``clock``                      | 50 ns, uncertainty 0.5 ns setup and 0.05 ns hold         |
+--------------------------------+----------------------------------------------------------+
| ``reference``                  | virtual clock of 30,517.578 ns (32.768 kHz)              |
+--------------------------------+----------------------------------------------------------+
| ``reference``, ``reset_n``,    | asynchronous: at most one VCO period to their first      |
| ``code_select``, ``code_pins`` | stage or output, no hold or removal check                |
+--------------------------------+----------------------------------------------------------+
| ``code``, ``done``             | output delay 0 ns against ``clock``, 10 fF load          |
+--------------------------------+----------------------------------------------------------+
| inputs                         | driven by ``sky130_fd_sc_hd__buf_2``                     |
+--------------------------------+----------------------------------------------------------+

3. Results
==========

The figures below come from a development run of ``signoff sim
signoff/taflo.toml flow`` on the RTL of commit 7f3d8af of the logic
branch. They are taken on the routed layout with the parasitics that
OpenRCX extracted. The routing figure adds the router's DRC violations,
the KLayout DRC violations of the final GDS and the antenna violations of
the routed block.

+------------------------+-------------+------------+
| Figure                 | Limit       | Value      |
+========================+=============+============+
| setup_slack_ns (slow)  | ≥ 0         | 38.54      |
+------------------------+-------------+------------+
| hold_slack_ns (fast)   | ≥ 0         | 0.141      |
+------------------------+-------------+------------+
| route_violations       | 0           | 0          |
+------------------------+-------------+------------+
| cells (no taps, fill)  |             | 461        |
+------------------------+-------------+------------+
| cell area, with taps   |             | 4,479 µm²  |
+------------------------+-------------+------------+
| die                    |             | 100.6 µm × |
|                        |             | 100.6 µm   |
+------------------------+-------------+------------+

The worst setup path runs from the window's count through the comparison
to the trial code, 11.7 ns at the slow corner. The worst hold check is the
removal of the synchronised reset, which the flow repaired with delay
cells. The routed block is shown below (``make flow_picture``, metal and
local interconnect only).

.. image:: search_layout.png

4. Use
======

The bench runs alone with ``make flow``. In the run of section 3 it took
317 s of wall time and 7.3 CPU-minutes (418 s user and 19 s system, from
``/usr/bin/time``) on two threads, on eight cores shared with other jobs. The flow's files are written
under ``build/signoff/``. ``python3 -m taflo.flow FOLDER`` runs the same
flow into another folder.
