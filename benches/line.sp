Taflo supply step of 100 mV in 1 us after lock
* ----------------------------------------------------------------------------
* line.sp  Supply step and return on a locked loop
* ----------------------------------------------------------------------------
.include $ROOT/cells/taflo.spice
.include $ROOT/benches/code_drive.spice

* Code, step time, return time, end time
.param code=22 tstep=42u treturn=67u tstop=92u
.csparam tstop={tstop}

* Step toward the middle of the supply range, so both supplies stay in it
.param swing={vdd > 1.7 ? -0.1 : 0.1}

* Supply, 1 us ramps through 1 Ohm
vsupply supply 0 pwl(0 {vdd} {tstep} {vdd} {tstep+1u} {vdd+swing}
+                    {treturn} {vdd+swing} {treturn+1u} {vdd})
rsupply supply vdd 1

* Enable with a 2 ns edge through 10 kOhm
ven enable_drive 0 pwl(0 0 1u 0 {1u+2n} {vdd})
ren enable_drive en 10k

* Code pins, held
xcode code5 code4 code3 code2 code1 code0 supply code_drive first={code} second={code}

* Macro with its 20 fF clock load
x1 vdd 0 en code5 code4 code3 code2 code1 code0 out taflo
cload out 0 20f

* Gear at 1 fC and 3 ns, as the lock bench
* At 10 fC and 10 ns the loop had not locked by 40 us and wandered by 2 %.
.option method=gear chgtol=1e-15 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(supply) v(x1.xoscillator.ring1)
tran 1n $&tstop 0 3n
wrdata line.dat v(supply) v(x1.xoscillator.ring1)
.endc
.end
