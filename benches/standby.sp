Taflo supply current with EN low
* ----------------------------------------------------------------------------
* standby.sp  Supply current and power of the macro in standby
* ----------------------------------------------------------------------------
*
* The whole macro with EN held low from the start, the code pins driven
* through 10 kOhm and OUT loaded with 20 fF. The current is read from a
* transient, because a failed operating point would silently become a
* transient one, and averaged once the nodes left by the start have
* settled. It prints the supply current (i_standby_na) and power
* (p_standby_nw).
.include $ROOT/cells/taflo.spice
.include $ROOT/benches/code_drive.spice

* Nominal code, end time
.param code=22 tstop=60u
.csparam tstop={tstop}
.csparam supply={vdd}

* Supply
vvdd vdd 0 {vdd}

* Enable held low through 10 kOhm
ven enable_drive 0 0
ren enable_drive en 10k

* Code pins
xcode code5 code4 code3 code2 code1 code0 vdd code_drive first={code} second={code}

* Macro with its 20 fF clock load
x1 vdd 0 en code5 code4 code3 code2 code1 code0 out taflo
cload out 0 20f

.option method=gear

* Mean over the last 30 us
.control
set num_threads=1
option numdgt=10
save i(vvdd) v(out)
tran 10n $&tstop 0 100n
let start = tstop - 30u
meas tran supply_mean avg i(vvdd) from=$&start to=$&tstop > /dev/null
meas tran supply_early avg i(vvdd) from=$&start to=$&start+5u > /dev/null
meas tran out_high max v(out) from=$&start to=$&tstop > /dev/null
let i_standby_na = -supply_mean*1e9
let p_standby_nw = -supply_mean*1e9*supply
let drift_pct = (supply_early/supply_mean - 1)*100
echo "i_standby_na = $&i_standby_na"
echo "p_standby_nw = $&p_standby_nw"
echo "standby_drift_pct = $&drift_pct"
echo "out_high_v = $&out_high"
.endc
.end
