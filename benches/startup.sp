Bias start-up from a supply ramp

* supply ramp, 10 us
.param tramp=10u
vdd vdd 0 pwl(0 0 {tramp} {vdd})
xbias ib1 ib2 ib3 vcmi 0 vdd 0 bias_cgm
xvcmi vcmi vcmiq ib3 ib1 0 vdd 0 vcmi_ref

* OTA bias diodes, gate near 0.64 V at tt
vsense1 ib1 diode1 0
xload1 diode1 diode1 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense2 ib2 diode2 0
xload2 diode2 diode2 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
echo "startup: ramp and 20 us record"
tran 10n 30u 0 20n

* take the final values at the end of the record
let ib = i(vsense1)
let last = length(ib) - 1
let ib_final = ib[last]
let idd_final = -i(vdd)[last]

* walk back to the last sample outside the 5 % band
let err = abs(ib - ib_final) / ib_final
let k = last
while err[k] < 0.05
  let k = k - 1
end

* report zero when the band is already held at the end of the ramp
let settle = (time[k] - 10e-6) * 1e6
if settle < 0
  let settle = 0
end
let ib_ua = ib_final * 1e6
let idd_ua = idd_final * 1e6
echo "settle_us = $&settle"
echo "ib_ua = $&ib_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
