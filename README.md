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
of both capacitors cancels the temperature coefficient of R_H.

## 1. Design

### 1.1 Block diagram

The macro connects five blocks, each a hand-written SPICE subcircuit in
`cells/`. The top level `cells/taflo.spice` only connects them. NBIAS also
sets the ring's floor current, a line the diagram leaves out.

```
        EN                                   CODE5..CODE0
        |                                          |
  +-----v------+   PBIAS, PCASC    +---------------v---------------+
  | reference  |------------------>| core                          |
  +-----+------+                   |  I_R into R_H        -> VREF  |---+
        |                          |  I_F into C, C_H, R_G -> VFVC |-+ |
        | NBIAS                    +---------------^---------------+ | |
        |                                          | CHARGE, CHARGE_B | |
        |                                          | TRANSFER, RESET  | |
        |                          +---------------+---------------+ | |
        |                          | divider, divide by four       | | |
        |                          +---------------^---------------+ | |
        |                                          | CLK, CLK_B       | |
        |      +------------+      CTRL    +-------+-------+         | |
        +----->| amplifier  |------------->| oscillator    |--> OUT  | |
               +--^------^--+              +---------------+         | |
               INN|   INP|                                           | |
                  |      +----------------------------- VFVC ---------+ |
                  +------------------------------------ VREF -----------+
```

### 1.2 Blocks and ports

The blocks and their ports are listed below.

| Block | Contents | Ports |
|---|---|---|
| reference | weak-inversion beta multiplier with R_S in high poly, start-up kick, enable, cascode bias | VDD VSS EN PBIAS PCASC NBIAS |
| core | mirror pair (I_R = 200 nA, I_F = 400 nA), R_H and R_G strings trimmed by one 6-bit code, steering, transfer and reset switches, C = 1 pF, C_H = 0.5 pF | VDD VSS PBIAS PCASC CODE5..CODE0 CHARGE CHARGE_B TRANSFER RESET VREF VFVC |
| amplifier | two-stage Miller op-amp, PMOS input, constant-gm bias, zero resistor in series with C_C | VDD VSS EN NBIAS INP INN OUT |
| oscillator | five-stage current-starved ring, degenerated V-to-I with a floor current, two C-element restorers, two-phase clock, output buffer | VDD VSS EN NBIAS CTRL CLK CLK_B OUT |
| divider | divide-by-four Johnson counter on clocked-inverter flops, phase decode | VDD VSS EN CLK CLK_B CHARGE CHARGE_B TRANSFER RESET |

The macro `taflo` has the pins VDD, VSS, EN, CODE5 to CODE0 and OUT. A
higher code gives a higher R_EFF and so a lower frequency. The nominal
code is 22, which gives 4.000 MHz by the design equation at the typical
corner. CLK and CLK_B are two non-overlapping phases taken from the ring's
taps, each about 30 % of a period with gaps of two stage delays, and the
divider's state moves only inside CLK_B.

## 2. Results

RESULTS

## 3. Use

### 3.1 Tools

Taflo needs ngspice, Python 3 with NumPy and pytest, GNU make and the
SKY130 kit under `$PDK_ROOT`. Its sign-off is the machine's `signoff`
command, which the project does not write or wrap. Only a run that ends in
SIGNOFF PASS is signed off. Rows that are not met yet are listed in
`signoff/pending`, and a run whose failures are all listed there ends in
SIGNOFF OPEN.

### 3.2 Commands

The main job is the lock bench at the typical corner, which prints the
locked frequency (`f_mhz`), the lock time (`lock_us`) and the supply power
after lock (`p_uw`):

    make lock

The tests are the measurement tests and the whole sign-off run, followed by
the list of open items:

    make test

Every bench runs alone at one corner with `make BENCH CORNER=NAME`, for
example `make step CORNER=ff_hot`.

## 4. Open items

OPEN
