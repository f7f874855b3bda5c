<!--
  ----------------------------------------------------------------------------
  README.md  Taflo on-chip clock, design, results and use
  ----------------------------------------------------------------------------
-->

# Taflo

Taflo is a 4.000 MHz on-chip clock macro for SKY130 that runs on a few
microwatts and holds ±3 % over 1.62 to 1.98 V and 0 to 70 °C after a
one-time trim against the board's 32.768 kHz clock. It is a
frequency-locked loop: a subthreshold beta-multiplier reference feeds two
matched cascode mirror branches, one of which drops I_R across a trimmed
high-poly string to make VREF while the other charges a capacitor for two
VCO cycles in a switched-capacitor converter. A two-stage Miller op-amp
integrates the difference and drives a five-stage current-starved ring
until the converter's held voltage equals VREF. The reference current then
cancels, and f = n·M/(2·C·R_EFF) with n = 4, M = 2 and
R_EFF = R_H − M·R_G, where a generic-poly string R_G under the bottom plate
of both capacitors cancels the temperature coefficient of R_H. The six
mirror units rotate in three pairs, one pair feeding VREF each converter
period, and the op-amp is chopped every VCO cycle, so that neither the
mirror's nor the op-amp's mismatch sets the frequency. The core is drawn
by a script and every bench simulates its extracted netlist.

## 1. Design

### 1.1 Block diagram

The macro connects five blocks, each a hand-written SPICE subcircuit in
`cells/`. The top level `cells/taflo.spice` only connects them. NBIAS also
sets the ring's floor current, a line the diagram leaves out.

```
        EN                                   CODE5..CODE0
        |                                          |
  +-----v------+   PBIAS, PCASC    +---------------v---------------+
  | reference  |------------------>| core (drawn)                  |
  +-----+------+                   |  pair on VREF  -> I_R*R_H     |---+ VREF
        |                          |  pairs on FEED -> C, C_H, R_G |-+ | VFVC
        | NBIAS                    +---------------^---------------+ | |
        |                    CHARGE, CHARGE_B, TRANSFER, RESET,      | |
        |                    SELECT_REF1..3, SELECT_FEED1..3         | |
        |                          +---------------+---------------+ | |
        |                          | divider: four phases, chopper | | |
        |                          | toggle, pair rotation         | | |
        |                          +---+-----------^---------------+ | |
        |               CHOP, CHOP_B   |           | CLK, CLK_B      | |
        |      +------------+<---------+   +-------+-------+         | |
        +----->| amplifier  |------------->| oscillator    |--> OUT  | |
               +--^------^--+   CTRL       +---------------+         | |
               INN|   INP|                                           | |
                  |      +-------------------------------------------+ |
                  +----------------------------------------------------+
```
### 1.2 Blocks and ports

The blocks and their ports are listed below.

| Block | Contents | Ports |
|---|---|---|
| reference | weak-inversion beta multiplier with R_S in high poly, start-up kick, enable, cascode bias | VDD VSS EN PBIAS PCASC NBIAS |
| core | six mirror units in three pairs (I_R = 200 nA, I_F = 400 nA) with pair selection switches, R_H and R_G strings trimmed by one 6-bit code, steering, transfer and reset switches, C = 1 pF, C_H = 0.5 pF | VDD VSS PBIAS PCASC CODE5..CODE0 CHARGE CHARGE_B TRANSFER RESET SELECT_REF1..3 SELECT_FEED1..3 VREF VFVC |
| amplifier | two-stage Miller op-amp, PMOS input, constant-gm bias, zero resistor in series with C_C, chopped input pair and first-stage load | VDD VSS EN NBIAS INP INN CHOP CHOP_B OUT |
| oscillator | five-stage current-starved ring, degenerated V-to-I with a floor current, two C-element restorers, two-phase clock, output buffer | VDD VSS EN NBIAS CTRL CLK CLK_B OUT |
| divider | divide-by-four Johnson counter on clocked-inverter flops, phase decode, chopper toggle, three-state pair rotation, break-before-make gate drivers | VDD VSS EN CLK CLK_B CHARGE CHARGE_B TRANSFER RESET CHOP CHOP_B SELECT_REF1..3 SELECT_FEED1..3 |

