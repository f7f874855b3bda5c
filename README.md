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

## 2. Results

The figures below come from one run of `.ci/run` on a clean clone of
commit 8abbfb8 beside the project's shared files, with an empty HOME and
no other job on the machine, which ran `make test`. Every bench simulated
the extracted core with the schematics of the other four blocks. No figure
comes from a model. signoff labels its rows "on the schematic" because
four of the five blocks are schematics.

### 2.1 Rows

The table below lists the rows of the specification and the main project
rows, their limits and their figures at each corner.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| f_trimmed | 3.88 to 4.12 MHz | 4.009 to 4.024 | 3.999 to 4.018 | 4.007 to 4.064 |
| f_trimmed_mismatch | 3.88 to 4.12 MHz | 4.006 to 4.036 | not run | not run |
| trim_search | 3.96 to 4.04 MHz | not built | not built | not built |
| lock_time | ≤ 100 µs | 36.24 | 36.20 | 33.86 |
| lock_from_full_hold | ≤ 100 µs | 35.37 | 36.27 | 32.59 |
| step_overshoot | ≤ 25 % | code 30: 1.38, code 57: 1.09, code 2: no figure | code 2: 0.31, code 30: 0.82, code 57: 0.70 | code 2: 1.13, code 30: 3.03, code 57: 4.54 |
| step_settle | ≤ 50 µs | code 30: 37.40, code 57: 21.19, code 2: no figure | code 2: 33.83, code 30: 16.36, code 57: 15.64 | code 2: 37.09, code 30: 40.80, code 57: 44.67 |
| trim_reach | 0.5 to 62.5 | not run | 61.40 to 61.79 | 0.82 to 1.08 |
| vref_charge | ≤ 1 fC | 1.90 | 2.01 | 1.78 |
| cascode_gain | ±0.05 % | 0.0012 | 0.0015 | 0.0010 |
| power | ≤ 12 µW | 6.133 | not run | not run |
| power_stretch | ≤ 6 µW (stretch) | 6.133, missed | not run | not run |
| model_agreement | ≤ 0.5 % | 0.15 to 0.54 | 0.66 to 0.74 | 0.43 to 1.78 |
| drift_stretch | ±1 % (stretch) | −0.49 to −0.12 | −0.47 to +0.003 | −0.68 to +0.74 |
| trim_spread | ±0.99 % | −0.49 to −0.12 | −0.47 to +0.003 | −0.68 to +0.74 |
| function_typical | 3.88 to 4.12 MHz | 4.028 | not run | not run |
| amplifier_stability | ≥ 60° | 109.5 | 105.3 | 107.4 |
| amplifier_balance | ±3 mV | −2.01 | −1.82 | −2.21 |
| reference_startup | ≤ 50 µs | 10.51 | 7.25 | 13.01 |
| ripple_stretch | ≤ 0.5 % (stretch) | 0.64, missed | 0.75, missed | 0.60, missed |

The trim codes picked by the design equation were 22 at tt, 62 at ss_cold
and 1 at ff_hot, and `trim_reach` ran on five seeds at each end corner. The
lock rows run at code 22 at every corner, so their loop runs at 5.7 MHz at
ss_cold and 3.1 MHz at ff_hot. In the same run `signoff/core.toml` ended
in SIGNOFF PASS with `reff_drift_hot` met at every corner and the layout
fault caught, and `signoff/taflo.toml` ended in SIGNOFF OPEN, with
`fault_circuit` caught and every failed row on the list of open items.

### 2.2 Rows not met

Three binding rows are not met. The step bench gave no figure at tt and
code 2, because the level before the step and the level after the return
differ by 0.06 % of frequency against a band of 0.053 % (1 % of the step):
after enable the loop still crept by about 0.01 % over the last 10 µs
before the step. The step now comes at 75 µs, and a development run at tt
and code 2 then met both rows (0.45 % and 31.8 µs, `doc/failures.rst`
6.7), but the nine points have not been through CI together since. `model_agreement` reaches 1.78 % at ff_hot, 0 °C and
1.62 V, because the design equation stands in for the fitted model. The
project row `vref_charge` reads about 2 fC a period on the extracted core
against 1 fC. `trim_search` and the five `logic_` rows have no bench yet.
The stretch rows `power_stretch` and `ripple_stretch` are missed and gate
nothing.

Halving the op-amp's C_C made the loop at ff_hot twice as fast, which
brought the step at ff_hot and code 2 within its rows and the trimmed
frequency at ff_hot within 0.43 to 1.78 % of the design equation, where
the run of commit 33d51fe read it up to 2.2 % below (`doc/failures.rst` 6.5).

### 2.3 CI time

The run's `make test` took 3,259 s of wall time on 8 cores and 413
CPU-minutes of user plus system time (24,701 s and 89 s, from
`/usr/bin/time`), over the budget of 150 CPU-minutes (open item
`ci_time`). In development runs on this machine the loop cost about
5.4 CPU-seconds per µs of simulated time at 1 fC, so the nine step runs
(158 µs of loop each, 20 to 30 CPU-minutes) and the eighteen trimmed runs
(two loop runs of 55 µs each) take most of it. Three attempts at the
budget are recorded in `doc/failures.rst` (6.1, 6.5 and 6.6).

## 3. Use

### 3.1 Tools

Taflo needs ngspice, Magic, netgen, Python 3 with NumPy, pytest and the
KLayout module, GNU make and the SKY130 kit under `$PDK_ROOT`. Its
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
example `make step CORNER=ff_hot`. The records that CI does not make are
make targets, listed below.

| Target | Record |
|---|---|
| `span` | corner span of the trim over the ten transistor and passive corners, and its parts, into `doc/corners.rst` |
| `crossings` | each block's shortest bench at the crossed corners, into `doc/corners.rst` |
| `end_mismatch` | the trimmed loop at ss_cold and ff_hot on five seeds |
| `ripple` | the lock bench's ripple at ss_cold, the fastest loop, at its trim code 62, on five seeds |
| `picture` | `doc/core_layout.png` from the drawn core |

The ripple record at ss_cold and code 62 gave 0.97 to 1.20 % on five
seeds and 1.11 % with no mismatch, against the stretch budget of 0.5 %
(extracted core). The closed-loop record of
the end corners under mismatch (`end_mismatch`) has not been made: its run
at ss_cold passed the trimmed bench's 20 minutes on a shared machine.

## 4. Open items

The run's list of open items is `signoff/pending`, which `make test` prints
at its end. Beside the rows of section 2.2 it names the parts of the
specification that are not built yet. These are listed below.

| Part | State |
|---|---|
| model | Python model of frequency error against supply, temperature and code, with its search, not built |
| search logic | SystemVerilog start-up search with its bench and reset test, not built |
| flow | stock OpenROAD flow of the search logic, not built |
| planted faults | the circuit fault that moves a figure of the model, and the logic fault, not built |
| line transient | bench of a 100 mV supply step after lock, not built |
| CI time | the whole sign-off is over its budget of 150 CPU-minutes |

The planted faults that are built are `fault_circuit`, a TRANSFER decode
of S1 in place of S2 in the divider, which `divider_gap` catches, and
`fault_layout`, the R_H bypass switch stack drawn with its taps in reverse
order, which LVS of `signoff/core.toml` catches. Design failures met so
far, with cause and fix, are in `doc/failures.rst`. The project's table of
the design review is `doc/design_review.rst`.
