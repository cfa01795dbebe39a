CHIBIQ step ringing
.param code=16 tclr=0.5u
.include $ROOT/ip/integ1.spice
.include $ROOT/ip/integ2.spice
.include $ROOT/ip/chibiq.spice
.include $ROOT/benches/drive.spice

* differential input step of 0.8 V inside the first p1 after the release, 1 ns edge
vvin vin 0 pwl(0 0 0.53u 0 0.531u 0.8)

* fit 10 samples from 0.55 us, the last at 1.50 us; int2's OTA input X rides along for its settling residue,
* and Ch's reference for its move within a period
.control
set num_threads=1
save v(outp) v(outn) v(xdut.p2) v(xdut.xint2.xa) v(xdut.xint2.xb) v(xdut.vcmiq)
tran 1n 1.51u
let vd = v(outp) - v(outn)
let xd = v(xdut.xint2.xa) - v(xdut.xint2.xb)
set wr_singlescale
wrdata ring.txt vd v(xdut.p2) xd v(xdut.vcmiq)
.endc
.end
