# CHIBIQ datasheet

CHIBIQ is a fully differential switched-capacitor bandpass filter for SKY130. It resonates at fs/4
(2.5 MHz at a 10 MHz clock) with a Q of 20 and a peak gain near 0 dB, and a 5-bit MIM trim sets its
centre frequency after production test. Both integrators are three-phase gain- and offset-compensated
integrators. Their summing nodes run at their own level VCMI, and the correction delay of each phase
is 13/20 of the other phase, measured by a ramp every period.

Unless a figure says otherwise, it comes from the schematic netlists in `ip/` (kit devices with junction
areas, plus estimated wire loads), simulated by ngspice 45 with the SKY130 models, in the whole
sign-off run of `.ci/run` on a fresh clone of commit a72989d. Figures marked extracted come from the
drawn int1 slice, extracted by Magic with capacitance only. No figure comes from a behavioural model,
because none exists yet.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| CLK | | 10 | | MHz |
| VCM | | VDD/2 | | V |
| Input, differential | | | 0.8 | Vpp |

## Performance

Figures at code 16 unless the condition says otherwise.

| Parameter | Condition | Value | Limit | Source |
|---|---|---|---|---|
| Centre frequency f0, untrimmed | tt / ss_cold / ff_hot | -0.25% / +0.94% / -0.04% | within 3% | schematic, ringing |
| Q | tt / ss_cold / ff_hot | 19.35 / 21.78 / 19.42 | 17 to 23 | schematic, ringing |
| Centre frequency f0, untrimmed | tt / ss_cold / ff_hot | +0.19% / +0.98% / +0.18% | within 3% | extracted int1, ringing, single runs |
| Q | tt / ss_cold / ff_hot | 18.00 / 27.14 / 22.48 | 17 to 23 | extracted int1, ringing, single runs |
| Trimmed f0 error | held over 1.62 to 1.98 V, -40 to 85 C | tt -0.26 to +0.31%, ss_cold -0.40 to +0.94%, ff_hot -0.08 to +0.19% | within 0.5% | schematic, trim |
| Trim range and step | codes 0 and 31 against 16, largest step | -3.30% / +3.35%, largest step 0.228% | beyond -3% and +3%, step at most 0.25% | schematic, trimrange, commit e1c0db5 |
| Gain at 2.5 MHz | 0.78 Vpp differential out | +0.20 dB | within 1 dB | schematic, tone |
| Output offset | 3 sigma of 30 mismatch samples | -1.77 to +1.91 mV | within 15 mV | schematic, offset |
| OTA loop phase margin | worst phase, all corners | 91.9 degrees | at least 60 | schematic, loop |
| CM loop phase margin | worst phase, all corners | 98.1 degrees | at least 50 | schematic, loop |
| Bias start-up | after a 10 us ramp, all corners | 0 us | at most 2 us | schematic, startup |
| Supply power | clock running | 7.70 mW | at most 8 mW | schematic, power |
| Output noise | estimate from .noise of the held circuit | 583 to 659 uVrms over the corners | at most 300 uVrms (stretch) | schematic, noise |
| VCMI | tt / ss_cold / ff_hot | 0.930 / 0.959 / 0.896 V | | schematic, release |
| Tail margin at the release of CLR | worst OTA, all corners | 0.155 V | at least 0.1 V | schematic, release |
| Correction delay Td | all corners, supply and temperature | 31.9 to 33.1 ns | | schematic, clkgen (block run of each point) |
| Integrate / correct window | worst corner | 30.9 / 15.5 ns | at least 30 / 15 ns | schematic, clkgen |
| Td drift from the trim point | worst held point | +0.58 ns (tt, 1.62 V, -40 C) | within 0.5 ns | schematic, tddrift |
| Settling spare time | integrate / correct, full-swing tone, tt | 4.0 / 15.1 ns | at least 1 ns | schematic, tone |
| Charge gain of int1's C branch | tt / ss_cold / ff_hot | 1.4532 / 1.4687 / 1.4565 | 1.4355 to 1.4645 | extracted int1, slice_gain, commit e1c0db5 |

The noise figure takes the noise of each integrator's output, integrated from 1 kHz to 10 GHz in
.noise with the phases frozen at the end of its own phase, as a white sequence into that integrator,
and shapes it by the filter loop. It is an estimate, since ngspice has no periodic noise analysis.

The block benches were also run at the crossing corners by `make crossings` on commit a72989d (ss at
1.62 V and -40 C with res and cap high and with res and cap low, ff at 1.62 V and 85 C, ff at 1.98 V and
85 C with res and cap high). Every block worked at each of them.

| Block figure | ss_cold | ff, 1.62 V, 85 C | ss, res and cap low | ff, res and cap high |
|---|---|---|---|---|
| Td / correct window (ns) | 31.9 / 15.5 | 32.6 / 16.0 | 31.9 / 15.8 | 31.5 / 17.2 |
| OTA A0 (dB) / phase margin (deg) | 62.7 / 76.1 | 55.8 / 77.7 | 60.1 / 73.2 | 59.2 / 80.8 |
| CM loop phase margin (deg) | 78.8 | 78.2 | 75.8 | 82.2 |
| Bias output (uA) / start-up (us) | 14.3 / 0 | 26.1 / 0 | 19.4 / 0 | 20.6 / 0 |
| Tail margin at the release of CLR (V) | 0.155 | 0.161 | 0.151 | 0.146 |

## Curves

The step ringing at tt, code 16, with the samples taken 1 ns before p2 ends:

![Step ringing](ringing_tt.png)

f0 against the trim code at tt:

![Trim range](trim_tt.png)

The differential OTA loop of the integrators, broken at the OTA input behind the summing-node switch:

![Loop gain](loop_tt.png)

The plots are generated by `doc/plots.py` from the records of the whole run on a72989d (ringing, loop) and of the trim-range run on e1c0db5.

## Area

The drawn int1 slice (`layout/integ1.tcl`, `make layout`) measures 96,989 um2, of which the MIM array of
20 x 36 slots at a 6.7 um pitch, with a ring of dummies, takes about 255 um x 200 um. The macro with two
slices, the bias, the VCMI reference and the clock generator is estimated at 0.21 mm2. The plan's
budget of 0.06 to 0.08 mm2 of MIM for both slices is exceeded, because the capm spacing rules set the
slot pitch.

![int1 slice](integ1_layout.png)
