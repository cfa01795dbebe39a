CHIBIQ supply power
.param code=16 tclr=1u
.include $ROOT/ip/integ1.spice
.include $ROOT/ip/integ2.spice
.include $ROOT/ip/chibiq.spice
.include $ROOT/benches/drive.spice

vvin vin 0 0

* average over ten whole clock periods, after clear and start-up
.control
set num_threads=1
save i(vdd) v(vdd)
tran 1n 2.5u
let supply = -v(vdd) * i(vdd)
meas tran power_avg avg supply from=1.5u to=2.5u
let total = power_avg * 1e3
echo "total_mw = $&total"
.endc
.end
