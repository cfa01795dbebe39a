* CHIBIQ integrator 1 slice

* int1 integrates in p1 (integrate, then correct in p1k) and holds in p2.
* Side a is the OTA's inp input and feeds outn, side b is inn and feeds outp,
* so V1 = v1p - v1n. C carries -c V2 (side a samples v2p), E carries -e dV2.
.subckt integ1 v2p v2n v1p v1n vcm vcmi ibias clr t0 t1 t2 t3 t4
+ p1 p1b p2 p2b p2e p2eb p1k p1kb p1c p1cb vdd vss

* amplifier and common-mode loop
xota xa xb v1p v1n cmfb vbref ibias vdd vss ota_fc
xcmfb v1p v1n vcm vbref cmfb p1 p1b p2 p2b vdd vss cmfb_sc

* clear complement
xclrn clrb clr vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclrp clrb clr vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* clear: outputs shorted, the CMFB holds them at VCM
xclro v1p v1n clr clrb vdd vss tgate_m

* side a
xsa ya xa v2p v2n v1n vcm vcmi clr clrb t0 t1 t2 t3 t4
+ p1 p1b p2 p2b p2e p2eb p1k p1kb p1c p1cb vdd vss integ1_side

* side b
xsb yb xb v2n v2p v1p vcm vcmi clr clrb t0 t1 t2 t3 t4
+ p1 p1b p2 p2b p2e p2eb p1k p1kb p1c p1cb vdd vss integ1_side

.ends integ1

* one side of int1: summing node y, OTA input x, output out
.subckt integ1_side y x vc ve out vcm vcmi clr clrb t0 t1 t2 t3 t4
+ p1 p1b p2 p2b p2e p2eb p1k p1kb p1c p1cb vdd vss

* summing node to OTA input, opened for the correct window
xyx y x p1c p1cb vdd vss tgate_xl

* holding capacitor Ch: top plate on x, bottom plate to vcmi or onto y
* 22 units, Ch/D = 0.2
xch x q sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=22 mult=22
xqv q vcmi p1c p1cb vdd vss tgate_l
xqy q y p1k p1kb vdd vss tgate_l

* clear: summing node to vcmi
xclry y vcmi clr clrb vdd vss tgate_m

* integrating capacitor D: 105 units plus 15 trim LSBs at code 16 (5697 fF)
xd y out sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=105 mult=105
xtrim y out vcm t0 t1 t2 t3 t4 vdd vss trim_array

* C samples V2 in p2 (bottom plate opened early), transfers in p1; c = 1.453
xc cr cl sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=156 mult=156
xcs cl vc p2 p2b vdd vss tgate_l
xcv cr vcmi p2e p2eb vdd vss tgate_xl
xct cl vcm p1 p1b vdd vss tgate_xl $ 40 ohm, a 150 ohm gate at mid-supply settles too slowly at ss, 1.62 V, -40 C
xcy cr y p1 p1b vdd vss tgate_xl

* E is unswitched from V2; e = 0.0591, so Q = pi / (2 a e) = 20.0 on paper.
* Six array units and two 2 um units: the two take the array's one free slot
* of each side, and lower Q from 23.83 to 22.28 at ss_cold on the extracted slice.
xe y ve sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=6 mult=6
xef y ve sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2

* hold load on the output in p2, about 5 pF of nfet gate
xhs out hl p2 p2b vdd vss tgate_l
xhl vss hl vss vss sky130_fd_pr__nfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58

.ends integ1_side
