Taflo core values for the design equation
* ----------------------------------------------------------------------------
* core_values.sp  Design-equation values of the core at one code
* ----------------------------------------------------------------------------
*
* One transient with static phases, in three parts:
*   0 to 20 us   RESET, TRANSFER and CHARGE_B high, VREF held by a source at
*                two levels and a current stepped into VFVC, for R_H, I_R,
*                R_G and I_F from two points each
*   22 to 23 us  one charge window on C alone, for C from the ramp slope
*   23 to 24 us  one charge window on C and C_H together, for C_H
* R_G is read at node B, so the transfer and reset switches that carry the
* test current do not add to it. The amplifier runs alongside as a follower
* for its input offset. Beside the design-equation values it prints vref_v
* and vb_v (unforced VREF and B) and switch_h_pct and switch_g_pct (drop on
* the conducting bypass switches, share of each string).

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

* Code pins, static through 10 kOhm
xcode CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDD code_drive first={code} second={code}

* Phases, 1 ns edges through 10 kOhm
* CHARGE_B is CHARGE inverted and delayed by 2 ns.
Vreset    RESET_DRIVE    0 PWL(0 {vdd} 22u {vdd} 22.001u 0)
Vtransfer TRANSFER_DRIVE 0 PWL(0 {vdd} 22u {vdd} 22.001u 0 23.1u 0 23.101u {vdd})
Vcharge   CHARGE_DRIVE   0 PWL(0 0 22.5u 0 22.501u {vdd} 23u {vdd} 23.001u 0
+                              23.5u 0 23.501u {vdd} 24u {vdd} 24.001u 0)
Vcharge_b CHARGE_B_DRIVE 0 PWL(0 {vdd} 22.502u {vdd} 22.503u 0 23.002u 0 23.003u {vdd}
+                              23.502u {vdd} 23.503u 0 24.002u 0 24.003u {vdd})
Rreset    RESET_DRIVE    RESET    10k
Rtransfer TRANSFER_DRIVE TRANSFER 10k
Rcharge   CHARGE_DRIVE   CHARGE   10k
Rcharge_b CHARGE_B_DRIVE CHARGE_B 10k

* Device under test
xcore VDD 0 PBIAS PCASC CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ CHARGE CHARGE_B TRANSFER RESET VREF VFVC core

* Test sources
* VREF held at 0.45 V and 0.55 V, 200 nA stepped into VFVC
* Hold each level 16 us: the strips' substrate capacitance settles the hold
* current with a time constant of about 1 us at code 63.
Vhold VREF 0 PWL(0 0.45 4u 0.45 4.1u 0.55 20u 0.55 20.1u 0.45)
Itest 0 VFVC PWL(0 0 4u 0 4.1u 200n 20u 200n 20.1u 0)

* Amplifier as a follower at the level of VREF, for its input offset
* It comes third, as in the macro, so it has the macro's mismatch draw.
Vfollow FOLLOW_DRIVE 0 0.46
Rfollow FOLLOW_DRIVE FOLLOW_IN 10k
xamplifier VDD 0 EN NBIAS FOLLOW_IN FOLLOW_OUT FOLLOW_OUT amplifier
Cfollow FOLLOW_OUT 0 20f

* Loads after the device under test
* Keep every other transistor below the reference and the core: the
* mismatch draws follow the order of the netlist, and this order gives
* the two blocks the same draws as in the macro, where they come first.
* NBIAS loads, unit sinks standing for the amplifier and oscillator tails
XSINK1 VDD NBIAS 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSINK2 VDD NBIAS 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Op-amp input load on VFVC, a PMOS gate of about 20 fF
XLOAD VDD VFVC VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Tight tolerances, since R_H and R_G come from 0.1 V differences
.options reltol=1e-5 abstol=1e-14 vntol=1e-8
.control
set num_threads=1
save v(follow_in) v(follow_out) v(vref) v(vfvc) v(xcore.b) v(xcore.a) i(vhold) v(vdd) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xcore.high5) v(xcore.high4) v(xcore.high3) v(xcore.high2) v(xcore.high1) v(xcore.high0) v(xcore.generic5) v(xcore.generic4) v(xcore.generic3) v(xcore.generic2) v(xcore.generic1) v(xcore.generic0)
tran 10n 24.1u 0 10n
* Samples on a 10 ns grid, index = time/10 ns
linearize

