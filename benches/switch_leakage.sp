Taflo pair selection switch leakage
* ----------------------------------------------------------------------------
* switch_leakage.sp  Off leakage of one pair selection switch
* ----------------------------------------------------------------------------
*
* An off selection switch has its gate at VSS, one side on VREF and the
* other on FEED, up to 0.2 V lower. The switch is the core's device and
* size, and the bench prints the larger of its drain and source currents
* with FEED at 0.26 V and VREF at 0.46 V, in both orientations.

* Supply and the two sides
Vvdd  VDD  0 {vdd}
Vref  VREF 0 0.46
Vfeed FEED 0 0.26

* Switch with its drain on VREF, and one with its drain on FEED
XSWITCH_A VREF 0 FEED 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSWITCH_B FEED 0 VREF2 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vref2 VREF2 0 0.46

.control
set num_threads=1
op
let leak_a = abs(i(vref))
let leak_b = abs(i(vref2))
let leak_pa = max(leak_a, leak_b)*1e12
echo "leak_pa = $&leak_pa"
.endc
.end
