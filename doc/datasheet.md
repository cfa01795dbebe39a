# CHIBIQ datasheet

CHIBIQ is a fully differential switched-capacitor bandpass filter macro for SKY130. It resonates at fs/4
(2.5 MHz at a 10 MHz clock) with a Q of 20 and a peak gain near 0 dB, and a 5-bit MIM trim sets its
centre frequency after production test. You give it a clock, a common-mode reference and a trim code,
and it filters a differential input for the IF strip of a narrowband receiver.

## Design

The filter is a Fleischer-Laker E-type biquad built from two integrator slices. Int1 integrates in p1
and int2 in p2, and int2's output is the filter output. Both are three-phase gain- and offset-compensated
integrators. In its own phase each slice first integrates and then, for the last part of the phase,
places its holding capacitor Ch in series with the OTA input, which cancels most of the error that the
OTA's finite gain and offset leave on the summing node. The error that remains does not depend on
frequency, so the trim removes it together with the capacitor tolerance.

The summing nodes run at their own level VCMI, which a replica of the OTA input device sets inside the
macro, while the outputs and the transfer plates of the capacitors stay at VCM. The correction delay Td
of each phase is 13/20 of the other phase, measured by a ramp in every period, so it follows the clock
and not an RC constant. The 5-bit trim scales the integrating capacitors D and B of both slices together.
Every capacitor is built from one 5 um x 5 um MIM unit, so the MIM corner moves no ratio. The trim LSB is
a 1.91 um x 1.91 um unit.

Every switch that moves charge in every period has a gate drive that does not depend on how far its
terminals sit from the supply. At 1.62 V a transmission gate at mid-supply has only 0.1 to 0.2 V of
overdrive, and the held f0 followed it. The left-plate sampling switches of C and A are bootstrapped
nfets (`bootsw`), whose boot capacitor holds about 0.9 VDD between the signal and the gate through the
whole phase. The switches whose terminals sit at VCM or VCMI are single nfets on boosted clock lines
(`clkboost`). Each line is lifted by its own boot capacitor to about VCM + 0.8 VDD while its phase is high
and is pulled to ground otherwise.

| Line | Phase | Switches on it |
|---|---|---|
| p1h, p2h | p1, p2 | left plates of C, A and I to VCM, right plates onto Y |
| p1eh, p2eh | p1e, p2e | right plates of A, I and C to VCMI (bottom-plate sampling) |
| p1ch, p2ch | p1c, p2c | Y to the OTA input X |
| p1ceh, p2ceh | p1ce, p2ce | Ch's plate to vcmiq, opened ahead of the Y-X gate |
| p1kh, p2kh | p1k, p2k | Ch's plate onto Y in the correct window |

Ch's plate opens from its reference on an early copy of the correction complement (p1ce, p2ce), so the
Y-X gate's channel charge does not reach Ch. That reference is its own quiet copy of VCMI (vcmiq), with
its own follower and decoupling, because the right plates of C and A reset onto VCMI in every phase. The
clear, trim, CMFB, hold-load and input switches stay transmission gates.

Note that a line based on VCM rises by a fixed share of VDD. At 1.98 V the devices that hold the whole
supply overshoot it by 10 to 60 mV on the clock edges (rows `boot_stress` and `line_stress`), and the
junctions and gate-bulk of each bootstrapped gate stack reach the signal plus 0.9 VDD, as in any
bootstrapped nfet in a bulk process.

## Ports

The subcircuit `chibiq` takes its ports in the order of this table.

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| clk | input | 10 MHz sampling clock, 50% duty |
| vcm | input | common-mode reference, VDD/2 |
| inp, inn | input | differential input, 0.8 Vpp differential at most |
| outp, outn | output | differential output, valid at the end of p2 |
| trim4 to trim0 | input | trim code with trim4 as the MSB, 16 at mid range, f0 rising with the code |
| clr | input | high clears both integrators |

