CHIBIQ release of clear
.param code=16 tclr=0.5u
.include $ROOT/ip/integ1.spice
.include $ROOT/ip/integ2.spice
.include $ROOT/ip/chibiq.spice
.include $ROOT/benches/drive.spice

vvin vin 0 0

* CLR falls on a CLK rising edge, so both instants sit 1 ns before that edge.
* Int1 is simulated as extracted, whose nets are flat: its OTA's tail is xota_tail.
.control
set num_threads=1
save v(xdut.vcmi) v(xdut.xint1.ya) v(xdut.xint1.yb) v(xdut.xint2.ya) v(xdut.xint2.yb)
save v(xdut.xint1.xota_tail)
save @m.xdut.xint2.xota.xtail.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xint2.xota.xtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "release: CLR held 0.5 us, then one period"
tran 1n 0.6u

* common mode of the summing nodes and the tail margins
let ycm1 = (v(xdut.xint1.ya) + v(xdut.xint1.yb)) / 2
let ycm2 = (v(xdut.xint2.ya) + v(xdut.xint2.yb)) / 2
* Take int1's Vdsat from int2's tail, the same device at the same current, because the
* drawn int1 is an extracted netlist whose devices cannot be probed by name.
let vdsat2 = @m.xdut.xint2.xota.xtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let tail1 = v(xdut.xint1.xota_tail) - vdsat2
let tail2 = @m.xdut.xint2.xota.xtail.msky130_fd_pr__nfet_01v8_lvt[vds] - vdsat2
meas tran vcmi_v find v(xdut.vcmi) at=0.499u
meas tran ycm1_rel_v find ycm1 at=0.499u
meas tran ycm1_next_v find ycm1 at=0.599u
meas tran ycm2_rel_v find ycm2 at=0.499u
meas tran ycm2_next_v find ycm2 at=0.599u
meas tran tail1_rel find tail1 at=0.499u
meas tran tail1_next find tail1 at=0.599u
meas tran tail2_rel find tail2 at=0.499u
meas tran tail2_next find tail2 at=0.599u

* take the worst of both tails at both instants
let worst = tail1_rel
if tail1_next < worst
  let worst = tail1_next
end
if tail2_rel < worst
  let worst = tail2_rel
end
if tail2_next < worst
  let worst = tail2_next
end
echo "tail_margin_v = $&worst"

* largest move of either summing-node common mode in the first period
let step1 = abs(ycm1_next_v - ycm1_rel_v)
let step2 = abs(ycm2_next_v - ycm2_rel_v)
let ycm_step_mv = max(step1, step2) * 1e3
echo "ycm_step_mv = $&ycm_step_mv"
.endc
.end
