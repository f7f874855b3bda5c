Taflo code step and return on a locked loop
* ----------------------------------------------------------------------------
* step.sp  Four-code trim step and return after lock
* ----------------------------------------------------------------------------
.include $ROOT/cells/taflo.spice
.include $ROOT/benches/code_drive.spice

* Starting code, step time, return time, end time
.param code=30 tup=75u tdown=123u tstop=171u
.csparam tstop={tstop}

* Supply
vvdd vdd 0 {vdd}

* Enable with a 2 ns edge through 10 kOhm
ven enable_drive 0 pwl(0 0 1u 0 {1u+2n} {vdd})
ren enable_drive en 10k

* Code pins, stepping by four and back
xcode code5 code4 code3 code2 code1 code0 vdd code_drive first={code} second={code+4} tup={tup} tdown={tdown}

* Step marker for the measurement, connected to nothing else
vmark mark 0 pwl(0 0 {tup} 0 {tup+2n} {vdd} {tdown} {vdd} {tdown+2n} 0)

* Macro with its 20 fF clock load
x1 vdd 0 en code5 code4 code3 code2 code1 code0 out taflo
cload out 0 20f

* Gear integration at 0.1 fC with time steps of at most 1 ns: the
* trapezoidal rule rings on the divider's fF nodes, and longer steps span
* switch edges. At 1 fC the modulation-cycle means at ff_hot and code 30
* wandered by 0.1 % with a 20 us period, against a band of 0.038 % (1 %
* of the step), and read 0.06 % low. At 0.1 fC, or at 1 fC with steps of
* 0.5 ns, they settle smoothly to the same level within 0.005 %.
.option method=gear chgtol=1e-16 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(mark) v(x1.xoscillator.ring1)
tran 1n $&tstop 0 1n
wrdata step.dat v(mark) v(x1.xoscillator.ring1)
.endc
.end
