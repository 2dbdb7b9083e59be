Design review
=============

The plan was reviewed before any circuit existed, by readers who had only the
specification and the plan and who worked concrete cases by hand. A second
reading of the plan and the specification added the cases P1 to P5 (named
S1 to S5 in earlier versions of this table), the review of the revision
after the first build added V1 to V5, the review of the repair that raised
the comparator's input level added W1 to W9, and the review of the
supply-slew detector and the macro added S1 to S4. The table keeps
each case, its severity, the fix, and the test or run that covers it. "Not
covered yet" means that no run of the project exercises the case. Figures
marked "extracted" come from ``signoff run signoff/models.toml`` (``make
corners``) with every cell extracted from its layout, run on 2026-12-26;
the planted faults are those of ``signoff run`` on both configurations.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - serious
     - TRIM held in a register that RST_N clears. A die whose untrimmed
       release lies above 1.65 V never boots, and a trimmed die cycles
       between its two thresholds during a sag.
     - Integration rule: TRIM comes from storage that RST_N never clears,
       valid from VDD = 0.9 V (P1 removed the cold-start register from the
       rule). Code 00000 is the centre of the range.
     - ``function_typ`` and ``function`` (cycle bench at code 00000, every
       corner); the rule is stated in the README and in the datasheet.
   * - R2
     - serious
     - Below the reference's working voltage vref collapses and reads as
       "supply good"; a dip to 0.7 V leaves filt charged with nothing to
       discharge it.
     - NMOS clamp on filt, gated by ``ready_n``. ``ready_n`` is a current
       comparator: a replica of the comparator's tail and input device pulls
       it down against half a mirror unit and a low-VT keeper, and the pull-down
       is open while the loop is off (P2, P5).
     - ``hold_fast``, ``hold_slow``, ``low_supply``; project rows
       ``dip_assert`` and ``dip_hold`` (dips to 0.7 V, every corner).
       ``dip_hold`` and ``low_supply`` are met; ``dip_assert`` is open
       (extracted: 1.64 µs at tt, 2.02 µs at ss_cold, 1.40 µs at ff_hot,
       see W2).
   * - R3
     - serious
     - Load mismatch moves the hysteresis by about ±14 mV across seeds.
     - Loads at a high inversion coefficient, drawn common-centroid.
     - ``hysteresis`` (extracted: 36.9 to 40.0 mV, met); project row
       ``hysteresis_seeds`` (extracted: 32.5 to 44.0 mV, met, see W1). The
       loads are drawn as a cross-quad.
   * - R4
     - serious
     - Uneven mid-scale step from switch resistance and unit mismatch.
     - s = 0.785 %, units 1.41 µm wide, ΣRon(bits 0–3) − Ron4 kept near
       zero by the switch widths and the segment order.
     - ``trim_step``, ``trim_span`` (divider bench, every corner), met;
       project row ``trim_step_seeds`` (ten seeds at every corner), met on
       the extracted divider: 0.783 to 0.799 % (see V5). The planted fault
       ``trim_bits_reversed`` (trim pins wired in reverse order) gives a
       largest step of 18.7 % at every corner and is caught by
       ``trim_step``.
   * - R5
     - serious
     - pfet_01v8 thresholds near −1.06 V cut off the tail at 1.40 V, slow
       and cold.
     - Short-L PMOS (0.2 to 0.25 µm) for every device that carries
       headroom; vref low.
     - ``assert_time`` (extracted: 1.31 µs at ss_cold, met) and
       ``startup``; the crossing runs of ``make crossings`` (see V2 and the
       crossing record).
   * - R6
     - serious
     - A res_xhigh_po bias resistor hides its temperature coefficient in
       ngspice.
     - The bias resistor is res_high_po.
     - ``vth_fall_trimmed`` at −40 and 85 °C.
   * - R7
     - serious
     - Figures that pass on a broken monitor (step from an asserted state,
       a dead loop "within 2 %", a release on the first edge, a noise run
       without ripple).
     - Every bench prints a figure only when its precondition held.
     - Bench definitions; measurement tests in ``tests/test_measure.py``,
       ``tests/test_model_params.py`` and ``tests/test_post_startup.py``.
       The planted fault ``startup_kick_grounded`` (gate of the kick MS5 on
       VSS) moves the startup figure from 1.11 to 1.80 V at tt and leaves
       no loop current at ss_cold, so that run prints no figure;
       ``startup`` catches it.
   * - R8
     - minor
     - τ spans 160 to 380 ns in silicon.
     - Rows must hold over that range.
     - ``make tau``: step, noise and dip at every corner with the filter
       resistor scaled by 0.87 and 1.18, outside CI; the figures are in
       ``doc/crossings.md`` (the step at ss_cold takes 1.33 µs at
       × 1.18). Row ``filter_tau`` of the drawn deglitch cell: 0.215 to
       0.356 µs.
   * - R9
     - minor
     - The trim reaches 1.54 V only from 1.375 to 1.750 V.
     - Design centre 1.55 V; function rows hold 1.380 to 1.725 V.
     - ``function_typ``, ``function``.
   * - R10
     - minor
     - Errors in the threshold budget.
     - Budget rewritten.
     - ``vth_fall_trimmed``.
   * - R11
     - minor
     - A code search at every temperature costs too much CPU time.
     - Code from one 27 °C ramp and the trim law, with the code and its
       neighbour across 1.54 V confirmed.
     - The trim bench: six transients a run at −40 or 85 °C, four at
       27 °C.
   * - R12
     - minor
     - One threshold-difference pair gives about 0.10 V, or 0.18 V with a
       PTAT term.
     - vref from three stacked threshold-difference stages with the loop's
       PTAT term, 0.42 V (W1). The startup bench's window for the settled
       vref is 0.38 to 0.46 V.
     - ``startup``; ``vref`` of the reference alone (extracted: 0.4147 to
       0.4288 V). The planted fault ``follower_width_transposed`` (output
       followers MN16a..i at W = 7.2 µm for 2.7 µm) puts vref at 0.450 to
       0.459 V and is caught by ``vref`` and by ``model_vref``.
   * - P1
     - serious
     - A register cleared at a cold start holds 00000. A die with an
       untrimmed falling threshold of 1.70 V then needs 1.73 V to release
       and never boots at 1.65 V.
     - The cold-start register was removed from the integration rule.
       TRIM must come from fuses or from latches loaded from non-volatile
       storage by hardware that does not depend on RST_N, valid from
       VDD = 0.9 V.
     - README integration rule. No run can cover it, because the storage is
       outside the IP.
   * - P2
     - serious
     - With the reset released, a sag held at 1.1 V, −40 °C starves the
       comparator tail while the bias loop still runs, so a mirror of the
       loop current keeps ``ready_n`` low and RST_N may stay high.
     - ``ready_n`` is pulled down 1:1 by a replica of one tail unit in series
       with one input device of the pair (same W and L, gate at vref),
       against half a mirror unit, so it rises once the replica carries less
       than half its current. The first replica, a short input device and a
       4:1 pull-down, did not: held sags at 0.7 to 0.9 V left RST_N high
       (see the design failures).
     - Sags held at 0.9 to 1.4 V in the dip bench, every corner
       (``dip_assert``): every sag asserts, at ss_cold within 1.28 to
       2.02 µs of the start of the fall (extracted); the row is open by
       17 ns on the sag to 1.4 V (see W2).
   * - P3
     - serious
     - A false early release on slow power-up also moves the 1 mV/µs
       reference ramp, so the hold rows pass.
     - The rising threshold comes from a ramp that turns back just below
       the falling threshold; no figure unless it lies 20 to 50 mV above
       it; RST_N must stay low from 0.9 V on the reference ramp.
     - ``hold_fast``, ``hold_slow`` (powerup bench).
   * - P4
     - serious
     - Step and noise at code 00000 test a margin that the trimmed part
       does not have.
     - Both benches first run the production trim at 27 °C for the same
       process corner and fail when it fails. The powerup and dip benches do
       the same, because the part never runs at another code (R1).
     - ``assert_time``, ``noise_immunity``, ``hold_fast``, ``hold_slow``,
       ``dip_assert``, ``dip_hold``.
   * - P5
     - serious
     - A pull-up of a few nA has no current at 0.9 V, ss −40 °C, so the
       clamp never turns on after a sag to 1.0 V.
     - The pull-up is half a standard-VT mirror unit, which conducts whenever
       the loop runs or the start-up kick pulls pbias low, plus a keeper of
       two pfet_01v8_lvt of L = 20 µm in series with the gate at pbias
       (8 to 46 nA over the corners and temperatures), which still conducts
       at 0.7 V, ss −40 °C. The clamp is nfet_01v8_lvt so it turns on there
       too. An earlier always-on low-VT pull-up with the gate at VSS carried
       0.18 to 0.42 µA, as much as the replica, and was removed.
     - Sags held at 0.9 and 1.0 V and dips to 0.7 V in the dip bench
       (``dip_assert``): all assert, the slowest dip after 1.47 µs (1 µs
       fall, ss_cold, extracted). The keeper was later replaced by the
       steering device of W2.
   * - V1
     - serious
     - A pull-up of ``ready_n`` with its gate on a rail spans 700× in
       current from ss at 0.7 V to ff at 1.98 V, so it either holds reset
       at ff_hot or leaves a dip unasserted at ss_cold.
     - Pull-up of res_xhigh_po, 6.6 MΩ in twelve segments (0.27 µA at tt),
       in the deglitch cell. The ready detector takes a quarter loop unit
       (half with ``ready_n`` high) from the replica current and mirrors the
       rest 8:1, so its trip no longer depends on the resistor.
     - ``low_supply`` (extracted: RST_N at most 0.101 of VDD from 0.4 V to
       the release, met); ``dip_assert`` (extracted: the 10 ns dip to
       0.7 V asserts after 1.01 µs and the 1 µs dip after 1.47 µs at
       ss_cold).
   * - V2
     - serious
     - pfet_01v8_lvt at L = 0.35 µm conducts 0.3 to 0.6 µA with its gate at
       VDD at ff 85 °C.
     - Every low-VT PMOS that sets a current has L ≥ 1 µm; switches and
       start-up pull-ups stay standard-VT. The tail's copy ratio at ff_hot
       is 1.28 (written beside the tail).
     - ``hysteresis`` at ff_hot (extracted: 36.9 mV, met);
       ``assert_time`` at ss_cold (1.31 µs, met).
   * - V3
     - serious
     - The follower's drain on VDD alone moves vref by more than 2 % from
       1.35 to 1.8 V.
     - NMOS cascode on the followers' drains with a loop-biased gate, a
       wide-swing cascode on MP1 and a cascode on the MN2 drains. Line
       sensitivity of vref from 1.30 to 1.98 V with the three stages: 1.33
       to 1.79 mV/V (extracted reference alone, row ``vref_line``).
     - ``startup`` (extracted): 1.11, 1.21 and 1.08 V at tt, ss_cold and
       ff_hot, met, with MS9 draining vref through the diode MS10 during
       the start-up kick and the 100 µs ramp at 50 ns steps (design
       failures).
   * - V4
     - serious
     - The spread of the hysteresis goes as σ(ΔI/I) / (β − 1); at 0.14 a
       3σ die lands outside 20 to 50 mV.
     - Pair of pfet_01v8_lvt W = 8, L = 8 µm (two a side), cross-quad
       loads at β = 1.068, sinks that take half of each side's current.
       The ratio reached is 0.52 to 0.61 at 12 µm² a load, and the loads
       were then halved in area for the step row.
     - ``hysteresis_seeds``, met after W1 raised the input level
       (extracted: 32.5 to 44.0 mV over ten seeds at −40 and 85 °C).
   * - V5
     - serious
     - Four times the unit area still leaves 42 % of dies with a step over
       0.8 %.
     - The 31 switched units are res_xhigh_po W = 5.73, L = 66.9 µm in an
       n-well tied to VDD, s = 0.778 %; the fixed units stay W = 1.41,
       L = 16 µm. The segments are interleaved in a mirror-symmetric column
       order with dummies at both ends.
     - ``trim_step_seeds`` (extracted divider: 30 of 30 seeds at most
       0.799 %), ``trim_span`` (12.06 %), ``divider_step`` and
       ``divider_span`` on the extracted divider alone; ``divider_pole``
       for the MIM compensation of the raised ratio (W1).
   * - W1
     - serious
     - Hysteresis 10.7 to 101 mV over 30 seeds and 49.9 mV at ss, 85 °C
       with vref at 0.14 V, where the input hysteresis was 3.6 mV and every
       millivolt of load mismatch counted 11 times at VDD.
     - vref raised to 0.42 V (three stacked threshold-difference stages,
       k about 3). Loads of nfet_01v8_lvt, diode W 4.1 and cross W 4.265 µm,
       each two L 7.75 µm in series (64 µm², β = 1.040), drawn as a
       cross-quad; sinks removed. The loads run at IC 8 rather than 20: at
       IC 16 the high side sat at 0.72 V at ff 85 °C and the pair ran out
       of drain headroom (design failures). The crossings ss at 85 °C and
       ff at −40 °C are rows.
     - ``hysteresis_seeds`` (extracted: 32.5 to 44.0 mV over ten seeds at
       −40 and 85 °C, met), ``hysteresis_crossings`` (36.9 to 41.3 mV) and
       ``vth_fall_crossings`` (1.532 to 1.553 V) at ss_cold and ff_hot over
       −40 and 85 °C, met; ``make mc`` (30 seeds, doc/mismatch.md);
       ``input_hysteresis_seeds`` on the comparator alone (5.9 to
       10.7 mV).
   * - W2
     - serious
     - 13 mV of overdrive after the step to 1.40 V (1.93 µs at ss_cold),
       and the dip to 0.7 V asserting after 3.07 µs.
     - Overdrive of about 38 mV from the raised input level; ten tail units
       of 211 nA for the loads' slew; the ready replica at the pair's
       density with a steering device that sends its current into
       ``ready_n`` once pbias falls below vref.
     - ``assert_time`` (extracted: 1.31 µs at ss_cold, met, under the
       1.5 µs aim); ``dip_assert`` (extracted: 1.64 / 2.02 / 1.40 µs at
       tt / ss_cold / ff_hot), open by 17 ns on the sag held at 1.4 V,
       which only the comparator detects; ``make tau`` (doc/crossings.md).
   * - W3
     - serious
     - RST_N at 0.65 of VDD from 0.4 to 0.65 V at ss, −40 °C with one kit
       inverter as its load.
     - Low-VT pull-down M9 (nfet_01v8_lvt W 1, L 0.5 µm) gated by the
       Schmitt output, and 30 fF of MIM from RST_N to VSS, which was needed
       at ss −40 °C against the 2 fF from RST_N to VDD.
     - ``low_supply`` with the inverter alone on 1, 10 and 100 µs ramps
       (extracted: at most 0.101, met); ``low_supply_output`` on the
       output block alone (at most 0.103).
   * - W4
     - serious
     - Seed 18 at −40 °C printed no figure: ngspice settled the filter
       resistor in a false operating point with filt at 4.9 kV.
     - Every transient starts from 0 V with uic; a saved node outside the
       rail bound (W8) fails the run as a simulation error naming the node.
       A whole-monitor deck that leaves the rails, or aborts on a vanishing
       time step, is run again with its largest step at a tenth and a
       fortieth of its print step, and the first attempt is noted.
     - ``tests/test_rails.py`` (a garbled record and an out-of-rail record
       fail, a fast fall with filt above VDD passes, a vanishing time step
       is told from other failures); ``make mc`` with seed 18 at −40 °C:
       trimmed threshold 1.5344 V, hysteresis 39.0 mV (run of 2026-12-26,
       doc/mismatch.md).
   * - W5
     - serious
     - No planted fault moved a figure of the model.
     - Project row ``model_vref`` on the vref that the model bench measures
       on the reference block, with the circuit fault
       ``follower_width_transposed`` declared against it.
     - ``model_vref`` (extracted: 0.414 to 0.429 V, met); with the fault
       0.448 to 0.458 V at every corner, caught, while the model still
       follows the transistors.
   * - W6
     - serious
     - vref on a bare resistor node fell below VSS on a 10 ns step and took
       1.7 µs to recover.
     - vref is the source of the third stage's output followers, whose
       current rises as vref is pulled down.
     - ``vref_recovery`` of the reference bench, a 10 ns step from 1.8 to
       1.40 V with the comparator's and the replica's gates as load
       (extracted: 0.121 / 0.133 / 0.115 µs, at most 0.2, met);
       ``assert_time`` at ss_cold (1.31 µs).
   * - W7
     - serious
     - Loads of 25 µm² give σ(β) / (β − 1) of 0.10 to 0.19 at vref = 0.42 V.
     - 64 µm² a load device at 1.07 µA.
     - ``hysteresis_seeds`` and ``input_hysteresis_seeds`` (see W1).
       ``make mc`` (30 seeds): no seed leaves 20 to 50 mV, but the
       hysteresis has σ = 4.1 to 4.3 mV at each temperature, above the
       2.3 mV that the ±8 mV budget for 3.5σ allows, so that budget is not
       met (doc/mismatch.md).
   * - W8
     - serious
     - A rail check against the instantaneous VDD voids the dip runs, where
       filt sits above VDD after a fast fall by design.
     - Saved nodes are bounded by −0.5 V and the deck's highest source
       voltage + 0.5 V.
     - ``tests/test_rails.py`` (the record of a fast fall with filt above
       VDD passes); every dip run of ``dip_assert``.
   * - W9
     - minor
     - vref above about 0.42 V starves the tail at VDD = 1.40 V, ss −40 °C.
     - vref window 0.40 to 0.44 V.
     - ``vref`` of the reference alone (extracted: 0.4147 to 0.4288 V,
       met); ``assert_time`` at ss_cold (1.31 µs).
   * - S1
     - serious
     - A pfet_01v8_lvt sensing the slew with its body on the RC copy cannot
       separate a detected fall from a quiet one at ss −40 °C and ff 85 °C.
     - n-well on VDD, the trip a current against a res_xhigh_po pull-down,
       τ between 0.3 and 1 µs.
     - Not covered yet: the supply-slew detector is not built (listed in
       signoff/pending).
   * - S2
     - serious
     - The macro's falling-threshold row cannot catch a vdiv-beside-cs_out
       fault, and coupling into vref is never judged on the macro.
     - A hysteresis row on the macro at code 00000; the planted fault is
       vref beside cs_out or a VDD strap, against that row.
     - Not covered yet: the macro is not built.
   * - S3
     - minor
     - The top holds ideal wire-load capacitors, so it cannot be the macro's
       schematic for LVS.
     - A second top with the same ports and no wire loads is the macro's
       schematic.
     - Not covered yet: the macro is not built.
   * - S4
     - minor
     - ngspice drops the temperature coefficient of res_xhigh_po, so a
       stretcher of it that passes at ff_hot can fail on the die.
     - Stretcher sized with that margin, or timed with res_high_po; the slew
       cell joins ``make tau``.
     - Not covered yet: the supply-slew detector is not built.
