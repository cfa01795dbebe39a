* Non-overlapping clock generator

* inverter
.subckt clkgen_inv in out vdd vss wn=0.42 wp=1 l=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set by the caller
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set by the caller
.ends clkgen_inv

* two-input NOR
.subckt clkgen_nor2 a b out vdd vss wn=1.5 wp=6
xna out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set by the caller
xnb out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set by the caller
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ 4x wn for the series stack
xpb out b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ 4x wn for the series stack
.ends clkgen_nor2

* two-input NAND
.subckt clkgen_nand2 a b out vdd vss wn=1 wp=2.5
xna out a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set by the caller
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set by the caller
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set by the caller
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set by the caller
.ends clkgen_nand2

* short delay: inverter, res_high_po, one MIM unit, inverter
.subckt clkgen_rcdelay in out vdd vss length=10
xdrive in mid vdd vss clkgen_inv wn=0.42 wp=1 $ minimum, the resistor sets the delay
xres mid slow vss sky130_fd_pr__res_high_po w=0.69 l={length} $ length picks the delay
xcap slow vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF unit
xsense slow out vdd vss clkgen_inv wn=0.42 wp=1 $ minimum load on the RC node
.ends clkgen_rcdelay

* lag for the correction window: strong inverter, res_high_po, one MIM unit, inverter
* An n-diffusion resistor, whose tempco shortens the lag at -40 C, held the lead within 0.52 to
* 0.98 ns, but its junction diode stopped one trim range run at its first time point.
.subckt clkgen_lag in out vdd vss length=22.4
xdrive in mid vdd vss clkgen_inv wn=1.5 wp=1 $ strong pull-down, so the resistor and not the gate sets the timed edge
xres mid slow vss sky130_fd_pr__res_high_po w=0.69 l={length} $ about 11 kohm at the default length
xcap slow vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF unit
xsense slow out vdd vss clkgen_inv wn=0.42 wp=1 $ minimum load on the RC node
.ends clkgen_lag

* output pair: even = in, odd = not in
* The odd side passes through an always-on transmission gate instead of an
* inverter, so both drivers switch within 0.1 ns of each other.
.subckt clkgen_pair in even odd vdd vss
xpre in drive_even vdd vss clkgen_inv wn=1.5 wp=4 $ fanout of about 5 into the driver
xtgn in vdd drive_odd vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ delay matched to xpre
xtgp in vss drive_odd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ delay matched to xpre
xevenn even drive_even vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.6 ns 10-90 % into 1 pF at tt
xevenp even drive_even vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 3.3x nfet for equal edges
xoddn odd drive_odd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as xevenn
xoddp odd drive_odd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same as xevenp
.ends clkgen_pair

* replica of the comparator's logic path, half as long again
* It copies the gates from the sense inverter to the correction window, with
* the output pair scaled to a fourteenth of its width and load.
.subckt clkgen_replica in out vdd vss
xlag in lag vdd vss clkgen_lag length=36.0 $ 20/13 of the phase's xlag, so Td keeps its place
xlagnand lag vdd lag_b vdd vss clkgen_nand2 wn=0.42 wp=1 $ copies xlatenand
xlaginv lag_b lagged vdd vss clkgen_inv wn=0.42 wp=1 $ copies xlateinv
xtrip lagged vdd trip_b vdd vss clkgen_nand2 wn=0.42 wp=0.42 $ copies xtrip
xdone trip_b done vdd vss clkgen_inv wn=0.42 wp=1 $ copies xdone
xwindow done vdd window_b vdd vss clkgen_nand2 wn=1 wp=2.5 $ copies xwindow
xwindowload window_b window_dummy vdd vss clkgen_inv wn=0.42 wp=1 $ copies xwindown
xgate window_b vss drive vdd vss clkgen_nor2 wn=1.5 wp=6 $ copies xkgate
xpre drive pre_b vdd vss clkgen_inv wn=1.5 wp=4 $ copies the pair's predriver
xpreload drive vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ stands in for the pair's odd path
xdriver pre_b path vdd vss clkgen_inv wn=0.42 wp=1.4 $ a fourteenth of the pair's driver
xload path vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ a fourteenth of 1 pF with the gates
xhalfa path vdd half_b vdd vss clkgen_nand2 wn=1 wp=2.5 $ copies xwindow
xhalfload half_b half_dummy vdd vss clkgen_inv wn=0.42 wp=1 $ copies xwindown
xhalfb half_b vss out vdd vss clkgen_nor2 wn=1.5 wp=6 $ copies xkgate
xoutload out vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ stands in for the predriver
.ends clkgen_replica

