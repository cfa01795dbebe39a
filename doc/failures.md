# Design failures

Each note gives what failed, its cause and its fix.

## Hold load device out of the model bins

The first hold load, an nfet_01v8 of 25 um x 25 um, stopped ngspice with "could not find a valid modelname". The kit bins nfet_01v8 lengths up to 20 um only. The hold load is now W = 30 um, L = 20 um (600 um2, about 5 pF of gate at VCM).

## Ringing measurement buried in solver error

At tt the first ringing runs gave Q between 17.0 and 23.2 from one netlist change to the next, and the sampled ringing stopped decaying near 15 mV. The 43 mV ringing rides on a 0.9 V common mode, and ngspice's default reltol of 1e-3 lets each node voltage wander by about 0.9 mV. The sign-off options now set reltol to 2e-4, where f0 and Q agree with a 1e-5 run within 0.001% and 0.01. A larger maximum time step (5 ns or 20 ns) moved f0 by 0.05% to 0.26%, so the benches keep a 1 ns step.

## OTA bias latched off in a mismatch sample

One of 30 mismatch samples at tt gave -60 mV of output offset. int1's OTA had powered up in a second operating point with the tail node at 4 mV, ibias at 1.3 V and the folding nodes near ground. The reference cascode took its gate from vcn, which sits one Vgs above the tail node, so a low tail node lowered the reference Vds, raised ibias and vbref, and pulled the tail node lower still. With that loop cut, a second state remained in which vbp (1.1 V) and vcn (0.43 V) held each other off. The reference is now a self-cascode (xrefc with its gate on ibias, 16 fingers over 3 units of xref, which keeps the 1.28 mA tail), and a weak follower (xkickp) lifts vcn whenever vbp stands a threshold above it.

## OTA input capacitance and gain

A plain folded cascode gave C_X of 0.9 to 1.1 pF, because the folding node's gain of about 4 multiplies the input pair's gate-drain capacitance, and A0 of 42 dB, because an L = 0.15 um pair has gm/gds near 18. A cascode on the input pair cut C_X to 0.32 pF and raised A0 to 61 dB.

## OTA tail current off over corners

The tail's Vds follows VCM - Vgs, from 0.09 V to 0.40 V over the corners, so a reference at a fixed Vds left the tail 15% low or 16% high and a branch at 0.21 mA at ff_hot. The NMOS mirrors now take their cascode bias from the tail node.

## CMFB too slow at ss_cold

Standard-Vt transmission gates in the CMFB barely conduct near mid-rail at 1.62 V and -40 C, so each period removed only about 10% of the common-mode error. The CMFB switches are LVT devices now.

## Bias start-up slow at ss_cold

With only a leakage start-up device the bias settled 5.3 us after the supply ramp, because pfet_01v8 has a threshold near 1.1 V at -40 C and the loop grew slowly from nA levels. A capacitive kick from the ramp into the nfet side was added, and its reset device is LVT, because a standard nfet left the kick node at 1.1 V at ss_cold.

## Clock generator outputs stuck and windows off

The transmission gate in the clock output cell had its gate and drain pins swapped, which held every complement output low. The early fall of p1e at first came from gate delays that spread 2.4 times between ss_cold and ff_hot, and it is now set mostly by a resistor and a MIM. A sense inverter with L = 0.15 um raised the Td trip point to half the supply, so p1k never rose at ss_cold, and the inverter keeps L = 0.5 um (trip point 0.41 VDD).

## Transmission-gate charge balance

The first charge-balancing guess made the nfet twice the pfet width, to match channel charge. A sweep showed that the pfet's charge dominates because of its 0.35 um length, so the nfet is now 0.65 of the pfet width in every size.

## Common-mode latch at ss_cold

At ss_cold the ringing gave f0 9.3% low and Q 3.2, with the summing nodes falling below ground and both
outputs at the rail. The right plates of the sampling capacitors were reset to VCM = 0.81 V, which left
each input pair's tail in triode, so each integrator's output common mode set the other's input common
mode with a loop gain above one. The summing nodes now run at VCMI from `vcmi_ref`, the right plates
reset to VCMI, Ch rests on VCMI, and the whole output sink of each OTA is on the CMFB. The clear connects
each summing node to VCMI and shorts each OTA's outputs, in place of the switches across D and B.

## VCMI pumped by the sampling capacitors

A passive replica stack of about 38 kohm let VCMI rise to 1.24 V at tt and 1.36 V at ss_cold, because
the right plates carry C (VCM - V_S) into VCMI every period and the outputs start far from VCM after the
transient operating point. A PMOS follower, fed from the replica stack through a level-shift diode, now
drives VCMI and sinks any such current. The block draws 90 uA rather than the planned 20 uA.

## Output common mode slow during clear

With the CMFB's switched capacitors equal to its sense capacitors the outputs were still 30 to 50 mV
low at the release of CLR, which kept pumping VCMI. The switched capacitors are now three times the
sense capacitors, which cuts the error to a quarter each period.

## Q of 45 at ss_cold from weak summing-node switches

With VCMI near 0.96 V at 1.62 V and -40 C, both devices of the 150 ohm gates on the right plates of A and
C conduct weakly, and the OTA loop settled with a 12.7 ns tail against 4.4 ns at tt. Q read 44.8. The
largest gates on every switch of A and C brought ss_cold to Q 21.3 but raised Q at tt and ff_hot to
27.6. The largest gates on the transfer side only gave Q 29.5 at ss_cold. The largest gates on the
right-plate switches only (to VCMI and to Y) give Q 19.39, 21.90 and 20.06 at tt, ss_cold and ff_hot on
the schematic, and are kept.

## Correction delay locked to the clock

The open-loop delay gave Td from 23.4 to 42.8 ns over the corners. The ramp that replaces it failed
several ways before it worked. The coupling capacitor loaded the ramp only while measuring, so the two
slopes differed and Td was 38.5 ns, and the sense node now floats during both ramps. Switched-off sinks
kept sinking from their charged source node, so they are steered to VDD instead. The logic path from the
sense inverter to pk moved Td by 0.8 to 2 ns, so a replica of that path delays the start of the
measurement by 20/13 of it. A minimum auto-zero gate locked too slowly at ss_cold, so the gate, the
inverter and the ramp capacitor were enlarged. Td now stays between 31.9 and 33.1 ns at all 15 points.

## Layout of the int1 slice

Magic reloaded cells saved by an earlier run and drew the generators over them, which shorted every
MIM's plates, so the script now empties its build folder first. MIM units at a 7.3 um pitch broke the
bottom-plate and capm spacing rules, so the pitch is set by those rules and the top-plate via sits
1.45 um off the plate. Facing rows with differently sized units shorted ports through shared pin
columns, so every slot has fixed pin columns. The first array loop put 133 units into D instead of 105,
which LVS found as an area mismatch. The estimated wire loads inside the slice, and the CMFB's, are
gone from the drawn slice, because LVS refuses ideal elements, and the CMFB's estimate now sits in int2.

## Extracted slice too slow for the sign-off run

Magic's extraction of the int1 slice holds 2005 devices (one a finger or MIM unit) and 2497 wiring
capacitors. The filter with it took over 9 minutes of CPU for one ringing run. Merging parallel fingers
and units (`layout/merge_parallel.py`) brings it to 288 devices, but one ringing run still takes 4 to 5
minutes of CPU against 2 to 3 on the schematic, and the whole sign-off would exceed CI's time. The
extracted slice is therefore judged in its own configuration, and the filter's rows on it are listed
in `signoff/pending` with the figures of three single runs.

## Loop bench stopped on a shadowed name

After the integrator roles were derived by a function named `role`, the loop bench still used `role` as a loop variable in its print step, so Python treated the name as local and the bench stopped before its first simulation. The whole sign-off then failed ota_pm and cm_pm for want of a figure. The loop variable is now `part`, and the bench was rerun at tt (phase margin 92.8 deg, common-mode margin 90.2 deg).

## KLU solver lost an operating point

The filter transients were switched to the KLU solver, which took about a quarter less CPU and gave f0 within 0.02% of the default solver at three corners. In the whole sign-off run that followed, mismatch sample 11 of the offset bench found no transient operating point (gmin and source stepping both failed), and the trim point at tt, -40 C and 1.62 V no longer rang. The default sparse solver, which passed all 30 offset samples, is back in every deck.

## Ringing f0 moved by a looser time-step control

To cut the CPU of an f0 run, the ringing bench was run at tt with looser time-step control, each against a
reference at reltol = 1e-5. A maximum step of 2 ns moved f0 by +0.37% and Q by +0.4, trtol = 20 by +0.28%,
and chgtol = 1e-13 by +0.15%. All three settings run the switched-capacitor charge transfers with too
little accuracy, and the error is larger than the trim step. The sign-off keeps reltol = 2e-4, a 1 ns maximum step
and the default truncation settings, which agree with the reference within 0.0007% in f0 and 0.001 in
Q. The CPU was cut instead by a shorter record (14 samples, with the step 30 ns after the clear).

## Integration method and iteration limit do not cut the CPU of an f0 run

One ringing run at tt took 113 s of CPU on commit 7b874bf, with 10,763 accepted and 4,090 rejected time
points. Most time points fall in the 5 ns after each clock edge and around the start of each correction
window. Raising itl4 to 40 left every count unchanged, so the rejections come from the truncation error
and not from Newton failures. Gear integration took 176 s with more rejections. Neither is used.

## Charge gain of int1 rises at low supply on the slow corner

The slice bench (slice_gain, schematic slice) reads the charge gain of the C branch as 1.4515 at tt,
1.4567 at ss, 1.62 V, -40 C and 1.4484 at ss, 1.98 V, -40 C, against 1.4496 drawn. The held f0 at ss moves
the same way (+0.94% at 1.62 V, -0.40% at 1.98 V). Scratch copies of the slice, each run once at ss_cold
with `signoff sim`, separated the causes:

| Change | c_gain at ss, 1.62 V, -40 C |
|---|---|
| none | 1.4567 |
| V2 step 10 mV instead of 50 mV | 1.4571 |
| trim array switches 10 times wider | 1.4573 |
| every 40 ohm gate 4 times wider | 1.4718 |
| every 150 ohm gate 4 times wider | 1.4512 |
| every 600 ohm gate 4 times wider | 1.4568 |
| right-plate reset gate of C (to VCMI) 4 times wider | 1.4656 |
| Y-X gate 4 times wider | 1.4621 |
| transfer gate of C (to Y) 4 times wider | 1.4574 |
| early phase lead doubled or tripled | 1.4553, 1.4550 |

The error is linear in the signal and grows with the size of the 40 ohm gates on the VCMI side, whose
devices conduct weakly with VCMI at 0.96 V on a 1.62 V supply. The saved waveforms at ss_cold show the
right plates of C back at VCMI within 0.1 mV at the end of p2 and the summing nodes within 0.26 mV of each
other at the end of the correct window, so neither incomplete reset nor the compensated virtual ground
explains 0.5% of charge. The mechanism is not found yet, and f0_trimmed stays open at ss_cold.

The cause was found afterwards by slowing the clock in a scratch copy of the slice bench at ss_cold:
c_gain fell from 1.4567 at 100 ns to 1.4544 at 110 ns and 1.4521 at 125 ns, so a slow part of the
settling of the integrate part was still running when Ch sampled the OTA input. With the left plate
of C at VCM, 0.81 V on a 1.62 V supply, both devices of its 150 ohm transfer gate conduct weakly.
Each left-plate transfer gate of C (int1) and A (int2) is now a 40 ohm gate. The slice bench then reads
1.4517 at ss_cold on the schematic, and `signoff run signoff/integ1.toml` reads 1.4533, 1.4579 and 1.4575 at
tt, ss_cold and ff_hot on the extracted slice (limit 1.4355 to 1.4645). The filter's held f0 at ss now spans
-0.47% to +0.56% over the four held points (`signoff sim signoff/chibiq.toml trim --corner ss_cold`
at 1.62/1.98 V and -40/85 C), against -0.40% to +0.94% before.

What remains at ss was probed with two more scratch runs of the ringing bench at ss_cold, code 16. With
a 120 ns clock (every phase 20% longer) f0 reads +0.17% at 1.62 V and -0.54% at 1.98 V, against +0.56%
and -0.47% at 100 ns. So about 0.4% at 1.62 V is still settling that a longer phase would finish, and
0.7% between the supply ends does not come from settling. Making every 150 ohm gate of both slices a
40 ohm gate gave +0.40% at 1.62 V but raised Q at 1.98 V to 26.4, so it was not kept. The slow part at
1.62 V is not located yet.

A ringing run at ss_cold with the outputs, OTA inputs and summing nodes saved shows where the slow part
sits. At 1.62 V each output keeps moving through the whole correct window: V1 rises from 62.3 mV to
64.0 mV between 20 ns and 3 ns before p1 ends, and V2 from 40.3 mV to 41.8 mV before p2 ends, a creep of
about 3% of the output's own level. At 1.98 V both outputs stand within 0.05 mV over the same window.
The creep follows the output level rather than the step of the period, so the next probe is the OTA's
correct-phase loop and its CMFB at 1.62 V, -40 C.