* Two points on each string
let v_h1 = v(vref)[390]
let i_h1 = i(vhold)[390]
let v_h2 = v(vref)[1990]
let i_h2 = i(vhold)[1990]
let v_g1 = v(xcore.b)[390]
let v_g2 = v(xcore.b)[1990]
let r_h = (v_h2 - v_h1)/(i_h1 - i_h2)
let i_r = i_h1 + v_h1/r_h
let r_g = (v_g2 - v_g1)/200e-9
let i_f = v_g1/r_g
let m = i_f/i_r
let r_eff = r_h - m*r_g

* Bypass switch drops at the code, share of each string
let on5 = v(code5) lt 0.5*v(vdd)
let on4 = v(code4) lt 0.5*v(vdd)
let on3 = v(code3) lt 0.5*v(vdd)
let on2 = v(code2) lt 0.5*v(vdd)
let on1 = v(code1) lt 0.5*v(vdd)
let on0 = v(code0) lt 0.5*v(vdd)
let drop_h = on5*(v(xcore.high5)-v(xcore.high4)) + on4*(v(xcore.high4)-v(xcore.high3)) + on3*(v(xcore.high3)-v(xcore.high2)) + on2*(v(xcore.high2)-v(xcore.high1)) + on1*(v(xcore.high1)-v(xcore.high0)) + on0*v(xcore.high0)
let drop_g = on5*(v(xcore.generic5)-v(xcore.generic4)) + on4*(v(xcore.generic4)-v(xcore.generic3)) + on3*(v(xcore.generic3)-v(xcore.generic2)) + on2*(v(xcore.generic2)-v(xcore.generic1)) + on1*(v(xcore.generic1)-v(xcore.generic0)) + on0*v(xcore.generic0)
let share_h = 100*drop_h/v(vref)
let share_g = 100*drop_g/v(xcore.b)
let switch_h = share_h[390]
let switch_g = share_g[390]

* Ramp slopes, C alone then C with C_H
let ramp = v(xcore.a) - v(xcore.b)
let ramp_c1 = ramp[2260]
let ramp_c2 = ramp[2290]
let ramp_ch1 = ramp[2360]
let ramp_ch2 = ramp[2390]
let c = i_f*0.3e-6/(ramp_c2 - ramp_c1)
let c_both = i_f*0.3e-6/(ramp_ch2 - ramp_ch1)
let c_hold = c_both - c

* Follower offset, output less input, settled
* The loop locks at V_FVC = V_REF - offset, which adds -offset/I_R to R_EFF.
let offset = v(follow_out)[1990] - v(follow_in)[1990]
let f_equation = 4*m/(2*c*(r_eff - offset/i_r))

* Figures
let offset_mv = offset*1e3
let r_h_mohm = r_h/1e6
let r_g_mohm = r_g/1e6
let i_r_na = i_r*1e9
let i_f_na = i_f*1e9
let c_pf = c*1e12
let c_hold_pf = c_hold*1e12
let reff_mohm = r_eff/1e6
let f_equation_mhz = f_equation/1e6
let vref_v = i_r*r_h
let vb_v = v_g1
echo "r_h_mohm = $&r_h_mohm"
echo "r_g_mohm = $&r_g_mohm"
echo "i_r_na = $&i_r_na"
echo "i_f_na = $&i_f_na"
echo "m_ratio = $&m"
echo "c_pf = $&c_pf"
echo "c_hold_pf = $&c_hold_pf"
echo "reff_mohm = $&reff_mohm"
echo "f_equation_mhz = $&f_equation_mhz"
echo "vref_v = $&vref_v"
echo "vb_v = $&vb_v"
echo "switch_h_pct = $&switch_h"
echo "switch_g_pct = $&switch_g"
echo "offset_mv = $&offset_mv"
.endc
.end