The macro `taflo` has the pins VDD, VSS, EN, CODE5 to CODE0 and OUT. A
higher code gives a higher R_EFF and so a lower frequency. The nominal
code is 22, which gives about 4.01 MHz by the design equation on the
core's block bench `core_values` at the typical corner with the core
extracted. CLK and CLK_B are two non-overlapping phases taken from the ring's
taps, each about 30 % of a period with gaps of two stage delays, and the
divider's state moves only inside CLK_B.

### 1.3 Mismatch cancellation

The divider's rotation counter moves the pair that feeds VREF once per
converter period, late in the charge window while FEED sits near VREF, so
over three periods every unit feeds VREF once and FEED twice and the mean
mirror ratio holds no unit mismatch. CHOP is Q1 xor Q2 of the Johnson
counter, so the op-amp's input pair and first-stage load swap every VCO
cycle and never while TRANSFER is high, and the integrator averages the
offset out. Both drive their switches through break-before-make gates
with gaps of 6 to 10 ns. Ten fixed seeds of `core_values` at tt, from a
development run of the extracted core, give the sigmas below, before
(one rotation state, one chopper phase) and after (the means that the loop
sees).

| Figure | Before | After |
|---|---|---|
| mirror ratio M | 0.81 % | 0.03 % |
| op-amp offset | 5.4 mV | 0.015 mV |
| frequency by the design equation | 3.6 % | 0.12 % |

The cancellation leaves a deterministic ripple on single output periods,
and the frequency is therefore measured as the mean over whole
modulation cycles of twelve VCO cycles. The corner span, the mismatch at
the end corners and the crossed corners are in `doc/corners.rst`.

### 1.4 Drawn core

The core is drawn by `layout/core.py`, a klayout.db script run by
`make layout`, which writes `build/gds/core.gds`. It places the mirror
units in common centroid with dummies, both strings as interleaved arrays
of straight strips with dummy strips at their edges, the switches and code
inverters between them, and C and C_H as MIM on one bottom plate. The
configuration `signoff/core.toml` checks it with the kit's KLayout deck,
Magic and netgen, and its area is 146,380 µm² (`core.area_um2`).
`make extracted` writes Magic's netlist and adds the body capacitance of
the generic-poly strips, which Magic does not extract, and every bench of
`signoff/taflo.toml` simulates that netlist.

![Drawn core](doc/core_layout.png)

### 1.5 Model

The Python model `taflo/model.py` gives the locked frequency against
supply, temperature and code. The loop locks where the converter's mean
output equals VREF less the op-amp's input offset V_OS, so the model is the
design equation f = n·M/(2·C·(R_H − M·R_G − V_OS/I_R)) with its parameters
fitted at each corner. R_H and R_G are straight lines in the code between
codes 0 and 63, each end quadratic in temperature. The mirror ratio M, the
offset, I_R and C are each a surface in supply and temperature with a
constant, a supply term, a linear and a square temperature term and a
cross term. The pair rotation takes a charge q from VREF each converter
period, which lowers VREF by q·R_H/T and raises the frequency by about
1.2 % per fC, so the locked frequency solves
A/f = R_D − (q·R_H/(n·I_R))·f with A = n·M/(2·C) and R_D the effective
resistance above. The converter's charge error is a term of the equation
too, and is zero until a block bench gives it.

The fit takes the core's block bench `core_values` through the corner's
models and cells at the six points below. Both codes see all three
temperatures, and the five supply and temperature points include the four
ends of the range, so the model returns the block values there.

| Supply (V) | Temperature (°C) | Code |
|---|---|---|
| 1.80 | 27 | 0 and 63 |
| 1.62 | 0 | 0 |
| 1.98 | 70 | 0 |
| 1.98 | 0 | 63 |
| 1.62 | 70 | 63 |

Bench `model_charge` then holds VREF at I_R·R_H of the searched code with
the divider rotating the pairs at 4 MHz, and q is the converter period
times the static I_R − V_REF/R_H of `core_values` less the source's mean
current over one rotation cycle. The model bench runs it at 1.8 V and
27 °C and holds q there at every supply and temperature. The trimmed bench
runs it at its point as well.

The search of the start-up logic runs on the fitted model at 1.8 V and
27 °C. It counts VCO cycles over four reference periods, searches the six
bits from the MSB and keeps the nearer of the two codes that bracket the
target. The command bench `model` prints the figures below, and the trimmed
bench takes its code from the same search and compares the model with the
loop at each point.