VCMI, the phases and the bias are made inside the macro and are not ports.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| CLK frequency | | 10 | | MHz |
| CLK duty cycle | | 50 | | % |
| VCM | | VDD/2 | | V |
| Input, differential | | | 0.8 | Vpp |
| Load on each output | | 0.5 | | pF |

The filter testbenches drive CLK through 50 ohm with 1 ns edges, INP and INN through 1 kohm each, VCM
through 100 ohm, and TRIM and CLR through 1 kohm, CLR with a 1 ns edge. Drive the macro from sources no
weaker than these. VCM feeds the transfer plates of the capacitors, the common-mode feedback and the
bottom plates of the boosted lines' boot capacitors, so it must stay a low-impedance reference at the
clock rate.

The filter samples its input, so a tone at fs - f0 = 7.5 MHz folds onto the passband. Place a
continuous-time anti-alias filter ahead of CHIBIQ that rejects it.

## Clocking and timing

The clock generator makes two non-overlapping phases from CLK. p1 follows CLK high and p2 follows CLK low.
Early copies p1e and p2e open the VCMI side of the sampling capacitors just before p1 and p2 fall, so
the samples are taken on the bottom plates. The correction window of each phase begins Td after the
phase rises and ends with it. Early copies p1ce and p2ce of the correction complements fall 0.5 to 1 ns
ahead of p1c and p2c, so Ch's plate leaves vcmiq before the Y-X gate opens.

The output is valid at the end of p2. The next stage must sample OUTP and OUTN there. The testbenches
read them 1 ns before p2 falls. A second CHIBIQ in cascade must run on swapped phases, so that its
input capacitor samples at the end of the first stage's p2.

After power-up, hold CLR high until the bias has started and Td has locked. The bias is specified to
settle within 2 us of the end of the supply ramp (row `bias_startup`), and Td within 5 CLK periods of the
first clock edge (row `td_lock`). The testbenches hold CLR for the first 0.5 us from the operating point. While CLR is
high, each summing node is tied to VCMI and each OTA's two outputs are shorted together, so every
capacitor already holds the charge of the running filter when CLR falls. Change the trim code only
while CLR is high. While CLR is high, the VCMI reference also takes 180 uA more from the supply (about
0.33 mW at 1.8 V), which pulls VCMI back to its level four times as fast after the outputs' charge has
moved it; the current stops when CLR falls.

## Performance

The tables below give every row of the specification and every row of the project's own, with its limit,
its worst figure, where that figure was found, and its source. Source is the schematic (the netlists of
`ip/` with junction areas and estimated wire loads), the extracted layout (the drawn int1 slice, extracted
by Magic with capacitance only), the schematic with the extracted int1 slice in place of its own, or the
behavioural model. A row marked open stands in `signoff/pending`,
and a row with no figure is not measured or not built yet.

<!-- performance: generated by doc/tables.py from doc/results; do not edit -->
### The filter, rows of the specification

From the clean-clone run of .ci/run on commit fd9ab2b, 2026-12-28, configuration `signoff/chibiq.toml`.

