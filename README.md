# CHIBIQ

CHIBIQ is a trimmed switched-capacitor bandpass filter hard macro on SKY130 for the IF strip of a
low-power radio receiver. It is a fully differential second-order (Fleischer-Laker E-type) biquad centred
at 2.5 MHz, one quarter of its 10 MHz clock, with a Q of 20 and 0 dB peak gain. Both integrators are
three-phase gain- and offset-compensated (Shafeeu-91) integrators, whose holding capacitor cancels most
of the OTA's finite-gain error. The error left over is frequency-independent and is removed by a 5-bit
MIM trim on the integrating capacitors D and B, set from the TRIM pins.

```
            +--------------- E (unswitched) ----------------+
            |                                               |
            |   +------------ C (p2 sample, p1 transfer) ---+
            v   v                                           |
 VCM --> [ integ1: OTA, D + trim, Ch1 ] --V1--> A (p1 sample, p2 transfer)
                integrates in p1                    |
 INP/INN --> I (p1 sample, p2 transfer) --> [ integ2: OTA, B + trim, Ch2 ] --V2--> OUTP/OUTN
                                               integrates in p2
 CLK --> [ clkgen ] --> p1, p2, early phases p1e/p2e, correction windows p1k/p2k and complements
         [ bias_cgm: constant gm, start-up ] --> both OTAs
 TRIM<4:0> --> four trim arrays          CLR --> Y to VCMI, each OTA's outputs shorted
         [ vcmi_ref ] --> VCMI for the summing nodes of both slices
```

## Results

