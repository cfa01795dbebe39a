OTA common-mode loop with the switched-capacitor CMFB

.param period=100n

* drive supply, VCM and bias current
vdd vdd 0 {vdd}
vcm_src vcm_src 0 {vdd/2}
rcm vcm_src vcm 50
iref vdd ibias dc 20u

* summing-node level from its own reference, on the OTA's tail gate voltage
istack vdd stack dc 30u
ifollow vdd vcmi dc 60u
xvcmi vcmi vcmiq stack ibias 0 vdd 0 vcmi_ref

* hold the inputs on X at VCMI
vinp inp_src vcmi dc 0
vinn inn_src vcmi dc 0
rinp inp_src inp 50
rinn inn_src inn 50

* place OTA and CMFB with a loop probe between CMFB output and OTA control input
* The loop gain comes from Middlebrook's double injection, T = (Tv*Ti - 1)/(Tv + Ti + 2),
* which keeps the loading of both sides of the break.
xota inp inn outp outn cmfb_ota vbref ibias vdd 0 ota_fc
xcmfb outp outn vcm vbref cmfb ph1 ph1b ph2 ph2b vdd 0 cmfb_sc
vprobe cmfb_ota cmfb dc 0 ac 1
iprobe 0 cmfb_ota dc 0 ac 0

* drive clocks through 50 ohm with 1 ns edges (DC values freeze them in .op and AC)
vph1 ph1_src 0 dc 0 pulse(0 {vdd} 1n 1n 1n 47n {period})
vph1b ph1b_src 0 dc {vdd} pulse({vdd} 0 1n 1n 1n 47n {period})
vph2 ph2_src 0 dc 0 pulse(0 {vdd} 51n 1n 1n 47n {period})
vph2b ph2b_src 0 dc {vdd} pulse({vdd} 0 51n 1n 1n 47n {period})
rph1 ph1_src ph1 50
rph1b ph1b_src ph1b 50
rph2 ph2_src ph2 50
rph2b ph2b_src ph2b 50

* load each side with the 5 pF hold capacitor and 1 pF wire and next-stage estimate
xload_p outp 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=94 mult=94
xload_n outn 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=94 mult=94
cwire_p outp 0 1p
cwire_n outn 0 1p

* Tie the floating CMFB node, on the bench side only, to the output CM minus a chosen
* voltage across Cc through 1 Gohm. It fixes the .op (and the start of the transient)
* and is far too weak to matter over the 2 us record or above 10 kHz.
vcc_ref cc_ref 0 dc 0.27
btie tie 0 v = 0.5*(v(outp)+v(outn)) - v(cc_ref)
rtie tie cmfb 1e9

.control
set num_threads=1
echo "ota_cm: transient from a 100 mV output CM error"
op
let vd = v(vdd)
set vd = $&vd
set vz = 0
let cc_start = v(vcm) - v(vbref) + 0.1
alter vcc_ref dc = $&cc_start
tran 0.1n 2u
let ocm_err = 1e3*(0.5*(v(outp)+v(outn)) - v(vcm))
meas tran err_start find ocm_err at=0.5n
meas tran err_1 find ocm_err at=100n
meas tran err_3 find ocm_err at=300n
meas tran err_5 find ocm_err at=500n
meas tran err_10 find ocm_err at=1u
meas tran err_final avg ocm_err from=1.9u to=2u
let vcc_t = 0.5*(v(outp)+v(outn)) - v(cmfb)
meas tran cc_settled avg vcc_t from=1.9u to=2u
set err_start = $&err_start
set err_1 = $&err_1
set err_3 = $&err_3
set err_5 = $&err_5
set err_10 = $&err_10
set vcm_err_mv = $&err_final
alter vcc_ref dc = $&cc_settled

echo "ota_cm: loop gain with the switches frozen in ph1 (Cs on VCM and vbref)"
alter vph1 dc = $vd
alter vph1b dc = $vz
alter vph2 dc = $vz
alter vph2b dc = $vd
op
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 10k 10g
let tv = -v(cmfb)/v(cmfb_ota)
set tvplot = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10k 10g
let ip = i(vprobe)
let ti = ip/(1 - ip)
let loop = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
let loop_mag = abs(loop)
let loop_ph = 180/pi*cph(loop)
meas ac dc_gain find loop_mag at=10k
meas ac ugf when loop_mag=1
meas ac ph_ugf find loop_ph when loop_mag=1
let pm_ph1 = 180 + ph_ugf
let ugf_ph1 = ugf/1e6
let dc_ph1 = db(dc_gain)
set pm_ph1 = $&pm_ph1
set ugf_ph1 = $&ugf_ph1
set dc_ph1 = $&dc_ph1

echo "ota_cm: loop gain with the switches frozen in ph2 (Cs across Cc)"
alter vph1 dc = $vz
alter vph1b dc = $vd
alter vph2 dc = $vd
alter vph2b dc = $vz
op
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 10k 10g
let tv = -v(cmfb)/v(cmfb_ota)
set tvplot = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10k 10g
let ip = i(vprobe)
let ti = ip/(1 - ip)
let loop = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
let loop_mag = abs(loop)
let loop_ph = 180/pi*cph(loop)
meas ac dc_gain find loop_mag at=10k
meas ac ugf when loop_mag=1
meas ac ph_ugf find loop_ph when loop_mag=1
let pm_ph2 = 180 + ph_ugf
let ugf_ph2 = ugf/1e6
let dc_ph2 = db(dc_gain)
set pm_ph2 = $&pm_ph2
set ugf_ph2 = $&ugf_ph2
set dc_ph2 = $&dc_ph2

set pm_min = $pm_ph1
if $pm_ph2 < $pm_ph1
  set pm_min = $pm_ph2
end

echo "cm_pm_deg = $pm_min"
echo "cm_pm_ph1_deg = $pm_ph1"
echo "cm_pm_ph2_deg = $pm_ph2"
echo "cm_ugf_ph1_mhz = $ugf_ph1"
echo "cm_ugf_ph2_mhz = $ugf_ph2"
echo "cm_gain_ph1_db = $dc_ph1"
echo "cm_gain_ph2_db = $dc_ph2"
echo "vcm_err_start_mv = $err_start"
echo "vcm_err_1_mv = $err_1"
echo "vcm_err_3_mv = $err_3"
echo "vcm_err_5_mv = $err_5"
echo "vcm_err_10_mv = $err_10"
echo "vcm_err_mv = $vcm_err_mv"
.endc
.end
