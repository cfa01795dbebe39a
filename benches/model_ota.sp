OTA figures for the behavioural model

.param period=100n

* drive supply, VCM and bias current
vdd vdd 0 {vdd}
vsupply vdd vdd_ota 0
vcm_src vcm_src 0 {vdd/2}
rcm vcm_src vcm 50
iref vdd ibias dc 20u

* summing-node level from its own reference
istack vdd stack dc 30u
ifollow vdd vcmi dc 60u
xvcmi vcmi vcmiq stack ibias 0 vdd 0 vcmi_ref

* drive the inputs differentially around VCMI from one source
vid vid 0 dc 0 ac 1
einp inp_src vcmi vid 0 0.5
einn inn_src vcmi vid 0 -0.5
vsense_p inp_src inp_r 0
rinp inp_r inp 50
rinn inn_src inn 50

* Y-X switch of each side, open as in the correct window, with its Y side on VCMI
xyx_p vcmi 0 inp 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.2 as=3.2 pd=25.6 ps=25.6
xyx_n vcmi 0 inn 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.2 as=3.2 pd=25.6 ps=25.6

* place OTA and CMFB, sensing their output currents apart
xota inp inn ota_p ota_n cmfb vbref ibias vdd_ota 0 ota_fc
vota_p outp ota_p 0
vota_n outn ota_n 0
xcmfb cmfb_p cmfb_n vcm vbref cmfb ph1 ph1b ph2 ph2b vdd 0 cmfb_sc
vcmfb_p outp cmfb_p 0
vcmfb_n outn cmfb_n 0

* drive clocks through 50 ohm with 1 ns edges (DC values freeze them in .op, AC and DC)
vph1 ph1_src 0 dc 0 pulse(0 {vdd} 1n 1n 1n 47n {period})
vph1b ph1b_src 0 dc {vdd} pulse({vdd} 0 1n 1n 1n 47n {period})
vph2 ph2_src 0 dc 0 pulse(0 {vdd} 51n 1n 1n 47n {period})
vph2b ph2b_src 0 dc {vdd} pulse({vdd} 0 51n 1n 1n 47n {period})
rph1 ph1_src ph1 50
rph1b ph1b_src ph1b 50
rph2 ph2_src ph2 50
rph2b ph2b_src ph2b 50

* load each side with the 5 pF hold capacitor and 1 pF of wire and next stage
xload_p outp 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=94 mult=94
xload_n outn 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=94 mult=94
cwire_p outp 0 1p
cwire_n outn 0 1p

* Tie the floating CMFB node, on the bench side only, to the output CM less the settled
* voltage of Cc through 1 Gohm, as in the OTA AC bench, so that DC and AC see the clocked
* steady state.
vcc_ref cc_ref 0 dc 0.27
btie tie 0 v = 0.5*(v(outp)+v(outn)) - v(cc_ref)
rtie tie cmfb 1e9

* short the outputs for the transconductance sweep (open until altered)
cshort_p outp 0 1e-18
cshort_n outn 0 1e-18

* hold the outputs at VCM for the slew current (open until altered)
vhold_p outp hold_p 0
vhold_n outn hold_n 0
rhold_p hold_p vcm_src 1e12
rhold_n hold_n vcm_src 1e12

* inject output current for the output admittance (off until altered)
iout_p 0 outp dc 0 ac 0
iout_n 0 outn dc 0 ac 0

.control
set num_threads=1
echo "model_ota: settling the CMFB with the clocks running"
op
let vd = v(vdd)
set vd = $&vd
let cc_start = v(vcm) - v(vbref)
alter vcc_ref dc = $&cc_start
tran 0.1n 1u
let vcc_t = 0.5*(v(outp)+v(outn)) - v(cmfb)
meas tran cc_settled avg vcc_t from=0.9u to=1u
alter vcc_ref dc = $&cc_settled

echo "model_ota: operating point with the switches frozen in ph2"
alter vph2b dc = 0
alter vph2 dc = $vd
op

echo "model_ota: differential gain and input capacitance"
ac dec 40 1k 10g
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
let mag = db(gain)
meas ac a0 find mag at=1k
let cx = imag(i(vsense_p))/(2*pi*frequency*0.5)
meas ac cx10 find cx at=10meg
let a0_db = a0
let cx_ff = 1e15*cx10
set a0_db = $&a0_db
set cx_ff = $&cx_ff

echo "model_ota: output capacitance with the CMFB"
alter @vid[acmag] = 0
alter @iout_p[acmag] = 1
alter @iout_n[acmag] = 1
alter @iout_n[acphase] = 180
ac dec 10 10meg 1g
let cout = imag(i(vota_p)/v(outp))/(2*pi*frequency)
let ccmfb = imag(i(vcmfb_p)/v(outp))/(2*pi*frequency)
meas ac cout100 find cout at=100meg
meas ac ccmfb100 find ccmfb at=100meg
let cout_ff = 1e15*(cout100 + ccmfb100)
set cout_ff = $&cout_ff

echo "model_ota: short-circuit transconductance"
alter @iout_p[acmag] = 0
alter @iout_n[acmag] = 0
alter @vid[acmag] = 1
alter cshort_p = 1
alter cshort_n = 1
ac dec 20 1k 10meg
let gm_sc = (i(vota_n) - i(vota_p))/(v(inp) - v(inn))
let gm_mag = abs(gm_sc)
meas ac gm_dc find gm_mag at=1k
let gm_ms = 1e3*gm_dc
set gm_ms = $&gm_ms
alter cshort_p = 1e-18
alter cshort_n = 1e-18

echo "model_ota: swing curve"
* sweep the input far enough for 1.6 V of linear output, whatever the gain
let sweep_top = 1.6 / 10^($a0_db/20)
let sweep_bottom = -sweep_top
let sweep_step = sweep_top / 60
dc vid $&sweep_bottom $&sweep_top $&sweep_step
let vout_diff = v(outp) - v(outn)
let vin_diff = v(inp) - v(inn)
set wr_singlescale
wrdata swing.txt vin_diff vout_diff

echo "model_ota: slew current with the outputs held at VCM"
alter rhold_p = 1
alter rhold_n = 1
alter vid dc = 0.3
op
let slew_up = 0.5*(i(vhold_n) - i(vhold_p))
set slew_up = $&slew_up
alter vid dc = -0.3
op
let slew_down = 0.5*(i(vhold_p) - i(vhold_n))
let slew_ua = 1e6*min(abs($slew_up), abs(slew_down))
set slew_ua = $&slew_ua

echo "a0_db = $a0_db"
echo "gm_ms = $gm_ms"
echo "cx_ff = $cx_ff"
echo "cout_ff = $cout_ff"
echo "slew_ua = $slew_ua"
.endc
.end