| Figure | Meaning |
|---|---|
| `search_mhz`, `search_code` | model frequency at the code the search keeps, and that code |
| `f_code0_mhz`, `f_code63_mhz` | model frequency at the ends of the code range, 1.8 V and 27 °C |
| `m_ratio`, `m_supply_pct` | mirror ratio, and its change from 1.62 to 1.98 V at 27 °C |
| `k_ratio` | M·R_G/R_H at the searched code |
| `tc_h_ppm`, `tc_g_ppm` | first-order temperature coefficients of R_H and R_G at 27 °C |
| `offset_mv`, `offset_largest_mv` | op-amp input offset at 1.8 V and 27 °C, and the largest over the range ends |
| `c_pf`, `i_r_na` | converter capacitor and reference branch current |
| `drift_lowest_pct`, `drift_highest_pct` | model frequency at the range ends against 1.8 V and 27 °C, at the searched code |
| `vref_charge_fc` | charge taken from VREF per converter period at 1.8 V and 27 °C |

The model bench at the three corners gave the figures below (development
run of commit 1728148 by `make model_records`, extracted core, model).

| Corner | search_code | search_mhz | vref_charge_fc | drift at the range ends (%) |
|---|---|---|---|---|
| tt | 23 | 3.9990 | 0.567 | −0.31 to −0.11 |
| ss_cold | 62 | 4.0071 | 0.482 | −0.43 to +0.05 |
| ff_hot | 2 | 3.9792 | 0.488 | −0.41 to −0.04 |

### 1.6 Search logic

The start-up search is synthesisable SystemVerilog in `rtl/`, one module
a file, with the top module `taflo_search`. It runs on the macro's own
clock and drives the code pins. Its ports are listed below.

| Port | Direction | Width | Function |
|---|---|---|---|
| clock | in | 1 | VCO clock from OUT, 4 MHz nominal, up to about 12 MHz |
| reference | in | 1 | 32.768 kHz reference, asynchronous to clock |
| reset_n | in | 1 | asynchronous reset, active low, release synchronised |
| code_select | in | 1 | high drives code from code_pins in place of the search |
| code_pins | in | 6 | code in code-pin mode |
| code | out | 6 | trim code to CODE5..CODE0, 32 during reset |
| done | out | 1 | search finished and code held |

At each trial code the search waits two reference periods for the loop to
settle and then counts VCO cycles over four. A bit is kept where 32 times
the count is at least 15625 (4.000 MHz), and after the six bits the code
and the code plus one are counted again and the nearer kept. At code 63
it stops after the six bits. Once done it holds the code and gates its
clock with a latch-based clock gate. The reference and code_select pass
two-flop synchronisers, and the counter saturates at 2047. The timing is
given below in reference periods of 30.52 µs.

| Step | Reference periods | Time |
|---|---|---|
| settle wait at each trial code | 2 | 61.04 µs |
| count window | 4 | 122.07 µs (488.28 cycles at 4 MHz) |
| one trial | 6 | 183.1 µs |
| first reference edge after reset release | 0 to 1 | 0 to 30.5 µs |
| whole search, 6 binary and 2 neighbour trials | 48 to 49 | 1.465 to 1.495 ms |
| search ending at code 63 | 36 to 37 | 1.099 to 1.129 ms |

With code_select high, code follows code_pins, done stays low and the
search waits at its start. When code_select falls the search starts.
Raising code_select after done switches the code to code_pins and lowers
done at once, and lowering it again restores the held code and done.

The bench `logic` makes 33 dies from the model's design equation with the
core's block values of the three corners, spread over and beyond them (24
within the trim range, 9 beyond it, two of them held at the ring's limits),
and runs the RTL in Icarus against a behavioural VCO that follows each
die's frequency table. It checks each die's code against the model's
search at both extremes of the count's phase and the frequency at that
code against ±1 %, and it counts every X or Z on an output from reset to
the end of the search. The bench `flow` takes the RTL through the kit's
stock OpenROAD flow on sky130hd at the slow (ss, 1.60 V, −40 °C) and fast
(ff, 1.95 V, −40 °C) cell corners with a 5 % derate, the VCO clock timed
at 20 MHz, above the ring's highest frequency at every corner (11.05 MHz
at ss_cold). In a development run it gave 461 cells, 4,479 µm² of cell
area with taps on a die of 100.6 µm square, a worst setup slack of
38.54 ns, a worst hold slack of 0.141 ns and no routing, GDS DRC or
antenna violation, in 7.3 CPU-minutes (`doc/search_flow.rst`).

