* Folded-cascode OTA

.subckt ota_fc inp inn outp outn cmfb vbref ibias vdd vss

* input pair and its cascodes
xinp drain_inp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=46 mult=46 $ gm/Id ~ 20 for 13 mS at 0.64 mA, short L for low C_X
xinn drain_inn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=46 mult=46 $ as xinp
xcinp fold_n vci drain_inp vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=65 mult=65 $ 65 x the vcn diode, pair Vds = drop of xrvci
xcinn fold_p vci drain_inn vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=65 mult=65 $ as xcinp
xtail tail vbref vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=130 mult=130 $ 130 x 10 uA, saturated down to 0.09 V

* folded branches
xsrcp fold_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.45 l=0.35 ad=1.0 as=1.0 pd=7.48 ps=7.48 m=94 mult=94 $ 94 x 10 uA, pair half plus 0.3 mA
xsrcn fold_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.45 l=0.35 ad=1.0 as=1.0 pd=7.48 ps=7.48 m=94 mult=94 $ as xsrcp
xcpp outp vcp fold_p vdd sky130_fd_pr__pfet_01v8 w=9.3 l=0.25 ad=2.697 as=2.697 pd=19.18 ps=19.18 m=15 mult=15 $ gm/Id ~ 12 at 0.3 mA, folding pole 1.7 GHz
xcpn outn vcp fold_n vdd sky130_fd_pr__pfet_01v8 w=9.3 l=0.25 ad=2.697 as=2.697 pd=19.18 ps=19.18 m=15 mult=15 $ as xcpp
xcnp outp vcn sink_p vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=30 mult=30 $ vcn diode density, sink Vds follows the tail
xcnn outn vcn sink_n vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=30 mult=30 $ as xcnp
xctlp sink_p cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=30 mult=30 $ whole 0.3 mA sink on the CMFB, at the tail's density with cmfb at vbref
xctln sink_n cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=30 mult=30 $ as xctlp

* bias input, a self-cascoded diode
* The cascode gate is ibias itself, not vcn. With its gate on vcn the reference latched into a
* second state (tail at 4 mV, ibias at 1.3 V) in some mismatch samples, because vcn follows the
* tail node that the reference sets.
xrefc ibias ibias ref_mid vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=16 mult=16 $ 16 fingers hold xref's Vds near the tail's
xref ref_mid ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=3 mult=3 $ 3 units for 20 uA, sets the 1.28 mA tail at its lower Vds
xrfilt ibias vbref vss sky130_fd_pr__res_high_po w=0.69 l=20 $ 10 kOhm, filters the mirror gates

* start-up
* With no current in the bias string vcn stays low and ibias rises toward the supply.
* This follower then lifts vcn. Once biased its Vgs is below -0.1 V at every corner.
xkick vdd ibias vcn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, off in operation
* vbp and vcn can also hold each other off (vbp 1.1 V, vcn 0.43 V in a mismatch sample). This
* follower lifts vcn whenever vbp stands a threshold above it, and is off once biased.
xkickp vdd vbp vcn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, standard Vt so it stays off at vbp = vcn
* After a fast supply ramp at ss, -40 C the same state (vbp 1.06 V, vcn 0.49 V) leaves xkickp
* too little gate drive. Both folding nodes sit at 0 V there, so this pair feeds vcn from the
* supply. Once biased the folding nodes stay within 0.4 V of the supply and the pair is off.
xstartp start_mid fold_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ standard Vt, under 0.1 nA at Vsg 0.4 V
xstartn vcn fold_n start_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ in series, so one side slewing low cannot kick

* tail-referred cascode bias
* vcn is one diode above the tail node, so every NMOS mirror runs at the Vds of the tail
* and tracks it over corners (0.09 V at ss_cold, 0.4 V at ff_hot).
xvcisrc vci vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.45 l=0.35 ad=1.0 as=1.0 pd=7.48 ps=7.48 $ 10 uA unit
xrvci vci vcn vss sky130_fd_pr__res_high_po w=0.69 l=52 $ 25 kOhm, 0.25 V
xvcndio vcn vcn tail vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ cascode density at 10 uA

* pmos source bias
xpref pref_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.45 l=0.35 ad=1.0 as=1.0 pd=7.48 ps=7.48 m=2 mult=2 $ 2 x 10 uA unit
xprefc vbp vcp pref_mid vdd sky130_fd_pr__pfet_01v8 w=9.3 l=0.25 ad=2.697 as=2.697 pd=19.18 ps=19.18 $ xcpp finger at 20 uA
xpsinkc vbp vcn psink_mid vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=3 mult=3 $ keeps xpsink at or above the tail Vds
xpsink psink_mid vbref vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2 $ 20 uA

* pmos cascode bias
xvcpdio vcp_top vcp_top vdd vdd sky130_fd_pr__pfet_01v8 w=3.45 l=0.35 ad=1.0 as=1.0 pd=7.48 ps=7.48 $ 10 uA unit
xrvcp vcp_top vcp vss sky130_fd_pr__res_high_po w=0.69 l=52 $ 25 kOhm, 0.25 V source Vsd
xvcpsink vcp vbref vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 10 uA unit

.ends ota_fc
