Taflo lock from enable at a fixed code
* ----------------------------------------------------------------------------
* lock.sp  Lock from enable, frequency and power after lock
* ----------------------------------------------------------------------------
.include $ROOT/cells/taflo.spice
.include $ROOT/benches/code_drive.spice

* Nominal code, C_H start (share of VDD), enable time, end time
.param code=22 hold=0 tenable=2u tstop=60u
.csparam tstop={tstop}

* Supply
vvdd vdd 0 {vdd}

* Enable with a 2 ns edge through 10 kOhm
ven enable_drive 0 pwl(0 0 {tenable} 0 {tenable+2n} {vdd})
ren enable_drive en 10k

* Code pins
xcode code5 code4 code3 code2 code1 code0 vdd code_drive first={code} second={code}

* Macro with its 20 fF clock load
x1 vdd 0 en code5 code4 code3 code2 code1 code0 out taflo
cload out 0 20f

* Hold capacitor start; released at time zero, held by the off switches until EN
.ic v(x1.vfvc)={hold*vdd}

* Gear integration at 1 fC with time steps of at most 3 ns: the
* trapezoidal rule rings on the divider's fF nodes at the loop's time
* steps, and the default 10 fC lets a step span a switch edge, which costs
* 0.25 % of frequency. Steps of 20 ns left 0.05 % of scatter on the
* modulation-cycle means, 3 ns leaves 0.017 % at the same CPU time.
.option method=gear chgtol=1e-15 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(out) v(en) v(vdd) i(vvdd) v(x1.xoscillator.ring1)
tran 1n $&tstop 0 3n
wrdata lock.dat v(out) v(en) v(vdd) i(vvdd) v(x1.xoscillator.ring1)
.endc
.end
