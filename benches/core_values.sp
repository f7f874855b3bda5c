Taflo core values for the design equation
* ----------------------------------------------------------------------------
* core_values.sp  Design-equation values of the core at one code
* ----------------------------------------------------------------------------
*
* One transient with static phases, in four parts:
*   0 to 20 us   pair 1 on VREF, RESET, TRANSFER and CHARGE_B high, VREF
*                held by a source at two levels and a current stepped into
*                VFVC, for R_H, I_R, R_G and I_F from two points each
*   20 to 36 us  pairs 2 and 3 on VREF in turn, 8 us each, VREF and the
*                test current held, for I_R and I_F of each rotation state
*                (B settles through R_G's strip capacitance, about 2 us at
*                code 63)
*   38 to 39 us  one charge window on C alone, for C from the ramp slope
*   39 to 40 us  one charge window on C and C_H together, for C_H
* The loop sees the mean currents over the three rotation states, so
* m_ratio is mean I_F over mean I_R, and m_static_ratio is that of pair 1
* alone, as a die without rotation would have it.
* R_G is read at node B, so the transfer and reset switches that carry the
* test current do not add to it. The amplifier runs alongside as a follower
* at VREF's level, chopped to its other phase at 20 us, for its input
* offset in both phases. The loop sees the mean of the two (offset_mv),
* and offset_static_mv is that of the first phase alone.
* Beside the design-equation values it prints vref_v and vb_v (unforced
* VREF and B) and switch_h_pct and switch_g_pct (drop on the conducting
* bypass switches, share of each string).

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
Vreset    RESET_DRIVE    0 PWL(0 {vdd} 38u {vdd} 38.001u 0)
Vtransfer TRANSFER_DRIVE 0 PWL(0 {vdd} 38u {vdd} 38.001u 0 39.1u 0 39.101u {vdd})
Vcharge   CHARGE_DRIVE   0 PWL(0 0 38.5u 0 38.501u {vdd} 39u {vdd} 39.001u 0
+                              39.5u 0 39.501u {vdd} 40u {vdd} 40.001u 0)
Vcharge_b CHARGE_B_DRIVE 0 PWL(0 {vdd} 38.502u {vdd} 38.503u 0 39.002u 0 39.003u {vdd}
+                              39.502u {vdd} 39.503u 0 40.002u 0 40.003u {vdd})
Rreset    RESET_DRIVE    RESET    10k
Rtransfer TRANSFER_DRIVE TRANSFER 10k
Rcharge   CHARGE_DRIVE   CHARGE   10k
Rcharge_b CHARGE_B_DRIVE CHARGE_B 10k

* Pair selection, pair 1 then 2 then 3 on VREF, 3 ns break-before-make
Vref1  REF1_DRIVE  0 PWL(0 {vdd} 20u {vdd} 20.001u 0)
Vfeed1 FEED1_DRIVE 0 PWL(0 0 20.003u 0 20.004u {vdd})
Vref2  REF2_DRIVE  0 PWL(0 0 20.003u 0 20.004u {vdd} 28u {vdd} 28.001u 0)
Vfeed2 FEED2_DRIVE 0 PWL(0 {vdd} 20u {vdd} 20.001u 0 28.003u 0 28.004u {vdd})
Vref3  REF3_DRIVE  0 PWL(0 0 28.003u 0 28.004u {vdd})
Vfeed3 FEED3_DRIVE 0 PWL(0 {vdd} 28u {vdd} 28.001u 0)
Rref1  REF1_DRIVE  SELECT_REF1  10k
Rfeed1 FEED1_DRIVE SELECT_FEED1 10k
Rref2  REF2_DRIVE  SELECT_REF2  10k
Rfeed2 FEED2_DRIVE SELECT_FEED2 10k
Rref3  REF3_DRIVE  SELECT_REF3  10k
Rfeed3 FEED3_DRIVE SELECT_FEED3 10k

* Device under test
xcore VDD 0 PBIAS PCASC CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ CHARGE CHARGE_B TRANSFER RESET SELECT_REF1 SELECT_REF2 SELECT_REF3
+ SELECT_FEED1 SELECT_FEED2 SELECT_FEED3 VREF VFVC core

* Test sources
* VREF held at 0.45 V and 0.55 V, 200 nA stepped into VFVC
* Hold the second level 16 us: the strips' substrate capacitance settles
* the hold current with a time constant of about 1 us at code 63. The
* rotation states keep VREF where it is, so only B settles after them.
Vhold VREF 0 PWL(0 0.45 4u 0.45 4.1u 0.55 36u 0.55 36.1u 0.45)
Itest 0 VFVC PWL(0 0 4u 0 4.1u 200n 36u 200n 36.1u 0)