The figures below are from the schematic (transistor-level netlists of `ip/`, with junction areas and
estimated wire loads), simulated in ngspice 45 by `signoff` with the kit's models, in `.ci/run` on a
fresh clone of commit a72989d with an empty HOME. Rows not met or not built yet are listed in
`signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| f0_untrimmed, ringing f0 error at code 16 | -3 to 3 % | -0.25 | +0.94 | -0.04 | met |
| q, from the step ringing | 17 to 23 | 19.35 | 21.78 | 19.42 | met |
| f0_trimmed, held over 1.62/1.98 V and -40/85 C | -0.5 to 0.5 % | -0.26 to +0.31 | -0.40 to +0.94 | -0.08 to +0.19 | open, ss_cold fails at 1.62 V |
| passband_gain, 2.5 MHz tone, 0.78 Vpp out | -1 to 1 dB | +0.20 | | | met |
| trim_range_low, trim_range_high, trim_step | -3 %, +3 %, 0.25 % | -3.30 %, +3.35 %, 0.228 % | | | met (run named below) |
| offset, 3 sigma of 30 mismatch samples | -15 to 15 mV | -1.77 to +1.91 | | | met |
| ota_pm, worst phase of both integrators | at least 60 deg | 91.9 to 99.3 over the corners, lowest at ff_hot | | | met |
| cm_pm, worst phase of both integrators | at least 50 deg | 98.1 to 103.5 over the corners, lowest at tt | | | met |
| bias_startup, after a 10 us ramp | at most 2 us | 0 | 0 | 0 | met |
| power, 1.8 V, 27 C, clock running | at most 8 mW | 7.70 | | | met |
| noise (stretch), estimate from .noise of the held circuit | at most 300 uVrms | 583 to 659 over the corners | | | missed, stretch |
| tail_margin (own), at the release of CLR | at least 0.1 V | 0.175 | 0.155 | 0.186 | met |
| ycm_step (own), first period after CLR | at most 10 mV | 0.51 | 2.95 | 3.81 | met |
| integrate_window / correct_window (own), clock | 30 / 15 ns | 31.4 / 16.5 | 30.9 / 15.5 | 32.6 / 15.8 | met |
| td_lock (own), periods to lock Td | at most 5 | 4.03 | 4.55 | 4.02 | met |
| td_drift (own), Td at a held point less at the trim point | -0.5 to 0.5 ns | +0.58 at worst | +0.13 at worst | +0.36 at worst | open, tt 1.62 V -40 C |
| integrate_margin / correct_margin (own), tone settling | at least 1 ns | 4.0 / 15.1 | | | met |
| model_f0, hd3 (stretch), logic rows | | | | | not built |

The same run took 2823 s wall and 21476 s user CPU for `signoff run signoff/chibiq.toml` on 8 cores
and ended SIGNOFF FAIL, because the trim-range bench had not finished its 32 f0 runs within the
default 30 minutes. That bench now has 60 minutes. The trim-range figures above come from
`signoff sim signoff/chibiq.toml trimrange --corner tt` on commit e1c0db5. The drawn slice's
configuration `signoff/integ1.toml` did not run in that CI run, because make stopped at the first
failure. Its figures come from `signoff run signoff/integ1.toml` on commit e1c0db5:
DRC (KLayout and Magic) and LVS pass, the planted layout fault is caught by DRC, the slice measures
96,989 um2, and the charge gain of its C branch on the extracted netlist is 1.4532 at tt, 1.4687 at
ss_cold and 1.4565 at ff_hot, against 1.4355 to 1.4645 (open at ss_cold).

With the extracted int1 slice in place of the schematic slice, single ringing runs
(`signoff sim signoff/chibiq.toml ringing` with the slice's layout key set) gave f0 +0.19% and Q 18.00
at tt, +0.98% and Q 27.14 at ss_cold, and +0.18% and Q 22.48 at ff_hot. The extracted slice is not in
the filter's sign-off yet, because one f0 run with it takes 4 to 5 minutes of CPU and the whole run
would exceed CI's time.

The whole sign-off is far over its CPU goal of 200 minutes (358 CPU minutes). The clock generator's ramp
and replica chains and the VCMI reference roughly doubled the CPU of one f0 run against the first
circuit, which the shorter ringing record (2.01 us instead of 3.05 us) did not make up.

The block benches were run once at the crossing corners (slow and cold, fast and hot at 1.62 V, and
the passives against the transistors) by `make crossings` on commit a72989d. Every block worked there:
Td stayed between 31.5 and 32.6 ns, the OTA kept A0 of at least 55.8 dB and 73 degrees of margin, the
bias started at once, and the tail margin at the release of CLR stayed at least 0.146 V.

The transient benches start from ngspice's transient operating point, because the switched-capacitor
summing nodes have no DC path. CLR is held for the first 0.5 us so that every integrator starts from a
cleared state.

## Commands

Simulate the filter at tt (1.8 V, 27 C) and print f0, Q and the gain at f0:

    make sim

Run the measurement tests and the whole sign-off of every configuration in `signoff/`:

    make check

`make check` needs ngspice 45, the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy and pytest
(matplotlib for `doc/plots.py`), and `signoff`, the project's sign-off tool. The measurement code
needs no scipy, so none is installed. The last line of each sign-off run is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | input | 10 MHz sampling clock, 50% duty |
| VCM | input | common-mode reference, VDD/2 |
| INP, INN | input | differential input, 0.8 Vpp differential at most |
| OUTP, OUTN | output | differential output, valid at the end of p2 |
| TRIM4 to TRIM0 | input | trim code, 16 at mid range; f0 rises with the code |
| CLR | input | high clears both integrators |

The benches drive CLK through 50 ohm with 1 ns edges, INP and INN through 1 kohm each, VCM through
100 ohm, and TRIM and CLR through 1 kohm. Each output is loaded with 0.5 pF.

## Design

| File | Block |
|---|---|
| `ip/ota_fc.spice` | fully differential folded cascode, cascoded nfet_01v8_lvt input pair, gm 12.9 mS, A0 61 dB, 1.9 mA |
| `ip/cmfb_sc.spice` | switched-capacitor common-mode feedback on the whole output sink |
| `ip/bias_cgm.spice` | constant-gm beta multiplier with res_high_po and a capacitive start-up, outputs of 20, 20, 30 and 60 uA |
| `ip/vcmi_ref.spice` | VCMI for the summing nodes: a replica input device on a replica tail with a resistive margin, and a PMOS follower |
| `ip/clkgen.spice` | non-overlapping p1 and p2, early phases, correction windows after Td = 13/20 of the other phase, measured by a ramp every period |
| `ip/tgate.spice` | transmission gates of about 40, 150, 600 and 2500 ohm |
| `ip/trim_array.spice` | 5-bit binary array of 2 um x 2 um cap_mim_m3_1 units |
| `ip/integ1.spice`, `ip/integ2.spice` | one integrator slice each: OTA, CMFB, switches, hold load, D or B with two trim arrays, Ch, input capacitors |
| `ip/chibiq.spice` | the filter with the ports above |
| `layout/integ1.tcl` | the int1 slice drawn in Magic from the kit's generators |

The summing nodes run at VCMI, about 0.93 V at tt, 0.96 V at ss_cold and 0.90 V at ff_hot, which keeps
each input pair's tail at least 0.15 V above saturation. The right plates of A, C and I reset to VCMI and
Ch rests on VCMI, while the left plates transfer at VCM and the outputs sit at VCM. While CLR is high each
summing node is tied to VCMI and each OTA's outputs are shorted, so every capacitor already holds the
charge of the running filter when CLR falls.

The correction delay Td is a ratio of the clock, not an RC constant. In each phase a ramp capacitor falls
through 13 like current sinks during the other phase, and an auto-zeroed inverter stores the level it
reaches. In its own phase the same ramp falls through 20 sinks and trips at that level, so Td is 13/20
of the other phase, between 31.9 and 33.1 ns at every corner, supply and temperature. It locks within
five clock periods.

The capacitors are built from one 5 um x 5 um MIM unit (53 fF at tt), so the ratios do not move with
the MIM corner. The trim LSB is one 2 um x 2 um unit, whose ratio to D moves by about 5% between the
MIM corners because of its larger edge share.

| Capacitor | Units | Value at tt | Ratio |
|---|---|---|---|
| D, B | 105 + 15 trim LSBs at code 16 | 5.71 pF | |
| A | 143 | 7.59 pF | a = 1.329 |
| C | 156 | 8.28 pF | c = 1.450 |
| E, I | 6 | 0.318 pF | e = i = 0.0558 |
| Ch | 22 | 1.17 pF | Ch/D = 0.20 |

These ratios place the poles at fs/4 with Q = 20.4 before the OTA and switch errors, and give a peak
gain of +0.55 dB.

## Measurement and trim

`chibiq/fit.py` samples the differential output 1 ns before each p2 falls, ahead of the early phase
that samples it, and fits x[n] = a1 x[n-1] + a2 x[n-2] + a3 x[n-3] + k by least squares. f0 and Q come from
the complex pole pair, f0 = arg(z) fs / 2 pi and Q = arg(z) / (-2 ln |z|). The constant k keeps an
output offset from biasing the pole, and the third, real pole takes up a slow drift under the ringing.
The ringing bench steps the input 30 ns after CLR falls and fits 14 samples. A record shorter than 12 samples, a growing or non-oscillating record, and an
unparsable file are errors.

`chibiq/trim.py` runs the production trim at 27 C and 1.8 V. It measures f0 at code 16, takes the
common integrator gain error m = delta f0 / 1.32, moves the code by m over the LSB (0.162% of D), then
measures the neighbouring code on the side of the remaining error and keeps the better of the two.

## Repository

| Folder | Content |
|---|---|
| `ip/` | the circuit, one block a file |
| `benches/` | ngspice decks, the command benches (`trim.py`, `trimrange.py`, `loop.py`, `noise.py`, `tddrift.py`) and the crossing corners (`crossings.toml`) |
| `chibiq/` | measurement and trim code |
| `layout/` | the Magic script of the int1 slice and the merge of its extracted netlist |
| `tests/` | pytest tests; `tests/cases/` holds the inputs the project writes, `tests/faults/` the planted faults |
| `signoff/` | the sign-off configurations of the filter (`chibiq.toml`) and the drawn slice (`integ1.toml`), the locked limits and the pending list |
| `doc/` | datasheet, design review table and design failure notes |
