.. ----------------------------------------------------------------------------
.. design_review.rst      review findings of the kobolt plan
.. ----------------------------------------------------------------------------

======================
Kobolt design review
======================

1 Findings
==========

The plan was reviewed by working concrete cases through it at the worst
corners before any circuit was designed. The table below keeps each fault that
was shown, its severity, the fix and the run or test that covers it. DR-1 to
DR-10 come from the first review of the plan, DR-11 to DR-13 from a second one,
DR-14 to DR-18 from the review of the plan as revised from the first cut's
figures, DR-19 to DR-28 from a review of the drawn and signed design, and
DR-29 to DR-33 from a review of the plan for large signals and for drawing the
remaining blocks, and DR-43 to DR-47 from a review of the landed design after
the large-signal work. The top cell that DR-33 also names is drawn, and its
rows run on the extracted top in signoff/kobolt_top.toml.
Each fix is in the circuit or the bench named, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR-1
     - high
     - A plain 1:32 mirror sees 0.55 V on its reference and 1.0 V on M3, so M3
       carries 1.96 to 2.27 mA at tt and the supply current exceeds 2.2 mA.
     - The reference is cascoded exactly like M3 (kobolt_gm).
     - idd row. The kobolt_gm block deck prints I(M3) over 32 ibias on the
       extracted cell at each corner of the core configuration, and the gain
       bench prints it as m3_ratio where kobolt_gm is simulated as its
       schematic.
   * - DR-2
     - high
     - The paper's closed forms assume a DC tail current and drains at AC
       ground. Kobolt's pair carries no DC current, is in triode and sees the IF
       load at cs, so a copied model reads 1.5 to 2.5 dB high.
     - The model solves kobolt's own periodic node equations and keeps the
       closed forms as limits.
     - kobolt/model.py with tests/test_model.py: the memoryless limit with a
       DC tail current, hard switching against gm3 (2/pi) sin(pi eta) RL, and
       square-wave switches against the paper's fast-settling limit. The
       model_cg row at every corner (0.19 to 0.35 dB in the design run).
   * - DR-3
     - medium
     - At ss, 85 C and 1.62 V the on switch reflects 133 ohm per kohm of RL
       back to cs, and with a low impedance at d only 55 to 79% of the RF
       current reaches the pair.
     - M3 is cascoded, M4 is long, and the gain chain is budgeted with the
       reflected load at eta = 0.27.
     - cg row at every corner on the extracted core, and the |Z_d| row of
       kobolt_gm. The gain bench prints k where kobolt_gm is simulated as its
       schematic.
   * - DR-4
     - medium
     - The gate-drain capacitance of a switch carries about 38 uA at the LO
       slope, above 10% of the peak conduction current, so eta read from the
       drain current alone comes out near 0.4 to 0.5.
     - Each eta case runs with the drains at +10 mV and at 0 V, and the
       difference of the common-source currents is measured.
     - Unit tests of the eta measurement with a 90 degree capacitive term, with
       both runs swapped and with 0 mV on both runs.
   * - DR-5
     - high
     - A pass-gate tree that carried the string current added about 40 mV of
       tree drop to Delta, which moves by 10 to 16 mV with temperature and
       supply.
     - The tree only senses. The string current runs through the whole string
       into the amplifier output.
     - trim bench prints vrep_minus_vg_mv at every row point.
   * - DR-6
     - medium
     - A single-stage amplifier sinking I_s at a low V_G leaves saturation and
       its offset drifts by 11 to 15 mV.
     - Two-stage Miller amplifier (kobolt_vgbias).
     - trim bench prints tap_minus_vrep_mv at every row point.
   * - DR-7
     - medium
     - At code 31 the string and tree put a 12 to 18 MHz pole in the bias loop,
       near a fast amplifier's unity-gain frequency.
     - Miller compensation to a unity-gain frequency of a few megahertz.
     - stability row, bias loop broken with its own probe at codes 0 and 31.
   * - DR-8
     - high
     - A two-finger replica mismatches the pair by 4 to 6 mV, which trim cannot
       see, so 2 to 5 of 40 samples miss eta.
     - MR has as many fingers as a switch, interleaved with them at the same L.
     - eta_yield row; the trim bench prints vt_minus_vrep_mv of each sample.
   * - DR-9
     - medium
     - The fixed part of the string was placed before the constant c was known,
       so fast dies with high resistance needed a code below 0, and an
       untrimmable die stopped the whole yield run.
     - The fixed part is sized from the simulated c. An untrimmable die
       prints eta_ok = 0 and the eta at its end code, and the bench exits 0.
     - Tester unit tests at both resistor ends, at +/-3 sigma offset and out of
       range; the trim bench prints each code.
   * - DR-10
     - medium
     - A plain string-current mirror moves I_s by 2 to 4% between 1.62 and
       1.98 V, 5 to 11 mV of Delta.
     - Cascoded string-current source.
     - trim bench prints vrep_minus_vg_mv at both supplies.
   * - DR-11
     - medium
     - Reading V_G only at codes 0 and 31 takes a wrong LSB where the bias
       amplifier cannot reach the code-31 level, so the code comes out 2 to 3
       steps high.
     - The tester steps the code up from 0 and keeps the code whose measured
       vrep - vg lies nearest the target. A V_G reading below the amplifier's
       range makes the die untrimmable.
     - Tester unit tests of the floor and of steps that do not add one LSB.
   * - DR-12
     - medium
     - The constant c holds DIBL at the replica's drain, which differs between
       process corners, but the tester cannot know a die's corner. A bench that
       used each corner's own c hid this error.
     - One c, from tt at 27 C and 1.8 V, is stored in the tester procedure and
       used for every corner and sample. Its process spread is carried in the
       duty-cycle budget.
     - eta_trimmed and eta_yield rows at ss and ff, trimmed with the tt value.
   * - DR-13
     - medium
     - Two blocks each took ibias into a diode of their own, so each got half of
       it, M3 ran at 0.8 mA and I_s halved.
     - kobolt_gm holds the only ibias input diode and exports its gate line
       nbias and cascode line ncas. kobolt_vgbias connects only gates to them.
     - idd row and the gain bench's m3_ratio.
   * - DR-14
     - high
     - At ff and 85 C the stability bench broke the bias loop at code 31, where
       the amplifier was asked for a V_G near 0 V. It measured a railed loop
       with a margin of 105 to 113 degrees, not the loop that operates at the
       trimmed V_G of about 0.28 V.
     - The stability bench trims first and breaks the bias loop at the trimmed
       code and at 8 codes either side, printing V_G at each. A V_G below
       0.1 V fails the bench.
     - stability row at every corner; unit tests of the lowest margin over
       codes, in both orders and with a railed code.
   * - DR-15
     - high
     - A slip typed into the schematic of a drawn cell is never simulated,
       because every row simulates the extracted layout, so a model fault
       planted in kobolt_gm could never be caught.
     - Circuit faults go into the blocks that stay schematic (kobolt_lo and
       kobolt_vgbias), each shown by a run to move its row past the limit.
     - Two [[fault]] entries in signoff/kobolt.toml, both in blocks that stay
       schematic. tests/faults/lo_cap_on_lop.patch (kobolt_lo) moves the noise
       row to 10500 to 26500 nV/rtHz at all 12 points, and
       tests/faults/miller_cap_tenth.patch (kobolt_vgbias) moves the stability
       row to 25.4 to 31.2 deg at all 12 points, in design runs of the model
       and stability benches on the patched copy.
   * - DR-16
     - medium
     - With RF off the pair carries no DC current, so a model whose switches
       are bare conductances gives m1 = 0 and beta = 0 at every corner.
     - The model solves the LO-driven periodic state with the gate charges
       first, so that m1 holds the charge term.
     - The model's periodic state and the m1 charge term. The memoryless test
       case carries a DC tail current, so beta is not zero there (0.64 mS).
       On the extracted core beta is 2.8 to 4.2 uS, and the switches' flicker
       adds at most 0.025 nV/rtHz to the noise row.
   * - DR-17
     - medium
     - With the constant c taken at tt, the 40 fast dies at -40 C and 1.62 V
       trimmed to eta of 0.2735 to 0.2835, 0.0035 above the lower limit,
       because V_T - V_rep fell faster with temperature than Delta rose.
     - I_rep is halved to 20 uA, so V_rep follows V_T more closely over
       temperature, and c is set so that the slow and fast corners lie
       symmetric about 0.30. The fixed part of the string is shortened to keep
       the codes centred.
     - eta_trimmed and eta_yield rows; the crossing runs recorded in
       doc/crossings.rst.
   * - DR-18
     - high
     - A trim fault typed as the fixed part of the string at half its length,
       or the replica feed at twice its current, is absorbed by the trim and
       leaves the trimmed eta inside the limits, so it is no fault.
     - The second circuit fault is the bias amplifier's Miller capacitor typed
       at a tenth of its width, aimed at the stability row.
     - The miller_cap_tenth fault, failing the stability row at all 12
       points (25.4 to 31.2 deg against a worst margin of 75.8 deg without
       it).
   * - DR-19
     - high
     - The replica fingers were drawn alone on their diffusion (0.30 um either
       side of the gate), the switch fingers in pairs (0.30 and 0.85 um). The
       kit models the threshold shift of these lengths only where sa and sb
       are given, which no extraction does. With them written in, ss at
       -40 C and 1.62 V trimmed to eta 0.3195 instead of 0.3117.
     - The replica is drawn in two-finger islands (vss R vrep R vss) from the
       switches' island, so every finger of M1, M2 and MR has 0.30 and
       0.85 um on its two sides.
     - tests/test_layout_pair.py reads the row and requires one (sa, sb) for
       every finger. Trim runs at ss and ff with sa and sb written in, before
       and after, are in doc/failures.rst (note 25): the redrawn pair reads
       within 0.0009 of its own extraction.
   * - DR-20
     - high
     - The tester's probe of about 200 pF sat on the bias amplifier's output.
       Broken at the trimmed code at tt, the bias loop had 28.0 deg of phase
       margin with 200 pF on vg and vrep.
     - vg is a branch of its own (see DR-31).
     - The stability bench's meter case at every corner: 79.6 deg or more at
       ss and ff and 80.5 deg at tt in design runs (note 26).
   * - DR-21
     - high
     - No bench covered large signals. At tt the input P1dB was about 19 to
       25 mV at the M3 gate, limited by the swing at cs.
     - The large-signal bench gives P1dB, IIP3, IIP2 with a 5 mV offset in one
       gate path, the common-mode IM2, the swings and, outside CI, the
       blocker level. gm3 is halved and RL raised to about 4 kohm at the same
       gain.
     - The large-signal stretch rows of signoff/kobolt.toml, doc/balance.rst,
       doc/large_signal.rst and doc/blocker.rst, and the datasheet's section
       on large signals.
   * - DR-22
     - low
     - kobolt_lo puts each Clo's bottom plate on the switch gate, which once
       drawn lowers the LO at the gate by about 2%.
     - Clo's bottom plate is on lop and lon in kobolt_lo, and the cell is
       drawn and extracted.
     - The lo_swing row of signoff/kobolt_core.toml, 0.951 to 0.963 of the
       LO at lop reaching the gate of the extracted pair. In the trim bench
       at tt the gate swing rose from 0.5002 to 0.5057 V once the drawn cell
       replaced the schematic, so the LO source was lowered by 1.1%
       (note 36).
   * - DR-23
     - medium
     - The model's memoryless case zeroed C_p alone, while C_d through Cc and
       the switch capacitances still reached cs (alpha 0.187 instead of
       0.308 at tt).
     - The memoryless network zeroes every capacitance that reaches cs.
     - tests/test_model.py checks the limit on a network shaped like kobolt's
       without DC current. The datasheet's curves are named memoryless.
   * - DR-24
     - medium
     - The model's tests missed the gain read at harmonic -1, the folded
       transconductor noise doubled and the flicker term doubled, and had no
       known answer for the noise sum or the gate charge.
     - Known-answer tests: a case with memory at cs whose sidebands differ,
       hand-summed noise cases and hand-worked gate-charge cases.
     - tests/test_model.py. Each slip, and 22 others, was planted in a scratch
       copy of kobolt/model.py and failed at least one test.
   * - DR-25
     - medium
     - The model cannot reproduce the reference's OFF-overlap result with a DC
       tail current, whose mechanism it does not hold.
     - The model's docstring and the datasheet state its domain, the AC-coupled
       pair without DC current, and why kobolt's flicker is low. The tail
       input serves one unit test alone.
     - kobolt/model.py docstring, datasheet section 6.
   * - DR-26
     - low
     - The frozen-phase estimate had no independent check.
     - ``make noise-transient`` runs the whole mixer with seeded white sources
       for M3, Rs and each RL and compares with the model for the same
       sources.
     - doc/noise_transient.rst: 1.95 against 1.94 nV/rtHz near 100 kHz and
       1.60 against 1.94 nV/rtHz from 1 to 9.5 MHz at tt, extracted core.
   * - DR-27
     - medium
     - The tone reader took 64 points per IF period, so at an LO of 430 MHz
       the third LO harmonic folded onto the IF.
     - The reader integrates on the simulator's own time points.
     - tests/test_measure.py, an IF tone beside a 1.29 GHz product on an
       uneven grid, read within 0.01 dB (note 30).
   * - DR-28
     - medium
     - IM3 sat near -62 dBc below 4 mV per tone and did not fall with level,
       and nothing said whether that was numerical.
     - The step, tolerances, integration method, reader and window were
       varied. The products are the circuit's, not a floor, and a finer step
       alone raises the solver's noise. IIP3 is read only where IM3 rises
       3 +/- 0.3 dB per dB.
     - Note 31 in doc/failures.rst, and the slopes that the bench prints.
   * - DR-29
     - high
     - Lowering gm3 by n and raising RL by n does not raise P1dB by 20 log n,
       because cs loads each output as a switched capacitor and the IF
       voltage itself appears at cs.
     - A schematic sweep at n = 1, 2 and 4 settles the balance before any
       redraw.
     - doc/balance.rst: n = 2 raises the worst P1dB from 18.7 to 23.3 mV at
       the same gain, n = 4 misses the gain and the 3 nV/rtHz noise target.
       n = 2 is drawn.
   * - DR-30
     - medium
     - The large-signal rows had no tones, levels or limits stated once.
     - Tones at LO + 10 and LO + 12 MHz, levels at P1dB - 16 and - 10 dB per
       tone, 35 mV for P1dB, -10 dBm for IIP3 and +30 dBm for IIP2.
     - kobolt/large_signal.py with tests/test_large_signal.py.
   * - DR-31
     - high
     - A resistor in series with the amplifier's output carries the 5 uA
       string current, drops 100 mV and puts a pole beside the crossover.
     - The vg pin hangs on a 20 kohm res_high_po branch from the V_G node
       inside kobolt_vgbias, which carries only the meter's current. The
       tester waits 20 us per code.
     - The stability bench's meter case at every corner. kobolt/tester.py
       holds the wait.
   * - DR-32
     - high
     - Large-signal rows at twelve points would take CI past 30 minutes.
     - CI runs tt and the two worst points of a twelve-point design run.
       ``make large-signal`` runs all twelve and the crossings.
     - doc/large_signal.rst and CI's wall time.
   * - DR-33
     - high
     - Once kobolt_lo and kobolt_vgbias are drawn, a slip typed into their
       schematics or caught by LVS no longer reaches a row.
     - Circuit faults are slips in cells/kobolt.sp. A resistor drawn at the
       wrong length was tried first and fails LVS, because LVS compares the
       W and L of res_high_po (note 35).
     - The faults of signoff/kobolt.toml: both LO inputs on lop takes noise
       to 21,676 to 46,278 nV/rtHz at all twelve points, and the
       transconductor's cs pin on vss takes the gain to -49.3 to -56.2 dB at
       all twelve points (extracted cells). The rows of
       signoff/kobolt_top.toml on the extracted top, in the CI run of the
       README: gain 17.61 dB at tt and 15.30 dB at ss, 85 C, 1.62 V, against
       17.64 and 15.33 dB for the blocks alone at the same code, and the LO
       at gp and gn within -0.078 to -0.098 % of the blocks' figure at tt,
       ss and ff. The top's wiring adds 1 fF to each gate net, so eta moves
       by well under 0.001. Magic's antenna check on the top finds no
       violation, so no diode was added.
   * - DR-43
     - medium
     - The bias amplifier's tail cascode is in triode at 1.62 V when cold,
       because the tail sits near 1.40 V.
     - The tail has no cascode, and the input pair is w = 16 um, which lowers
       the tail node (notes 32 and 34).
     - The vgbias_margin row of signoff/kobolt.toml at every corner, -40 and
       85 C, 1.62 and 1.98 V: 69.7 mV or more. The 40 samples at ss, -40 C,
       1.62 V, run once: lowest -19.0 mV, 5 below 50 mV, listed in
       signoff/pending.
   * - DR-44
     - medium
     - The reference cascode is in triode at ff, 85 C, because Rcas drops
       0.45 V there.
     - Mirror units at l = 2 um, cascode units of w = 40 um at l = 0.5 um,
       and Rcas shortened to l = 1.6 um (note 33). A longer Rcas of about
       6.5 kohm cannot serve both devices.
     - The vgbias_margin row, and ``make crossings-margin``: 53.2 mV or more
       at the four crossings. xpref keeps 86.2 mV at ss, -40 C, 1.62 V.
   * - DR-45
     - low
     - The NMOS pass-gate tree sits at threshold at ss, -40 C, 1.62 V.
     - The 62 pass gates are nfet_01v8_lvt.
     - The stability bench breaks the loop at codes 0 and 31 (DR-46), and
       the dac_steps row of signoff/kobolt_core.toml reads every code step.
   * - DR-46
     - low
     - The stability bench breaks the bias loop only at the trimmed code
       and 8 codes either side.
     - It also breaks the loop at codes 0 and 31, at whatever V_G they give,
       with 0 and 200 pF on the tester ports.
     - The stability row: 69.5 deg or more at every corner, -40 and 85 C,
       1.62 and 1.98 V.
   * - DR-47
     - medium
     - The documents gave +31.1 dBm as IIP2 for a 5 mV mismatch of either
       sign. The offset deck raises the M1 gate only, and the other sign
       misses +30 dBm.
     - The figure names its sign and the miss.
     - signoff/pending.