| Row | Parameter | Limit | Worst | At | Range | Source | Status |
|---|---|---|---|---|---|---|---|
| f0_trimmed | Trimmed f0 error from 2.5 MHz, code chosen at 27 C and 1.8 V, held over supply and temperature | -0.5 to 0.5 % | +0.3238 % | ss_cold, 1.62 V, 85 C | -0.115 to +0.3238 | schematic, integ1 extracted | met |
| f0_untrimmed | Untrimmed f0 error from 2.5 MHz at mid code, inside the trim range | -3 to 3 % | -0.2783 % | tt | -0.2783 to -0.0368 | schematic, integ1 extracted | met |
| q | Quality factor from the step ringing | 17 to 23 | 20.894 | ss_cold | 19.853 to 20.894 | schematic, integ1 extracted | met |
| passband_gain | Gain of a 2.5 MHz tone at 0.8 Vpp differential output, mid code | -1 to 1 dB | -0.0674 dB | tt |  | schematic, integ1 extracted | met |
| trim_range_low | f0 at code 0 relative to code 16 | at most -3 % | -3.0717 % | tt |  | schematic, integ1 extracted | met |
| trim_range_high | f0 at code 31 relative to code 16 | at least 3 % | 3.0511 % | tt |  | schematic, integ1 extracted | met |
| trim_step | Largest f0 step between adjacent codes | at most 0.25 % | 0.2392 % | tt |  | schematic, integ1 extracted | met |
| offset | Differential output offset before trim, mean and 3 sigma of mismatch | -15 to 15 mV | -1.8261 mV | tt, 3 sigma of 30 samples | -1.8261 to +0.60383 | schematic, integ1 extracted | met |
| ota_pm | OTA phase margin in its integrator loop, with switches and capacitor load, worst phase | at least 60 deg | 91.42 deg | ff_hot | 91.42 to 93.93 | schematic | met |
| cm_pm | Common-mode feedback loop phase margin | at least 50 deg | 100.91 deg | tt | 100.91 to 106.8 | schematic | met |
| bias_startup | Bias settled within 5% after the end of a 10 us supply ramp | at most 2 us | 0 us | ff_hot |  | schematic | met |
| power | Total power with the clock running, 1.8 V, 27 C | at most 8 mW | 7.7789 mW | tt |  | schematic, integ1 extracted | met |
| model_f0 | Model f0 against transistors | -0.3 to 0.3 % | -0.0278 % | tt |  | model | met |
| hd3 | HD3 near f0 at 0.8 Vpp differential output, on the model | at most -50 dBc | -66.8 dBc | tt |  | model | met, stretch |
| noise | Integrated output noise, estimated from .noise of the held circuit | at most 300 uVrms | 683.22 uVrms | ss_cold | 607.92 to 683.22 | schematic | missed, stretch |
| logic_bench | Self-checking bench and reset test of the control logic | at most 0 | 0 | tt |  | configured netlist | met |
| logic_slack_slow | Worst slack of the routed control logic at the slow corner, 5% derate | at least 0 ns | 0.6342 ns | tt |  | configured netlist | met |
| logic_slack_fast | Worst slack of the routed control logic at the fast corner, 5% derate | at least 0 ns | 0.1597 ns | tt |  | configured netlist | met |
| logic_route | Routing and DRC violations of the control logic | at most 0 | 0 | tt |  | configured netlist | met |

### The filter, the project's own rows

From the clean-clone run of .ci/run on commit fd9ab2b, 2026-12-28, configuration `signoff/chibiq.toml`.

