Bootstrapped switch and boosted clock line testbench
.csparam vdd={vdd}
.option noinit

* Supplies. VCMI at its tt level of 0.93 V (0.96 V at ss_cold, 0.90 V at ff_hot in the filter).
vdd vdd 0 {vdd}
vcm cm0 0 {vdd/2}
rcm cm0 cm 5
vcmi cmi0 0 0.93
rcmi cmi0 cmi 5

* Clocks: 0..VDD pulses, 1 ns edges, through 50 ohm, 10 MHz, 46 ns on (50% to 50%), first on at 50 ns
ven enp 0 pulse(0 {vdd} 50n 1n 1n 45n 100n)
venb enbp 0 pulse({vdd} 0 50n 1n 1n 45n 100n)
ren enp en 50
renb enbp enb 50
vken kenp 0 pulse(0 {vdd} 50n 1n 1n 45n 100n)
vkenb kenbp 0 pulse({vdd} 0 50n 1n 1n 45n 100n)
rken kenp ken 50
rkenb kenbp kenb 50

* Signal through 100 ohm: one DC level for each on phase, moved 25 ns ahead of it.
* Phases 2 to 6: VCM-0.3, VCM+0.3, VCM-0.15, VCM+0.15, VCM
vsig sig 0 pwl(0 {vdd/2} 120n {vdd/2} 125n {vdd/2-0.3} 220n {vdd/2-0.3} 225n {vdd/2+0.3}
+ 320n {vdd/2+0.3} 325n {vdd/2-0.15} 420n {vdd/2-0.15} 425n {vdd/2+0.15} 520n {vdd/2+0.15} 525n {vdd/2})
rsig sig sin 100

* C's sampling branch: bootstrapped switch, 8.3 pF, one 80 um nfet on the boosted line to VCMI
xb sin cl en enb vdd 0 bootsw
cc cl cr 8.3p
xcv cr line cmi 0 sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=12.4 as=12.4 pd=95.1 ps=95.1

* R_on: 200 uA into each plate from 14 ns to 39 ns of each on phase; each returns through its own switch
iron_l 0 cl pulse(0 200u 64n 1n 1n 24n 100n)
iron_r 0 cr pulse(0 200u 64n 1n 1n 24n 100n)

* Boosted line at VCM base with the largest line's load (p2h): four 40 um and four 3 um gates,
* sources at VCM and VCMI (xcv above stands in for one of the 40 um), and 80 fF of wire
xk cm line ken kenb vdd 0 clkboost
xl1 cm line cm 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=6.4 as=6.4 pd=49.6 ps=49.6
xl2 cm line cm 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=6.4 as=6.4 pd=49.6 ps=49.6
xl3 cmi line cmi 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=6.4 as=6.4 pd=49.6 ps=49.6
xs1 cm line cm 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs2 cm line cm 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs3 cmi line cmi 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs4 cmi line cmi 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cwire line 0 80f

.save all @m.xcv.msky130_fd_pr__nfet_01v8_lvt[vth]

.control
set num_threads=1
echo "bootsw: six clock periods"
tran 20p 600n 0 100p
let vsup = v(vdd)[0]

* Phases 2 to 6 start at 150 ns to 550 ns. R_on of each switch from the step of its
* voltage when the 200 uA comes on, read 1 ns before and 24 ns after.
let ron_worst = 0
let ronsw_worst = 0
let roncv_worst = 0
let vgs_lo = 1e3
let vgsw = v(xb.gate) - v(sin)
let vgs_hi = -1e3
let k = 0
while k < 5
  let t0 = 150n + k*100n
  let ta = t0 + 13n
  let tb = t0 + 38n
  let tw1 = t0 + 3n
  let tw2 = t0 + 44n
  meas tran cla find v(cl) at=$&ta > /dev/null
  meas tran clb find v(cl) at=$&tb > /dev/null
  meas tran ina find v(sin) at=$&ta > /dev/null
  meas tran inb find v(sin) at=$&tb > /dev/null
  meas tran cra find v(cr) at=$&ta > /dev/null
  meas tran crb find v(cr) at=$&tb > /dev/null
  meas tran cma find v(cmi) at=$&ta > /dev/null
  meas tran cmb find v(cmi) at=$&tb > /dev/null
  let rsw = ((clb - cla) - (inb - ina)) / 200u
  let rcv = ((crb - cra) - (cmb - cma)) / 200u
  let ronsw_worst = max(ronsw_worst, rsw)
  let roncv_worst = max(roncv_worst, rcv)
  let ron_worst = max(ron_worst, rsw + rcv)
  meas tran g_lo min vgsw from=$&tw1 to=$&tw2 > /dev/null
  meas tran g_hi max vgsw from=$&tw1 to=$&tw2 > /dev/null
  let vgs_lo = min(vgs_lo, g_lo)
  let vgs_hi = max(vgs_hi, g_hi)
  let k = k + 1
