* Summing-node reference VCMI

.subckt vcmi_ref vcmi ibias vbt vdd vss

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

.ends vcmi_ref