* Amplifier as a follower at the level of VREF, for its input offset
* It comes third, as in the macro, so it has the macro's mismatch draw.
Vfollow FOLLOW_DRIVE 0 0.46
Rfollow FOLLOW_DRIVE FOLLOW_IN 10k
Vchop   CHOP_DRIVE   0 PWL(0 0 20.003u 0 20.004u {vdd})
Vchop_b CHOP_B_DRIVE 0 PWL(0 {vdd} 20u {vdd} 20.001u 0)
Rchop   CHOP_DRIVE   CHOP   10k
Rchop_b CHOP_B_DRIVE CHOP_B 10k
* Hold released, as the divider leaves it once running
Rhold 0 HOLD 10k
xamplifier VDD 0 EN HOLD NBIAS FOLLOW_IN FOLLOW_OUT CHOP CHOP_B FOLLOW_OUT amplifier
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
tran 10n 40.1u 0 10n
* Samples on a 10 ns grid, index = time/10 ns
linearize

* Readings averaged over the 0.5 us before each point
* Average, not single samples: on the extracted core the hold current
* alternates by tenths of a nA between consecutive time points.
let i_hold = i(vhold)
let v_b = v(xcore.b)
let v_h1 = v(vref)[390]
let i_h1 = mean(i_hold[340,389])
let v_h2 = v(vref)[1990]
let i_h2 = mean(i_hold[1940,1989])
let v_g1 = mean(v_b[340,389])
let v_g2 = mean(v_b[1940,1989])
let r_h = (v_h2 - v_h1)/(i_h1 - i_h2)
let i_r = i_h1 + v_h1/r_h
let r_g = (v_g2 - v_g1)/200e-9
let i_f = v_g1/r_g

* Currents of the rotation states, at the second level
let i_r1 = i_h2 + v_h2/r_h
let i_f1 = v_g2/r_g - 200e-9
let i_r2 = mean(i_hold[2740,2789]) + v(vref)[2790]/r_h
let i_f2 = mean(v_b[2740,2789])/r_g - 200e-9
let i_r3 = mean(i_hold[3540,3589]) + v(vref)[3590]/r_h
let i_f3 = mean(v_b[3540,3589])/r_g - 200e-9
let m_static = i_f/i_r
let m = (i_f1 + i_f2 + i_f3)/(i_r1 + i_r2 + i_r3)
let i_r = (i_r1 + i_r2 + i_r3)/3
let i_f = (i_f1 + i_f2 + i_f3)/3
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
let ramp_c1 = ramp[3860]
let ramp_c2 = ramp[3890]
let ramp_ch1 = ramp[3960]
let ramp_ch2 = ramp[3990]
let c = i_f3*0.3e-6/(ramp_c2 - ramp_c1)
let c_both = i_f3*0.3e-6/(ramp_ch2 - ramp_ch1)
let c_hold = c_both - c

* Follower offset, output less input, settled in each chopper phase
* The loop locks at V_FVC = V_REF - offset, which adds -offset/I_R to R_EFF.
let offset_static = v(follow_out)[1990] - v(follow_in)[1990]
let offset_other = v(follow_out)[3590] - v(follow_in)[3590]
let offset = (offset_static + offset_other)/2
let f_equation = 4*m/(2*c*(r_eff - offset/i_r))
let f_static = 4*m_static/(2*c*(r_h - m_static*r_g - offset_static/i_r))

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
let f_static_mhz = f_static/1e6
let offset_static_mv = offset_static*1e3
let vref_v = i_r*r_h
let vb_v = v_g1
echo "r_h_mohm = $&r_h_mohm"
echo "r_g_mohm = $&r_g_mohm"
echo "i_r_na = $&i_r_na"
echo "i_f_na = $&i_f_na"
echo "m_ratio = $&m"
echo "m_static_ratio = $&m_static"
echo "c_pf = $&c_pf"
echo "c_hold_pf = $&c_hold_pf"
echo "reff_mohm = $&reff_mohm"
echo "f_equation_mhz = $&f_equation_mhz"
echo "vref_v = $&vref_v"
echo "vb_v = $&vb_v"
echo "switch_h_pct = $&switch_h"
echo "switch_g_pct = $&switch_g"
echo "offset_mv = $&offset_mv"
echo "offset_static_mv = $&offset_static_mv"
echo "f_static_mhz = $&f_static_mhz"
.endc
.end
