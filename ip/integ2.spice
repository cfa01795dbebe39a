* CHIBIQ integrator 2 slice

* int2 integrates in p2 (integrate, then correct in p2k) and holds in p1.
* Side a is the OTA's inp input and feeds outn, side b is inn and feeds outp,
* so V2 = v2p - v2n. A carries +a V1 (side a samples v1n), I carries -i Vin.
* The switches that move charge every period are nfets on the boosted lines
* p2h, p1eh, p2ch, p2ceh and p2kh (high at about VCM + 0.8 VDD), and A's
* sampling switch is bootstrapped from V1.
.subckt integ2 v1p v1n inp inn v2p v2n vcm vcmi vcmiq ibias clr t0 t1 t2 t3 t4
+ p1 p1b p2 p2b p2h p1eh p2kh p2ch p2ceh vdd vss

* amplifier and common-mode loop
xota xa xb v2p v2n cmfb vbref ibias vdd vss ota_fc
xcmfb v2p v2n vcm vbref cmfb p2 p2b p1 p1b vdd vss cmfb_sc
cwcm cmfb 0 10f

* clear complement
xclrn clrb clr vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclrp clrb clr vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* clear: outputs shorted, the CMFB holds them at VCM
xclro v2p v2n clr clrb vdd vss tgate_m

* side a
xsa ya xa v1n inp v2n vcm vcmi vcmiq clr clrb t0 t1 t2 t3 t4
+ p1 p1b p2 p2b p2h p1eh p2kh p2ch p2ceh vdd vss integ2_side

* side b
xsb yb xb v1p inn v2p vcm vcmi vcmiq clr clrb t0 t1 t2 t3 t4
+ p1 p1b p2 p2b p2h p1eh p2kh p2ch p2ceh vdd vss integ2_side

.ends integ2

* one side of int2: summing node y, OTA input x, output out
.subckt integ2_side y x va vi out vcm vcmi vcmiq clr clrb t0 t1 t2 t3 t4
+ p1 p1b p2 p2b p2h p1eh p2kh p2ch p2ceh vdd vss

* summing node to OTA input, opened for the correct window
xyx y p2ch x vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.2 as=3.2 pd=25.6 ps=25.6 $ R_on (Ch + C_X) within 0.1 ns at ss, 1.62 V

* holding capacitor Ch: top plate on x, bottom plate to the quiet vcmiq or onto y
* 22 units, Ch/B = 0.2. The plate leaves vcmiq on p2ceh, ahead of the Y-X gate.
xch x q sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=22 mult=22
xqv q p2ceh vcmiq vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.6 as=1.6 pd=13.2 ps=13.2 $ about 0.1 ns into Ch
xqy q p2kh y vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.6 as=1.6 pd=13.2 ps=13.2 $ same as xqv

* clear: summing node to vcmi
xclry y vcmi clr clrb vdd vss tgate_m

* integrating capacitor B: 105 units plus 15 trim LSBs at code 16 (5697 fF)
xb y out sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=105 mult=105
xtrim y out vcm t0 t1 t2 t3 t4 vdd vss trim_array

* A samples V1 in p1 (bottom plate opened early), transfers in p2; a = 1.3287,
* with a (c + e) = 2.0084 at code 16 (2.0 puts the poles at fs/4): 142 array units and four 2 um units
xa ar al sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=142 mult=142
xaf ar al sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 mult=4
xas va al p1 p1b vdd vss bootsw
xav ar p1eh vcmi vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=12.4 as=12.4 pd=95.1 ps=95.1 $ in series with xas, 0.5 ns for the branch at ss, 1.62 V, 85 C
xat al p2h vcm vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=6.4 as=6.4 pd=49.6 ps=49.6 $ same as xav
xay ar p2h y vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=6.4 as=6.4 pd=49.6 ps=49.6 $ same as xav

* I samples the input in p1, transfers in p2; i = e = 0.0531 for unity gain at f0
xi ir il sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=4 mult=4
xif ir il sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 m=2 mult=2
xis il vi p1 p1b vdd vss tgate_m
xiv ir p1eh vcmi vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.1 ns into I
xit il p2h vcm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as xiv
xiy ir p2h y vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as xiv

* hold load on the output in p1, about 5 pF of nfet gate
xhs out hl p1 p1b vdd vss tgate_l
xhl vss hl vss vss sky130_fd_pr__nfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58

* wire load estimates
cwy y 0 30f
cwx x 0 15f
cwo out 0 60f
cwa al 0 20f
cwr ar 0 20f
cwi il 0 5f
cwj ir 0 5f
.ends integ2_side