* one phase: main, early, correction window and its complement
* The ramp node is reset to VDD in every gap. In the other phase it falls with
* the base sinks, and a short pulse at the end of that phase sets the sense
* node to the inverter threshold, so the coupling capacitor stores the level
* reached. In its own phase the ramp falls with the base and extra sinks, and
* the sense node crosses the threshold again at that level, which places Td at
* 13/20 of the other phase. The sense node floats during both ramps, so the
* ramp sees the same capacitance in both, and the pulse moves no charge once
* the level repeats from period to period.
.subckt clkgen_phase req main_b reset_n other_z other_zb own_z own_zb vbn p pb pe peb pk pkb pc pcb pce pceb vdd vss

* delay the falling edge of the main phase
xreqn req req_b vdd vss clkgen_inv wn=1.5 wp=4 $ low resistance next to xres
xres req_b req_rc vss sky130_fd_pr__res_high_po w=0.69 l=22.5 $ 11.1 kohm, p1 falls 0.68 ns after p1e at tt
xcap req_rc vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF unit
xlate req_rc req_late vdd vss clkgen_inv wn=1.5 wp=4 $ sharp edge into xmain
xtapn req_tap req_rc vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ low threshold, trips ahead of xlate
xtapp req_tap req_rc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up

* drive the early and main phases
* xearly has its second input at vss so that its rising edge matches xmain.
xearly req vss early_b vdd vss clkgen_nor2 wn=1.5 wp=6 $ fanout of about 4 into the pair
xmain req req_late main_b vdd vss clkgen_nor2 wn=1.5 wp=6 $ same as xearly
xpe early_b peb pe vdd vss clkgen_pair
xp main_b pb p vdd vss clkgen_pair

* mark the end of the phase, from req falling to main_b rising
xendz req main_b own_z vdd vss clkgen_nor2 wn=0.42 wp=1.68 $ light, drives one transmission gate
xendzb own_z own_zb vdd vss clkgen_inv wn=0.42 wp=1 $ minimum

* reset the ramp in the gaps
xreset ramp reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ refills 130 fF to VDD within the shortest gap
xramp ramp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2 mult=2 $ 106 fF, four times xcouple, so an error on the sense node shrinks fast

* sink the ramp through like units
* The extra units are steered between the ramp and VDD rather than switched
* off, so they stay in saturation and add no charge when they join the ramp.
xbase base_d vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 m=13 mult=13 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 13 units in both phases
xbasesw ramp vdd base_d vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=13 mult=13 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, matches xextrasw
xextra extra_d vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 m=7 mult=7 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 7 more units in the own phase
xextrasw ramp req extra_d vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=7 mult=7 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xbasesw
xextraoff vdd req_b extra_d vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=7 mult=7 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xbasesw

* compare the ramp with the stored level
* The sense inverter is powered only in the own phase and in the pulse, because a
* slow ramp holds it near threshold for most of the other phase.
xcouple ramp sense sky130_fd_pr__cap_mim_m3_1 w=5 l=2.5 $ 27 fF against about 5 fF on the sense node
xzeron sense other_z level vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles the sense node within the pulse at ss_cold
xzerop sense other_zb level vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xzeron
xsensen level sense vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.02 ps=4.02 $ settles the sense node within the pulse at ss_cold
xsensep level sense sense_top vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.4x xsensen, threshold near mid-supply
xsenseon sense_top sense_off vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drops a few mV at threshold, the same in the pulse and the own phase
xsenseoff req other_z sense_off vdd vss clkgen_nor2 wn=0.42 wp=1.68 $ powers the sense inverter in the own phase and the pulse only
xtrip level req_tap trip_b vdd vss clkgen_nand2 wn=0.42 wp=0.42 $ off outside the own phase; req_tap ends the window
xdone trip_b done vdd vss clkgen_inv wn=0.42 wp=1 $ minimum

* window ends on req_tap so that pk falls ahead of p
xwindow req_tap done window_b vdd vss clkgen_nand2 wn=1 wp=2.5 $ fast rising edge
xwindown window_b window vdd vss clkgen_inv wn=0.42 wp=1 $ minimum