Two more pairs of ringing runs, at ss, 85 C, code 16, on the decks of 785138d (reltol = 1e-4, extracted
int1) with int2's nodes saved, read f0 +0.99% at 1.62 V and +0.20% at 1.98 V. In the period from 1.8 us,
after p2 rises (54.6 ns in at 1.62 V, 0.9 ns later than at 1.98 V) the differential X and Y move together
within 2%, so the Y-X switch does not hold the settling back; A's right plate stands 7% to 10% above Y, as
the charge still flowing through its gate would give. X falls from 3.10 mV at 61 ns to 0.24 mV at 81 ns at
1.62 V, a 7.7 to 7.9 ns time constant, and from 1.88 mV at 60 ns to 0.066 mV at 80 ns at 1.98 V, 5.9 to
6.1 ns, against the 4.8 ns that the loop bench gave at these points in the CHIBIQ design review (section
Review of the corners and the drawn slice, G1); the loop bench was not run here. Of the OTA's bias nodes,
the tail, the CMFB control and the cascode gates vcn and vcp move by under 2 mV from 61 to 81 ns after
their kick at the edge (the tail from 0.287 to 0.297 V and back to 0.281 V between 53 and 56 ns at 1.62
V). The input cascode gate vci, kicked up 10 mV at 1.62 V and 18 mV at 1.98 V, undershoots by about 3 mV
and recovers over those 20 ns, and VCMI climbs about 2 mV, alike at both supplies, so none of them shows
the supply dependence. The output moves 0.99 mV from 81 ns to the end of the period at 1.62 V and 0.25 mV
at 1.98 V. The folding nodes sit 0.29 V below the supply at 1.62 V and 0.35 V at 1.98 V, so the folding
sources have less headroom at the low supply; whether they leave saturation there was not read, and the
cause of the slower settling is still open.

## Compensation undone by the Y-X switch

The model bench's transistor probe at tt (one 0.72 us transient with int2's X, Y and Q saved) shows the
differential OTA input X jumping from -52 uV to +41 uV, about -2.1e-3 of the output, when the Y-X gate
opens at the start of the correct window. Ch then stores that jump rather than the finite-gain error,
and the correct part leaves the output almost uncorrected. The transistor f0 (-0.25%) and Q (19.35) at
tt are what an uncompensated pair at A0 near 1130 would give, and most of the model's +0.23% gap to the
transistors comes from it. The same mechanism is the first suspect for the creep at ss, 1.62 V. The
mechanism of the jump is not confirmed and the circuit is unchanged.

## OTAs dead after a fast supply ramp at ss_cold

The power-up bench, which ramps the supply in 0.2 us and lets the routed control logic reset and clear
the filter, gave f0 -13.6% and Q 0.96 at ss_cold, against -0.43% and -0.27% at tt and ff_hot. Its saved
nodes show both OTAs in a zero-current state: folding nodes and tail at 0 V, vbp at 1.06 V and vcn at
0.49 V. A 1 us ramp fails the same way, and the same filter started from an operating point rings
normally. The weak follower xkickp, which lifts vcn while vbp stands a threshold above it, gets only
about 0.57 V of gate drive at -40 C. The startup bench loads bias_cgm with diodes and never sees the OTAs'
own bias, so the row bias_startup could not catch this.

The state belongs to the OTA's own bias loop, not to bias_cgm. At ss, -40 C the PMOS sources need about
1.2 V of gate drive (vbp is 0.41 V in operation on a 1.62 V supply), so with vbp near 1 V xvcisrc feeds
vcn nothing, and xpsinkc, whose gate is vcn, cannot pull vbp down. A scratch testbench with one OTA, its
CMFB, bias_cgm and vcmi_ref, run with `signoff sim` from a scratch configuration, holds that state at
ss, 1.62 V, -40 C after ramps of 0.2 us, 1 us and 20 us and after a supply stepped from 0 V. The OTA then
draws 7 uA with vbp at 0.94 V and vcn at 0.44 V. At tt, ff_hot and the crossings (ss, 1.98 V, -40 C and
ff, 1.62 V, 85 C) it started.

Only in that state do both folding nodes sit at 0 V. In operation they stay within 0.4 V of the supply.
Two weak standard-Vt pfets in series (xstartp, xstartn), gated by fold_p and fold_n, now feed vcn from
the supply while both folding nodes are low. Because the pair is in series, one folding node pulled low
by slewing cannot turn it on. Both are drawn in the int1 slice beside the bias devices. The scratch
testbench and the sign-off benches, all run with the pair in place, give these results:

| Check | Result |
|---|---|
| OTA after ramps of 0.2 us, 1 us and 20 us and a step, at all five corners | folding nodes up within 0.3 us of the end of the supply edge, and every bias node within 0.5 mV (ramps) or 2.2 mV (step) of its operating point 5 us after it |
| 30 mismatch samples at tt (0.2 us ramp and step) and at ss_cold (0.2 us ramp) | every sample started within 0.36 us |
| Pair current in operation, all five corners | 3 pA to 63 pA (63 pA at ff_hot) |
| vbp, vcn and vci against the circuit without the pair, all five corners | within 0.2 mV |
| `signoff sim signoff/chibiq.toml ota_ac` at tt, ss_cold, ff_hot | A0 61.05, 62.72 and 57.94 dB, phase margin within 0.02 deg of before |
| `signoff sim signoff/chibiq.toml startup` at tt, ss_cold, ff_hot | settles in 0 us |
| `signoff sim signoff/chibiq.toml ringing --corner ss_cold` | f0 +0.553%, Q 22.04 |
| `signoff sim signoff/chibiq.toml powerup --corner ss_cold` | f0 +0.405%, Q 22.90, code 15, 32 clear cycles |
| `signoff run signoff/integ1.toml` after `make layout` | SIGNOFF PASS, c_gain 1.4538, 1.4578 and 1.4565, 101,850 um2 |

The pair was not run in the whole power-up bench at tt and ff_hot.

Before the pair was added, the filter with the extracted int1 slice also failed to ring at ss_cold when
its transient started from the operating point at reltol = 1e-5 (f0 -71.8% with the default solver,
-79.9% with KLU, Q below 0.4): the operating point itself can land in the zero-current state. With the
pair, the same run at 1e-5 with KLU rings (f0 +0.661%, Q 24.92, `signoff sim` of a scratch copy of the
configuration on the working tree after the pair was merged).

## Q of the filter on the extracted slice at ss_cold

With the extracted int1 slice in the filter, the ringing bench gave Q 18.44, 24.92 and 19.12 at tt,
ss_cold and ff_hot, against 20.06, 22.03 and 20.35 on the schematic, so ss_cold missed the limit of 23.
The channel router of the slice ordered the tracks of each channel by net name, which put the two sides
of every plate pair next to each other at the minimum metal2 spacing across the whole array (cla, clb,
cra, crb, v1n, v1p in a row, and ya beside yb on metal4). Magic found 2555 fF between nets of opposite
sides, among them ya-yb 300 fF, cra-crb 352 fF, cla-clb 332 fF, cra-clb 258 fF and v1n-crb 171 fF.

Scratch copies of the merged netlist, each run once with `signoff sim` at reltol = 2e-4 with KLU, separated
the groups. The netlist as extracted gave Q 24.78 at ss_cold in this set, and 19.59 at tt in an earlier run
with the same options.

| Change to the extracted netlist | Q at ss_cold | Q at tt |
|---|---|---|
| every coupling between the two sides removed | 22.90 | 18.46 |
| only couplings between a net and its own mirror removed | 23.40 | |
| only the other couplings between the sides removed | 24.37 | |
| ya-yb removed | 25.19 | |
| cra-crb and cla-clb removed | 23.78 | |
| v1n-v1p removed | 24.78 | |
| xa-xb and qa-qb removed | 24.57 | |
| every coupling made symmetric between the sides | 25.99 | |
| 300 fF more from each cr to vss | 24.86 | 19.91 |
| 300 fF more from each cl to vss | 25.04 | 18.99 |
| 300 fF more from each y to vss | 24.86 | 19.82 |
| 160 fF more from each q to vss | 25.00 | |
| 420 fF more from each output to vss | 25.08 | |

The couplings between the sides raise Q at both corners, and the asymmetric ones do not. Every grounded
load on the plates, the outputs or q raises Q at ss_cold a little. The fringe across D (ya-v1n 274 fF)
comes with every MIM unit, and C, E and Ch carry the same share, so their ratios hold. A run of the
netlist as extracted at reltol = 5e-5 gave Q 24.89, so the figures are not solver noise at ss_cold.

Three drawings were tried. A vss shield beside every summing-node track and between the sides gave Q
24.97 at ss_cold and 17.64 at tt, because it turned the couplings into grounded load and put 590 fF more
on each cr. Empty tracks in place of the shields gave 25.16 at ss_cold. Summing-node nets (x, q, cr, y) on
metal4 in every channel, device rows included, gave 20.02 at tt but 26.08 at ss_cold (26.17 at reltol =
5e-5). The couplings of that drawing put into the first netlist one group at a time moved Q at ss_cold by
-1.38 (between the sides), +0.39 (same side), +0.67 (to vss) and +0.35 (to other nets), so most of the rise
came from the reordered OTA and switch rows.

A fourth drawing ordered only the tracks of the capacitor array by side, with the summing-node nets of
each side on metal4 and the plates and outputs on metal2 (side a, the shared nets, then side b in mirrored
order, and vss or a vss shield between the sides), and left the device rows in name order. It cut the
couplings between the sides to 1092 fF (ya-yb 82 fF, cra-crb 145 fF, cla-clb 110 fF, cra-clb 35 fF,
v1n-crb 12 fF) and passed `signoff run signoff/integ1.toml` with c_gain 1.4500, 1.4546 and 1.4558 at tt,
ss_cold and ff_hot on 104,010 um2. The ringing bench at reltol = 2e-4 with the default solver, the sign-off options of that time, gave:

| Corner | f0 | Q |
|---|---|---|
| tt | -0.18% | 19.94 |
| ss_cold | +0.65% | 24.49 |
| ff_hot | -0.53% | 23.57 |

Q still missed at ss_cold and now missed at ff_hot too, so that drawing was not kept and the slice is
drawn as before. The couplings between the sides account for about 1.9 of the rise at ss_cold, but
every arrangement tried moved Q at one corner or another by as much again.
The schematic leaves 0.97 of margin at ss_cold, and grounded load on cl, cr, q or the outputs raises Q
there, so a drawn slice needs more margin in the circuit than the schematic shows. Q at ss_cold on the
extracted slice is not mended yet. The ff_hot figure of the fourth drawing was not rerun at the tighter
tolerances of the next section.

The behavioural model, run with the OTA and capacitor parameters of the model bench at tt and E and I raised
together, puts Q almost exactly in inverse proportion to E: 20.39 at 318 fF (6 units), 19.36 at 335 fF,
18.41 at 352 fF and 17.44 at 371 fF (7 units), with f0 rising by 0.26% at 352 fF. The extracted filter
spans Q 19.76 to 24.92 over the corners, a ratio of 1.26 against the 1.35 of the limits, so E of 6 units
and 4 LSB units (355 fF) would put it near 17.7 to 22.3, with about 0.7 of margin at each end. That change
is not made, because it redraws the capacitor array and needs its own runs, and the margin it leaves is
small. A circuit whose Q moves less between tt and ss_cold is the better mend.

## Sign-off tolerances on the extracted slice

The tolerances chosen on the schematic (reltol = 2e-4, default sparse solver) do not hold on the extracted
int1 slice, whose 2,500 coupling capacitors link most of its 86 nets. Ringing runs of the filter with
that slice at tt, before the start-up pair, gave:

| Options | f0 error | Q | CPU |
|---|---|---|---|
| reltol = 1e-5 | -0.117% | 19.748 | 679 s |
| reltol = 1e-5, KLU | -0.117% | 19.747 | 358 s |
| reltol = 5e-5 | -0.115% | 19.751 | 410 s |
| reltol = 5e-5, KLU | -0.116% | 19.755 | 219 s |
| reltol = 2e-4 | +0.041% | 18.436 | 306 s |
| reltol = 2e-4, KLU | +0.033% | 19.593 | 149 s |

At ff_hot, 5e-5 with KLU gave -0.117% and 19.804 against -0.115% and 19.805 at 1e-5 with KLU. After the
start-up pair was merged, tt gave -0.118% and 19.760 against -0.118% and 19.761, and ss_cold +0.668% and
24.918 against +0.661% and 24.915. The 2e-4 runs take about a third of the time points of the 1e-5 runs.
Why the extracted slice needs the finer steps and the schematic does not was not traced. The sign-off now runs every simulation at reltol = 5e-5 with KLU. The KLU operating-point failure
recorded above was met on an earlier circuit, without the start-up pair, and its cause was not found.
With the same options a ringing run of the filter with the schematic int1 slice at tt took about 20
minutes of CPU (30,700 time points, against 18,000 and 5 minutes with the extracted slice), while ss_cold
and ff_hot took 5 and 11 minutes. The cause was not traced. The benches that keep the schematic slice
(loop and noise) run no transient, and the model bench now compares the model with the extracted slice.