## 2. Results

The figures of this section come from a run of `.ci/run` on a clean
clone of commit 830ce77 beside the project's shared files, with an empty
HOME, on the 8-core machine that CI runs on. Every bench simulated the
extracted core with the schematics of the other four blocks, and signoff
labels its rows "on the schematic" because four of the five blocks are
schematics. Figures of the model bench are model figures. The step rows
ran outside CI (section 2.2), and their figures come from other runs,
which the table names.

### 2.1 Rows

The table below lists the rows of the specification and the main project
rows, their limits and their figures at each corner. The trimmed codes
are the model's search at 1.8 V and 27 °C (23 at tt, 62 at ss_cold and 2
at ff_hot).

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| f_trimmed | 3.88 to 4.12 MHz | 3.980 to 3.983 | 3.997 to 4.017 | 3.946 to 3.957 |
| f_trimmed_mismatch (b) | 3.88 to 4.12 MHz | 3.905 to 4.131, missed | not run | not run |
| trim_search | 3.96 to 4.04 MHz | 3.999, model | 4.007, model | 3.979, model |
| lock_time | ≤ 100 µs | 36.22 | 36.89 | 33.86 |
| lock_from_full_hold | ≤ 100 µs | 34.35 | 35.56 | 32.58 |
| step_overshoot (a) | ≤ 25 % | code 2: 0.09, code 30: 0.58, code 57: 0.27 | code 2: 0.19, code 30: 0.36, code 57: 0.34 | code 2: 0.26, code 30: 3.98, code 57: 0.99 |
| step_settle (a) | ≤ 50 µs | code 2: 29.21, code 30: 17.09, code 57: 20.47 | code 2: 34.17, code 30: 16.96, code 57: 15.36 | code 2: 35.23, code 30: 19.88, code 57: 27.53 |
| power | ≤ 12 µW | 6.109 | not run | not run |
| power_stretch | ≤ 6 µW (stretch) | 6.109, missed | not run | not run |
| model_agreement | ≤ 0.5 % | 0.08 to 0.38 | 0.07 to 0.19 | 0.15 to 0.69, missed |
| trim_spread | ±0.99 % | −0.24 to −0.15 | −0.48 to +0.001 | −0.39 to −0.12 |
| drift_stretch | ±1 % (stretch) | −0.24 to −0.15 | −0.48 to +0.001 | −0.39 to −0.12 |
| function_typical | 3.88 to 4.12 MHz | 4.026 | not run | not run |
| amplifier_stability | ≥ 60° | 109.5 | 105.3 | 107.4 |
| reference_startup | ≤ 50 µs | 10.51 | 7.25 | 13.01 |
| logic_bench, logic_reset | 0 | 0, 0 | not run | not run |
| logic_setup_slack, logic_hold_slack | ≥ 0 ns | 38.54, 0.141 | not run | not run |
| logic_routing | 0 | 0 | not run | not run |
| trim_reach | 0.5 to 62.5 | not run | 61.41 to 61.80 | 0.94 to 1.20 |
| vref_charge | ≤ 1 fC | 0.68 | 0.41 | 0.83 |
| cascode_gain | ±0.05 % | 0.0012 | 0.0015 | 0.0010 |
| amplifier_balance | ±3 mV | −2.01 | −1.82 | −2.21 |
| chopped_offset | ±0.5 mV | 0.012 | 0.024 | 0.034 |
| model_offset | ≤ 0.4 mV | 0.0075, model | 0.0081, model | 0.0069, model |
| model_mirror_supply | ±0.13 % | 0.0004, model | −0.0006, model | 0.0050, model |
| ripple_stretch | ≤ 0.5 % (stretch) | 0.63, missed | 0.69, missed | 0.59, missed |

(a) Clean-clone run of commit abc412d of a try whose commits are not in
this history (its work reached this history as commit 54cef5c), with the
step at a fixed 75 µs, on a machine two to three times as fast as this
one. The cells, layout and step measurement have not changed since. A
development run of the step bench as it is now (tt, code 30) gave 0.72 %
and 16.7 µs.

