Bias operating point and output compliance

vdd vdd 0 {vdd}
xbias ib1 ib2 ib3 vcmi 0 vdd 0 bias_cgm
xvcmi vcmi vcmiq ib3 ib1 0 vdd 0 vcmi_ref

* OTA bias diode on ib1
vsense1 ib1 diode1 0
xload1 diode1 diode1 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* forced output voltage on ib2 for the compliance sweep
vout ib2 0 0.65

.control
set num_threads=1
save all @m.xbias.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xbias.xms.msky130_fd_pr__pfet_01v8[id] @m.xbias.xmk.msky130_fd_pr__nfet_01v8[id]
echo "bias_dc: operating point"
op
let ib_ua = i(vsense1) * 1e6
let gm_us = @m.xbias.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e6
let gm_id = gm_us / ib_ua
let vgs_load = v(diode1)
let idd_ua = -i(vdd) * 1e6
let startup_na = (abs(@m.xbias.xms.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xbias.xmk.msky130_fd_pr__nfet_01v8[id])) * 1e9
echo "ib_ua = $&ib_ua"
echo "gm_us = $&gm_us"
echo "gm_id = $&gm_id"
echo "vgs_load_v = $&vgs_load"
echo "idd_ua = $&idd_ua"
echo "startup_na = $&startup_na"
let vcmiq_offset_mv = (v(vcmiq) - v(vcmi)) * 1e3
echo "vcmiq_offset_mv = $&vcmiq_offset_mv"
let vtop = v(vdd)
let vlow = vtop * 0.9
let vhigh = vtop * 1.1
set vtop = "$&vtop"
set vlow = "$&vlow"
set vhigh = "$&vhigh"
set ibop = "$&ib_ua"

* find where ib2 drops 2 % below its value at 0.65 V
* Helper measurements go to /dev/null to keep them out of the figure list.
echo "bias_dc: output sweep"
dc vout 0.3 $vtop 5m
let iout = i(vout)
meas dc iref find iout at=0.65 > /dev/null
let ilimit = iref * 0.98
meas dc vlimit when iout=$&ilimit fall=1 > /dev/null
let headroom_v = $vtop - vlimit
echo "headroom_v = $&headroom_v"

* supply sensitivity over +/-10 %
echo "bias_dc: supply sweep"
dc vdd $vlow $vhigh 10m
let ibs = i(vsense1)
let n = length(ibs) - 1
let ib_supply_pct = (ibs[n] - ibs[0]) / $ibop * 1e8
echo "ib_supply_pct = $&ib_supply_pct"
.endc
.end
