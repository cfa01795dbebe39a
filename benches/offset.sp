CHIBIQ output offset
.param code=16 tclr=0.5u
.include $ROOT/ip/integ1.spice
.include $ROOT/ip/integ2.spice
.include $ROOT/ip/chibiq.spice
.include $ROOT/benches/drive.spice

vvin vin 0 0

* loosen the solver
* The row's 15 mV stands far above the error: at reltol 1e-3 with device bypass, four mismatch
* samples at tt moved by 0.03 to 0.11 mV from reltol 5e-4, and by at most 0.25 mV from reltol 1e-4
* (design failure notes).
.option reltol=1e-3 bypass=1

* average the output 1 ns ahead of four clock edges, where p2 ends
* Four samples span one period of f0, so the ringing left by the release of CLR cancels.
* Eight samples over two periods leave the same residue of a decaying ringing.
.control
set num_threads=1
save v(outp) v(outn)
tran 1n 1u
let vd = v(outp) - v(outn)
let total = 0
let k = 0
while k < 4
  let at = 0.699e-6 + k * 100e-9
  meas tran sample find vd at=$&at
  let total = total + sample
  let k = k + 1
end
let vout = total / 4 * 1e3
echo "vout_mv = $&vout"
.endc
.end
