CHIBIQ tone at f0
.param code=16 tclr=0.5u

* 0.38 V peak differential input, about 0.8 Vpp differential out at the nominal +0.5 dB
.param ampl=0.38

* At reltol 5e-4 the run took half the CPU of one at the sign-off's 1e-4 at tt, the gain read -0.0674 dB
* against -0.0696 dB and the margins 2.915 and 9.981 ns against 3.531 and 10.257 ns (3.79 ns for
* integrate at 5e-5): the looser solver reads the settling later, so the margins err low.
.option reltol=5e-4
.include $ROOT/ip/integ1.spice
.include $ROOT/ip/integ2.spice
.include $ROOT/ip/chibiq.spice
.include $ROOT/benches/drive.spice

* start at twice the amplitude for four tone periods, ln 2 of the envelope's time constant
* Q / (pi f0) = 2.3 us at Q = 18, so the output reaches its steady amplitude in 1.6 us
bvin vin 0 v = {ampl} * sin(2 * pi * 2.5meg * (time - 0.6u)) * (time < 0.6u ? 0 : (time < 2.2u ? 2 : 1))

* fit the gain over the last 1.6 us and the settling over the last microsecond
.control
set num_threads=1
save v(outp) v(outn) v(xdut.v1p) v(xdut.v1n) v(xdut.p1) v(xdut.p1c) v(xdut.p2) v(xdut.p2c)
tran 1n 6u
let vd = v(outp) - v(outn)
let v1 = v(xdut.v1p) - v(xdut.v1n)
set wr_singlescale
wrdata tone.txt vd v(xdut.p2)
wrdata settle.txt v1 vd v(xdut.p1) v(xdut.p1c) v(xdut.p2) v(xdut.p2c)
.endc
.end
