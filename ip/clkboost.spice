* Boosted clock line

* The line is the gate of a bootstrapped switch without the switch: in the
* on phase the boot capacitor stands on lvl, so the line sits near lvl + k VDD,
* k = 0.83 at ss_cold and 0.77 at ff_hot on the largest line (p1h/p2h, 410 fF)
* with side=30. The pull-down and xtg's pull-up are cascoded as in bootsw.
* side sets the boot capacitor (MIM, side x side um); a smaller line takes a
* smaller side for the same k (bench benches/bootsw.sp holds the largest line).
.subckt clkboost lvl line en enb vdd vss side=30
xin bot line lvl vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.2 as=3.2 pd=25.6 ps=25.6 $ lifts bot to lvl in a fraction of the line's rise
xcb top bot sky130_fd_pr__cap_mim_m3_1 w={side} l={side} $ 1.9 pF at side=30, about 4.5 times the largest line
xcbot bot vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.85 pF on VCM's side: holds bot near VSS against xtg's gate kick as z falls
xbot bot enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bottom plate to VSS
xchg top line vdd top sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ top to VDD while the line is low
xgd1 line vdd mid vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode, twice xgd2 so mid falls no faster than the line
xgd2 mid enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ line to VSS, fall 0.45 ns at ss_cold
xmid mid enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mid to VDD in the boost phase; 4 um holds mid within 9 mV above VDD against the line's rise through xgd1 (1 um let it 17 mV over)
xtg line z top top sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ top onto the line, rise 0.86 ns at ss_cold
xzup zc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds xtg off in the charge phase
xzc z vss zc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode: zc stays above |Vtp| while z dips below VSS
xzdn z en bot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ xtg's gate follows bot
.ends clkboost