| Row | Parameter | Limit | Worst | At | Range | Source | Status |
|---|---|---|---|---|---|---|---|
| powerup_f0 | Ringing f0 error from 2.5 MHz after a supply ramp, reset and clear by the routed logic, code 15 from TRIM_IN | -3 to 3 % | -0.5426 % | tt | -0.5426 to -0.2373 | schematic, integ1 extracted | met |
| powerup_code | Code at the filter's TRIM pins during the ringing less the code on TRIM_IN | 0 to 0 | 0 | ff_hot |  | schematic, integ1 extracted | met |
| powerup_clear | CLK edges from the release of RST_N to the fall of CLR, routed logic at transistor level | 32 to 32 | 32 | ff_hot |  | schematic, integ1 extracted | met |
| f0_untrimmed_tt | Untrimmed f0 error from 2.5 MHz at code 16, at tt | -1 to 1 % | -0.2783 % | tt |  | schematic, integ1 extracted | met |
| q_tt | Quality factor from the step ringing, at tt | 17 to 23 | 20.623 | tt |  | schematic, integ1 extracted | met |
| q_centred | Quality factor from the step ringing, one inside each end of the locked row, kept for drawing int2 | 18 to 22 | 20.894 | ss_cold | 19.853 to 20.894 | schematic, integ1 extracted | met |
| integrate_margin | Spare time of the integrate part after settling within 1 mV, full-swing tone, worst integrator | at least 1 ns | 2.915 ns | tt |  | schematic, integ1 extracted | met |
| correct_margin | Spare time of the correct part after settling within 1 mV, full-swing tone, worst integrator | at least 1 ns | 9.981 ns | tt |  | schematic, integ1 extracted | met |
| td_drift | Correction delay at a held point less its value at 27 C and 1.8 V, same process | -0.5 to 0.5 ns | +0.6681 ns | tt, 1.62 V, -40 C | -0.2184 to +0.6681 | schematic | open, missed |
| integrate_window | Integrate part, p rise to pc fall, worse phase: 29 ns of slewing and settling at ss with the MIM high, and 1 ns to spare | at least 30 ns | 31.082 ns | ss_cold | 31.082 to 32.586 | schematic | met |
| correct_window | Correct part, pk rise to pk fall, worse phase: 14 ns, three time constants at ss with the MIM high, and 1 ns to spare | at least 15 ns | 15.248 ns | ss_cold | 15.248 to 16.381 | schematic | met |
| ce_lead | Lead of the fall of p1ce and p2ce over p1c and p2c, earlier phase | at least 0.5 ns | 0.4278 ns | ff_hot | 0.4278 to 0.9976 | schematic | open, missed |
| ce_lead_late | Lead of the fall of p1ce and p2ce over p1c and p2c, later phase | at most 1 ns | 0.9983 ns | ss_cold | 0.428 to 0.9983 | schematic | met |
| ce_after_k | Rise of p1ce and p2ce after the fall of p1k and p2k, so Ch's plate never joins VCMI to Y | at least 0.3 ns | 0.9869 ns | ff_hot | 0.9869 to 2.1508 | schematic | met |
| td_lock | CLK periods from the first clock edge until Td is within 0.5 ns of its final value | at most 5 | 4.5462 | ss_cold | 4.0232 to 4.5462 | schematic | met |
| tail_margin | Input pair tail Vds less Vdsat, worse OTA, at the release of CLR and one period later | at least 0.1 V | 0.1615 V | ss_cold | 0.1615 to 0.18116 | schematic, integ1 extracted | met |
| ycm_step | Move of either slice's summing-node common mode in the first period after the release of CLR | at most 10 mV | 13.065 mV | ss_cold | 9.0349 to 13.065 | schematic, integ1 extracted | open, missed |
| tail_margin_held | tail_margin at the held points of f0_trimmed | at least 0.1 V | 0.14747 V | ff_hot, 1.62 V, -40 C | 0.14747 to 0.20891 | schematic, integ1 extracted | met |
| ycm_step_held | ycm_step at the held points of f0_trimmed | at most 10 mV | 13.065 mV | ss_cold, 1.62 V, -40 C | 2.1553 to 13.065 | schematic, integ1 extracted | open, missed |
| f0_held | f0_trimmed within 0.3%, at the same points | -0.3 to 0.3 % | +0.3238 % | ss_cold, 1.62 V, 85 C | -0.115 to +0.3238 | schematic, integ1 extracted | open, missed |
| settle_drift | Int2's OTA input at the end of the correct window per output step, held point less the trim point | -0.15 to 0.15 % | +0.0271 % | ss_cold, 1.62 V, 85 C | -0.0104 to +0.0271 | schematic, integ1 extracted | met |
| q_held | Quality factor of the held run at the trimmed code, at the held points of f0_trimmed | 18 to 22 | 20.929 | ss_cold, 1.62 V, -40 C | 19.845 to 20.929 | schematic, integ1 extracted | met |
| vcmiq_move | Largest peak-to-peak move of Ch's reference vcmiq within one period of the held run | at most 0.2 mV | 25.788 mV | ff_hot, 1.98 V, 85 C | 10.391 to 25.788 | schematic, integ1 extracted | open, missed |
| trim_step_tight | Largest f0 step between adjacent codes, against a binary step of 0.197% at code 16 | at most 0.22 % | 0.2392 % | tt |  | schematic, integ1 extracted | open, missed |
| boot_ron | R_on C of C's sampling branch, bootstrapped switch and the 80 um nfet to VCMI into 8.3 pF, worst signal level | at most 0.5 ns | 0.39692 ns | ss_cold, 1.62 V, 85 C | 0.16249 to 0.39692 | schematic | met |
| boot_vgs | Bootstrapped switch's lowest gate-source voltage over the signal range, as a fraction of VDD | at least 0.85 | 0.87755 | ff_hot, 1.98 V, 85 C | 0.87755 to 0.9081 | schematic | met |
| boot_vgs_high | Bootstrapped switch's highest gate-source voltage over the signal range, as a fraction of VDD | at most 1.15 | 0.91685 | ss_cold, 1.62 V, 85 C | 0.88522 to 0.91685 | schematic | met |
| boot_stress | Largest gate-source, gate-drain or drain-source voltage of any device of the bootstrapped switch, edges included | at most 1.98 V | 2.0089 V | ss_cold, 1.98 V, -40 C | 1.6324 to 2.0089 | schematic | open, missed |
| line_edges_rise | 10-90 rise of the most loaded boosted line | at most 1 ns | 0.92663 ns | ss_cold, 1.62 V, -40 C | 0.48152 to 0.92663 | schematic | met |
| line_edges_fall | 10-90 fall of the most loaded boosted line | at most 1 ns | 0.59776 ns | ss_cold, 1.62 V, 85 C | 0.37333 to 0.59776 | schematic | met |
| line_stress | Largest gate-source, gate-drain or drain-source voltage of the line's devices and of a switch at VCMI on it | at most 1.98 V | 1.9931 V | ss_cold, 1.98 V, -40 C | 1.629 to 1.9931 | schematic | open, missed |
| ota_a0 | OTA DC gain with its CMFB, inputs at VCMI and outputs at VCM | at least 50 dB | 57.935 dB | ff_hot | 57.935 to 62.719 | schematic | met |

