CHIBIQ supply power
.param code=16 tclr=1u
.include $ROOT/ip/integ1.spice
.include $ROOT/ip/integ2.spice
.include $ROOT/ip/chibiq.spice
.include $ROOT/benches/drive.spice

vvin vin 0 0

* loosen the solver
* The average over ten periods barely moves: at reltol 5e-4 with device bypass the run at tt read
* 7.7789 mW against 7.7774 mW at the sign-off's 1e-4, and took 358 s of CPU beside five other runs
* (1019 s at 1e-4 in the clean-clone run of ab77bf5).
.option reltol=5e-4 bypass=1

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
