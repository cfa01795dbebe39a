* MIM trim array

* Bit cell for one bottom plate
* Switch width scales with the bit weight to give every bit the same switch
* R times capacitance. The array then adds no code-dependent pole inside the
* integrator loop.
.subckt trim_array_bit bottom drv vcm t vdd vss w=0.42

* Make the complement of the bit
* minimum inverter, static input
xclear_n clear t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the nfet width for a centred threshold
xclear_p clear t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Connect the bottom plate to drv while the bit is clear
* minimum width per unit capacitor, keeps the junction load on drv small
xdrv_n bottom clear drv vss sky130_fd_pr__nfet_01v8_lvt w={w} l=0.15 nf=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
* same width as the nfet, charge injection does not matter on a static bit
xdrv_p bottom t drv vdd sky130_fd_pr__pfet_01v8_lvt w={w} l=0.35 nf=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}

* Connect the bottom plate to vcm while the bit is set
* minimum width per unit capacitor, keeps the junction load on vcm small
xvcm_n bottom t vcm vss sky130_fd_pr__nfet_01v8_lvt w={w} l=0.15 nf=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
* same width as the nfet
xvcm_p bottom clear vcm vdd sky130_fd_pr__pfet_01v8_lvt w={w} l=0.35 nf=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends trim_array_bit

.subckt trim_array top drv vcm t0 t1 t2 t3 t4 vdd vss

* Place the binary-weighted capacitors, 1.91 um x 1.91 um units: 8.2% below a
* 2 um unit, so that the largest step of the drawn slice (0.2345% at 2 um) falls
* within 0.22% while the range keeps about 0.1% over -3% to +3%
xcap0 top bottom0 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91 m=1 mult=1
xcap1 top bottom1 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91 m=2 mult=2
xcap2 top bottom2 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91 m=4 mult=4
xcap3 top bottom3 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91 m=8 mult=8
xcap4 top bottom4 sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91 m=16 mult=16

* Switch the bottom plates, 0.42 um of switch width per unit
xbit0 bottom0 drv vcm t0 vdd vss trim_array_bit w=0.42
xbit1 bottom1 drv vcm t1 vdd vss trim_array_bit w=0.84
xbit2 bottom2 drv vcm t2 vdd vss trim_array_bit w=1.68
xbit3 bottom3 drv vcm t3 vdd vss trim_array_bit w=3.36
xbit4 bottom4 drv vcm t4 vdd vss trim_array_bit w=6.72

.ends trim_array
