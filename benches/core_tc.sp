Taflo core temperature balance of R_EFF
* ----------------------------------------------------------------------------
* core_tc.sp  Temperature balance of R_EFF at one code
* ----------------------------------------------------------------------------
*
* R_EFF = R_H - M*R_G at 0, 27 and 70 C, each from one short transient with
* static phases: RESET, TRANSFER and CHARGE_B high, VREF held by a source at
* two levels and a current stepped into VFVC, as in core_values.

.include $ROOT/benches/code_drive.spice

* Nominal code, 4.000 MHz at tt
.param code = 22

* Supply and bias
Vvdd VDD 0 {vdd}
Ven  EN_DRIVE 0 {vdd}
Ren  EN_DRIVE EN 10k
xreference VDD 0 EN PBIAS PCASC NBIAS reference
Cwire_pbias PBIAS 0 8f
Cwire_pcasc PCASC 0 8f
Cwire_nbias NBIAS 0 12f
* NBIAS loads, unit sinks standing for the amplifier and oscillator tails
XSINK1 VDD NBIAS 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSINK2 VDD NBIAS 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Code pins, static through 10 kOhm
xcode CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDD code_drive first={code} second={code}

* Phases, static through 10 kOhm
Vreset    RESET_DRIVE    0 {vdd}
Vtransfer TRANSFER_DRIVE 0 {vdd}
Vcharge   CHARGE_DRIVE   0 0
Vcharge_b CHARGE_B_DRIVE 0 {vdd}
Rreset    RESET_DRIVE    RESET    10k
Rtransfer TRANSFER_DRIVE TRANSFER 10k
Rcharge   CHARGE_DRIVE   CHARGE   10k
Rcharge_b CHARGE_B_DRIVE CHARGE_B 10k

* Pair selection, static, pair 1 to VREF
Rselect_ref1  VDD SELECT_REF1  10k
Rselect_ref2  0   SELECT_REF2  10k
Rselect_ref3  0   SELECT_REF3  10k
Rselect_feed1 0   SELECT_FEED1 10k
Rselect_feed2 VDD SELECT_FEED2 10k
Rselect_feed3 VDD SELECT_FEED3 10k

* Device under test
xcore VDD 0 PBIAS PCASC CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ CHARGE CHARGE_B TRANSFER RESET SELECT_REF1 SELECT_REF2 SELECT_REF3
+ SELECT_FEED1 SELECT_FEED2 SELECT_FEED3 VREF VFVC core

* Test sources
* VREF held at 0.45 V and 0.55 V, 200 nA stepped into VFVC
Vhold VREF 0 PWL(0 0.45 4u 0.45 4.1u 0.55 20u 0.55)
Itest 0 VFVC PWL(0 0 4u 0 4.1u 200n 20u 200n)

* Op-amp input load on VFVC, a PMOS gate of about 20 fF
XLOAD VDD VFVC VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Tight tolerances, since R_H and R_G come from 0.1 V differences
.options reltol=1e-5 abstol=1e-14 vntol=1e-8
.control
set num_threads=1
save v(vref) v(xcore.b) i(vhold)
let reff = vector(3)
let index = 0
foreach celsius 0 27 70
  option temp=$celsius
  tran 10n 20u 0 10n
  * Samples on a 10 ns grid, index = time/10 ns
  linearize
  let r_h = (v(vref)[1990] - v(vref)[390])/(i(vhold)[390] - i(vhold)[1990])
  let i_r = i(vhold)[390] + v(vref)[390]/r_h
  let r_g = (v(xcore.b)[1990] - v(xcore.b)[390])/200e-9
  let i_f = v(xcore.b)[390]/r_g
  let reff[index] = r_h - i_f/i_r*r_g
  let index = index + 1
  destroy all
end

* Figures
let reff_mohm = reff[1]/1e6
let drift_cold_pct = 100*(reff[0]/reff[1] - 1)
let drift_hot_pct = 100*(reff[2]/reff[1] - 1)
let tc_ppm = 1e6*(reff[2] - reff[0])/(reff[1]*70)
echo "reff_mohm = $&reff_mohm"
echo "drift_cold_pct = $&drift_cold_pct"
echo "drift_hot_pct = $&drift_hot_pct"
echo "tc_ppm = $&tc_ppm"
.endc
.end
