* Summing-node reference VCMI

.subckt vcmi_ref vcmi vcmiq ibias vbt clr vdd vss

* replica input device on the replica tail
* Of the 30 uA into ibias, xshift takes 10 uA and xpair 20 uA. xtail takes about 10 uA at the
* tail's density, so the other 10 uA across xmargin sets the tail headroom.
xpair ibias ibias tail vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 20 uA at the pair's 2.78 uA/um
xtail tail vbt vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one tail unit on the tail's own gate voltage
xmargin tail vss vss sky130_fd_pr__res_high_po w=0.69 l=78 $ about 36 kohm, 0.36 V at 10 uA and 0.28 V at ss_cold
xfilter ibias vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=20 mult=20 $ 1 pF against the follower's gate kick

* level shift for the follower
xshift gate gate ibias vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA, density of xfollow
xshiftsink gate vbt vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one tail unit

* PMOS follower
* The right plates pump C (VCM - V_S) into VCMI every period, about 0.3 uA for each mV of
* output common-mode error, and far more while the outputs settle after power-up. The follower
* sinks any amount of it, where the stack alone would move VCMI by 12 mV for each mV.
xfollow vss gate vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=6 mult=6 $ 60 uA, about 1 kohm
xdecap vcmi vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=60 mult=60 $ 3.2 pF

* recovery during CLR
* While CLR ties the summing nodes to VCMI, the held outputs pull about 60 pF of them down, and the
* 60 uA pull-up alone recovers at 1 mV/ns. In CLR bias_cgm adds 180 uA of pull-up and 18 more
* follower fingers join at the same 10 uA a finger, so VCMI climbs four times as fast to the same
* level. Out of CLR their gates are cut from gate and held at VDD, so VCMI's impedance in the
* filter's periods is the follower's alone.
xfollowx vss gatex vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=18 mult=18 $ 180 uA, xfollow's density
xgatesw gatex clr gate vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes gate, 0.05 V to 0.4 V; small to keep its charge off gate
xgateoff gatex clr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the fingers off within about a nanosecond

* quiet copy for the holding capacitors' plates
* A follower of its own at xfollow's density keeps the right plates' resets off vcmiq. Its gate
* is taken from gate through an RC low-pass, because the resets kick gate through the 60 fF of
* xfollow's Cgs for about a nanosecond. No gate current flows, so the DC level is that of gate.
xgateqres gate gateq vss sky130_fd_pr__res_high_po w=0.35 l=108 $ about 100 kohm
xgateqcap gateq vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=10 mult=10 $ 0.53 pF, 53 ns with xgateqres
xfollowq vss gateq vcmiq vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2 $ 20 uA, xfollow's density

* pull-up for vcmiq
* The sink copies the OTA's cascoded bias reference on vbt, so it carries the 20 uA of ib1, and
* the follower runs at 10 uA a finger like xfollow on the 60 uA of ib4. A bare tail unit drew
* half as much again at its high Vds and set vcmiq 38 mV above vcmi. The match holds only where
* vbt comes from the OTA's own reference, as in the filter.
xqrefc qmirror vbt qmid vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=16 mult=16 $ copies the OTA's xrefc
xqref qmid vbt vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=3 mult=3 $ copies the OTA's xref, 20 uA
xqdiode qmirror qmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 $ long, so its Vds, 0.5 V below xqsource's at ff_hot, matters little
xqsource vcmiq qmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 $ 20 uA, same as xqdiode

* vcmiq decoupling
* The Ch plates of one integrator come back from Y to vcmiq together, and their differential
* charge cancels. A common-mode step of 1 mV between Y and vcmiq moves 2 x 1.17 pF x 1 mV = 2.3 fC
* into this capacitor, the four plates (4.7 pF) and the follower, so 8 pF here holds the move to
* 2.3 fC / 12.6 pF = 0.19 mV. The follower (about 0.4 mS) then settles it with tau near 30 ns.
* The gate feedthrough of the 10 um plate switches is not covered. It moves vcmiq by about 2 mV
* peak to peak at ss_cold, the same in every period.
xdecapq vcmiq vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=150 mult=150 $ 8 pF, see above

* vcmiq has no CLR recovery of its own. Its load is the four plates (4.7 pF) against the 60 pF on
* vcmi, so its own 20 uA brings it back from a 100 mV sag in about 60 ns, within one period.
.ends vcmi_ref