end
let ron_c_ns = ron_worst * 8.3p * 1e9
let ron_sw_ohm = ronsw_worst
let ron_cv_ohm = roncv_worst
let vgs_min_v = vgs_lo
let vgs_max_v = vgs_hi
let vgs_ratio_min = vgs_lo / vsup
let vgs_ratio_max = vgs_hi / vsup
echo "ron_c_ns = $&ron_c_ns"
echo "ron_sw_ohm = $&ron_sw_ohm"
echo "ron_cv_ohm = $&ron_cv_ohm"
echo "vgs_min_v = $&vgs_min_v"
echo "vgs_max_v = $&vgs_max_v"
echo "vgs_ratio_min = $&vgs_ratio_min"
echo "vgs_ratio_max = $&vgs_ratio_max"

* Terminal voltages of every MOSFET over the whole record, edges included, each device given
* as drain, gate, source and bulk. The stress takes |Vgs|, |Vgd|, |Vds| and the gate-bulk
* voltage only while the channel is off, as min(|Vgb|, max(|Vgs|, |Vgd|)), because an inverted
* channel stands between gate and bulk. Junctions and the raw gate-bulk are printed apart.
let zero = 0 * time
define channel(d, g, s, b) max(max(max(abs(g - s), abs(g - d)), abs(d - s)), min(abs(g - b), max(abs(g - s), abs(g - d))))
define junction(d, g, s, b) max(abs(d - b), abs(s - b))

