* Transmission-gate switches

* Every device has an odd finger count, which gives a and b the same diffusion.
* The nfet is about 0.65 of the pfet width, the ratio at which the charges
* injected by the two devices cancel at VCM.

* Switch of about 150 ohm
.subckt tgate_l a b en enb vdd vss
* 11 x 4.9 um, sets the worst R_on
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=53.9 l=0.35 nf=11 ad=8.526 as=8.526 pd=62.28 ps=62.28
* 7 x 5 um, charge balance
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=35 l=0.15 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32
.ends tgate_l

* Switch of about 600 ohm
.subckt tgate_m a b en enb vdd vss
* 3 x 4.5 um, sets the worst R_on
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=13.5 l=0.35 nf=3 ad=2.61 as=2.61 pd=19.16 ps=19.16
* 3 x 3 um, charge balance
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16
.ends tgate_m

* Switch of about 2.5 kohm
.subckt tgate_s a b en enb vdd vss
* 3.35 um, sets the worst R_on
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=3.35 l=0.35 nf=1 ad=0.9715 as=0.9715 pd=7.28 ps=7.28
* 2.2 um, charge balance
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
.ends tgate_s
