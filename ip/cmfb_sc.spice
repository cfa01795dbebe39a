* Switched-capacitor CMFB

.subckt cmfb_sc outp outn vcm vbref cmfb ph1 ph1b ph2 ph2b vdd vss

* sense capacitors
xccp cmfb outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=3 mult=3 $ 159 fF, CM divider 0.7 against the gate load
xccn cmfb outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=3 mult=3 $ as xccp

* switched capacitors
xcsp top_p bot_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=9 mult=9 $ 3 x Cc, cuts the CM error to a quarter every period
xcsn top_n bot_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=9 mult=9 $ as xcsp

* Use lvt transmission gates because at 1.62 V and -40 C a standard-Vt gate barely
* conducts near mid-rail and the CM loop then needs tens of periods to settle.

* refresh on ph1
xn1p bot_p ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small tgate, settles 477 fF within a few ns
xp1p bot_p ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pmos half, minimum lvt length
xn2p top_p ph1 vbref vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xn1p
xp2p top_p ph1b vbref vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as xp1p
xn1n bot_n ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xn1p
xp1n bot_n ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as xp1p
xn2n top_n ph1 vbref vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xn1p
xp2n top_n ph1b vbref vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as xp1p

* transfer on ph2
xn3p bot_p ph2 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xn1p
xp3p bot_p ph2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as xp1p
xn4p top_p ph2 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xn1p
xp4p top_p ph2b cmfb vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as xp1p
xn3n bot_n ph2 outn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xn1p
xp3n bot_n ph2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as xp1p
xn4n top_n ph2 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xn1p
xp4n top_n ph2b cmfb vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as xp1p

.ends cmfb_sc