## Release and noise benches after the switch to the extracted slice and KLU

The whole run of 5b58ae7 gave no value for tail_margin and ycm_step, because the release bench still
probed int1's tail as `xdut.xint1.xota.tail`, and the extracted netlist is flat (`xota_tail`). It also gave
no noise figure, because ngspice has no noise analysis with KLU. The release bench now probes the flat
name, which ties it to the extracted slice (the crossing-corner configuration lists the slice too), and
the noise decks select the sparse solver again. Both were only run alone after the whole run.

Run alone with the extracted slice, the release bench meets tail_margin (0.177, 0.155 and 0.184 V at tt,
ss_cold and ff_hot) but misses ycm_step: 35.9, 24.4 and 51.1 mV against 10 mV, where the schematic slice
gave 1.2, 2.8 and 4.3 mV. In the first period after CLR falls, int2's summing-node common mode rises by 36
to 51 mV and int1's by 17 to 25 mV.

A scratch copy of the release bench with the output common modes saved, at ff_hot, shows int1's output
common mode falling 158 mV below VCM within 15 ns of the release and recovering over about three periods,
where the schematic slice stays within 7 mV. A falling output common mode carries charge through A into
int2's summing nodes. The slice's channel router orders the tracks of a channel by name, which puts the
clear lines beside the CMFB control: the extraction holds 30.9 fF from clrb to cmfb and 21.9 fF from clr
to a CMFB capacitor plate, among 10 couplings between the clear lines and the CMFB nets. With those 10
removed from a copy of the extracted netlist, the dip is 20 mV and ycm_step 8.4 mV at ff_hot (51.1 mV
as extracted, 2.6 mV with the schematic slice). The device-row channels of the drawing now place the clear lines last, beside the supplies. The new
extraction holds 5.6 fF between the clear lines and the CMFB nets (clr now couples 31.8 and 26.2 fF to ya
and yb). Single runs after the change, not a whole run, give ycm_step 3.1, 5.5 and 4.8 mV and tail_margin
0.176, 0.156 and 0.184 V at tt, ss_cold and ff_hot, and `signoff run signoff/integ1.toml` passes with the
area unchanged. The ringing moved too: f0 -0.156%, +0.644% and -0.150%, Q 18.96, 23.83 and 18.83, so Q at
ss_cold fell by 1.1 but still misses.

## Q at ss_cold, second attempt: E and I raised in the circuit

With the clear lines moved, the extracted filter gave Q 18.96, 23.83 and 18.83 at tt, ss_cold and ff_hot,
a spread of 1.27 against the 1.35 that the limits of 17 and 23 allow. Since Q goes as 1 / (a e), one
scale on E centres it. The array's one free slot of each side, beside the trim bits, takes two trim-size
units (2 um x 2 um), which raises E by 5.8% without moving any other unit of the array. I in int2 grows the
same way, so that i = e keeps the gain at f0, and A in int2 gives up one array unit for four trim-size
units, so that a (c + e) stays at 2.0004 and the poles at fs/4.

A scratch copy of the extracted netlist with the two units added by hand gave Q 18.02, 22.28 and 17.95
(single `signoff sim` ringing runs, A unchanged). With the change in the schematics and the drawing,
`make layout` and `signoff run signoff/integ1.toml` pass (SIGNOFF PASS, area 102,096 um2), and single
ringing runs with the new extraction give:

| Corner | f0 | Q |
|---|---|---|
| tt | -0.136% | 17.98 |
| ss_cold | +0.680% | 22.22 |
| ff_hot | -0.159% | 17.89 |

Q is met at every corner, with 0.78 to spare at ss_cold and 0.89 at ff_hot. The margins are small, and
the cause of the spread between tt and ss_cold (the drawn slice adds 1.8 at ss_cold and takes 1.1 off at
tt against the schematic) is not mended.

## Summing-node step at the release, ff with res and cap high

At ff, 1.98 V, 85 C with resistors and capacitors high, the release bench gives ycm_step 18.7 mV, and the
step is int2's. Saved nodes of a scratch copy of the bench show that VCMI has not settled when CLR falls
at 0.5 us. The transient operating point leaves the OTA outputs at the rails, int1's CMFB then lifts its
tail gate and bias input, and the VCMI reference, whose replica takes its gate from that input, pulls its
follower gate down. The follower can only sink, so VCMI falls to 0.60 V and recovers on the 60 uA
pull-up of bias_cgm into the summing nodes that CLR ties to it, through the 1 pF filter and the high
resistor. VCMI reads 0.828 V at the release, 0.851 V at 549 ns and 0.868 V at 599 ns, and settles at
0.883 V by 800 ns. Int2's summing node holds the charge of A and I, whose right plates reset to VCMI at
549 ns, so it follows that rise, while int1 still holds the level of the release. Held to 1.5 us, the same
clear gives 1.94 mV.

No change in int2 can mend it, because the step is VCMI's own recovery. Doubling the pull-up and the
follower's fingers (120 uA, same current density, so the same level) and halving the filter capacitor
gave 5.06 mV at ff_rc_high, 3.20, 6.72 and 3.81 mV at tt, ss_cold and ff_hot, and 6.59 and 1.13 mV at
ff_hot_lowv and ss_rc_low (single `signoff sim` release runs). It also lowered Q to 17.71, 21.89 and 17.51
at tt, ss_cold and ff_hot, leaving 0.51 of margin at ff_hot, and raised the power to 7.85 mW at tt. That
change came after the whole run had started, so it is not taken, and the crossing stays listed. The kick
starts in int1's CMFB, which is drawn, and was not traced further.

A pull-up and follower fingers that join only while CLR is high now mend it: 2.69 mV at this crossing
(section Summing-node step at the held points).

## CPU of the sign-off

The whole run of ac2f56a spent 679 CPU minutes in the filter's sign-off against the goal of 200. Single
`signoff sim` runs at tt on commit ce79b5d, eight or more sharing the cores, measured each bench. These
figures are user CPU from `/usr/bin/time`:

| Bench | Runs in the sign-off | CPU |
|---|---|---|
| ringing | 3 | 263, 362 and 344 s at tt, ss_cold and ff_hot |
| trim | 7 f0 runs a process | about 5 minutes a run |
| trimrange | 32 f0 runs at tt | about 263 s a run |
| offset | 30 samples at tt | 5841 s |
| tddrift | 4 points a corner, two clock generator runs each | 1047 s a corner |
| powerup | 3 | 1183 s at tt |
| tone | 1 | about 30 minutes (earlier record) |
| model | 1 | 358 s |
| power | 1 | 277 s |
| release | 3 | 166 s at tt |
| clkgen | 3, and 3 more for the planted window fault | 106 s |
| loop | 3 | 49 s |

Every other bench takes under 10 s. Almost all of an f0 run is spent in the 5 ns after each clock edge,
where ngspice takes about 300 time points. Between edges the 1 ns maximum step holds. 726 MOSFETs,
with 3982 circuit equations, make 70% of the time device evaluation.

These changes were kept. With them the filter's sign-off spent 401 CPU minutes in the whole run of
bf96ae3, which took 4248 s wall (the README has the CPU of each bench):

| Change | Check | CPU |
|---|---|---|
| clock generator bench at a 100 ps maximum step instead of 20 ps | every time within 10 ps at tt, 1.62 V, -40 C (Td 32.542 against 32.550 ns, lock 4.036 periods both) | 107 to 50 s a run |
| tddrift runs the trim point once a process, as the trim bench does | tests of the shared record | 8 to 5 runs a corner |
| offset averages four samples over one period of f0 in a 1 us record instead of eight in 1.45 us | each of the 30 samples within 0.044 mV, 3 sigma 2.975 against 2.950 mV | 5841 to 4457 s |
| tone starts at twice its amplitude for four tone periods, 6 us record instead of 14 us | gain +0.075 dB, still rising by 0.004 dB in 0.4 us (the 14 us record gave +0.049 dB, approaching from below); margins 1.299 and 5.058 ns over the last 2 us | about 30 minutes to 761 s |
| reltol = 1e-4 instead of 5e-5, except the trim range and the tone | ringing f0 -0.1383%, +0.6843% and -0.1581% against -0.1362%, +0.6795% and -0.1586%, Q 17.984, 22.204 and 17.889 against 17.976, 22.216 and 17.895 at tt, ss_cold and ff_hot | 200, 210 and 190 s a ringing run against 263, 362 and 344 s, with ten runs sharing the cores against nine |

The settling margins of the tone depend on which periods are judged. Over the last 1.2 us of the new
record the integrate margin reads 2.069 ns, and over the last 2 us 1.299 ns. The last 2 us are judged, as
before.

These were tried and not kept. Device bypass (`.option bypass=1`) cut a ringing run by a quarter but moved
f0 at ss_cold from +0.680% to +0.943% and Q from 22.22 to 20.61. The power-up bench keeps it, because its
row allows 3%. Offset at reltol = 2e-4 halved the CPU of the 30 samples but moved one sample by 0.37 mV. A
1.7 us power record, averaged from 0.7 us, read 7.7485 mW against 7.7447 mW and saved only 8% of the CPU.
A fit of 12 samples instead of 14 moved f0 at ss_cold by 0.004%.

Four more solver settings were tried on the three ringing decks as `signoff sim signoff/chibiq.toml
ringing` wrote them on the tree of 785138d, each run by ngspice alone in a copy, eight sharing the cores.
The decks at reltol = 1e-4 with KLU took 194 s of user CPU a run on average (582 s for the three), with
13829 time points at tt, about 690 in every clock period from the start of the record to its end:

| Option added | f0 at tt, ss_cold, ff_hot | Q at tt, ss_cold, ff_hot | CPU a run |
|---|---|---|---|
| none | -0.1383%, +0.6843%, -0.1581% | 17.984, 22.204, 17.889 | 194 s on average |
| `method=gear` | -0.1535%, +0.6796%, -0.1660% | 17.955, 22.164, 17.888 | 245 to 266 s |
| `trtol=10` | -0.1386%, +0.6908%, not run | 18.060, 22.239, not run | 180 and 185 s |
| `abstol=1e-10` | -0.1371%, +0.6847%, -0.1597% | 17.985, 22.198, 17.854 | 200 to 223 s |
| `chgtol=1e-13` | -0.3101%, +0.7233%, not run | 15.853, 23.201, not run | 128 and 130 s |

The charge tolerance sets the time step: a tenfold looser one halves the time points (6532 at tt) and
moves Q by 2. None was kept.

Two cuts were tried once more on the tree of 785138d with `signoff sim ... --corner tt`, each beside a run at
the sign-off's tolerance, and not kept. The trim range at reltol = 1e-4 moved the f0 of its first 16 codes by
-0.0016% to +0.0040% from 5e-5, so a step moved by up to 0.005% (code 7 to 8: 0.2422% against 0.2369%),
more than the 0.0035% between the largest step and its limit; the run was stopped there. The offset at
reltol = 2e-4 moved sample 1 from 1.3188 to 1.6923 mV and sample 10 from 0.9737 to 1.2477 mV, the other
ten samples compared by at most 0.02 mV; the runs were stopped after 12 samples.

Four trim codes in one record were tried for the trim range and not kept. Each code after the first was
set under a 0.185 us CLR pulse and released 1.7 us after the one before, with the same step and fit as the
ringing bench, so eight records of 7.11 us took the place of 32 of 2.01 us (11.6% less simulated time).
In `signoff sim ... trimrange --corner tt` on the tree of 785138d, with codes 0 to 3, 4 to 7 and so on in
one record, each f0 came within -0.0012% to +0.0024% of its own run, but the fourth code of a record
read about 0.001% higher than the others, and the steps 3 to 4, 11 to 12 and 19 to 20, which cross from
one record to the next, read 0.0024% to 0.0029% lower. The largest step read 0.2438% against 0.2465%, a
move in the limit's favour of most of the 0.0035% margin, for 4% of the sign-off's CPU.

The same runs give the steps of every code at tt (5e-5, single runs). The four largest, 0.2377%, 0.2353%,
0.2463% and 0.2443% from 3 to 4, 11 to 12, 19 to 20 and 27 to 28, are where bits 0 and 1 clear as bit 2
sets; the steps where bit 0 alone sets are the smallest on the whole, 0.194% to 0.225%, and the mean step is 0.219%.
This fits a shortfall in each bit's capacitance that does not scale with its weight, so that a step which
clears low bits gains their shortfalls; it was not traced to a device. The steps also grow with the code,
as D shrinks.

## Held f0 at ss, 85 C follows the switches' gate drive, not their size

Scratch copies of the ringing deck of the held point ss, 85 C (tree of f31cecc, int1 extracted, code 16,
reltol = 1e-4), each run once with ngspice, separated what moves f0 between the supply ends. The deck
itself reads +0.99% at 1.62 V and +0.20% at 1.98 V.

