CHIBIQ design review
====================

The plan was reviewed before design work by reading it against the specification. Each finding below
gives the failing case, its severity, the fix taken and the test or run that covers it. A cover marked
*later* is not built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR1
     - In hold the feedback factor is 0.75 with about 2.2 pF on the output, so the loop crosses near
       500 MHz and a 700 ohm summing-node switch costs about 50 degrees of phase.
     - serious
     - A 5 pF MOS hold load is switched onto each OTA output in its hold phase, the summing-node switch
       is a 40 ohm transmission gate (R_on (Ch + C_X) under 0.1 ns), and the folding pole is placed
       above three times the highest crossover.
     - ``loop`` bench, rows ``ota_pm`` and ``cm_pm``, margins of both integrators printed for hold,
       integrate and correct. Whole run on commit 3849948, tt: hold 92.8 and 94.0 degrees (crossing
       156 and 166 MHz), integrate 108.5 and 110.8 degrees (49 and 53 MHz), correct 106.3 and 108.3
       degrees, common mode 90.2 degrees or more, A0 60.9 dB. ss_cold and ff_hot give 95.4 and 91.1
       degrees at worst. At ss_cold the crossings rise to 220 to 350 MHz, because the switch resistance
       isolates the capacitor loads.
   * - DR2
     - At ss with the MIM high, slewing plus seven time constants plus four correct-phase time
       constants needed 56 to 60 ns of a 46 ns phase.
     - serious
     - gm of 13 mS at gm/Id near 20, cascode branches of 0.3 mA, one unit capacitor shape, and a
       settling rule of slewing plus 6 tau for integrate and 3 tau for correct.
     - ``tone`` bench, which also reads the settling of both integrators against their windows in the
       last 2 us of a 0.78 Vpp tone at f0 (steps up to 0.55 V differential a phase). Whole run on
       commit 3849948, tt: the integrate part settles within 1 mV in 25.8 ns (int1) and 25.9 ns (int2) of
       a 28.0 ns window, measured up to 1 ns before the window closes; the correct part in 4.5 and 6.5 ns
       of 18.9 ns. Rows ``q`` and ``f0_untrimmed`` at every corner; ss_cold fails both and stands in
       ``signoff/pending``. The crossing runs are *later*.
   * - DR3
     - A current-starved correction delay follows VDD C / I rather than the OTA, so at ss, 1.98 V,
       -40 C it grew past the end of the phase and the correction vanished.
     - serious
     - The correction delay is taken from a delay line locked to the CLK period. The first circuit
       uses an open-loop delay set for tt.
     - ``clkgen`` bench (``make blocks``) prints the windows and gaps. At tt Td is 30.3 ns, the
       integrate window 29.1 ns, the correct window 18.3 ns, the p1/p2 gap 1.39 ns and the correction
       gaps 1.24 ns. The open-loop delay moves to 43.3 ns at ss_cold, where the correct window is
       4.4 ns, and to 23.4 ns at ff_hot, which repeats the failing case. The locked delay and its run at
       the 12 points of ``f0_trimmed`` are *later*.
   * - DR4
     - In the correct part X carries Ch and the OTA input capacitance C_X, so the gain error is
       -(Ch + C_X)/D mu, not -(Ch/D) mu.
     - moderate
     - The budget and the model use k' = (Ch + C_X)/D, with C_X from the OTA operating point.
     - ``model_f0`` row from the ``model`` bench at tt, where the model takes C_X from the OTA's own
       run and C scaled by the drawn slice's charge gain (-0.0278% against the transistors in the
       clean-clone run of fd9ab2b); ``tests/test_model.py`` compares the model at A0 = 100 and 316 with
       equation 5 of the first reference and the plan's pole equation.
   * - DR5
     - With a 40 dB floor on A0 the trim point and a held point could differ by 0.26% of f0, and a
       one-shot code choice lands up to 0.16% away.
     - moderate
     - A0 of at least 50 dB everywhere, and a trim that also measures the neighbouring code where the
       first lies more than half the smallest step from 2.5 MHz, and keeps the better.
     - ``f0_trimmed`` row at 12 points; A0 printed by ``loop``; code choice tested on synthetic f0
       values in ``tests/test_trim.py``.
   * - DR6
     - A trim register that resets to code 16 loses the production code at every power-up.
     - moderate
     - The register loads TRIM_IN on every CLK edge while CLR is high.
     - ``logicbench`` (row ``logic_bench``): after reset with TRIM_LOAD low the code equals TRIM_IN;
       the Icarus reset test fails on any unknown output. ``powerup`` rows ``powerup_code`` at every
       corner with the routed logic at transistor level.
   * - DR7
     - A trim code applied on a sampling edge steps V2 and can pass through code 0 or 31.
     - minor
     - A new code is applied only while CLR is high.
     - ``logicbench``: the code never changes while CLR is low, and the last edge of the clear loads
       nothing; planted fault ``trim_load_ignores_clr`` (5 failed checks in a copy, run by hand).
   * - DR8
     - CLR held 8 cycles releases before the bias has settled.
     - minor
     - CLR is held 32 cycles (3.2 us).
     - ``logicbench`` counts 32 cycles; ``powerup`` row ``powerup_clear`` at every corner.
   * - DR9
     - The MIM area was underestimated at 0.045 mm2.
     - minor
     - 0.06 to 0.08 mm2 in the budget.
     - Area of the drawn int1 slice, 101,490 um2 in ``signoff run signoff/integ1.toml`` on commit
       bf92468, so about 0.1 mm2 a slice.
   * - DR10
     - A cascaded second biquad on the same phases would sample the first while it holds.
     - minor
     - The fourth-order version runs its second biquad on swapped phases.
     - Fourth-order bench, when that version is built.
   * - DR11
     - The CPU budget of the acceptance run left out extraction and counted mismatch at three corners.
     - minor
     - A rebuilt budget, the code sweep as at most four ngspice runs, and one f0 run under 30 s of CPU.
     - CPU and wall time of the whole run, recorded in the README.
   * - R2.1
     - A two-coefficient linear prediction fitted to a 43 mV ringing on 2 mV of output offset reads f0
       about 1% low and Q near 12.7 (5 mV: 7% low), so the trim picks a code five steps high. The case
       held when the two-coefficient fit was run on that synthetic record.
     - serious
     - The fit predicts x[n] = p1 x[n-1] + p2 x[n-2] + k, with a constant term.
     - ``tests/test_fit.py`` (43 mV ringing on 15 mV and -15 mV offsets returns the known f0 and Q).
   * - F1
     - At ss_cold the right plates reset to VCM left each input pair's tail in triode, and the two
       integrators latched in common mode (f0 -9.3%, Q 3.2).
     - serious
     - The summing nodes run at VCMI from ``vcmi_ref`` (replica input device on a replica tail, with a
       follower), the right plates of A, C and I reset to VCMI, and the CMFB acts on the whole sink.
     - ``release`` bench, rows ``tail_margin`` and ``ycm_step`` at every corner; rows ``f0_untrimmed``
       and ``q`` at every corner.
   * - F2
     - The open-loop correction delay was 42.8 ns at ss_cold, leaving a 5.3 ns correct window.
     - serious
     - Td is 13/20 of the other phase, set by a ramp through like sinks and an auto-zeroed sense
       inverter, with the logic delay cancelled by a replica path.
     - ``clkgen`` bench, rows ``integrate_window``, ``correct_window`` and ``td_lock`` at every corner;
       ``tddrift`` bench, row ``td_drift`` at the 12 held points (missed by 0.10 ns at tt, 1.62 V,
       -40 C in the whole run of 5b58ae7, listed in ``signoff/pending``); fault ``short_extra_sinks``.
   * - F3
     - A clear that shorts D and B holds Y at VCM while the right plates reset to VCMI, so each
       period pumps charge from VCMI and the correct window cuts the pair off.
     - serious
     - While CLR is high each summing node is connected to VCMI and each OTA's outputs are shorted.
     - ``release`` bench, row ``ycm_step``: met on the schematic slice, missed with the extracted int1
       slice (24 to 51 mV in single runs after 5b58ae7) while the drawn clear lines ran beside the CMFB
       control, and met once they were moved (3.1 to 5.5 mV in the whole run on commit ac2f56a).
   * - F4
     - One held point at ff_hot sat at +0.49%, leaving no room for the extracted slice.
     - moderate
     - Td no longer drifts with the process, and the left-plate transfer gates of C and A are 40 ohm
       gates, because a 150 ohm gate at mid-supply left the integrate part unsettled at ss, 1.62 V. In the
       whole run on commit 5b58ae7, with the extracted int1 slice, the held f0 spans -0.12% to +0.47% at
       tt, -0.03% to +0.15% at ff_hot and -0.45% to +0.73% at ss_cold, so ss_cold misses at 1.62 V,
       85 C and the 0.3% target is met only at ff_hot.
     - Row ``f0_trimmed`` at 12 points, listed in ``signoff/pending`` with three attempts.
   * - F5
     - One f0 run took 114 s of CPU and the whole run 243 CPU minutes.
     - moderate
     - The record is 2.01 us instead of 3.05 us, with f0 within 0.001% and Q within 0.002 of the long
       record at tt, and 1.51 us since the fit takes 10 samples from the period of the step, with f0
       within 0.0020% and Q within 0.018 of 12 samples from the next period at the three corners, tt's
       held points and trim codes 0 to 18. The extracted slice's fingers
       merge into the schematic's 151 MOSFETs. The trim at 27 C and 1.8 V runs once a process instead
       of once a held point, and so does tddrift's clock generator run at the trim point; the ringing
       bench at tt shares its run with the trim point and the model, and the clock generator bench its
       runs with tddrift. The clock
       generator bench runs at a 100 ps maximum step, the offset averages four samples in a 1 us record
       and the tone starts at twice its amplitude in a 6 us record. The sign-off runs at reltol = 1e-4
       with KLU, which moved ringing f0 by at most 0.005% and Q by at most 0.012 from 5e-5 at tt,
       ss_cold and ff_hot, and the tone's margins by at most 0.35 ns; the offset runs at 1e-3 and the
       power at 5e-4, both with device bypass, the power-up at 5e-4 with bypass (f0 within 0.09%
       against its 3% row) and the tone at 5e-4 (margins 0.6 ns lower). The trim range forks its 32
       runs from one start simulated to 0.45 us, with f0 within 0.0035% of whole runs at the codes
       checked, and the trim
       measures a neighbouring code only where the first lies more than half a step from 2.5 MHz.
       Gear integration, a higher iteration limit, looser trtol, abstol and chgtol, device bypass in
       the ringing, reltol = 2e-4 in the trim range, four codes a trim-range record and a start from a
       saved state were tried and not kept (design failure notes). The whole run on commit
       bf96ae3 took 4248 s wall and 401 CPU minutes in its sign-off (679 on ac2f56a), so the goal is not
       met (listed in ``signoff/pending`` as ``ci_time``).
     - CPU and wall time of the whole run, recorded in the README.
   * - F6
     - A slow drift under the ringing is read as extra damping by a two-pole fit.
     - minor
     - The fit has a third, real pole beside the pair.
     - ``tests/test_fit.py``: drifts of 10 to 30 mV under a Q = 20 ringing return Q within 0.01%, where
       the two-pole fit reads Q below 17.
   * - F7
     - The clocking text named VCM for the Ch plate and the right-plate switches.
     - minor
     - Both switches go to VCMI in both slices.
     - ``ip/integ1.spice``, ``ip/integ2.spice``; the drawn slice passes LVS against them.
   * - G1
     - At ss, 85 C the held f0 follows the supply (+0.99% at 1.62 V, +0.20% at 1.98 V, code 16), and
       int2's X decays more slowly through the integrate part than the loop bench's crossover gives.
     - serious
     - Not mended. Scratch runs put the cause on the gate drive of the switches: a 1.98 V swing on the
       clock lines of int2 or int1 alone takes 0.5% to 0.6% off at 1.62 V, and the clock generator alone
       on 1.98 V leaves 0.07% of the schematic's 0.62% between the supply ends, while the OTA's supply
       leaves it unchanged. The slow part is int2's integrate-part settling (7.7 ns at 1.62 V against
       4.8 to 5.9 ns), which Ch stores as if it were the OTA's error. The sampling gates of C and A at
       mid-supply are its largest share: either one as a 40 ohm gate takes the spread to 0.46%, but
       lifts Q by 2 to 3, so a mend needs E and the model to move with it (design failure notes).
     - Rows ``f0_trimmed`` and ``f0_held`` (0.3%) at the 12 held points, and ``settle_drift``, int2's
       OTA input at the end of the correct window per output step at each held point less at the trim
       point, read from the trim bench's own runs; all three listed in ``signoff/pending``.
   * - G2
     - The whole run sits near CI's time limit.
     - serious
     - The settling row reads the trim bench's held and trim-point runs, with int2's X added to the
       ringing record, and no f0 run is added. The release bench now stops one period after the
       release (0.6 us instead of 0.8 us), as it runs at the 12 held points.
     - CPU and wall time of the whole run and the CPU of each bench, in the README; ``ci_time`` in
       ``signoff/pending``.
   * - G3
     - ycm_step and tail_margin were judged at three corners only; ycm_step is 13.6 mV at ss, 85 C,
       1.62 V.
     - moderate
     - Both rows also run at the 12 held points. VCMI's recovery is mended: while CLR is high,
       ``bias_cgm`` adds 180 uA of pull-up and ``vcmi_ref`` 18 more follower fingers at the same
       current density, both cut off by their gates out of CLR, so VCMI recovers four times as fast to
       the same level and its impedance in the filter's periods is unchanged. Release runs at the 12 held
       points give 0.57 to 6.69 mV, and 2.69 mV at ff with res and cap high (design failure notes).
     - Rows ``tail_margin_held`` and ``ycm_step_held`` (release bench at the 12 held points); the
       release bench of ``benches/crossings.toml`` for the crossing corners (``make crossings``).
   * - G4
     - Q, the trim step and the trimmed f0 at tt stand within 5% of their limits.
     - moderate
     - The trim steps are explained bit by bit from the drawn slice's couplings of the trim bottom
       plates to both summing nodes (``doc/trim_weights.py``); bit 2 was 2.5% heavy and bit 1 2.4% light,
       because the summing-node tracks ran over the bottom plates' tracks. The trim channel now routes
       the summing nodes apart from them (bit weights within 0.7% of binary), and the largest step fell
       from 0.2465% to 0.2345% in the whole run of 834c04e. The trim unit is now 1.91 um instead of
       2 um, which brings the largest step to 0.2174% with a range of -3.10% to +3.12% in the whole
       run of 3437f41. Q is not centred: the spread is the drawn slice's (1.7 on the schematic, 4.3
       drawn) and the gate drive's at ss, -40 C, 1.62 V; array channels ordered by side meet 18 to 22
       but move the transistor f0 from the model's, past model_f0's 0.3% (design failure notes).
     - Rows ``q_centred`` (18 to 22), ``trim_step_tight`` (0.22%) and ``f0_held`` (0.3%);
       ``q_centred`` and ``f0_held`` listed in ``signoff/pending``; ``tests/test_trim_weights.py``.
   * - H1
     - At ss, 1.62 V a transmission gate at VCM or VCMI has 0.1 to 0.2 V of overdrive, and the held f0 at
       ss, 85 C moved by 0.62% (schematic int1) and 0.77% (extracted) between the supply ends.
     - serious
     - C's and A's sampling switches are bootstrapped nfets (``bootsw``), and every switch at VCM or VCMI
       is an nfet on one of ten boosted lines (``clkboost``), both slices, int1 drawn again. At ss, 85 C,
       code 16, the schematic int1 reads +0.083% and +0.060% at 1.62 V and 1.98 V, and the extracted
       int1 +0.136% and -0.139%: the drawn slice's charge gain still settles more slowly at 1.62 V, with
       the lines' drive (design failure notes). At the 1.98 V points the bench reads up to 2.009 V across
       one device of the switch (xgd1) and, with the line's xmid widened to 4 um, up to 1.993 V across one
       of the line (xtg, across the boot capacitor), where the limit is 1.98 V.
     - Rows ``boot_ron``, ``boot_vgs``, ``boot_vgs_high``, ``boot_stress``, ``line_edges_rise``,
       ``line_edges_fall`` and ``line_stress`` (``benches/bootsw.sp`` at the 12 held points), the planted
       fault ``boot_charge_wrong_phase``, ``f0_trimmed`` and ``f0_held``; ``boot_stress``,
       ``line_stress`` and ``f0_held`` listed in ``signoff/pending``.
   * - H2
     - Ch's plate switch opened on the Y-X gate's edge.
     - serious
     - The clock generator makes p1ce and p2ce, which lead p1c and p2c through an RC lag inside the Td loop,
       and Ch's plate switch runs on their lines. With the poly lag the lead spans 0.43 ns (ff_hot) to
       0.998 ns (ss_cold); the n-diffusion lag that held 0.52 to 0.98 ns left operating points unsolved
       (design failure notes).
     - Rows ``ce_lead``, ``ce_lead_late`` and ``ce_after_k`` at the three corners (``benches/clkgen.sp``);
       the held points of ss and ff were run once (design failure notes); ``settle_drift``; ``ce_lead``
       listed in ``signoff/pending``.
   * - H3
     - Q was set by settling and injection residues (18.0, 22.3 and 17.9 at tt, ss_cold and ff_hot).
     - serious
     - With the constant-drive switches the extracted filter's Q spans 0.64 over the corners at code 16.
       E and I were lowered to four array units and two 4.6 um units, e = 0.0531, which centres Q near 20.5.
     - Rows ``q``, ``q_centred`` and ``q_held`` (18 to 22 at the 12 held points, from the trim bench's
       held runs).
   * - H4
     - VCMI is kicked by 24 pF of right plates every period while Ch rests on it.
     - moderate
     - Ch's plates rest on vcmiq, a copy of VCMI with its own follower and 8 pF. Its move within a period is
       still 12 to 25 mV, set by the common-mode steps of X that Ch's own plates carry, not by the right
       plates (design failure notes).
     - Row ``vcmiq_move`` (0.2 mV) at the 12 held points, from the trim bench's held runs; listed in
       ``signoff/pending``.
   * - H5
     - The noise figure leaves out the sampled kT/C noise and Ch's share.
     - moderate
     - The datasheet says what the .noise figure counts and gives a hand estimate of the sampled terms
       (about 320 uVrms from the sampling capacitors and up to 1.1 mVrms from Ch).
     - The datasheet's section Output noise.
   * - H6
     - The schematic ringing at tt, 27 C, 1.62 V did not finish within 30 minutes.
     - minor
     - Rerun on one thread, it finished in 698 s of CPU with the review's figures, so it was slow, not
       stalled. With the constant-drive switches the same run takes 175 s.
     - Design failure notes, section Slow schematic ringing at tt, 27 C.
   * - H7
     - The plain decks ran ngspice on two OpenMP threads.
     - moderate
     - ``set num_threads=1`` is the first line of every deck's control block; the command benches write
       it in their ``.spiceinit``.
     - The README's CPU table from the whole run.
