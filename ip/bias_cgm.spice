* Constant-gm bias

.subckt bias_cgm ib1 ib2 ib3 ib4 clr vdd vss

* reference pair, K = 4
xmn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 40/1, gm/Id ~ 20 at 20 uA like the OTA input pair
xmn2 pcas nbias nsrc vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 m=32 mult=32 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 4 x xmn1, same unit for matching
xrs nsrc vss vss sky130_fd_pr__res_high_po w=1.41 l=11 $ about 2.8 kohm, gm of xmn1 = 0.4 mS at tt

* self-biased cascode mirror
xmp1 pmid1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for headroom at 1.62 V, -40 C
xmc1 nbias pcas pmid1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, short L for low Vdsat
xmp2 pmid2 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmp1
xmc2 pgate pcas pmid2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmc1
xrc pgate pcas vss sky130_fd_pr__res_high_po w=0.69 l=30 $ about 14.7 kohm, 0.29 V keeps xmp1 to xmp4 saturated

* output mirrors, 1:1
xmp3 pmid3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmp1
xmc3 ib1 pcas pmid3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmc1
xmp4 pmid4 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmp1
xmc4 ib2 pcas pmid4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmc1

* vcmi_ref: 30 uA replica stack and 60 uA follower
xmp5 pmid5 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.5 x xmp1
xmc5 ib3 pcas pmid5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.5 x xmc1
xmp6 pmid6 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=6 mult=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3 x xmp1
xmc6 ib4 pcas pmid6 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=6 mult=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3 x xmc1

* vcmi_ref: 180 uA more pull-up while CLR is high
* The mirror's gates are cut from pgate and pcas and pulled to VDD out of CLR, so it draws no
* power then. Switching its drain instead kicked pgate and pcas through 900 fF of its gates at the
* release, which moved every bias current and VCMI with them.
xclrbn clrb clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two gates
xclrbp clrb clr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xmp7 pmid7 pgate7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=18 mult=18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 9 x xmp1, three times the follower's pull-up
xmc7 ib4 pcas7 pmid7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=18 mult=18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 9 x xmc1
xisogp pgate clrb pgate7 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, to keep its charge off pgate at the release
xisogn pgate clr pgate7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half of the gate, for the low supply
xisocp pcas clrb pcas7 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xisogp
xisocn pcas clr pcas7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xisogn
xoffg pgate7 clr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the mirror off within about a nanosecond
xoffc pcas7 clr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xoffg

* start-up
* The ramp couples kick high through xcs, and xmk then pushes current into
* nbias. Once nbias is up, xmr holds kick at vss and xmk is cut off. xms only
* conducts in the zero-current state, so a DC operating point never lands there.
xcs kick vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2 mult=2 $ 106 fF, bottom plate on vdd keeps its substrate parasitic off kick
xmk vdd kick nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, it only has to tip the loop
xmr kick nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt so that it still clamps kick at ss, -40 C (nbias 0.55 V)
xms nbias nbias pcas vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ high Vt and long, under 1 pA at every corner when running

.ends bias_cgm