| Change at 1.62 V | f0 | Q |
|---|---|---|
| none | +0.99% | 18.84 |
| clock generator on its own 1.98 V supply, the rest at 1.62 V | +0.40% | 19.59 |
| int2's OTA on a 1.98 V supply | +1.00% | 18.72 |
| int2's CMFB on a 1.98 V supply | +0.99% | 18.85 |
| bias and VCMI reference on a 1.98 V supply | +0.75% | 17.93 |
| every clock line into both slices through a unity copy (reference for the next rows) | +1.03% | 19.31 |
| int2's lines at 1.98 V swing (high level 1.98 V, low level of the complements -0.36 V) | +0.51% | 17.75 |
| int1's lines at 1.98 V swing | +0.38% | 17.89 |
| int2's p2c pair alone (Y-X gate and Ch-to-VCMI gate) at 1.98 V swing | +0.53% | 17.27 |
| int2's p2 pair alone | +0.96% | 19.81 |
| int2's p2k pair alone | +1.01% | 19.44 |
| int1's p2 and p2e pairs alone | +0.78% | 18.80 |
| every line through a unity copy with 20 ohm behind it (reference for the next rows) | +0.99% | 19.44 |
| int2's p2c alone at 1.98 V, its complement as it is (nfets of the pair) | +0.67% | 18.36 |
| int2's p2c complement alone at -0.36 V low level (pfets of the pair) | +0.81% | 19.03 |
| int1's p1c pair alone (int1's Y-X and Ch-to-VCMI gates) | +0.75% | 18.10 |
| int1's p1 pair alone | +0.82% | 19.88 |

The copies are behavioural sources (with 20 ohm behind them from the reference row on, which moved f0
by under 0.04%), so these rows locate the cause and are not a circuit. Runs with a p2c or p2k copy
delayed by 0.5 ns through a matched line found no operating point and gave no figure. The OTA, its CMFB and its supply headroom play no part; the gate drive of the switches
does, and most of int2's share sits on the two gates that p2c drives, two thirds of it on their nfets. In those runs X decays with the
same 7.9 ns time constant with or without the boost (2.60 mV at 10 ns and 0.74 mV at 20 ns after p2
rises), so the slow tail of X is not what moves f0 there either.

Sizes do not do what the gate drive does. With the schematic int1 in the same deck (+0.48% at 1.62 V,
-0.15% at 1.98 V, a spread of 0.63%):

| Change in both slices | 1.62 V | 1.98 V | Spread |
|---|---|---|---|
| Y-X gate a 150 ohm gate | +0.64% | -0.03% | 0.66% |
| Y-X gate a 600 ohm gate | +0.37% | not run | |
| Y-X gate with twice the nfet | +0.69% | -0.10% | 0.79% |
| Y-X gate and Ch-to-VCMI gate with twice the nfet | +0.65% | -0.15% | 0.80% |
| Y-X gate with twice the nfet and half the pfet | +0.79% | +0.03% | 0.76% |
| Ch-to-VCMI gate a 40 ohm gate | +0.65% | +0.02% | 0.63% |
| Ch-to-VCMI gate a 600 ohm gate | +0.58% | -0.20% | 0.78% |

VCMI held by an ideal source (the extracted int1 again) reads +0.82% at 1.62 V and +0.16% at 1.98 V at
its own level of 0.964 V and 1.004 V, so VCMI's kick each period adds 0.17% at 1.62 V and 0.04% at
1.98 V. VCMI 50 mV and 100 mV lower gives +0.94% and +1.04% at 1.62 V, and 50 mV and 100 mV higher
+0.65% and +0.46% (Q 17.62 and 16.93); at 1.98 V the same steps move f0 by under 0.12%. The summing
nodes, Ch's plate Q and the OTA inputs sit at VCMI, 0.95 V to 0.96 V on a 1.62 V supply, where the nfet
of every gate on them has about 0.67 V of gate drive against a threshold raised by the body, so these
gates lean on their pfets at 1.62 V and less so at 1.98 V; the devices' operating points were not read. What a larger
gate drive changes that a wider device does not is where in each clock edge a gate turns on and off;
which edge of which gate sets the 0.8% was not found, and the circuit is unchanged. The next probes are
the pfet and nfet halves of the p2c boost apart, and the switching instants of the gates on VCMI
against the correct window.

The held points now carry a settling row of the project's own, `settle_drift`: int2's differential OTA
input X one nanosecond before p2 falls, as a least-squares share of the output's step over the 13 steps
that the fit reads, at the held point less at the trim point of the same process (`chibiq.fit`,
`input_residue`). At ss, 85 C the record above gives 0.537% at 1.62 V, and a `signoff sim ... ringing
--corner ss_cold --at vdd=1.8 --at temp=27` run gives 0.281% at the trim point (code 16), so the row's
0.15% (about 0.3% of f0, from the 0.41% between the supply ends that moved f0 by 0.79%) is missed there.

A fourth look, on the tree of 6b72f50, ran the ringing decks of ss, 85 C at code 16 as `signoff sim
signoff/chibiq.toml ringing --corner ss_cold --at vdd=1.62,1.98 --at temp=85` wrote them: +1.085% (Q
18.85) and +0.312% (Q 18.48) with the extracted int1, +0.728% (Q 19.22) and +0.110% (Q 19.24) with
the schematic int1 (`--schematic`). Scratch copies of the extracted pair with int2's nodes saved show,
through int2's integrate part, X decaying with a time constant of 7.7 ns at 1.62 V and 4.8 to 5.9 ns at
1.98 V, and standing at 0.141 mV and 0.036 mV when p2c falls, 2.3% and 1.2% of the output then (6.2 and
2.9 mV). Ch stores that unsettled X as if it were the OTA's static error, and the correct window then
moves the output by 0.72 mV (11%) at 1.62 V and 0.17 mV (6%) at 1.98 V. The input pair's tail stays
0.18 V above saturation and its gm at 10.8 mS (11.7 mS at 1.98 V) throughout, and int1's C follows V2
within 0.17 mV at the end of the integrate part, so neither the pair nor the sampling of V2 is what is
slow.

Scratch variants of the schematic pair, each run once with ngspice, with the time constant of X fitted
over 10 to 28 ns after p2 rises in eight periods:

| Change | Time constant at 1.62 V | f0 at 1.62 V | f0 at 1.98 V | Q at 1.62 V / 1.98 V |
|---|---|---|---|---|
| none | 6.9 to 7.3 ns | +0.728% | +0.110% | 19.22 / 19.24 |
| clock generator on its own 1.98 V supply | 5.5 to 6.1 ns | +0.176% | +0.111% | 21.01 / 19.23 |
| bias and VCMI reference on a 1.98 V supply | 6.5 to 7.0 ns | +0.548% | +0.109% | 18.81 / 19.24 |
| int2's OTA on a 1.98 V supply | 6.8 to 7.2 ns | +0.709% | +0.109% | 19.20 / 19.24 |
| int1's C sampling gate (from V2) a 40 ohm gate | 6.3 to 6.8 ns | +0.378% | -0.087% | 21.35 / 21.00 |
| int2's A sampling gate (from V1) a 40 ohm gate | 6.9 to 7.3 ns | +0.363% | -0.093% | 22.39 / 21.51 |
| the same and int2's hold-load gate a 40 ohm gate | 6.9 to 7.3 ns | +0.351% | -0.103% | 22.52 / 21.47 |
| int1's C sampling gate and its VCMI gate each doubled | 6.2 to 6.7 ns | +0.880% | +0.144% | 18.86 / 19.40 |
| int2's A left-plate transfer gate doubled | 6.8 to 7.2 ns | +0.663% | +0.089% | 19.56 / 19.49 |
| int2's A transfer gates on both plates doubled | 7.0 to 7.3 ns | +0.711% | +0.127% | 20.15 / 19.88 |
| int2's Ch-to-VCMI gate a 40 ohm gate | 6.9 to 7.4 ns | +0.807% | +0.190% | 19.75 / 19.57 |
| int2's Y-X gate doubled | 7.2 to 7.6 ns | +0.622% | +0.083% | 18.47 / 18.89 |

The gate drive of the switches accounts for nearly all of the spread between the supply ends on the
schematic (0.07% left with the clock generator at 1.98 V), and the OTA's supply for none of it. The
sampling gates that tie C and A to the outputs at mid-supply (VCM is half the supply) are the largest
single share: either one as a 40 ohm gate takes the spread from 0.62% to 0.46%. Each of them also lifts
Q by 2 to 3, at both supply ends, because the sampling gates' resistance damps the loop; at ss_cold the
extracted slice already stands at Q 22.27 against the limit of 23. A mend along this line therefore
needs Q brought back down by E at the same time, a change of int1's drawing, and it was not made in this
attempt. It also lowers the transistor f0, while model_f0 already stands at +0.2996% at tt and the model
settles each integrator on its OTA's single pole with no switch resistance, so the model would first
have to take the sampling and transfer gates' resistance from a block run. Scratch copies that added devices to int1's side in the deck itself, where the sign-off's own
subcircuit of the same name comes first, changed nothing, and are not in the table.

## Trim steps of the drawn slice

The largest steps of the trim range come from the drawn int1. `python3 doc/trim_weights.py
build/extracted/integ1_merged.spice` adds to each bit's MIM units the extracted capacitance from its
bottom plate to its own summing node and takes off that to the other side's (a cleared bit's plate sits
on its own output, which moves against the other side's), and gives, on the extraction of f31cecc:

| Bit | MIM (fF) | Own summing node (fF) | Other summing node (fF) | Weight (fF) | Weight / bit 0 |
|---|---|---|---|---|---|
| 0 | 9.24 | 1.49 | 1.09 | 9.65 | 1.000 |
| 1 | 18.49 | 2.04 | 1.68 | 18.85 | 1.953 |
| 2 | 36.98 | 4.36 | 1.79 | 39.55 | 4.098 |
| 3 | 73.96 | 7.05 | 2.22 | 78.79 | 8.165 |
| 4 | 147.92 | 12.18 | 3.31 | 156.79 | 16.247 |