### The drawn int1 slice

From the clean-clone run of .ci/run on commit fd9ab2b, 2026-12-28, configuration `signoff/integ1.toml`.

| Row | Parameter | Limit | Worst | At | Range | Source | Status |
|---|---|---|---|---|---|---|---|
| c_gain | Charge gain of the C branch per period, V1 step over V2, within 1% of the drawn C/D of 1.450 | 1.4355 to 1.4645 | 1.4421 | ff_hot | 1.4421 to 1.4479 | extracted layout | met |

Worst is the figure nearest its limit or furthest past it, and At gives its corner, supply, temperature
or mismatch statistic. Range spans every corner, point and sample of the row.
<!-- end performance -->

These further figures are not rows of the sign-off.

| Parameter | Condition | Value | Source |
|---|---|---|---|
| VCMI | tt / ss_cold / ff_hot | 0.930 / 0.959 / 0.896 V | schematic, release, whole run on a72989d |
| Correction delay Td | all corners, supply and temperature | 31.9 to 33.1 ns | schematic, clkgen block runs at each point, whole run on a72989d |

The filter's rows are judged with the int1 slice as drawn and extracted, except ota_pm, cm_pm and noise,
whose benches open the OTA loop inside the schematic slices. The README compares single ringing runs of
the filter with the schematic and with the extracted int1 slice.

## Curves

The step ringing at tt, code 16, with the samples taken 1 ns before p2 ends, from the clean-clone run of
fd9ab2b:

![Step ringing](ringing_tt.png)

