CHIBIQ int1 slice charge gain
.include $ROOT/ip/bias_cgm.spice
.include $ROOT/ip/vcmi_ref.spice
.include $ROOT/ip/clkgen.spice
.include $ROOT/ip/clkboost.spice

* supply, common mode, clock and code 16 through their source impedances
vdd vdd 0 {vdd}
vcmsrc vcmsrc 0 {vdd/2}
rcm vcmsrc vcm 100
vclksrc clksrc 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clksrc clk 50
vclrsrc clrsrc 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
rclr clrsrc clr 1k
vt4 t4src 0 {vdd}
rt4 t4src trim4 1k
rt3 vcmsrc_low trim3 1k
rt2 vcmsrc_low trim2 1k
rt1 vcmsrc_low trim1 1k
rt0 vcmsrc_low trim0 1k
vlow vcmsrc_low 0 0

* V2 of +50 mV, then -50 mV from inside the p1 at 1.01 us, from int2's output impedance
vv2 v2src 0 pwl(0 0.05 1.01u 0.05 1.011u -0.05)
ev2p v2psrc vcmsrc v2src 0 0.5
ev2n v2nsrc vcmsrc v2src 0 -0.5
rv2p v2psrc v2p 100
rv2n v2nsrc v2n 100

* bias, summing-node reference and clocks as in the filter
xbias ib1 ib2 ib3 vcmi 0 vdd 0 bias_cgm
xvcmi vcmi vcmiq ib3 ib1 0 vdd 0 vcmi_ref
xclk clk p1 p1b p2 p2b p1e p1eb p2e p2eb p1k p1kb p2k p2kb p1c p1cb p2c p2cb p1ce p1ceb p2ce p2ceb vdd 0 clkgen
xboostp1 vcm p1h p1 p1b vdd 0 clkboost
xboostp2e vcm p2eh p2e p2eb vdd 0 clkboost
xboostp1k vcm p1kh p1k p1kb vdd 0 clkboost
xboostp1c vcm p1ch p1c p1cb vdd 0 clkboost
xboostp1ce vcm p1ceh p1ce p1ceb vdd 0 clkboost
vib2 ib2 ib2load 0
xib2 ib2load ib2load 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* the slice, loaded by int2's A capacitors (143 units a side)
xdut v2p v2n v1p v1n vcm vcmi vcmiq ib1 clr trim0 trim1 trim2 trim3 trim4
+ p1 p1b p2 p2b p1h p2eh p1kh p1ch p1ceh vdd 0 integ1
xap v1p vcm sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=143 mult=143
xan v1n vcm sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=143 mult=143

.control
set num_threads=1
save v(v1p) v(v1n) v(p1) v(vdd)
tran 1n 1.46u
let v1 = v(v1p) - v(v1n)
let vmid = v(vdd)[0] / 2
set vm = "$&vmid"

* sample V1 1 ns before p1 falls, three periods on each sign of V2
meas tran up_first when v(p1)=$vm fall=7 > /dev/null
meas tran up_last when v(p1)=$vm fall=10 > /dev/null
meas tran down_first when v(p1)=$vm fall=12 > /dev/null
meas tran down_last when v(p1)=$vm fall=15 > /dev/null
let at = up_first - 1n
meas tran v_up_first find v1 at=$&at > /dev/null
let at = up_last - 1n
meas tran v_up_last find v1 at=$&at > /dev/null
let at = down_first - 1n
meas tran v_down_first find v1 at=$&at > /dev/null
let at = down_last - 1n
meas tran v_down_last find v1 at=$&at > /dev/null

* take the charge gain from the difference, which cancels any constant step per period
let slope_up = (v_up_last - v_up_first) / 3
let slope_down = (v_down_last - v_down_first) / 3
let c_gain = (slope_up - slope_down) / -0.1
let up_mv = slope_up * 1e3
let down_mv = slope_down * 1e3
echo "slope_up_mv = $&up_mv"
echo "slope_down_mv = $&down_mv"
echo "c_gain = $&c_gain"
.endc
.end
