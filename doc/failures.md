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

## Common-mode runaway at ss_cold (open)

At ss_cold the ringing gives f0 9.3% low and Q 3.2. A diagnosis run of the ringing bench showed the common mode of the summing nodes falling from 0.7 V to -0.47 V within 1.5 us after CLR is released, while both outputs of each integrator ran to 1.58 V. The summing nodes have no DC path, so their common mode depends on stored charge alone. The cause is not isolated yet. The first candidates are the switch charge injection (45 fC per 40 ohm switch at ss_cold against 1.3 fC at tt) and the input pair's common-mode range at VCM = 0.81 V. No fix is in place yet. It is listed in the pending rows of f0_untrimmed, q and f0_trimmed.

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
