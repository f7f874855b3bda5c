Taflo code step and return on a locked loop
* ----------------------------------------------------------------------------
* step.sp  Four-code trim step and return after lock
* ----------------------------------------------------------------------------
* The bench taflo.step holds this run at its prompt, steps the code pins
* once the loop has settled and returns them once it has settled again, so
* the deck has no .control section and the code pins are DC sources that
* the bench alters.
.include $ROOT/cells/taflo.spice

* Starting code
.param code=30
.func bit(c, i) {floor(c / pow(2, i)) - 2 * floor(c / pow(2, i + 1))}

* Supply
vvdd vdd 0 {vdd}

* Enable with a 2 ns edge through 10 kOhm
ven enable_drive 0 pwl(0 0 1u 0 {1u+2n} {vdd})
ren enable_drive en 10k

* Code pins, each through 10 kOhm
vcode5 drive5 0 dc {vdd*bit(code,5)}
vcode4 drive4 0 dc {vdd*bit(code,4)}
vcode3 drive3 0 dc {vdd*bit(code,3)}
vcode2 drive2 0 dc {vdd*bit(code,2)}
vcode1 drive1 0 dc {vdd*bit(code,1)}
vcode0 drive0 0 dc {vdd*bit(code,0)}
rcode5 drive5 code5 10k
rcode4 drive4 code4 10k
rcode3 drive3 code3 10k
rcode2 drive2 code2 10k
rcode1 drive1 code1 10k
rcode0 drive0 code0 10k

* Step marker for the measurement, connected to nothing else
vmark mark 0 dc 0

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
.end
