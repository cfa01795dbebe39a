* CHIBIQ switched-capacitor bandpass filter

.subckt chibiq vdd vss clk vcm inp inn outp outn trim4 trim3 trim2 trim1 trim0 clr

* bias, summing-node reference and clocks
* The reference's tail replica takes its gate from int1's bias input, the voltage on every tail gate.
xbias ib1 ib2 ib3 vcmi clr vdd vss bias_cgm
xvcmi vcmi ib3 ib1 clr vdd vss vcmi_ref
xclk clk p1 p1b p2 p2b p1e p1eb p2e p2eb p1k p1kb p2k p2kb p1c p1cb p2c p2cb vdd vss clkgen

* integrator 1 (V1) and integrator 2 (V2, the output)
xint1 outp outn v1p v1n vcm vcmi ib1 clr trim0 trim1 trim2 trim3 trim4
+ p1 p1b p2 p2b p2e p2eb p1k p1kb p1c p1cb vdd vss integ1
xint2 v1p v1n inp inn outp outn vcm vcmi ib2 clr trim0 trim1 trim2 trim3 trim4
+ p1 p1b p2 p2b p1e p1eb p2k p2kb p2c p2cb vdd vss integ2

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
.ends chibiq