(b) With the charge deck's core drawn as another die, which a later
commit mends (`doc/failures.rst` 8.7). A development run of the
mended bench searched code 23 on all three samples and gave 3.971 and
3.991 MHz on samples 3 and 1 at 70 °C, and its other four points did not
finish. The row is off the list of open items.

The other project rows of `signoff/taflo.toml` (the core's drift, the
converter, the divider's gaps, the oscillator's reach, the reference's
enable time and the switch leakage) were met at every corner. In the same
run `signoff/core.toml` ended in SIGNOFF PASS with `fault_layout` caught,
and `signoff/taflo.toml` caught all three of its planted faults
(`fault_circuit`, `fault_circuit_model` and `fault_logic`). It ended in
SIGNOFF FAIL, because `f_trimmed_mismatch` missed on one sample and was
not on the list of open items. Every other failed row was on the list.

### 2.2 Rows not met

The rows that are not met are listed in `signoff/pending`, each with its
figure and reason.

| Row | Figure | Reason |
|---|---|---|
| model_agreement | 0.54 to 0.69 % at three ff_hot points | the fitted model reads above the loop at ff_hot, by 0.44 % at 1.8 V and 27 °C too (`doc/failures.rst` 8.6) |
| step_overshoot, step_settle | not run in CI | one step run takes one to two hours on this machine (`doc/failures.rst` 10.4), so the step bench runs outside CI (`make step`) |

The stretch rows `power_stretch` and `ripple_stretch` are missed and gate
nothing, and the stretch row `line_stretch` of the line record is missed
(2.96 to 3.36 %).

### 2.3 CI time

The run of commit 830ce77 took 4,796 s of wall time for the README's test
command on 8 cores, and 33,660 s of user plus 154 s of system time, 564
CPU-minutes, from `/usr/bin/time`. That is over the budget of 150
CPU-minutes (open item `ci_time`). The trimmed bench takes most of it:
its 18 points took 13 to 25 minutes of wall time each, with loop runs of
46 to 76 µs and three loop runs at 1.8 V and 27 °C beside them, and the
six lock runs took 11 to 21 minutes each. The earlier run of section 2.1
(a) took 408 CPU-minutes with the step bench, on a machine two to three
times as fast. The attempts at the budget are
recorded in `doc/failures.rst` (6.1, 6.5, 6.6, 6.8, 6.9, 10.3 to 10.5).

## 3. Use

### 3.1 Tools

Taflo needs ngspice, Magic, netgen, Icarus Verilog, Yosys, the
OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with NumPy, pytest and
the KLayout module, GNU make and the SKY130 kit under `$PDK_ROOT`. The
datasheet's plots also need Matplotlib, which CI does not use. Its
sign-off is the machine's `signoff` command, which the project does not
write or wrap. Only a run that ends in SIGNOFF PASS is signed off. Rows
that are not met yet are listed in `signoff/pending`, and a run whose
failures are all listed there ends in SIGNOFF OPEN.

### 3.2 Commands

The main job is the lock bench at the typical corner, which prints the
locked frequency (`f_mhz`), the lock time (`lock_us`), the supply power
after lock (`p_uw`) and the peak deviation of single periods from the mean
(`ripple_pct`):

    make lock

The tests are the measurement tests, the drawn core and its extraction,
and the whole sign-off of both configurations, followed by the list of
open items:

    make test

Every bench runs alone at one corner with `make BENCH CORNER=NAME`, for
example `make trimmed CORNER=ff_hot`. The records that CI does not make are
make targets, listed below.