Bit 1 is 2.4% light (side b's bit 1 couples 2.24 fF to ya) and bit 2 2.5% heavy, so each code at which
bit 2 sets while bits 0 and 1 clear takes 11.05 fF out of D where the mean step takes 9.8 fF. With int2 at
binary weights and f0 as (D1 D2)^-0.66, the script's model gives the largest steps at 27 to 28, 19 to 20,
23 to 24, 11 to 12 and 3 to 4 (0.2394% to 0.2299%, mean 0.2201%), against 0.2465%, 0.2443%, 0.2377% and
0.2353% read by the trim range at 19 to 20, 27 to 28, 3 to 4 and 11 to 12 (mean 0.219%). The model has the
codes and most of the excess; the rest was not traced. The nominal step is 0.214% of f0 at code 16 (one
9.245 fF unit of 5708 fF, times 1.32), not 0.162%, which is the unit's share of D, and f0's steps grow
by 2.5% from code 16 to code 31 as D shrinks, so binary weights alone would give 0.2195% at the top.
A largest step within 0.22% therefore needs bottom-plate couplings that scale with the bit and a
slightly smaller unit, with the trim range's margin of about 0.35% at each end to pay for it. The couplings
come from the one channel of the array that holds the trim bottom plates, between its two centre rows.
It ordered its 17 tracks by name: the ten bottom plates and v1n on metal2, and v1p, v2n, v2p, vss, ya
and yb on metal4 above them, so ya's track (y = 269.53 um) lay over bottom_b1's (269.56 um) and yb's
(270.17 um) between bottom_b2's and bottom_b3's (the track list that the layout script builds, printed
from a scratch copy of it).

The channel now takes the bottom plates first and vss, v1n, ya, yb and v1p last on metal2, with only
v2n and v2p on metal4 over the bottom plates, so no summing-node track has a bottom plate beside or under
it. The channel is 1.76 um taller and the slice 102,580 um2 (`signoff run signoff/integ1.toml` passes).
The script then reads the weights 1, 1.987, 3.983, 7.967 and 15.977 of bit 0, and models a largest step
of 0.2256% at 30 to 31, where the binary array's growth with the code puts it. In the whole run of
834c04e the trim range reads a largest step of 0.2345% at 25 to 26 (0.2296% at 29 to 30, 0.2292% at 15
to 16), a mean of 0.2177%, and a range of -3.35% to +3.39%. So the codes where bit 2 sets are no longer
the largest steps, and trim_step_tight (0.22%) is still missed by what the model does not hold. With
the summing nodes beside their own outputs, D grew: the untrimmed f0 moved from -0.138% to -0.317% at
tt, from +0.684% to +0.528% at ss_cold and from -0.158% to -0.365% at ff_hot, and Q from 17.98, 22.20
and 17.89 to 18.05, 22.25 and 17.94.

A least-squares fit of ln f0 over the 32 codes of that run (one weight a bit and a term in the square
of the code, 0.0037% rms left) gives bits 1 to 4 within 0.15% of binary among themselves and bit 0 3.6%
light against them, so every step at which bit 0 clears and bit 1 sets is about 0.008% larger than the
mean; the extraction's couplings from each bottom plate to the summing nodes do not show it, and the
schematic array (`signoff sim signoff/chibiq.toml trimcap --corner tt`) is binary within 0.0005%. Its
cause was not found. The same fit with bit 0 made binary still gives a largest step of 0.2332%, as the
rest is the fit's scatter on single codes and the growth with the code, so the second attempt is a
smaller unit: the trim bits are now 1.91 um x 1.91 um MIM units (8.487 fF at tt, 8.2% below the 2 um
unit; E's two fine units stay at 2 um). The fit predicted a largest step of 0.2163% and a range of about
-3.08% to +3.12%. `signoff sim signoff/chibiq.toml trimrange --corner tt` on the redrawn slice gives a
largest step of 0.2160% at 25 to 26 (mean 0.1999%) and a range of -3.098% to +3.115%, so trim_step_tight
is met with 0.004% to spare and the locked range with 0.1%. D and B at code 16 shrink by 11.4 fF (0.2%),
which moves the untrimmed f0 at tt from -0.317% to -0.053% (`signoff sim ... ringing --corner tt`, Q
18.02) and leaves model_f0 at +0.2996% (`signoff sim ... model --corner tt`).

## Summing-node step at the held points

`signoff sim signoff/chibiq.toml release --corner ss_cold --at vdd=1.62,1.98 --at temp=-40,85` on the
tree of f31cecc with the new rows gives ycm_step 5.47, 1.81, 13.60 and 16.30 mV at (1.62 V, -40 C),
(1.98 V, -40 C), (1.62 V, 85 C) and (1.98 V, 85 C), and tail_margin 0.155 V to 0.157 V. A scratch copy of
the point 1.98 V, 85 C with VCMI, the summing nodes and the reference's nodes saved shows VCMI falling
from 0.994 V to 0.571 V in the first 5 ns, as the operating point's outputs near the supply come down,
and climbing back at about 1 mV/ns (0.709, 0.804, 0.912 and 0.947 V at 100, 200, 400 and 499 ns). At
60 uA that is about 60 pF, the summing nodes' capacitance to the held outputs that CLR ties to VCMI. The
reference's own node is back within 0.1 V by 200 ns; VCMI is not, and it is still 47 mV low when CLR
falls. The known mend (twice the pull-up and the follower, half the filter capacitor) gave 3.2 to 6.7 mV
but lowered Q at every corner by 0.27 to 0.38, and an ideal VCMI lowers Q the same way in the runs of
the section before, so a stiffer VCMI trades Q for the step; it is not taken. A pull-up that acts only
while VCMI stands below the reference's node needs a device whose gate sits a threshold above VCMI,
about 1.6 V at ss, 85 C, 1.62 V; it was not built.

The mend now taken acts only while CLR is high. `bias_cgm` adds a mirror of 180 uA into VCMI and
`vcmi_ref` 18 more follower fingers at the same 10 uA a finger, so VCMI climbs four times as fast to the
same level; out of CLR both have their gates held at VDD, so VCMI's impedance in the filter's periods is
the follower's alone. The first cut switched the mirror's drain off at the release instead, and raised
ycm_step to 9.1 to 15.0 mV at the held points (`signoff sim signoff/chibiq.toml release --corner
tt,ss_cold,ff_hot --at vdd=1.62,1.98 --at temp=-40,85`). Scratch copies of the point tt, -40 C, 1.98 V
with VCMI, the follower's gate and the summing nodes saved showed VCMI 0.965 V at the release, then
0.914 V 50 ns later, with the follower's gate falling 40 mV with it: the 900 fF of the switched mirror's
gates kicked pgate and pcas, so every bias current moved. With its current steered to ground in place of
switched off (a test only, as it burns 180 uA) the step read 1.55 mV. The mirror's gates are therefore
cut from pgate and pcas by small transmission gates and pulled to VDD out of CLR. The same release runs
then give 0.57 to 6.69 mV at the 12 held points (6.69 mV at ss, -40 C, 1.62 V; 1.82 and 2.81 mV at ss,
85 C, where 13.60 and 16.30 mV stood before) and 3.35, 6.69 and 3.87 mV at tt, ss_cold and ff_hot, with
tail_margin at least 0.146 V. `signoff sim benches/crossings.toml release` gives 2.69 mV at ff with res
and cap high (18.73 mV before) and 1.97 to 6.69 mV at the other crossings. The ringing bench at the three
corners reads f0 -0.053%, +0.802% and -0.097% and Q 18.003, 22.273 and 17.923 (tt, ss_cold, ff_hot),
against f0 -0.053% and +0.796% at tt and ss_cold and Q 18.02, 22.24 and 17.93 on the tree of db699ef;
the power at tt is 7.742 mW, as before.

## Q spread of the drawn slice

q_centred (18 to 22) is missed at ss_cold (22.24) and ff_hot (17.93), with tt at 18.02, on the tree of
db699ef (`signoff sim signoff/chibiq.toml ringing` at each corner). The Q that the trim bench's held
runs of the whole run of 834c04e give at their codes (each record fitted again with `chibiq.fit`) is 17.4
to 18.9 at every held point but one, ss, -40 C, 1.62 V, where it is 22.30: 18.51 at 1.98 V and 18.88 at
85 C, 1.62 V. So the spread is one point, the one with the least gate drive.

Scratch copies of the ringing deck, code 16, each run once with ngspice, located it. The first four
ran without the sign-off's ngspice init (which writes the record with 10 digits), so they read Q up to
0.35 above the bench and are compared only with each other:

| At ss, -40 C, 1.62 V, extracted int1 | f0 (MHz) | Q |
|---|---|---|
| as drawn | 2.5181 | 21.89 |
| whole circuit at 1.98 V | 2.4965 | 18.52 |
| clock generator alone on a 1.98 V supply | 2.5019 | 19.03 |
| int2's switches twice as wide | 2.5225 | 21.79 |

The clock generator's phases at 1.98 V lie within 0.6 ns of those at 1.62 V, so the gate drive of the
switches, not the timing, holds Q up at ss_cold, as it moves the held f0 (above). In the same runs int2's
sampling plate of A still moves by 6.9 mV over the last 5 ns of p1 (0.55 mV with the 1.98 V clock), and
int1's Ch plate by 2.2 mV over the last 5 ns of p2 (0.68 mV).

The rest ran with the sign-off's init (the bench's figures):

| Deck | ss_cold | tt | ff_hot |
|---|---|---|---|
| extracted int1, as drawn (the bench) | 22.24 | 18.02 | 17.93 |
| schematic int1 | 20.64 | 18.95 | 19.32 |
| extracted int1, both slices' Y-X gates twice as wide | 21.12 | 17.04 | 17.40 |
| extracted int1 without its ya-yb capacitors (300 fF) | 22.25 | 18.04 | not run |
| extracted int1 without the capacitors between the two sides' C plates (1014 fF) | 21.50 | 18.41 | 18.35 |

The drawing triples the spread (1.7 on the schematic, 4.3 drawn). Its array channels stacked their
tracks by name (cla clb cra crb v1n v1p on metal2), so each side's C sampling plate lay beside the other
side's transfer plate (308 fF each way) and the transfer plates beside each other (352 fF); without those
capacitors Q meets 18 to 22 at all three corners but f0 rises by 1.1% to 1.3%.

Three layouts were then drawn and extracted (`make layout`, `signoff run signoff/integ1.toml` passes on
each) with every array channel but the trim channel ordered by side, each side's nets together, the nets
of neither side between them, and metal4 taken at the same places from both ends of the order:

| Layout | ss_cold | tt | ff_hot | f0 at tt |
|---|---|---|---|---|
| summing-node nets, then driven nets (ya beside v1n, 481 fF) | 22.27 | 18.95 | 19.02 | -2.25% |
| driven nets, then summing-node nets | 22.24 | 18.85 | 18.91 | -0.25% |
| the same, with E's and I's two fine units 2.35 um instead of 2 um | 21.75 | 18.51 | 18.57 | -0.20% |

The last meets q_centred at every corner. It was not kept: it moves the transistor f0 at tt by -0.15%
from the drawn slice of db699ef and the model's not at all, and the model bench at tt (`signoff sim
signoff/chibiq.toml model --corner tt`) reads model_f0 +0.4998% against its locked 0.3% (model 2.5074 MHz,
transistors 2.4950 MHz). The model takes its capacitors from the schematic, and the 0.30% that it stood
at before already came from what it leaves out (the Y-X gate's jump, above). So centring Q by the drawing
needs the model to follow the drawn slice's parasitics first. The change is kept outside the tree.

With the model now taking C from the drawn slice (section Model f0 over its limit after the VCMI change),
the by-side order was drawn again in a scratch clone of the tree of 3437f41, as the change that had been
kept outside the tree was lost: each array channel but the trim channel in the order side a, the nets of
neither side, side b, with E's and I's fine units at 2.35 um, and k nets from each end on metal4. Each
layout was drawn with `make layout` and run with `signoff run signoff/integ1.toml` (DRC, LVS and
extraction passed, c_gain failed) and `signoff sim signoff/chibiq.toml ringing`, beside the whole run of
3437f41 and at low priority, so the last runs hit the bench's time limit:

| Channel order on metal2 (of the channels that hold C), metal4 | c_gain over the three corners | f0 at tt | Q at tt, ss_cold, ff_hot |
|---|---|---|---|
| v1n cra ya vss yb crb v1p; cla and clb both at the channel's foot | 1.3965 to 1.4162 | -1.82% | 18.07, 21.19, 18.00 |
| cla cra ya vss yb crb clb; v1n at the foot, v1p at the head | 1.4711 to 1.4752 | +1.04% | 18.65, 21.89, 18.68 |
| v1n cra ya vss yb crb v1p; cla at the foot, clb at the head | 1.4015 to 1.4178 | not run to the end (ff_hot -2.02%) | ff_hot 18.05 |

The second meets 18 to 22 at all three corners, but its C's own plates side by side raise the charge gain
1.6% over the drawn slice's and past the row c_gain (1.4355 to 1.4645), and f0 by 1.1%; the first and third
put an output beside C's right plate, which adds to D and lowers both. None was kept. The next attempt is
the second order with C given about 2.5 fewer units' worth of MIM, so that its charge gain returns to
1.45.

## Model f0 over its limit after the VCMI change

The whole `.ci/run` of 56c7f00 read model_f0 +0.3001% at tt (model 2.506165 MHz, transistors 2.498667
MHz) against its 0.3%, where earlier runs had read +0.2996% and +0.2999%, so the run failed. The model took
C from the MIM geometry, while the drawn int1 puts couplings on C's plates (the section Q spread of the
drawn slice gives 1014 fF between the two sides' C plates) that lower the transistor f0. The slice bench
reads int1's charge gain as 1.4437 with the extracted int1 and 1.4541 with the schematic int1 at tt
(`signoff sim signoff/integ1.toml slice_gain --corner tt`, and the same with `--schematic`, 1.4444 and
1.4541 at the slice's own tolerance). The model bench now runs both and scales C by their ratio, 0.9928,
which leaves out the settling that both runs share. `signoff sim signoff/chibiq.toml model --corner tt`
then reads model 2.494667 MHz against 2.498667 MHz, -0.1601%, and HD3 -66.34 dBc; the bench takes 285 s
of CPU with the two slice runs. Before the change, the same scale computed by hand from that pair of
slice runs (0.99333) gave -0.127% from the model's own testbench, and the geometric C with the extracted
int1's charge gain alone (no schematic run) -0.255%.

## Constant-gate-drive switches: first cut

The first circuit with bootstrapped sampling switches and nfets on boosted lines (sizes as sketched, a
40 um nfet to VCMI on each right plate, Ch's plate line a two-inverter copy of p1c and p2c, and vcmiq tied
to VCMI) was run on the schematic slice with `signoff sim signoff/chibiq.toml ringing --corner ss_cold --at
vdd=1.62,1.98 --at temp=85 --schematic` in a scratch copy. f0 at code 16 read +0.443% at 1.62 V and +0.492%
at 1.98 V, a spread of -0.05% against 0.62% with transmission gates, and one run took about 130 s of CPU
against about 700 s for the old schematic. Q fell to 17.87 and 16.88, and to 17.03, 18.37 and 15.74 at tt,
ss_cold and ff_hot.

Three faults were found in that cut:

- The bootstrapped switch's gate pull-down held 1.92 to 1.94 V across its cascode at 1.62 V, and the
  pull-up of xtg's gate went above VDD because z follows the bottom plate below ground at the start of the
  boost phase. A pfet (xmid) now lifts the cascode's source in the boost phase, a cascode pfet (xzc) sits
  under xzup, and 80 fF (xcbot) holds the bottom plate against the kick of xtg's gate.
- R_on C of C's sampling branch was 0.63 ns at ss, 1.62 V, 85 C, where the budget is 0.5 ns. The 40 um nfet
  to VCMI took 44 ohm of the 76 ohm. It is now 80 um, and the bootstrapped switch 50 um, which gives
  0.40 ns there (`signoff sim signoff/chibiq.toml bootsw`). The same change raised Q at ff_hot on the
  schematic from 15.74 to 16.99 (a wider Y-X gate, 40 um, moved it by 0.01).
- Ch's plate opened 0.11 ns after the Y-X gate in the filter, the reverse of the order it needs. The clock
  generator now makes p1ce and p2ce, whose fall leads p1c and p2c by 0.52 to 0.98 ns.

## Q of the constant-drive filter centred with E

With the clock generator's early lines and vcmiq, the filter with the extracted int1 read Q 18.58, 18.73
and 18.09 at tt, ss_cold and ff_hot, and the schematic 18.22, 18.78 and 16.98 (`signoff sim
signoff/chibiq.toml ringing --corner tt,ss_cold,ff_hot`, with and without `--schematic`). The spread
over the corners is 0.64 on the extracted slice, against 4.3 with transmission gates. E was first cut to
five array units and four 2 um units, but an odd count puts a second split pair on one side of the array,
and `make layout` then stopped on an empty slot. E (and I with it, so that the peak gain stays at 0 dB) is
now four array units and two 4.6 um units in the slot that the 2 um units took, e = 0.0531. The extracted
filter reads Q 20.68, 20.88 and 20.01 and f0 -0.28%, -0.02% and -0.21% at code 16, and
`signoff run signoff/integ1.toml` passes with c_gain 1.4472 at tt.

## Held f0 at ss, 85 C on the extracted slice

At ss, 85 C, code 16 the extracted filter reads f0 +0.136% at 1.62 V and -0.139% at 1.98 V, a spread of
0.275%, while the schematic slice reads +0.083% and +0.060% (`signoff sim signoff/chibiq.toml ringing
--corner ss_cold --at vdd=1.62,1.98 --at temp=85`, with and without `--schematic`). The trim bench's held
point at ss, 1.62 V, 85 C reads +0.348% with code 17, past f0_held's 0.3%, and the other held points of ss
and tt lie within -0.12% and +0.18%.

The slice bench on the extracted slice at ss, 85 C reads c_gain 1.4501 at 1.62 V and 1.4472 at 1.98 V
(schematic 1.4511 and 1.4506). Runs in scratch copies, each once:

| Change to the extracted slice bench at ss, 85 C | c_gain at 1.62 V | c_gain at 1.98 V |
|---|---|---|
| none | 1.4501 | 1.4472 |
| couplings between the boosted lines and the summing nodes, OTA inputs and outputs taken out | 1.4501 | 1.4479 |
| the same, with a 120 ns clock | 1.4458 | 1.4458 |
| the same, 100 ns clock, every boot capacitor of the lines 45 um instead of 30 um | 1.4485 | 1.4481 |

So the supply dependence is settling that a longer phase finishes, and it follows the boosted lines' drive
at 1.62 V. The couplings only add a constant step per period (the up and down slopes differ by 2.4 mV).
Larger line boot capacitors take the spread from 0.15% to 0.03% of charge gain, but raise the largest
line device voltage at ss, 1.98 V, -40 C from 2.04 V to 2.14 V (`signoff sim signoff/chibiq.toml bootsw`),
because a line based on VCM rises by a fixed share of VDD. The lines stay at 30 um. A line whose high level
is held at VCMI plus a fixed voltage, rather than VCM plus a share of VDD, would give the drive at 1.62 V
without the stress at 1.98 V.

## Device voltages above 1.98 V at the 1.98 V points

At the held points with VDD = 1.98 V the bench reads 1.99 to 2.01 V for the bootstrapped switch and 1.99 to
2.04 V for the most loaded boosted line, across gate-source, gate-drain or drain-source of one device. The
devices that hold the whole supply (the pull-downs, xtg, xzup) overshoot it by 10 to 15 mV on the clock
edges, and the line's boot capacitor top stands about 55 mV above VDD at the start of the charge phase.
The junctions and gate-bulk of the gate stack reach V_in + 0.9 VDD (up to 3.1 V), as in any bootstrapped
nfet in a bulk process, and are printed apart. boot_stress and line_stress stay open.

## vcmiq moved by Ch's plates

vcmiq was sized for the charge that Ch's plates bring back from Y, 2.3 fC for a 1 mV step, against 8 pF.
The held runs of the trim bench read its move within a period as 11.9 to 24.7 mV at the held points of
ss and tt. The plates rest on vcmiq through the integrate part and the hold, and the other plate is on the
OTA input X, so every common-mode step of X at a phase edge moves 2 x 1.17 pF of plate against 8 pF of
decoupling, and the plate switches' own gate feedthrough adds about 2 mV. The move repeats in every period
and is common to both sides. vcmiq_move stays open.

## Slow schematic ringing at tt, 27 C

The ringing of the schematic filter with transmission gates at tt, 27 C, 1.62 V, which had not finished
within 30 minutes on a loaded machine, was rerun from a clone of bab6a7f with one ngspice thread
(`signoff sim signoff/chibiq.toml ringing --corner tt --at vdd=1.62 --at temp=27 --schematic`). It finished
in 712 s wall and 698 s of CPU, with f0 +0.1454% and Q 18.55 as the review read, so it was slow, not stalled,
and two threads on a busy machine made it slower. The schematic with the constant-drive switches takes
175 s of CPU for the same run (f0 +0.452%, Q 17.69 before E was centred). The cause of the old run's cost
was not traced further.

## Small boosted lines too high

Every line first had the same 30 um boot capacitor. A scratch copy of the ringing bench that printed each
line's highest level over VCMI at ff, -40 C, 1.98 V read 1.72 to 1.81 V for the lines of the 40 and 80 um
switches, but 1.98 to 2.04 V for those of the Y-X and Ch plate switches, whose gates are a fraction of the
load. Those lines now take 16 um (p1ch, p2ch) and 14 um (p1ceh, p2ceh, p1kh, p2kh) boot capacitors, and
read 1.43 to 1.64 V there. Q and f0 of the extracted filter at the three corners moved by at most 0.06 and
0.02%.

## Trim range run stopped by the n-diffusion lag

In the clean-clone run of 34b6693 one of the 32 trim range runs (code 11, reltol 5e-5) stopped at its
first time point with "Timestep too small ... trouble with" the junction diode of the n-diffusion resistor
in the replica's lag of the clock generator, so trim_range_low, trim_range_high, trim_step and
trim_step_tight gave no value and the run failed. The lag resistors are now res_high_po, already used
elsewhere in the clock generator. Poly shortens the lag less at -40 C, so the lead of p1ce and p2ce over p1c
and p2c spreads from 0.43 ns at ff_hot to 0.998 ns at ss_cold (`signoff sim signoff/chibiq.toml clkgen`,
against 0.52 to 0.98 ns with n-diffusion), and ce_lead (0.5 ns) stays open. A lag that follows the gates
over the corners, such as a starved inverter on the ramp's bias, is the next attempt.

The lag was not the whole cause. The trim range bench at tt with the poly lag (`signoff sim
signoff/chibiq.toml trimrange --corner tt`) stopped again, at codes 3, 4, 5 and 8, on a node of the replica's
driver. Each deck's operating point was tried once in a 5 ns copy: more source steps (itl6 = 200) or DC
iterations (itl1 = 1000) helped some codes and not others, while every one of them converged at the
sign-off's reltol of 1e-4. The trim range now runs at 1e-4 like the trim and ringing benches, whose 21 and 3
runs converged at every point in the whole run. An earlier comparison found that 1e-4 moves a step of the
trim range by up to 0.005%.

## Summing-node step at the release with nfet-only switches

The release bench of the clean-clone run of 34b6693 reads ycm_step 11.80 mV at ss_cold, against its 10 mV
and 6.69 mV with transmission gates, and 5.88 and 7.74 mV at ff_hot and tt. The held points other than ss,
1.62 V, -40 C stay within 10 mV. The nfet-only switches on the summing nodes (the right-plate transfer,
Y-X and Ch plate switches) inject their channel charge with no pfet to cancel it, which moves the common
mode at which the summing nodes settle after the clear. The cause was not traced further, and ycm_step
and ycm_step_held stand in `signoff/pending` as a regression of this change.

The release deck of the clean-clone run of 6b58d57 at ss_cold (13.07 mV) was run again in a copy with
VCMI, both summing nodes, int1's X and the OTA output saved. Y's common mode rises, it does not fall:
int1's reads 0.9537 V at the release (0.34 mV over VCMI) and 0.9668 V a period later (8.4 mV over
VCMI), int2's 0.9588 V and 0.9672 V. VCMI itself swings from 0.922 to 0.970 V within each period,
kicked by the right plates, with an unchanged mean (0.946 and 0.945 V over the periods before and after
the release), and at the instant the bench reads it stands 5.0 mV higher one period after the release
(0.9534 and 0.9584 V). Of int1's 13.1 mV, about 5 mV is therefore VCMI's kick waveform at the reading
instant and about 8 mV Y's own offset from VCMI, which follows the boosted lines' edges (Y's common mode
moves by -11 to +23 mV within 4 ns of the p1 edges). No change was made from this reading.

## CPU of the sign-off with the constant-drive switches

The clean-clone run of 34b6693 took 5688 s wall and 525 CPU minutes in the filter's sign-off, against 4792
s and 458 with transmission gates, although every plain deck now runs on one thread. The trim (6215 s
against 4307 s), the offset (5826 s against 4398 s) and the power-up (3243 s against 2533 s) grew, and the
trim range, with one run missing, stayed near 10,500 s. A single ringing run of the schematic filter on an
idle machine took about 130 s of CPU, against about 700 s with transmission gates, so the filter with the
extracted slice and eight runs at a time costs far more per run than that. Where the time steps go was not
traced.

## Trim step at code 8 with the constant-drive switches

The single trim range run at tt after the move to reltol 1e-4 read a step of 0.2373% from code 7 to code 8,
where bits 0 to 2 clear as bit 3 sets, against trim_step_tight's 0.22% and the locked trim_step's 0.25%;
the other steps read so far lie within 0.181% to 0.196%. The whole run of 3437f41 read 0.2174% at 5e-5
with transmission gates, and 1e-4 moves a step by up to 0.005%, so most of the rise comes with the new
switches. Its cause was not traced, and trim_step_tight stands in `signoff/pending`.

## Filter operating point that never ended

The submission of 704581d failed its CI after 5972 s in the filter's sign-off. In the single trim range run
at tt on that tree, code 3 never finished: ngspice's Newton, gmin and source stepping all failed on the
operating point, and its transient operating point ran on without end (600 s of CPU on 5 ns of record in a
copy, stopped there by hand). The boosted lines and bootstrapped switches in their boost phase leave each boot
capacitor's top on gates and off pfets only, so at the operating point that node hangs on leakage. With the
bench clock low at the operating point, the p2 lines stood in that state; codes 4 and 5 also fell back to the
transient operating point, and 56 of 60 runs of codes 3, 4, 5 and 8 at five corners and points needed gmin or
source stepping. The bench clock now stands high at the operating point and first falls at 50 ns, the same
edges without the first rise at 0. In the same 60 runs every operating point then ended by gmin or source
stepping, in 4 to 12 s of CPU against 7 to 18 s. At tt, code 4 reads 2.434567 MHz against 2.434524 MHz and
code 16 2.492937 MHz against 2.49291 MHz in the trim range run (both within the 0.003% of numerical noise
between runs), and code 3, which never finished, reads 2.429933 MHz. `.option rshunt=1e10` also ended every
operating point, but adds a resistor to every node of the circuit, and was not kept.

The n-diffusion lag, which held ce_lead, was tried again with the clock started high: with it, 5 of the
same 92 five-nanosecond operating points (all 32 codes at tt, codes 10 to 24 at four other points) fell back
to the transient operating point and two (ss, 1.62 V, 85 C, code 15, and ff, 1.98 V, 85 C, code 24) did not
end within 150 s, while the poly lag ended all 92. The lag stays poly, and ce_lead stays open.

## Device voltages of the boosted line, second attempt

`benches/bootsw.sp`, run by hand at the six 1.98 V points with every device's largest voltage printed,
showed the boosted line's worst device to be xgd2 (1.992 to 1.997 V): the line's rise lifts the cascode
node mid through xgd1 up to 17 mV above VDD, where the 1 um xmid holds it. xmid is now 4 um wide (ad and as
to match), and mid stays within 9 mV above VDD. The line's worst device is then xtg at 1.987 to 1.993 V
(ss, -40 C), whose gate z and source top stand across the boot capacitor, charged to VDD, plus the overshoot
of the edges. The line's plateau rose by 12 to 16 mV, and the switch's figures did not move. The same bench
shows that every device spanning the whole supply reads a little over it: xbot, between the clock enb and
VSS, reads 1.98006 V, and the clock-driven xzup 1.981 V. The limit of 1.98 V at a 1.98 V supply therefore
asks for no overshoot at all on any such device; a boot capacitor charged to less than VDD would clear xtg
and its neighbours, at the cost of the gate drive that the held f0 needs. The bootstrapped switch, which
is drawn in int1, was not changed; its worst device is xgd1 at 2.009 V (ss, -40 C), for the same reason as
the line's xgd2 before, and widening its xmid means redrawing int1.

For the bootstrapped switch, the same bench split xgd1's 2.009 V at ss, 1.98 V, -40 C into its parts:
it is the gate less mid, as xgd2 pulls mid down at the start of the charge phase faster than xgd1 lets
the gate follow. xgd1 at 9 um and at 12 um instead of 6 um (copies of the block, not kept) took xgd1 to
1.990 V and 1.988 V at worst, but the block's worst device became xtg at 1.994 V, across the boot
capacitor as in the line, and the lowest gate-source ratio fell by 0.005 to 0.011 (0.898 and 0.893 against
0.903 at ss, -40 C). A change that leaves the row open, lowers the drive the held f0 needs, and
means redrawing int1 was not taken; boot_stress stays open at 2.009 V.

## CPU cuts tried and not kept with the constant-drive switches

Two shorter records were tried on the tree of 6be6f5f, each beside the record as it is, eight or more runs
sharing the cores. The ringing with CLR held 0.3 us instead of 0.5 us, and the step and the fit moved with
it, saved about 10% of a run (297 to 339 s of CPU against 338 to 375 s). It moved f0 by -0.0017% to
+0.0028% at tt, ss_cold, ff_hot and ss, 1.62 V, 85 C (code 17), and Q by 0.003 to 0.0505: at tt Q moved
20.6447 to 20.6952, just over the 0.05 allowed to a shorter record. The offset with CLR held 0.3 us and
its four samples 0.2 us earlier saved 19% (about 155 s of CPU against 191 s) but moved two of three
mismatch samples by 0.093 mV, so that the circuit is not yet settled after 0.3 us of clear. Neither was
kept. The clock started high shortens each operating point by about 10 s of CPU (above).

## Power-up rows listed first: a slower run

The sign-off starts its benches in the order of the rows that read them, so in the run of 6b58d57 the
power-up bench, whose rows came last, started after 71 minutes and ran alone for its last 18. Commit
191d2f0 listed its rows first among the project's own rows. Its clean-clone run passed with every figure
equal to the run of 6b58d57, but took 6190 s wall against 5789 s and 37,413 s user CPU against 32,799 s:
the power-up then ran beside the trim range's eight runs and the offset, 15 or more simulations on 8
cores, and each run took longer. The change was reverted. A trim search that runs its candidate codes at
once, so that the held points stop waiting in the first 20 minutes, was not tried.

## Whole run past CI's 120 minutes on a slower machine

The clean-clone CI of 1613bb8, whose tree differs from 6b58d57 in documents only, did not finish within
its 120 minutes. Two clean-clone runs of the same tree here, on a machine that gave the filter's sign-off
67,572 s of user CPU against 32,419 s for the same figures in the run of 6b58d57, took 3 h 22 min and
stopped on the tone's 60-minute time-out, which the tone reached with 37 CPU minutes spent among 15
runs on 8 cores. Their run folders showed a slow start as well. The sign-off hands the benches of its rows
to eight workers in row order, and the trim bench's twelve points come first. The first point of each
process ran the trim's three codes in turn while the others held their workers waiting, so only one to
five ngspice runs went in the first 45 minutes.

Commit da7effe lets a waiting point run codes 17 and 18 at 27 C and 1.8 V meanwhile, and the trim reads
them when it asks (the trim chose 17 at every process in the run of 191d2f0). Each tddrift point runs its
own clock generator before it waits for the shared trim point, and the tone's time-out is 90 minutes.
The decks are unchanged. In the clean-clone run of da7effe here every figure that the run gave equals the
run of 191d2f0, the trim's search at each process took one run time, and six to eight runs went in the
first 30 minutes of the filter's sign-off. The tone took 82 minutes and passed. The run still failed. The
filter's sign-off took 11,839 s wall and 72,230 s user CPU, and the trim range, which started after 44
minutes beside the offset with 15 runs on the 8 cores, had measured 24 of its 32 codes when its
90-minute time-out stopped it. The power-up, whose rows come last, started after 143 minutes and ran
for its last 40 minutes with only three runs on the machine. On this machine the filter's sign-off
alone needs more CPU than 8 cores give in 120 minutes (57,600 s), so the CPU of each filter run must come
down, not only the order of the runs.

`doc/cpu_sample.py`, run beside that run, read 76,542 s of CPU in all (the whole `.ci/run` took 12,257 s
wall and 73,098 s user). A trim run took about 860 s of CPU against 280 s in the run of 6b58d57, a trim
range run 715 s against 371 s and an offset sample 396 s against 189 s, so the machine's speed was not
the same through the run. The trim's 21 runs include one spare code that the trim did not ask for.

One ringing run at tt, the deck of that run, was profiled with ngspice's `rusage` on an idle machine:
809 s of analysis, of which 620 s loading the devices, with 20,269 accepted and 8,845 rejected time points
(473 s of loading with the schematic slice in place of the extracted one). Device bypass, tried again on
the same deck, took 652 s against 817 s and moved f0 by -0.0024% and Q from 20.617 to 20.694; with
reltol 5e-5 it took 822 s and moved Q to 20.590. Neither was kept, because a cut that moves Q by more
than 0.05 needs a check at every corner first.

## CPU of the sign-off: merged fingers, a 12-sample fit and the power-up's start

Three cuts follow the run of da7effe. Each was checked as this section says; the whole run that
measures them is the next clean-clone run.

The extracted int1 held 231 MOSFETs after `layout/merge_parallel.py`, against 151 in the schematic. Of
them, 80 were fingers of a schematic device that the merge had kept apart because their junction areas
and perimeters differed (an edge finger against an inner one) or because they were drawn with drain and
source the other way round. The kit's MOSFET model takes ad, as, pd and ps linearly, so such fingers now
merge into one instance whose fingers carry the mean of the summed junctions, turned to the first
finger's drain and source. The slice then has 151 MOSFETs, as the schematic. The ringing deck at tt of
the run of da7effe, with the slice merged so, gave f0 2.493066 MHz against 2.493069 MHz and Q 20.6075
against 20.6166, and took 768 s of CPU against 825 s for the same deck unchanged beside it (two runs on
the machine). The mismatch samples of the offset bench draw one value a merged instance, as the
schematic's multiplied devices do, so the offset's 30 samples are new draws.

The ringing record held 14 samples of the fit from 0.65 us, to 2.01 us. The plan's fit needs 12. The
ring records of the run of da7effe, refitted with 12 samples by `chibiq.fit`, moved f0 by at most
0.0024% (ff, 1.62 V, 85 C) and Q by at most 0.005 at the three corners, the 12 held points and the 9
trim-point runs; the residue of int2 by at most 0.0052% of the step (ss, 1.62 V, -40 C) and vcmiq's
move not at all. Of the trim range's 24 measured codes, no step moved by more than 0.0022% (17 to 18),
and the largest step read 0.2425% against 0.2428%. The model's f0 against the transistors read
-0.0290% against -0.0284%. The ringing record now ends at 1.81 us, a tenth shorter, in the ringing,
trim, trim range and model benches. The power-up's fit takes 12 samples too and its record ends at
4.88 us instead of 5.08 us; its three records, refitted, moved f0 by at most 0.007% against the row's 3%.

The power-up's rows are listed first among the project's own rows, as in 191d2f0, so that its three
runs start after the locked rows' benches and not after every other bench (143 minutes in the run of
da7effe). The run of 191d2f0, which did the same, took longer than that of 6b58d57 on a machine whose
speed, as the run of da7effe later showed, changes from run to run, so it does not tell the order's
cost. The trim range's time-out goes from 90 to 120 minutes, CI's own limit, because 90 minutes
measured 24 of its 32 codes in the run of da7effe.

`.option newtrunc`, tried on the ringing deck at tt with the merged slice, gave the same time points,
f0 and Q, and no less CPU (821 s). It was not kept.

To tell the merge's effect from the solver's, int1's slice bench at tt (the deck that `signoff sim
signoff/integ1.toml slice_gain --corner tt` writes) was run at reltol = 1e-5 with the slice as merged
before and as merged now: c_gain 1.44514 both, the two slopes within 0.0003 mV, and 1058 s of CPU
against 897 s. At ngspice's default reltol of 1e-3, which the integ1 configuration keeps, the same bench
read 1.44574 before and 1.44495 now, so that figure carries about 0.05% of solver error at tt.

The clean-clone run of 2084408 (README) exited 0 after 10,406 s wall and 70,336 s user CPU, with SIGNOFF
OPEN for the filter (every failing row pending, faults 4 of 4) and SIGNOFF PASS for integ1. It would
not have ended within CI's 120 minutes: the filter's sign-off took 10,027 s wall and 69,603 s user CPU,
against 11,839 s and 72,230 s in the run of da7effe, whose trim range stopped at 24 of 32 codes. The
machine's speed changes from run to run (a trim run took 860 s of CPU in the run of da7effe, about 750 s
in this one), so the two totals do not measure the cuts; the single runs above do. Against the run of
191d2f0, f0 moved by at most 0.003%, Q by at most 0.013 and the largest trim step not at all (0.2428%).
The offset's new draws read -1.99 to +0.49 mV (mean and 3 sigma) against -1.91 to +0.32 mV. The tone's
settling margins, taken where the settling error crosses 1 mV on a slow tail, read 3.79 and 9.91 ns
against 3.28 and 10.16 ns, and c_gain at ss_cold, at the default reltol, 1.4479 against 1.4515; both
stand well inside their rows. The power-up started after 109 minutes of the filter's sign-off, and for
the last 25 minutes of it the power-up's three runs were the only ones on the machine.

## CPU of the offset samples, and cuts measured after the run of 2084408

The run of 2084408 needed about 70,000 s of CPU for the filter's sign-off, against the 57,600 s that 8
cores give in 120 minutes. On the machine of the runs below, a ringing run at tt (the deck that `signoff
sim signoff/chibiq.toml ringing --corner tt` writes) took 575 s of CPU alone and 718 s with five side by
side, so that machine is no faster under a full load.

The offset bench now runs at reltol = 2e-4 with device bypass. Its row allows 15 mV and its 30 samples
read about -2 to +0.5 mV (mean and 3 sigma), so a solver error of a tenth of a millivolt cannot change
its verdict. Four mismatch samples at tt (`signoff sim ... offset --corner tt --samples 4`) read:

| Solver | Samples 1 to 4 | Wall time a sample |
|---|---|---|
| reltol 1e-4 | -0.6795, -0.8539, -1.0166, -0.7252 mV | 428 to 457 s, ten runs on 8 cores |
| reltol 2e-4 | -0.6813, -0.8601, -1.0351, -0.7460 mV | 371 to 384 s, ten runs on 8 cores |
| reltol 2e-4 and bypass | -0.6875, -0.8461, -1.0518, -0.7836 mV | 234 to 244 s, seven runs on 8 cores |

The largest move is 0.058 mV. The CPU of a sample was not read, and the two later runs shared the
machine with fewer runs, so the saving is about a third rather than the 45% that the wall times suggest.
The next clean-clone run measures it.

These were tried on the ringing deck at tt and not kept. Each ran with four or more others, and f0 and Q
come from `chibiq.fit` with 12 samples (the deck as it is: 2.493069 MHz, Q 20.6091, 18,250 accepted and
7,932 rejected time points, 718 s of CPU):

| Change | f0 | Q | Time points, accepted and rejected | CPU |
|---|---|---|---|---|
| maximum step 0.5 ns | 2.493066 MHz | 20.6080 | 19,580 and 7,916 | 736 s |
| maximum step 0.25 ns | 2.493066 MHz | 20.6111 | 22,452 and 7,913 | 799 s |
| itl4 = 40 | the same record | | the same | 721 s |
| xmu = 0.45 | 2.493200 MHz | 20.6032 | 18,369 and 8,255 | 627 s, three runs on the machine |
| xmu = 0.3 | 2.493690 MHz | 20.6027 | 18,311 and 8,207 | 660 s, three runs on the machine |
| device bypass | 2.492525 MHz | 20.6601 | 17,638 and 7,638 | 582 s |

A third of the time points are rejected, and the count does not move with the step limit, the
iteration limit or the trapezoidal damping, so they are rejected on truncation error at the clock
edges and not for convergence. The power-up at reltol 2e-4 (it runs with bypass) was started beside the
power-up as it is and stopped after 15 minutes, before either ended, so its saving was not measured.

A start from a saved state was tried for the trim range. A run of the ringing deck at code 16 stopped at
0.42 us, inside the clear, and its 459 node voltages (the 2457 internal body nodes of the 819 MOSFETs
left to the operating point) started 1.39 us records at codes 0, 16 and 31 as `.ic` without uic, with the
clock, the clear and the step moved 0.42 us earlier. Each took 560 to 572 s of CPU against 711 to 722 s
for the whole record, five runs side by side. f0 moved by +0.0020%, -0.0025% and -0.0007% and Q by
-0.004, +0.005 and +0.022 at codes 0, 16 and 31. The moves differ by up to 0.0045% between codes, which
is more than half the 0.0072% between the largest trim step and its limit, so it was not kept. The saved
state was written with a 40 ps maximum step, because ngspice takes a fiftieth of the saved span as its
maximum step when a start time is given, and that part of the error was not separated.

The clean-clone run of 70a595d (README) failed after 10,664 s wall and 72,916 s user CPU. Its filter's
sign-off took 10,189 s wall and 71,993 s user CPU and ended SIGNOFF FAIL on the power bench, whose one run
at tt had not ended after its 30-minute time-out: it took 965 s of CPU, but it ran beside the trim range's
eight runs and the others, 15 runs on the 8 cores. The power and ringing benches now have 60 minutes. The
offset took 7076 s of CPU against 11,432 s in the run of 2084408 and read -1.98 to +0.41 mV, while the
trim range (23,681 s), the power-up (9324 s) and the trim (15,209 s) took about as long as on the slower
machine of that run, so the whole needed more CPU (72,721 s sampled) than 8 cores give in 120 minutes.
The power-up started after about 92 minutes and, with the four planted faults after it, the last 20
minutes of the sign-off ran three to five simulations on the 8 cores.

## Ten-sample fit from the period of the step, and the offset at 5e-4

The run of 70a595d needed 72,721 s of CPU against the 57,600 s that 8 cores give in 120 minutes, and
every filter run costs about 1,020 accepted time points a clock period from the start of the record to
its end, so its CPU follows the record's length. The fit now takes 10 samples from 0.55 us, the first
at the end of the period in which the input steps, instead of 12 from 0.65 us, and the ringing record
ends at 1.51 us instead of 1.81 us (a sixth less CPU for every ringing, trim, trim range and model
run). A record cut short is the same as the start of a longer one: code 16 at tt with a 1.61 us record
matched the first 1.61 us of the 1.81 us record sample for sample.

Records of the tree of b8a89c5 at the sign-off's tolerance (`signoff sim signoff/chibiq.toml ringing`,
`trim --corner tt` and `trimrange --corner tt`) were refitted both ways:

| Records | f0 | Q | Other figures |
|---|---|---|---|
| ringing at tt, ss_cold and ff_hot | -0.0011% to +0.0005% | -0.001 to +0.014 | residue 0.038% to 0.050% against 0.048% to 0.063% |
| trim at tt, four held points | -0.0014% to +0.0004% | -0.018 to +0.005 | vcmiq's move up to 1.2 mV larger |
| trim codes 0 to 18 at tt | within 0.0020% | within 0.016 | largest step 0.2416% against 0.2428% (15 to 16), every step within 0.0019%, code 0 -3.0756% against -3.0761% |

The held points at ss and ff and the codes above 18 were not refitted. The residue falls by about a
fifth because the first period after the step now counts, and settle_drift, held point less trim point,
stays within 0.005% of its old value at tt against the row's 0.15%. vcmiq's move takes in that period
too and stands open in `signoff/pending`.

Tried and not kept in the same runs:

- 8 samples from 0.65 us moved f0 by up to 0.0021% and a trim step by up to 0.0027%, more than a third
  of the 0.0072% between the largest step and its limit.
- The ringing at reltol = 2e-4 took 528 to 626 s of CPU against about 740 s, seven runs side by side,
  but moved f0 at ff_hot from -0.2022% to +0.0104% and Q from 19.85 to 21.03 (-0.2769% and -0.0294%
  against -0.2772% and -0.0363% at tt and ss_cold). At 1.5e-4, tt read Q 20.49 against 20.61.
- The power-up at reltol = 2e-4 read f0 -0.6944% at ff_hot against -0.4272% at 1e-4 in the run of
  70a595d. Its row allows 3%, but a solver error of a quarter of a percent in f0 was not taken. The
  power-up keeps its 12 samples, because 10 were not checked on a power-up record at 1e-4.

The offset bench runs at reltol = 5e-4 with device bypass. Four mismatch samples at tt (`signoff sim
signoff/chibiq.toml offset --corner tt --samples 4`, each setting beside the other) read -0.5692,
-0.7129, -0.9912 and -0.6556 mV against -0.6875, -0.8461, -1.0518 and -0.7836 mV at 2e-4, a move of 0.06
to 0.13 mV against the row's 15 mV, in 196 to 221 s of wall time a sample against 266 to 288 s.

The clean-clone run of ab77bf5 (README) passed in 8771 s wall and 59,664 s user CPU against 10,664 s and
72,916 s for 70a595d. Its filter's sign-off took 8401 s wall and 59,022 s user CPU. The trim range took
20,013 s of CPU against 23,681 s, the trim 11,967 s against 15,209 s and the offset 5565 s against 7076 s,
and the power-up started after about 70 minutes against 92. The whole still needs about a fifth less CPU
to fit CI's 120 minutes on this machine.

## Trim range forked from one start, and the order of the sign-off's runs

The run folders of the clean-clone run of ab77bf5 show where its 8401 s went. For the first 545 s only
six ngspice runs went, because each process's held points waited for its trim, and the ff points started
only after 1092 s. The trim range's eight threads then kept 15 runs on the 8 cores from 1690 s to 6460 s,
the tone's one run took 5270 s of wall time, and the power-up, whose rows come after every locked row,
started after the offset's 30 samples at 4289 s, so that for the last 800 s its three runs were about the only ones on the machine. A
model of the sign-off's eight workers, fed with the CPU of each run of that run, gave 7968 s against the
8189 s of its spec check, and was used to choose the cuts below.

- The trim measures the neighbouring code only where the computed code lies more than 0.085% from
  2.5 MHz, half of 0.17%, which is below the smallest step at tt (0.1825% in the run of ab77bf5, 0.1798%
  in that of b435f70), so within it no neighbour can land nearer. The trim chose code 17 at every
  process in those runs at -0.077%, +0.048% and -0.068%, so code 18 is no longer run there.
- A held point that waits for its process's trim runs code 17 at the trim point, if no other point has
  taken it, and then its own held run at code 17, which it keeps if the trim chooses 17.
- The trim point's ringing at tt and the model's transistor ringing are the same deck, and run once
  through a store keyed by the deck and the text of every file it includes.
- The trim range simulates its start once at code 16 to 0.4 us, one clock period before CLR falls, and
  forks the ngspice process (libngspice) once a code. Each copy sets its code on the trim sources and
  runs on to 1.51 us, so a code costs 1.11 us of simulation instead of 1.51 us. Six copies run at once.
- The power-up fits 10 samples from the period of the step, as the ringing does, and its record ends at
  4.56 us instead of 4.88 us. Its three records of the run of ab77bf5, refitted so, moved f0 by at most
  0.0067% against the row's 3%.
- The offset runs at reltol = 1e-3 with device bypass. Four samples at tt read -0.4850, -0.6061,
  -0.9089 and -0.6246 mV against -0.5692, -0.7129, -0.9912 and -0.6556 mV at 5e-4.
- The power runs at reltol = 5e-4 with device bypass: 7.7789 mW at tt against 7.7774 mW.
- The tone runs at the sign-off's reltol = 1e-4 instead of 5e-5: gain -0.0696 dB against -0.0699 dB,
  integrate margin 3.531 ns against 3.794 ns and correct margin 10.257 ns against 9.912 ns, against
  rows of 1 ns. Its 5e-5 was kept while the integrate margin stood at 1.3 ns.

The forked trim range was checked against the whole runs of the run of ab77bf5 at codes 0, 7, 8, 15, 16,
17 and 31 (`signoff sim signoff/chibiq.toml trimrange --corner tt` on a copy limited to those codes). f0
came within -0.0021% to +0.0007% and Q within 0.018. The steps 7 to 8, 15 to 16 and 16 to 17 moved by
+0.0024%, +0.0002% and +0.0015%, the largest step read 0.2418% against 0.2416%, and code 0 -3.0741%
against -3.0756%. The copy at code 16, whose code does not change, matches the whole run sample for
sample up to the stop and moves f0 by -0.0009% after it, because the run resumes with a new time step.
The clean-clone run of b435f70 then gave all 32 codes: against the whole runs of ab77bf5 each f0 moved by
-0.0021% to +0.0035% and Q by -0.030 to +0.055, each step by -0.0037% to +0.0029%, the largest step
read 0.2418% against 0.2416% (15 to 16) and the smallest 0.1798% against 0.1825% (5 to 6).

Tried and not kept, each at tt beside the others:

- The trim range at reltol = 2e-4: codes 0 to 5 moved by -0.0072% to +0.0094% and the step 0 to 1 by
  -0.0166%.
- The ringing with a 2 ns maximum step: 4% fewer time points, but f0 moved by -0.0065% and Q by +0.017.
- The release at reltol = 5e-4 with device bypass: ycm_step read 2.74 mV against 9.03 mV and tail_margin
  0.178 V against 0.181 V, so ycm_step is set by the solver there.
- The clock generator runs of tddrift at reltol = 5e-4: td_drift at 1.62 V, -40 C read 0.584 ns against
  0.668 ns, a move of a sixth of the row.
- The offset with its four samples 0.1 us earlier in a 0.9 us record: the samples moved by 0.11 to
  0.19 mV, more than the 1e-3 solver, for less saving.

A ringing run at tt with the schematic int1 took 437 s of CPU, and one with the extracted int1 (at a 2 ns
step) 535 s, beside five to nine other runs, so the drawn slice's parasitics cost about a fifth of a run.

The clean-clone run of b435f70 (README) passed in 6403 s wall and 41,671 s user CPU, against 8771 s and
59,664 s for ab77bf5, and its filter's sign-off took 5966 s wall and 40,816 s user CPU. The trim's 12
held points ended within 1766 s against 2941 s, and the power-up started after 2341 s against 4289 s and
ended at 5632 s, the last of the spec check, after 12 minutes in which only its three runs went. The trim
range took 11,365 s of CPU against 20,013 s, the trim and its shared runs 8381 s against 11,967 s, the
offset 2638 s against 5565 s and the power 366 s against 1019 s. The planted faults took 321 s against
211 s and integ1's sign-off 249 s against 174 s, with the same runs.

## CI's time limit missed again, and runs shared or loosened where their rows allow

CI stopped the tree that followed the run of b435f70 at its 120 minutes, inside the filter's sign-off,
while that run took 6403 s on the machine it was made on. A ringing run at tt alone took 310 s of CPU on
the machine of this change against 768 s on the machine of the run of 2084408, so the machines that run
the project differ widely, and CI's was slower than the run's by more than the 13 minutes it left. The CPU of the sign-off was cut again, each cut measured at one
corner beside the setting as it was (`signoff sim signoff/chibiq.toml BENCH --corner ...`, up to eight
runs side by side on the 8 cores):

| Change | Figures against the setting as it was | CPU |
|---|---|---|
| Ringing bench through the store of ringing runs | the same record at tt: f0 -0.2783%, Q 20.6227 | one run at tt less (the trim point's and the model's) |
| Clock generator bench through a store of clock runs that tddrift shares | the same figures at tt; td_drift 0.0757 to 0.6681 ns at tt's four points | three clock generator runs less |
| Power-up at reltol 5e-4 (it keeps its device bypass) | f0 -0.5426%, -0.2373%, -0.4315% against -0.5176%, -0.3247%, -0.4339% at tt, ss_cold, ff_hot; the same code and 32 clear cycles; Q at ff_hot 16.99 against 19.78 | 728 s at tt against 1574 s; 896 s and 756 s at ss_cold and ff_hot against 1474 s at ff_hot |
| Tone at reltol 5e-4 | gain -0.0674 dB against -0.0696 dB, margins 2.915 and 9.981 ns against 3.531 and 10.257 ns | 747 s against 1457 s |
| Trim range forked 0.45 us instead of 0.4 us, half a period before CLR falls | codes 0, 15, 16, 17 and 31 moved f0 by +0.0024%, +0.0026%, -0.0000%, -0.0017% and -0.0028% | a twentieth of each copy |

No row judges the power-up's Q, and its f0 row allows 3%; the Q that the bench prints at 5e-4 is not the
filter's, and the filter's Q comes from the ringing and trim benches at 1e-4. The tone's margins fall at the
looser tolerance (3.79 ns at 5e-5, 3.53 ns at 1e-4, 2.92 ns at 5e-4), so the solver reads the settling
later and the row's 1 ns is judged on the low side. A switch 10 ns before CLR falls moved the same codes by
-0.0018% to +0.0027%, also within the moves between a forked and a whole run, but the half period was kept
for its settling time.

Tried and not kept: the power-up at reltol 1e-3 (430 to 480 s), whose run at ff_hot counted 31 clear
cycles against 32, and whose f0 at ss_cold moved by +0.31%.

The clean-clone run of fd9ab2b (README) passed in 4342 s wall and 31,582 s user CPU, its filter's sign-off
in 4090 s and 31,135 s, on the machine of this change; the run of b435f70 was made on another machine, so
the two are not a measure of the cuts alone. Against it the figures moved only where the table above says:
the power-up's f0, the tone's gain and margins, and the trim range (largest step 0.2392% against 0.2418%,
smallest 0.1821% against 0.1798%, ends -3.0717% and +3.0511% against -3.0741% and +3.054%). The trim range
was the longest part of the spec check, from 13 to 65 minutes of it, because it starts behind the trim's
12 points, the ringing and the tone, and its 10,516 s of CPU run six copies at a time; the power-up ran from
33 to 63 minutes.
