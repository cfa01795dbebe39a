* CHIBIQ switched-capacitor bandpass filter

.subckt chibiq vdd vss clk vcm inp inn outp outn trim4 trim3 trim2 trim1 trim0 clr

* bias, summing-node reference and clocks
* The reference's tail replica takes its gate from int1's bias input, the voltage on every tail gate.
xbias ib1 ib2 ib3 vcmi clr vdd vss bias_cgm
xvcmi vcmi vcmiq ib3 ib1 clr vdd vss vcmi_ref
xclk clk p1 p1b p2 p2b p1e p1eb p2e p2eb p1k p1kb p2k p2kb p1c p1cb p2c p2cb p1ce p1ceb p2ce p2ceb vdd vss clkgen

* boosted switch lines, each at about VCM + 0.8 VDD while its phase is high
* A small line on the 30 um boot capacitor put 2.04 V on its switches at ff, -40 C, 1.98 V, so the
* lines of the Y-X and Ch plate switches take smaller ones: every line stays within 1.82 V of VCMI there.
xboostp1 vcm p1h p1 p1b vdd vss clkboost
xboostp2 vcm p2h p2 p2b vdd vss clkboost
xboostp1e vcm p1eh p1e p1eb vdd vss clkboost
xboostp2e vcm p2eh p2e p2eb vdd vss clkboost
xboostp1c vcm p1ch p1c p1cb vdd vss clkboost side=16
xboostp2c vcm p2ch p2c p2cb vdd vss clkboost side=16
xboostp1ce vcm p1ceh p1ce p1ceb vdd vss clkboost side=14
xboostp2ce vcm p2ceh p2ce p2ceb vdd vss clkboost side=14
xboostp1k vcm p1kh p1k p1kb vdd vss clkboost side=14
xboostp2k vcm p2kh p2k p2kb vdd vss clkboost side=14

* integrator 1 (V1) and integrator 2 (V2, the output)
xint1 outp outn v1p v1n vcm vcmi vcmiq ib1 clr trim0 trim1 trim2 trim3 trim4
+ p1 p1b p2 p2b p1h p2eh p1kh p1ch p1ceh vdd vss integ1
xint2 v1p v1n inp inn outp outn vcm vcmi vcmiq ib2 clr trim0 trim1 trim2 trim3 trim4
+ p1 p1b p2 p2b p2h p1eh p2kh p2ch p2ceh vdd vss integ2

* wire load estimates, clock lines across both slices
cwp1 p1 0 80f
cwp1b p1b 0 80f
cwp2 p2 0 80f
cwp2b p2b 0 80f
cwp1e p1e 0 40f
cwp1eb p1eb 0 40f
cwp2e p2e 0 40f
cwp2eb p2eb 0 40f
cwp1k p1k 0 40f
cwp1kb p1kb 0 40f
cwp2k p2k 0 40f
cwp2kb p2kb 0 40f
cwp1c p1c 0 40f
cwp1cb p1cb 0 40f
cwp2c p2c 0 40f
cwp2cb p2cb 0 40f
cwv1p v1p 0 40f
cwv1n v1n 0 40f
cwop outp 0 40f
cwon outn 0 40f
cwvcmi vcmi 0 80f
cwvcmiq vcmiq 0 40f
cwp1h p1h 0 80f
cwp2h p2h 0 80f
cwp1eh p1eh 0 40f
cwp2eh p2eh 0 40f
cwp1ch p1ch 0 40f
cwp2ch p2ch 0 40f
cwp1ceh p1ceh 0 40f
cwp2ceh p2ceh 0 40f
cwp1kh p1kh 0 40f
cwp2kh p2kh 0 40f
.ends chibiq