f0 against the trim code at tt, from the clean-clone run of fd9ab2b, where each code is set on the TRIM
pins half a clock period before CLR falls:

![Trim range](trim_tt.png)

The differential OTA loop of the integrators, broken at the OTA input behind the summing-node switch, from
the clean-clone run of fd9ab2b:

![Loop gain](loop_tt.png)

`doc/plots.py` draws these plots from a run's records and writes the run under each of them.

## Output noise

ngspice has no periodic noise analysis, and its devices are silent in a transient run, so the noise row is
an estimate. The noise bench freezes the phases at the end of each integrator's own phase and integrates
that integrator's output noise in .noise from 1 kHz to 10 GHz. It then takes each figure as a white
sequence into that integrator and shapes it by the filter loop. The figure therefore counts the
continuous-time noise of each OTA, its bias and the closed switches as they stand at that instant. It
leaves out every sampled term: the kT/C noise that each switch leaves on a capacitor when it opens, folded
by the clock, and the noise that Ch stores at the end of each integrate part and moves onto Y in the
correct part.

A hand estimate of the sampled terms at 27 C, with the ratios at code 16 (D = B = 5.70 pF, a = 1.329,
c = 1.453, i = 0.059) and the loop's noise gains of 11.7 into V1 and 13.3 into V2 (the sum of squares of
the output's response to a unit step of charge in `chibiq/ratios.py`), is given below. Each sampling
capacitor leaves kT/C on each side in both of its phases, so a differential charge of variance 4 kT C_s
enters its integrator every period. Ch leaves kT/Ch on each side when its plate opens, and Y carries it
onto the integrating capacitor with the gain (C_s + D + Ch) / D of about 2.5.

| Source | Per period into | rms per period | At the output |
|---|---|---|---|
| A and I | V2 | 64 uV | 232 uVrms |
| C | V1 | 65 uV | 222 uVrms |
| Ch of int1 | V1 | 224 uV | 765 uVrms |
| Ch of int2 | V2 | 218 uV | 796 uVrms |
| Sum of the sampled terms | | | about 1.15 mVrms |

The terms of the sampling capacitors alone come to about 320 uVrms, close to the 340 uVrms of the
architecture's budget. The Ch terms are an upper estimate, because the OTA loop sets part of the
bandwidth in which Ch's noise is sampled. The stretch limit of 300 uVrms is therefore not met, and a
transient noise run with seeded sources, outside CI, would be needed to replace the hand estimate.

## Trim procedure

The trim runs once at production test, at 27 C and 1.8 V, and the code is then held over supply and
temperature. f0 rises with the code, by about 0.20% of f0 a step (1.32 times one LSB of 0.149% of D).

1. Set TRIM to 16 and measure f0 from the step ringing.
2. Take the common integrator gain error m = (f0 / 2.5 MHz - 1) / 1.32, and move the code down from 16
   by m over the LSB, rounded and kept within 0 to 31.
3. Measure f0 at that code. If it lies more than 0.085% from 2.5 MHz, half of 0.17%, which is below the
   smallest step between adjacent codes, also measure its neighbour on the side of the remaining error
   (the next code up if f0 is still low), and keep the code that lands nearer 2.5 MHz. Within 0.085%, no
   neighbour can land nearer.
4. Store the code, and apply it on the TRIM pins at every power-up while CLR is high.

`chibiq/trim.py` carries out steps 2 and 3 with any f0 measurement. `benches/trim.py` runs it on the
filter at each process corner and then measures f0 with the chosen code at the held supply and
temperature, which gives the row `f0_trimmed`. f0 is taken from the ringing after a 0.8 V differential
input step by a pole-pair fit of 10 samples (`chibiq/fit.py`). A record shorter than 10 samples, a
growing or non-oscillating record, and an unparsable file are errors.

## Crossing corners

