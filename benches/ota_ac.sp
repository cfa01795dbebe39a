OTA open-loop AC with its CMFB

.param period=100n

* drive supply, VCM and bias current
vdd vdd 0 {vdd}
vsupply vdd vdd_ota 0
vcm_src vcm_src 0 {vdd/2}
rcm vcm_src vcm 50
iref vdd ibias dc 20u

* summing-node level from its own reference, on the OTA's tail gate voltage
istack vdd stack dc 30u
ifollow vdd vcmi dc 60u
xvcmi vcmi vcmiq stack ibias 0 vdd 0 vcmi_ref

* hold the inputs on X at VCMI
vinp inp_src vcmi dc 0 ac 0.5
vinn inn_src vcmi dc 0 ac -0.5
rinp inp_src inp 50
rinn inn_src inn 50

* place OTA and CMFB, sensing their output currents apart
xota inp inn ota_p ota_n cmfb vbref ibias vdd_ota 0 ota_fc
vota_p outp ota_p 0
vota_n outn ota_n 0
xcmfb cmfb_p cmfb_n vcm vbref cmfb ph1 ph1b ph2 ph2b vdd 0 cmfb_sc
vcmfb_p outp cmfb_p 0
vcmfb_n outn cmfb_n 0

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

* Tie the floating CMFB node, on the bench side only, to the output CM minus the settled
* voltage of Cc through 1 Gohm. The .op then matches the clocked steady state. The tie
* sees only the CM, so it is invisible in the differential AC, and its 0.3 kHz corner
* sits below the sweep. A 1 Tohm tie loses to the junction gmin of the off switches.
vcc_ref cc_ref 0 dc 0.27
btie tie 0 v = 0.5*(v(outp)+v(outn)) - v(cc_ref)
rtie tie cmfb 1e9

* short the outputs for the transconductance sweep (open until altered)
cshort_p outp 0 1e-18
cshort_n outn 0 1e-18

* inject output current for the output admittance (off until altered)
iout_p 0 outp dc 0 ac 0
iout_n 0 outn dc 0 ac 0

.control
set num_threads=1
echo "ota_ac: settling the CMFB with the clocks running"
op
let vd = v(vdd)
set vd = $&vd
let cc_start = v(vcm) - v(vbref)
alter vcc_ref dc = $&cc_start
tran 0.1n 1u
let vcc_t = 0.5*(v(outp)+v(outn)) - v(cmfb)
meas tran cc_settled avg vcc_t from=0.9u to=1u
alter vcc_ref dc = $&cc_settled

echo "ota_ac: operating point with the switches frozen in ph2 (Cs across Cc)"
alter vph2b dc = 0
alter vph2 dc = $vd
op
let gm_ms = 1e3*@m.xota.xinp.msky130_fd_pr__nfet_01v8_lvt[gm]
let itail_ma = 1e3*@m.xota.xtail.msky130_fd_pr__nfet_01v8_lvt[id]
let ibranch_ma = 1e3*abs(@m.xota.xcpp.msky130_fd_pr__pfet_01v8[id])
let idd_ma = 1e3*i(vsupply)
let ocm_err_mv = 1e3*(0.5*(v(outp)+v(outn)) - v(vcm))
set gm_ms = $&gm_ms
set itail_ma = $&itail_ma
set ibranch_ma = $&ibranch_ma
set idd_ma = $&idd_ma
set ocm_err_mv = $&ocm_err_mv

echo "ota_ac: differential gain"
ac dec 40 1k 10g
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
let mag = db(gain)
let phase = 180/pi*cph(gain)
meas ac a0 find mag at=1k
meas ac ugf when mag=0
meas ac phase_ugf find phase when mag=0
let f3 = 3*ugf
meas ac phase_3x find phase at=$&f3
let cx = imag(-i(vinp))/(2*pi*frequency*0.5)
meas ac cx10 find cx at=10meg
let a0_db = a0
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phase_ugf
let cx_ff = 1e15*cx10
set a0_db = $&a0_db
set ugf_mhz = $&ugf_mhz
set pm_deg = $&pm_deg
set phase_3x = $&phase_3x
set cx_ff = $&cx_ff

echo "ota_ac: output admittance"
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @iout_p[acmag] = 1
alter @iout_n[acmag] = 1
alter @iout_n[acphase] = 180
ac dec 10 10meg 1g
let cout = imag(i(vota_p)/v(outp))/(2*pi*frequency)
let ccmfb = imag(i(vcmfb_p)/v(outp))/(2*pi*frequency)
meas ac cout100 find cout at=100meg
meas ac ccmfb100 find ccmfb at=100meg
let cout_ff = 1e15*cout100
let ccmfb_ff = 1e15*ccmfb100
set cout_ff = $&cout_ff
set ccmfb_ff = $&ccmfb_ff

echo "ota_ac: short-circuit transconductance"
alter @iout_p[acmag] = 0
alter @iout_n[acmag] = 0
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
alter @vinn[acphase] = 180
alter cshort_p = 1
alter cshort_n = 1
ac dec 40 1k 10g
let gm_sc = (i(vota_n) - i(vota_p))/(v(inp) - v(inn))
let gm_mag = abs(gm_sc)
meas ac gm_dc find gm_mag at=1k
let gm_3db = gm_dc/sqrt(2)
meas ac fold_pole when gm_mag=$&gm_3db
let fold_mhz = fold_pole/1e6
set fold_mhz = $&fold_mhz

echo "gm_ms = $gm_ms"
echo "a0_db = $a0_db"
echo "ugf_mhz = $ugf_mhz"
echo "pm_deg = $pm_deg"
echo "phase_3x_ugf_deg = $phase_3x"
echo "fold_pole_mhz = $fold_mhz"
echo "cx_ff = $cx_ff"
echo "cout_ff = $cout_ff"
echo "cout_cmfb_ff = $ccmfb_ff"
echo "itail_ma = $itail_ma"
echo "ibranch_ma = $ibranch_ma"
echo "idd_ma = $idd_ma"
echo "ocm_err_mv = $ocm_err_mv"
.endc
.end
