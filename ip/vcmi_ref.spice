* Summing-node reference VCMI

.subckt vcmi_ref vcmi ibias vbt clr vdd vss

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

.ends vcmi_ref
