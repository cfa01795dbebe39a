* CHIBIQ integrator 1 slice

* int1 integrates in p1 (integrate, then correct in p1k) and holds in p2.
* Side a is the OTA's inp input and feeds outn, side b is inn and feeds outp,
* so V1 = v1p - v1n. C carries -c V2 (side a samples v2p), E carries -e dV2.
* The switches that move charge every period are nfets on the boosted lines
* p1h, p2eh, p1ch, p1ceh and p1kh (high at about VCM + 0.8 VDD), and C's
* sampling switch is bootstrapped from V2.
.subckt integ1 v2p v2n v1p v1n vcm vcmi vcmiq ibias clr t0 t1 t2 t3 t4
+ p1 p1b p2 p2b p1h p2eh p1kh p1ch p1ceh vdd vss

* amplifier and common-mode loop
xota xa xb v1p v1n cmfb vbref ibias vdd vss ota_fc
xcmfb v1p v1n vcm vbref cmfb p1 p1b p2 p2b vdd vss cmfb_sc

* clear complement
xclrn clrb clr vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclrp clrb clr vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* clear: outputs shorted, the CMFB holds them at VCM
xclro v1p v1n clr clrb vdd vss tgate_m

* side a
xsa ya xa v2p v2n v1n vcm vcmi vcmiq clr clrb t0 t1 t2 t3 t4
+ p1 p1b p2 p2b p1h p2eh p1kh p1ch p1ceh vdd vss integ1_side

* side b
xsb yb xb v2n v2p v1p vcm vcmi vcmiq clr clrb t0 t1 t2 t3 t4
+ p1 p1b p2 p2b p1h p2eh p1kh p1ch p1ceh vdd vss integ1_side

.ends integ1

* one side of int1: summing node y, OTA input x, output out
.subckt integ1_side y x vc ve out vcm vcmi vcmiq clr clrb t0 t1 t2 t3 t4
+ p1 p1b p2 p2b p1h p2eh p1kh p1ch p1ceh vdd vss

* summing node to OTA input, opened for the correct window
xyx y p1ch x vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.2 as=3.2 pd=25.6 ps=25.6 $ R_on (Ch + C_X) within 0.1 ns at ss, 1.62 V

* holding capacitor Ch: top plate on x, bottom plate to the quiet vcmiq or onto y
* 22 units, Ch/D = 0.2. The plate leaves vcmiq on p1ceh, ahead of the Y-X gate.
xch x q sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=22 mult=22
xqv q p1ceh vcmiq vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.6 as=1.6 pd=13.2 ps=13.2 $ about 0.1 ns into Ch
xqy q p1kh y vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.6 as=1.6 pd=13.2 ps=13.2 $ same as xqv

* clear: summing node to vcmi
xclry y vcmi clr clrb vdd vss tgate_m

* integrating capacitor D: 105 units plus 15 trim LSBs at code 16 (5697 fF)
xd y out sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=105 mult=105
xtrim y out vcm t0 t1 t2 t3 t4 vdd vss trim_array

* C samples V2 in p2 (right plate opened early), transfers in p1; c = 1.453
xc cr cl sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=156 mult=156
xcs vc cl p2 p2b vdd vss bootsw
xcv cr p2eh vcmi vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=12.4 as=12.4 pd=95.1 ps=95.1 $ in series with xcs, 0.5 ns for the branch at ss, 1.62 V, 85 C
xct cl p1h vcm vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=6.4 as=6.4 pd=49.6 ps=49.6 $ same as xcv
xcy cr p1h y vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=6.4 as=6.4 pd=49.6 ps=49.6 $ same as xcv

* E is unswitched from V2; e = 0.0531, so Q = pi / (2 a e) = 22.3 on paper. With
* constant-drive switches the extracted filter's own losses bring Q at code 16 to
* about 20 at the three corners (18.1 to 18.7 with e = 0.0591). Four array units and
* two 4.6 um units, which take the array's one free slot of each side.
xe y ve sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=4 mult=4
xef y ve sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 m=2 mult=2

* hold load on the output in p2, about 5 pF of nfet gate
xhs out hl p2 p2b vdd vss tgate_l
xhl vss hl vss vss sky130_fd_pr__nfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58

.ends integ1_side