* bootstrapped switch: xsw xin xbot xchg xgd1 xgd2 xmid xtg xzup xzc xzdn
let sw_st = 0
let sw_jn = 0
let sw_gb = 0
let sw_st = max(sw_st, vecmax(channel(v(sin), v(xb.gate), v(cl), zero)))
let sw_jn = max(sw_jn, vecmax(junction(v(sin), v(xb.gate), v(cl), zero)))
let sw_gb = max(sw_gb, vecmax(abs(v(xb.gate) - zero)))
let sw_st = max(sw_st, vecmax(channel(v(xb.bot), v(xb.gate), v(sin), zero)))
let sw_jn = max(sw_jn, vecmax(junction(v(xb.bot), v(xb.gate), v(sin), zero)))
let sw_gb = max(sw_gb, vecmax(abs(v(xb.gate) - zero)))
let sw_st = max(sw_st, vecmax(channel(v(xb.bot), v(enb), zero, zero)))
let sw_jn = max(sw_jn, vecmax(junction(v(xb.bot), v(enb), zero, zero)))
let sw_gb = max(sw_gb, vecmax(abs(v(enb) - zero)))
let sw_st = max(sw_st, vecmax(channel(v(xb.top), v(xb.gate), v(vdd), v(xb.top))))
let sw_jn = max(sw_jn, vecmax(junction(v(xb.top), v(xb.gate), v(vdd), v(xb.top))))
let sw_gb = max(sw_gb, vecmax(abs(v(xb.gate) - v(xb.top))))
let sw_st = max(sw_st, vecmax(channel(v(xb.gate), v(vdd), v(xb.mid), zero)))
let sw_jn = max(sw_jn, vecmax(junction(v(xb.gate), v(vdd), v(xb.mid), zero)))
let sw_gb = max(sw_gb, vecmax(abs(v(vdd) - zero)))
let sw_st = max(sw_st, vecmax(channel(v(xb.mid), v(enb), zero, zero)))
let sw_jn = max(sw_jn, vecmax(junction(v(xb.mid), v(enb), zero, zero)))
let sw_gb = max(sw_gb, vecmax(abs(v(enb) - zero)))
let sw_st = max(sw_st, vecmax(channel(v(xb.mid), v(enb), v(vdd), v(vdd))))
let sw_jn = max(sw_jn, vecmax(junction(v(xb.mid), v(enb), v(vdd), v(vdd))))
let sw_gb = max(sw_gb, vecmax(abs(v(enb) - v(vdd))))
let sw_st = max(sw_st, vecmax(channel(v(xb.gate), v(xb.z), v(xb.top), v(xb.top))))
let sw_jn = max(sw_jn, vecmax(junction(v(xb.gate), v(xb.z), v(xb.top), v(xb.top))))
let sw_gb = max(sw_gb, vecmax(abs(v(xb.z) - v(xb.top))))
let sw_st = max(sw_st, vecmax(channel(v(xb.zc), v(en), v(vdd), v(vdd))))
let sw_jn = max(sw_jn, vecmax(junction(v(xb.zc), v(en), v(vdd), v(vdd))))
let sw_gb = max(sw_gb, vecmax(abs(v(en) - v(vdd))))
let sw_st = max(sw_st, vecmax(channel(v(xb.z), zero, v(xb.zc), v(vdd))))
let sw_jn = max(sw_jn, vecmax(junction(v(xb.z), zero, v(xb.zc), v(vdd))))
let sw_gb = max(sw_gb, vecmax(abs(zero - v(vdd))))
let sw_st = max(sw_st, vecmax(channel(v(xb.z), v(en), v(xb.bot), zero)))
let sw_jn = max(sw_jn, vecmax(junction(v(xb.z), v(en), v(xb.bot), zero)))
let sw_gb = max(sw_gb, vecmax(abs(v(en) - zero)))
let stress_max_v = sw_st
let junction_max_v = sw_jn
let gate_bulk_max_v = sw_gb
let stress_over_vdd_v = stress_max_v - vsup
echo "stress_max_v = $&stress_max_v"
echo "stress_over_vdd_v = $&stress_over_vdd_v"
echo "junction_max_v = $&junction_max_v"
echo "gate_bulk_max_v = $&gate_bulk_max_v"

* Boosted line, last period: level on the plateau, 10-90 edges, overdrive of the 80 um gate at VCMI
meas tran lhigh find v(line) at=588n > /dev/null
meas tran vthcv find @m.xcv.msky130_fd_pr__nfet_01v8_lvt[vth] at=588n > /dev/null
meas tran vcmnow find v(cm) at=588n > /dev/null
meas tran vcminow find v(cmi) at=588n > /dev/null
let l10 = lhigh * 0.1
let l90 = lhigh * 0.9
meas tran lrise trig v(line) val=$&l10 rise=1 td=540n targ v(line) val=$&l90 rise=1 td=540n > /dev/null
meas tran lfall trig v(line) val=$&l90 fall=1 td=590n targ v(line) val=$&l10 fall=1 td=590n > /dev/null
let line_high_v = lhigh
let line_over_vcm_v = lhigh - vcmnow
let line_vgs_vcmi_v = lhigh - vcminow
let line_ratio = line_over_vcm_v / vsup
let line_rise_ns = lrise * 1e9
let line_fall_ns = lfall * 1e9
let line_vth_v = vthcv
let line_overdrive_v = lhigh - vcminow - vthcv
echo "line_high_v = $&line_high_v"
echo "line_over_vcm_v = $&line_over_vcm_v"
echo "line_ratio = $&line_ratio"
echo "line_vgs_vcmi_v = $&line_vgs_vcmi_v"
echo "line_vth_v = $&line_vth_v"
echo "line_overdrive_v = $&line_overdrive_v"
echo "line_rise_ns = $&line_rise_ns"
echo "line_fall_ns = $&line_fall_ns"

