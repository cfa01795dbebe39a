* Bootstrapped NMOS switch

* In the off phase the boot capacitor charges to VDD and the gate sits at VSS.
* In the on phase it stands between in and the gate, so the switch sees about
* 0.89 VDD of gate-source voltage at any signal level. The pfets that touch
* top have their n-well on top, the highest node of the block.
* No device pair holds more than VDD: the gate's pull-down is cascoded (xgd1,
* whose source xmid lifts to VDD in the boost phase), and so is xtg's pull-up
* (xzc), since z follows bot a little below VSS at the start of the boost phase.
* Junctions and gate-bulk of the gate stack still see in + 0.89 VDD (bench).
.subckt bootsw in out en enb vdd vss

* switch and bottom-plate follower
xsw in gate out vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.8 as=7.8 pd=60.1 ps=60.1 $ 10 x 5 um, 26 ohm at ss, 1.62 V, 85 C: the branch within 0.5 ns into 8.3 pF with the 80 um nfet to VCMI
xin bot gate in vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ lifts bot to in within a nanosecond

* boot capacitor, about six times the gate it drives
xcb top bot sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.84 pF
xcbot bot vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 80 fF: holds bot near VSS against xtg's gate kick as z falls

* charge phase
xbot bot enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bottom plate to VSS
xchg top gate vdd top sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ top to VDD while the gate is low
xgd1 gate vdd mid vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode, four times xgd2 so mid falls no faster than the gate
xgd2 mid enb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ gate to VSS in about a nanosecond
xmid mid enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mid to VDD in the boost phase, ahead of the gate's rise

* boost phase
xtg gate z top top sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ top onto the gate
xzup zc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds xtg off in the charge phase
xzc z vss zc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode: zc stays above |Vtp| while z dips below VSS
xzdn z en bot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ xtg's gate follows bot in the boost phase
.ends bootsw
