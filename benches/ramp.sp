Taflo start from a supply ramp with EN tied high
* ----------------------------------------------------------------------------
* ramp.sp  Closed-loop start from a supply ramp, EN tied high
* ----------------------------------------------------------------------------
* The supply and every pin rise together from zero, so the divider's and
* the ring's nodes start wherever the ramp leaves them. The lock time is
* taken from EN passing half the supply (taflo.post ramp).
.include $ROOT/cells/taflo.spice

* Code, ramp start and length, end time
.param code=22 tstart=1u tramp=10u tstop=50u
.csparam tstop={tstop}
.func bit(c, i) {floor(c / pow(2, i)) - 2 * floor(c / pow(2, i + 1))}

* Supply ramp from zero
vvdd vdd 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd})

* Enable tied to the supply through 10 kOhm
ren vdd en 10k

* Code pins, rising with the supply, each through 10 kOhm
vcode5 drive5 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd*bit(code,5)})
vcode4 drive4 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd*bit(code,4)})
vcode3 drive3 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd*bit(code,3)})
vcode2 drive2 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd*bit(code,2)})
vcode1 drive1 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd*bit(code,1)})
vcode0 drive0 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd*bit(code,0)})
rcode5 drive5 code5 10k
rcode4 drive4 code4 10k
rcode3 drive3 code3 10k
rcode2 drive2 code2 10k
rcode1 drive1 code1 10k
rcode0 drive0 code0 10k

* Macro with its 20 fF clock load
x1 vdd 0 en code5 code4 code3 code2 code1 code0 out taflo
cload out 0 20f

* Gear at 1 fC and 3 ns, as the lock bench
.option method=gear chgtol=1e-15 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(out) v(en) v(vdd) i(vvdd) v(x1.xoscillator.ring1)
tran 1n $&tstop 0 3n
wrdata ramp.dat v(out) v(en) v(vdd) i(vvdd) v(x1.xoscillator.ring1)
.endc
.end
