* ----------------------------------------------------------------------------
* code_drive.spice  Bench drivers for the six code pins
* ----------------------------------------------------------------------------

* Drive each pin from a source with 2 ns edges through 10 kOhm. The code
* moves from first to second at tup and back at tdown, so a static code
* sets both to the same value.
.subckt code_drive C5 C4 C3 C2 C1 C0 VDD params: first=22 second=22 tup=1 tdown=2
.func bit(c, i) {floor(c / pow(2, i)) - 2 * floor(c / pow(2, i + 1))}
v5 d5 0 pwl(0 {vdd*bit(first,5)} {tup} {vdd*bit(first,5)} {tup+2n} {vdd*bit(second,5)} {tdown} {vdd*bit(second,5)} {tdown+2n} {vdd*bit(first,5)})
v4 d4 0 pwl(0 {vdd*bit(first,4)} {tup} {vdd*bit(first,4)} {tup+2n} {vdd*bit(second,4)} {tdown} {vdd*bit(second,4)} {tdown+2n} {vdd*bit(first,4)})
v3 d3 0 pwl(0 {vdd*bit(first,3)} {tup} {vdd*bit(first,3)} {tup+2n} {vdd*bit(second,3)} {tdown} {vdd*bit(second,3)} {tdown+2n} {vdd*bit(first,3)})
v2 d2 0 pwl(0 {vdd*bit(first,2)} {tup} {vdd*bit(first,2)} {tup+2n} {vdd*bit(second,2)} {tdown} {vdd*bit(second,2)} {tdown+2n} {vdd*bit(first,2)})
v1 d1 0 pwl(0 {vdd*bit(first,1)} {tup} {vdd*bit(first,1)} {tup+2n} {vdd*bit(second,1)} {tdown} {vdd*bit(second,1)} {tdown+2n} {vdd*bit(first,1)})
v0 d0 0 pwl(0 {vdd*bit(first,0)} {tup} {vdd*bit(first,0)} {tup+2n} {vdd*bit(second,0)} {tdown} {vdd*bit(second,0)} {tdown+2n} {vdd*bit(first,0)})
r5 d5 C5 10k
r4 d4 C4 10k
r3 d3 C3 10k
r2 d2 C2 10k
r1 d1 C1 10k
r0 d0 C0 10k
.ends code_drive
