Transmission-gate testbench
.csparam vdd={vdd}
.option noinit

vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}

* Hold 1 mV across each closed switch for R_on
vsig sig 0 {vdd/2}
rsig sig ra 100
vron_l rl ra 1m
vron_m rm ra 1m
vron_s rs ra 1m
xron_l ra rl vdd 0 vdd 0 tgate_l
xron_m ra rm vdd 0 vdd 0 tgate_m
xron_s ra rs vdd 0 vdd 0 tgate_s

* Track VCM and open with 1 ns edges at 20 ns
ven en0 0 pwl 0 {vdd} 20n {vdd} 21n 0
venb enb0 0 pwl 0 0 20n 0 21n {vdd}
ren en0 en 20
renb enb0 enb 20
rq_l cm qa_l 100
rq_m cm qa_m 100
rq_s cm qa_s 100
xq_l qa_l qb_l en enb vdd 0 tgate_l
xq_m qa_m qb_m en enb vdd 0 tgate_m
xq_s qa_s qb_s en enb vdd 0 tgate_s

* Load each switch with a 1 pF hold capacitor
xhold_l qb_l h_l sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xhold_m qb_m h_m sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xhold_s qb_s h_s sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
vhold_l h_l 0 0
vhold_m h_m 0 0
vhold_s h_s 0 0

* Bias closed switches at VCM for the capacitance runs
ven_l en_l 0 {vdd} ac 1
ven_m en_m 0 {vdd} ac 1
ven_s en_s 0 {vdd} ac 1
venb_l enb_l 0 0 ac 1
venb_m enb_m 0 0 ac 1
venb_s enb_s 0 0 ac 1
xcap_l cm cm en_l enb_l vdd 0 tgate_l
xcap_m cm cm en_m enb_m vdd 0 tgate_m
xcap_s cm cm en_s enb_s vdd 0 tgate_s

.control
set num_threads=1
let lo = 0.55*vdd/1.8
let hi = 1.25*vdd/1.8

* Sweep the signal level and keep the worst R_on
echo "R_on sweep from $&lo V to $&hi V"
dc vsig $&lo $&hi 5m
foreach size l m s
  let r = 1m/abs(i(vron_{$size}))
  let rmax = vecmax(r)
  echo "ron_{$size}_ohm = $&rmax"
end

* Open the switches and integrate the charge into each hold capacitor
echo "Charge injection at VCM"
tran 5p 40n
foreach size l m s
  meas tran q integ i(vhold_{$size}) from=15n to=40n
  let qfc = q*1e15
  echo "qinj_{$size}_fc = $&qfc"
end

* Read junction capacitance at a and b from the operating point
echo "Junction and gate capacitance at VCM"
op
foreach size l m s
  let cja = (@m.xcap_{$size}.xn.msky130_fd_pr__nfet_01v8_lvt[capbd] + @m.xcap_{$size}.xp.msky130_fd_pr__pfet_01v8_lvt[capbd])*1e15
  let cjb = (@m.xcap_{$size}.xn.msky130_fd_pr__nfet_01v8_lvt[capbs] + @m.xcap_{$size}.xp.msky130_fd_pr__pfet_01v8_lvt[capbs])*1e15
  echo "cja_{$size}_ff = $&cja"
  echo "cjb_{$size}_ff = $&cjb"
end

* Take gate capacitance from the en and enb currents at 1 MHz
ac lin 1 1meg 1meg
foreach size l m s
  let cen = abs(imag(i(ven_{$size})))/(2*pi*1meg)*1e15
  let cenb = abs(imag(i(venb_{$size})))/(2*pi*1meg)*1e15
  echo "cen_{$size}_ff = $&cen"
  echo "cenb_{$size}_ff = $&cenb"
end
.endc
.end