The block benches were run at the crossing corners by `make crossings` on the tree of commit 6be6f5f,
with the constant-drive switches and the clock started high at the operating point, using
`benches/crossings.toml` at the sign-off tolerance (ss at 1.62 V and -40 C with res and cap high and
with res and cap low, ff at 1.62 V and 85 C, ff at 1.98 V and 85 C with res and cap high). The release
bench there holds the extracted int1 slice, as the filter's sign-off does. Every block worked at each of
them. Three figures stand outside the project's rows, each listed in `signoff/pending`: the summing-node
step after the release of CLR reads 12.9 mV at ss_cold (ycm_step, 10 mV; ss_cold is also a sign-off
corner), the lead of the early correction complements 0.448 ns at ff, 1.62 V, 85 C (ce_lead, 0.5 ns), and
the largest voltage across a device of the bootstrapped switch and of the boosted line 1.992 V at ff with
res and cap high (boot_stress and line_stress, 1.98 V). The boosted line's xmid was 1 um wide in this run;
it is 4 um since, which the crossing corners have not run.

| Block figure | ss_cold | ff, 1.62 V, 85 C | ss, res and cap low | ff, res and cap high |
|---|---|---|---|---|
| Td / correct window (ns) | 32.16 / 15.24 | 32.60 / 15.94 | 32.12 / 15.55 | 31.51 / 17.10 |
| Lead of p1ce, p2ce over p1c, p2c (ns) | 0.997 | 0.448 | 0.632 | 0.710 |
| OTA A0 (dB) / phase margin (deg) | 62.7 / 76.1 | 55.8 / 77.7 | 60.1 / 73.2 | 59.2 / 80.8 |
| CM loop phase margin (deg) | 78.8 | 78.2 | 90.7 | 82.2 |
| Bias output (uA) / start-up (us) | 14.3 / 0 | 25.4 / 0 | 19.4 / 0 | 19.9 / 0 |
| Bootstrapped branch R_on C (ns) | 0.268 | 0.325 | 0.294 | 0.230 |
| Largest device voltage, switch / line (V) | 1.837 / 1.756 | 1.631 / 1.634 | 1.801 / 1.775 | 1.992 / 1.992 |
| Tail margin at the release of CLR (V) | 0.161 | 0.157 | 0.164 | 0.189 |
| Summing-node step after the release of CLR (mV) | 12.9 | 4.4 | 4.2 | 8.5 |

## Area

The drawn int1 slice (`layout/integ1.tcl`, `make layout`) measures 1.0258e+05 um2 in `signoff run
signoff/integ1.toml` in the whole run of commit 3437f41, with 1.91 um trim units (the same in the run of 834c04e with 2 um units), with the trim channel re-routed and 1.76 um taller (102,096 um2 before, in the run of ac2f56a), which has the two trim-size units of E (101,850 um2 before them)
and the OTA's start-up pair (101,490 um2 before it, 96,989 um2 before the left-plate transfer gates grew to 40 ohm). Its MIM array of 20 x 36 slots at a 6.7 um pitch, with a ring of
dummies, takes about 255 um x 200 um. The MIM of both slices therefore exceeds the budget of 0.06 to
0.08 mm2 (CHIBIQ architecture, Budgets), because the capm spacing rules set the slot pitch.

Only int1 is drawn, so the area of the macro is an estimate. Int2 is taken as the size of int1, since it
has the same OTA, switches and trim arrays and about 4% fewer MIM units. The bias, the VCMI reference and the clock generator
hold 100 MIM slots, which are counted at the int1 array's 71 um2 a slot. Their transistors and resistors
have 1,305 um2 of drawn W x L, which is scaled by 16.9, the ratio of int1's area outside its array to the
W x L of its own transistors and resistors.

| Part | Area (um2) | Source |
|---|---|---|
| int1 slice | 102,096 | layout, commit ac2f56a |
| int2 slice | 102,096 | estimate, equal to int1 |
| MIM of the bias, VCMI reference and clock generator | 7,100 | estimate |
| Transistors and resistors of the same blocks | 22,000 | estimate |
| Macro | about 233,500 (0.23 mm2) | estimate |

