Taflo ring control noise, for a period jitter estimate
* ----------------------------------------------------------------------------
* noise.sp  Noise of the ring's current bias, referred to CTRL
* ----------------------------------------------------------------------------
* The ring runs from its starving mirror PSTARVE, so the noise of the V-to-I,
* its degeneration resistor, the PMOS diodes and the floor current reaches
* every stage alike. Referred to CTRL it is a frequency noise of K_V times
* the voltage noise. The ring devices' own noise within a period, and the
* amplifier's noise on CTRL, are not in this deck.

* Control voltage for 4.000 MHz and ring gain, from the oscillator bench at tt
* Loop corner: the loop follows its reference below about 50 kHz (step
* settling of 15 to 35 us), so ring noise below it does not reach a period.
.param ctrl=0.8866 kv=7.588e6 f0=4e6 corner=50e3
.csparam kv={kv}
.csparam f0={f0}
.csparam corner={corner}

* Supply, reference and enable
vvdd vdd 0 {vdd}
ven enable_drive 0 {vdd}
ren enable_drive en 10k
xreference vdd 0 en pbias pcasc nbias reference

* Control from a noiseless source
vctrl ctrl 0 dc {ctrl} ac 1

* Ring at its DC point, loaded by nothing
xoscillator vdd 0 en nbias ctrl clk clk_b out oscillator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
noise v(vdd, xoscillator.pstarve) vctrl dec 20 100 100meg
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum

* Fractional frequency noise, weighted by one period's mean
let x = pi * frequency / f0
let density = (kv * inoise_spectrum / f0)^2 * (sin(x) / x)^2
let above = frequency ge corner
let loop = integ(density * above)
let open = integ(density)
let jitter_ps = sqrt(loop[length(loop) - 1]) / f0 * 1e12
let jitter_open_ps = sqrt(open[length(open) - 1]) / f0 * 1e12
let ctrl_noise_uv = sqrt(integ(inoise_spectrum^2 * above))[length(loop) - 1] * 1e6
echo "jitter_ps = $&jitter_ps"
echo "jitter_open_ps = $&jitter_open_ps"
echo "ctrl_noise_uv = $&ctrl_noise_uv"
.endc
.end