* boosted line: xin xbot xchg xgd1 xgd2 xmid xtg xzup xzc xzdn, and the switch xcv on it
let ln_st = 0
let ln_jn = 0
let ln_gb = 0
let ln_st = max(ln_st, vecmax(channel(v(xk.bot), v(line), v(cm), zero)))
let ln_jn = max(ln_jn, vecmax(junction(v(xk.bot), v(line), v(cm), zero)))
let ln_gb = max(ln_gb, vecmax(abs(v(line) - zero)))
let ln_st = max(ln_st, vecmax(channel(v(xk.bot), v(kenb), zero, zero)))
let ln_jn = max(ln_jn, vecmax(junction(v(xk.bot), v(kenb), zero, zero)))
let ln_gb = max(ln_gb, vecmax(abs(v(kenb) - zero)))
let ln_st = max(ln_st, vecmax(channel(v(xk.top), v(line), v(vdd), v(xk.top))))
let ln_jn = max(ln_jn, vecmax(junction(v(xk.top), v(line), v(vdd), v(xk.top))))
let ln_gb = max(ln_gb, vecmax(abs(v(line) - v(xk.top))))
let ln_st = max(ln_st, vecmax(channel(v(line), v(vdd), v(xk.mid), zero)))
let ln_jn = max(ln_jn, vecmax(junction(v(line), v(vdd), v(xk.mid), zero)))
let ln_gb = max(ln_gb, vecmax(abs(v(vdd) - zero)))
let ln_st = max(ln_st, vecmax(channel(v(xk.mid), v(kenb), zero, zero)))
let ln_jn = max(ln_jn, vecmax(junction(v(xk.mid), v(kenb), zero, zero)))
let ln_gb = max(ln_gb, vecmax(abs(v(kenb) - zero)))
let ln_st = max(ln_st, vecmax(channel(v(xk.mid), v(kenb), v(vdd), v(vdd))))
let ln_jn = max(ln_jn, vecmax(junction(v(xk.mid), v(kenb), v(vdd), v(vdd))))
let ln_gb = max(ln_gb, vecmax(abs(v(kenb) - v(vdd))))
let ln_st = max(ln_st, vecmax(channel(v(line), v(xk.z), v(xk.top), v(xk.top))))
let ln_jn = max(ln_jn, vecmax(junction(v(line), v(xk.z), v(xk.top), v(xk.top))))
let ln_gb = max(ln_gb, vecmax(abs(v(xk.z) - v(xk.top))))
let ln_st = max(ln_st, vecmax(channel(v(xk.zc), v(ken), v(vdd), v(vdd))))
let ln_jn = max(ln_jn, vecmax(junction(v(xk.zc), v(ken), v(vdd), v(vdd))))
let ln_gb = max(ln_gb, vecmax(abs(v(ken) - v(vdd))))
let ln_st = max(ln_st, vecmax(channel(v(xk.z), zero, v(xk.zc), v(vdd))))
let ln_jn = max(ln_jn, vecmax(junction(v(xk.z), zero, v(xk.zc), v(vdd))))
let ln_gb = max(ln_gb, vecmax(abs(zero - v(vdd))))
let ln_st = max(ln_st, vecmax(channel(v(xk.z), v(ken), v(xk.bot), zero)))
let ln_jn = max(ln_jn, vecmax(junction(v(xk.z), v(ken), v(xk.bot), zero)))
let ln_gb = max(ln_gb, vecmax(abs(v(ken) - zero)))
let ln_st = max(ln_st, vecmax(channel(v(cr), v(line), v(cmi), zero)))
let ln_jn = max(ln_jn, vecmax(junction(v(cr), v(line), v(cmi), zero)))
let ln_gb = max(ln_gb, vecmax(abs(v(line) - zero)))
let line_stress_max_v = ln_st
let line_junction_max_v = ln_jn
let line_gate_bulk_max_v = ln_gb
let line_stress_over_vdd_v = line_stress_max_v - vsup
echo "line_stress_max_v = $&line_stress_max_v"
echo "line_stress_over_vdd_v = $&line_stress_over_vdd_v"
echo "line_junction_max_v = $&line_junction_max_v"
echo "line_gate_bulk_max_v = $&line_gate_bulk_max_v"
.endc
.end