* keep the correction window and its complement apart
xkfb pk kfb_b vdd vss clkgen_inv wn=0.42 wp=1 $ minimum; the loaded output itself sets the margin
xkfbb kfb_b kfb vdd vss clkgen_inv wn=0.42 wp=1 $ minimum
xcfb pc cfb_b vdd vss clkgen_inv wn=0.42 wp=1 $ same as xkfb
xcfbb cfb_b cfb vdd vss clkgen_inv wn=0.42 wp=1 $ same as xkfb
xkgate window_b cfb kdrive vdd vss clkgen_nor2 wn=1.5 wp=6 $ same as xmain
xcgate window_late kfb cdrive vdd vss clkgen_nor2 wn=1.5 wp=6 $ same as xmain
xpk kdrive pk pkb vdd vss clkgen_pair
xpc cdrive pc pcb vdd vss clkgen_pair

* hold back the fall of pc so that pce can fall first
* The lag sits inside the loop that sets Td, and the replica carries 20/13 of it, so pk and pc
* keep their times and the window itself comes earlier by the lag. Only the rising edge of the
* window is held back, because the rise of pc waits for pk to fall anyway.
xlag window late vdd vss clkgen_lag length=22.4 $ lead of 0.43 ns at ff_hot and 0.99 ns at ss_cold
xlatenand window late window_late_b vdd vss clkgen_nand2 wn=0.42 wp=1 $ minimum
xlateinv window_late_b window_late vdd vss clkgen_inv wn=0.42 wp=1 $ minimum, like xwindown

* early correction complement
* It falls with the window through gates that copy xlatenand and xlateinv, so the lead over pc
* is the lag alone. It rises only once pc is back up.
xearlynand window vdd window_early_b vdd vss clkgen_nand2 wn=0.42 wp=1 $ copies xlatenand
xearlyinv window_early_b window_early vdd vss clkgen_inv wn=0.42 wp=1 $ copies xlateinv
xcefb pc pc_off vdd vss clkgen_inv wn=0.42 wp=1 $ minimum
xcegate window_early pc_off cedrive vdd vss clkgen_nor2 wn=1.5 wp=6 $ same as xcgate
xpce cedrive pce pceb vdd vss clkgen_pair
.ends clkgen_phase

.subckt clkgen clk p1 p1b p2 p2b p1e p1eb p2e p2eb p1k p1kb p2k p2kb p1c p1cb p2c p2cb p1ce p1ceb p2ce p2ceb vdd vss

* buffer the system clock
xclkb clk ckb vdd vss clkgen_inv wn=1 wp=2 $ light load on the 50 ohm line
xclk ckb ck vdd vss clkgen_inv wn=1 wp=2 $ same as xclkb

* cross-couple the phases through their own outputs
* Feeding back from the loaded outputs keeps the gap even when the switch load grows.
xfb1 p1 p1fb vdd vss clkgen_rcdelay length=7 $ 3.7 kohm, gap 1.4 ns at tt
xfb2 p2 p2fb vdd vss clkgen_rcdelay length=7 $ 3.7 kohm, gap 1.4 ns at tt
xreq1 ckb p2fb req1 vdd vss clkgen_nor2 wn=1 wp=4 $ drives two gates and xreqn
xreq2 ck p1fb req2 vdd vss clkgen_nor2 wn=1 wp=4 $ same as xreq1

* bias the ramp sinks
xbiasres vdd vbn vss sky130_fd_pr__res_high_po w=0.35 l=1300 $ about 1 uA at tt, 0.8 V of ramp in one phase
xbiasn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.23 uA a unit at tt, 0.15 uA in the L = 6 um sinks
xbiascap vbn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2 mult=2 $ holds vbn against the ramp steps

* reset each ramp outside its measurement and its own phase
* The measurement starts late by the replica's delay, about 20/13 of the
* comparator's logic path, so that path's delay drops out of Td at a ratio of 13/20.
xlate1 p1 p1late vdd vss clkgen_replica
xlate2 p2 p2late vdd vss clkgen_replica
xmeasure1 p1 p1late measure1_b vdd vss clkgen_nand2 wn=0.42 wp=1 $ minimum
xmeasure2 p2 p2late measure2_b vdd vss clkgen_nand2 wn=0.42 wp=1 $ minimum
xreset1 p1b measure2_b reset1_n vdd vss clkgen_nand2 wn=1 wp=2.5 $ drives one reset
xreset2 p2b measure1_b reset2_n vdd vss clkgen_nand2 wn=1 wp=2.5 $ drives one reset

xphase1 req1 main_b1 reset1_n z2 z2b z1 z1b vbn p1 p1b p1e p1eb p1k p1kb p1c p1cb p1ce p1ceb vdd vss clkgen_phase
xphase2 req2 main_b2 reset2_n z1 z1b z2 z2b vbn p2 p2b p2e p2eb p2k p2kb p2c p2cb p2ce p2ceb vdd vss clkgen_phase

.ends clkgen