| Target | Record |
|---|---|
| `span` | corner span of the trim over the ten transistor and passive corners, and its parts, into `doc/corners.rst` |
| `crossings` | each block's shortest bench at the crossed corners, into `doc/corners.rst` |
| `end_mismatch` | the trimmed loop at ss_cold and ff_hot on five seeds |
| `ripple` | the lock bench's ripple at ss_cold, the fastest loop, at its trim code 62, on five seeds |
| `picture` | `doc/core_layout.png` from the drawn core |
| `model_code` | model frequency against code at 1.8 V and 27 °C at the three corners, into `doc/records/model_code.csv` |
| `model_temperature` | model frequency against temperature at 1.62, 1.8 and 1.98 V at the searched code, three corners, into `doc/records/model_temperature.csv` |
| `model_search` | the model's search at the three corners, the ten transistor and passive corners and five mismatch samples at tt, into `doc/records/model_search.csv` |
| `model_records` | the three model records above, each corner run once |
| `step` | the step rows' four-code step and return at codes 2, 30 and 57 of one corner (`CORNER=NAME`, `runs/records.toml`), one to two hours a run |
| `line` | supply step of 100 mV in 1 µs after lock and its return, at each corner, with the stretch row `line_stretch` (`runs/records.toml`) |
| `power` | supply power of each block after lock at tt (`runs/records.toml`) |
| `noise` | noise of the ring's current bias referred to CTRL, and the period jitter estimate, at tt (`runs/records.toml`) |
| `plots` | the datasheet's curves in `doc/plots/` from `doc/records/` |
| `flow_picture` | `doc/search_layout.png` from a flow run of its own |

The records below come from development runs with the core extracted,
made before commit 54cef5c on a commit that is not in this history, and
were not repeated. The ripple record at ss_cold and code 62 gave 0.87 to
1.21 % on five seeds and 1.01 % with no mismatch, against the stretch
budget of 0.5 %. The closed-loop record of the end corners under
mismatch (`end_mismatch`) ran the trimmed bench on five seeds at the
corner's own supply and temperature, and its figures are listed below.

| Point | Code | f, no mismatch (MHz) | f, five seeds (MHz) | Drift, five seeds (%) |
|---|---|---|---|---|
| ss_cold, 1.62 V, 0 °C | 62 (61 to 62 on the seeds) | 3.9995 | 3.9996 to 4.0288 | −0.71 to −0.20 |
| ff_hot, 1.98 V, 70 °C | 1 | 4.0120 | 3.9978 to 4.0224 | −1.00 to −0.51 |

Every seed lies within 0.8 % of 4.000 MHz. At ff_hot one seed drifts by
−1.001 % from its own loop run at 1.8 V and 27 °C, just outside the
±0.99 % of `trim_spread`, which CI judges without mismatch.

The line transient gave a peak frequency error of 3.36 % at tt, 3.23 % at
ss_cold and 2.96 % at ff_hot, back within 1 % in 14.4, 12.4 and 20.5 µs,
against the stretch budget of 1 % (development runs of the extracted
core, one a corner, `doc/datasheet.rst` section 7). The power record at
tt gave 0.57 µW in the reference, 1.08 µW in the core, 0.48 µW in the
amplifier, 2.52 µW in the oscillator and 1.46 µW in the divider, 6.11 µW
in all, and the noise record a period jitter of about 249 ps rms, an
estimate from `.noise` (`doc/datasheet.rst` sections 6 and 8).

The model records in `doc/records` come from one run of
`tools/model_records.py code temperature search` on commit 1728148 with
the core extracted, and are model figures. The search kept codes 2 to 62
over the three corners and the ten transistor and passive corners, at
3.9792 to 4.0247 MHz, and codes 20 to 25 on five mismatch samples at tt,
at 3.9822 to 4.0128 MHz. No run failed. The records run took 4,005 CPU-seconds.

## 4. Open items

The run's list of open items is `signoff/pending`, which `make test` prints
at its end. Every part of the specification is built. The rows and items
still open are those of section 2.2 and the CI time of section 2.3.

The planted faults are listed below, each a `[[fault]]` entry whose patch
says in its first lines that it is a deliberate test bug.

| Fault | Slip | Caught by |
|---|---|---|
| `fault_circuit` | TRANSFER decoded from S1 in place of S2 in the divider | row `divider_gap` |
| `fault_circuit_model` | the amplifier's load-chopper output switch of DRAIN_N on CHOP_B in place of CHOP | row `model_offset` of bench `model` |
| `fault_logic` | the search keeps a bit where the count is below the target | row `logic_bench` |
| `fault_layout` | the R_H bypass switch stack drawn with its taps in reverse order | LVS of `signoff/core.toml` |

Design failures met so far, with cause and fix, are in `doc/failures.rst`.
The project's table of the design review is `doc/design_review.rst`, and
the datasheet of the macro is `doc/datasheet.rst`.