The estimate leaves out the wiring between the blocks and the control logic.

![int1 slice](integ1_layout.png)

## Behavioural model

The behavioural model `model/chibiq.sv` (module `chibiq_model`) is a real-number SystemVerilog model of
the filter's charge equations, and it runs in Verilator. Each clock edge ends a phase, and the model
solves the charge balance of each integrator's hold, integrate and correct parts there. It includes the
integrator gain error with k' = (Ch + C_X)/D, the settling of each part by slewing and then by the time
constant of the load over the feedback factor times gm, the OTA compression curve, and the trim code on
D and B. Use it for records that are too long for a transistor-level run, such as linearity and long
spectra.

| Port | Type | Description |
|---|---|---|
| clk | logic | 10 MHz sampling clock, p1 while high |
| clr | logic | high clears both integrators |
| trim | logic [4:0] | trim code, 16 at mid range |
| vin | real | differential input (V), sampled at the falling edge of clk |
| vout | real | differential output (V), updated at the rising edge of clk (end of p2) |

The model reads its parameters at time 0 from the file named by `+chibiq_params=FILE`, one name and
number a line. An unknown name or a garbled line stops the simulation. Without the file the model takes
the values that the model bench measured at tt. The model bench (`benches/model.py`) simulates the OTA
and reads the capacitors at the corner it runs at, scales C by the charge gain of the slice bench with the
netlist's int1 over that with the schematic int1 (0.9928 with the drawn int1 at tt), writes the file,
runs the model's ringing and the transistor ringing, and prints `f0_diff_pct` for the row `model_f0` and
`hd3_dbc` for the stretch row `hd3`. HD3 is measured with a tone at f0 + 10 kHz and 0.8 Vpp differential
output, because the third harmonic of a tone at exactly fs/4 aliases onto the tone itself. Compile the
model without `-march=native`, for example:

    verilator --binary --timing -j 1 --build-jobs 1 --Mdir build/model \
        --top-module chibiq_tb model/chibiq.sv model/chibiq_tb.sv
    build/model/Vchibiq_tb +record=ring.txt +step_v=0.8 +chibiq_params=params.txt

The model's f0 lies within the row `model_f0` of the transistors: -0.0278% at tt in the last whole run,
the clean-clone run of .ci/run on commit fd9ab2b.

## Control logic

The control logic `rtl/chibiq_ctrl.sv` (module `chibiq_ctrl`) sits beside `chibiq` in the macro and
drives its TRIM and CLR pins.

| Port | Direction | Description |
|---|---|---|
| CLK | input | 10 MHz clock, the filter's CLK |
| RST_N | input | asynchronous reset, active low |
| TRIM_LOAD | input | a high level at a CLK edge restarts the clear and loads a new code |
| TRIM_IN<4:0> | input | production trim code |
| CLR | output | to the filter's CLR |
| TRIM<4:0> | output | to the filter's TRIM pins |

CLR is high while RST_N is low and for 32 CLK cycles after RST_N rises, the release of RST_N passing
through a two-stage synchroniser that counts as two of those cycles. A TRIM_LOAD restarts the 32 cycles.
While CLR is high, the trim register loads TRIM_IN on every rising CLK edge except the last edge of the
clear, so the code settles one period before CLR falls and never changes while the filter runs. While
RST_N is low, TRIM holds code 16 and loads nothing, so a known code stands from the first instant of reset. The logic is taken through the kit's OpenROAD flow on
sky130hd at 10 MHz by `flow/run.py` (`make logic`), and the power-up testbench (`benches/powerup.py`)
simulates its routed netlist at transistor level from the kit's cells, driving the transistor filter
through a supply ramp, reset and the clear at every corner.
