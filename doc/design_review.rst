=============
Design review
=============

1 Scope
=======

The plan of the comparator, the sizer and the read path was reviewed before
design work started, and a second set of cases was raised against the plan
and the specification later. Each finding below was checked against the plan
and fixed in it, or is held open with a pending row. No limit was eased.

Severity is high where a binding row or a required fault check would fail as
planned, and medium where a figure would be wrong or unproved without failing
a row. "None yet" in the last column means that no test or run of the project
covers the finding today, and the pending row named there keeps it open.

2 First review
==============

The findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - DR1
     - At a 1.0 V common mode the grounded-source input pair integrates in
       triode, the first-stage gain at the trip point falls to 0.13 to 0.28,
       and M5 and M6 mismatch reaches the input at 90 mV or more.
     - high
     - The specification sets vcm to 0.7 V. M5 and M6 get at least ten times
       the W/L of M1 and M2 (30.8 against 3.1 per side in the first cut), and
       each M1 unit shares an uncontacted DP diffusion with its M5 unit.
     - tests/netlist.test (sizes-clocked-ratio) holds the W/L ratio. The
       offset rows of ``signoff run`` hold 40 samples at each of the nine
       points, and the worst sigma is 4.45 mV at ff and 85 degC. The
       sizer's offset ratio at tt and 27 degC and at ff and 85 degC, the
       point of lowest first-stage gain, is 0.91 and 0.92 (doc/sizing.rst
       section 5).
   * - DR2
     - The offset model left out the current-factor term at the real
       g_m/I_D, the per-instance width and length spread, and M5 and M6, and
       divided the second stage by a gain the circuit does not have.
     - high
     - Every term is summed with weights from simulated gate steps. The
       netlist writer emits each input-pair unit as its own instance, as the
       layout draws it, so both see the same per-instance spread.
     - tests/netlist.test (netlist-units) holds the units.
       tests/models.test holds each offset term against a hand calculation
       (models-offset-input-pair, models-offset-two-pairs), and
       tests/ratios.test the gate-step netlist and weights (ratios-stepped,
       ratios-weights). The ratio table compares the sum with 40 samples at
       two points.
   * - DR3
     - No sizing step could raise C_X, although first-stage noise does not
       depend on the pair width, and the energy step only lowered it.
     - high
     - C_X is the first sizing step, taken from the noise target at the
       hottest corner. The energy step never shrinks devices sized for
       offset or noise, and a conflict is printed with its figures.
     - Superseded in its order by DR17: C_X is now step 3, after the
       second stage. Step 5 takes back only the second stage's units and
       M13 down to step 3's floor, never the input pair or M11 sized for
       offset (doc/sizing.rst section 9), and the sizing run of ``make``
       prints the conflict with its figures (section 9.6). Revision 4
       replaced the steps with the search of DR32 to DR34.
   * - DR4
     - Noise and energy could not both be met at 1.0 V, and an ideal clock
       source was counted at about a third of the charge a real driver draws.
     - high
     - vcm is 0.7 V, gamma comes from the kit's .noise at the integration
       bias, and the energy testbench adds the rising-edge clock charge times
       VDD.
     - tests/energy.test (energy-clock-capacitor, energy-clock-resistor)
       holds the clock charge against a hand count. The energy and noise
       rows of ``signoff run`` are both met at nine points, and gamma comes
       from the kit's channel noise of M1 (tests/noise.test,
       noise-estimate-hand). Step 3 of the sizer prints each count of M13
       with its noise and energy (doc/sizing.rst section 9).
   * - DR5
     - The noise testbench held XP and XN, so latch and output noise never
       reached the transient.
     - high
     - A second static case holds OUTP and OUTN at the metastable point and
       sizes random current sources at the outputs.
     - tests/noise.test (noise-latch-sigma): the output sources alone give
       0.904 mV at tt and 27 degC against 0.954 mV predicted from the latch
       case. The noise row of ``signoff run`` includes them at nine points.
   * - DR6
     - The planted faults voided their runs instead of failing a row. A
       halved M1 moved the offset past the bisection range, a doubled M17
       left the decision wrong, and the ROM read measured only correct words.
     - high
     - The delay testbench prints 1000 ps and counts a wrong decision where
       the correct output has not crossed before CLK falls. The offset
       bracket widens to 0.6 V and the read testbench counts bit errors.
     - tests/delay.test (delay-just-late, delay-late-minus, delay-never)
       for the delay rule, and tests/offset.test (offset-widen-twice,
       offset-just-inside, offset-just-past, offset-just-past-low) for the
       bracket and the clamp. The faults check of ``signoff run`` catches
       half_width_input by offset_band and long_tail by delay. The read
       testbench and its fault are not written yet
       (fault:missing_rom_contact).
   * - DR7
     - With a systematic offset larger than the noise, at most one level gives
       mixed decisions and the probit fit drives sigma to zero.
     - high
     - The noise testbench finds its noiseless trip point first, and the fit
       fails with fewer than three mixed levels or a sigma below a tenth of
       the step.
     - tests/probit.test (probit-fit-all-zero, probit-fit-one-mixed,
       probit-fit-two-mixed, probit-fit-systematic-offset, probit-fit-order,
       probit-fit-floor-below, probit-fit-floor-above), and the parse tests
       of garbled and truncated decision records.
   * - DR8
     - The offset rows named no corners, so mismatch ran only at tt.
     - high
     - The locked offset rows name tt, ss and ff.
     - The spec table of ``signoff run`` lists the offset sigma and band at
       tt, ss and ff, each at -40, 27 and 85 degC.
   * - DR9
     - A quick second wake of the read path, or an RD edge during a read,
       could latch a wrong word.
     - high
     - A clamp holds VDDI low while EN is low, the sequencer resets from EN,
       A is latched, and RD is ignored until READY.
     - None yet (rompath).
   * - DR10
     - The sizer failed on any target miss, so designs that meet the
       specification would fail CI.
     - medium
     - Replaced by DR21. A figure past a target or a limit never sets the
       exit status.
     - See DR21.
   * - DR11
     - The CI estimate was short by half, and ngspice aborted when a clock
       edge fell on the random-source sample grid.
     - high
     - T_s near a fifth of the integration time (two fifths since the CI
       repair of section 7), clock edges off the sample grid, one sizer run
       a CI run, and both configurations at once.
     - .ci/run prints the time of each part. The offset testbench decides
       in short windows from the reset state, 0.8 to 0.9 CPU seconds a
       sample with its interpolating search (README section 5.2). The noise testbench places its first
       sample at 3 ps or later and keeps every clock and step corner 1 ps off
       the sample grid (tests/noise.test, noise-grid-clear,
       noise-grid-step-edge). Its cost a point is in README section 5.3.

3 Second review
===============

The cases of the second review were raised from the plan and the
specification without simulation. Each was checked as listed in the
following table. All four held for the plan, and each concerns a part that is
not built yet, so each is a rule of that part and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R2-1
     - A wake read has no RD edge, so an address latch that resets to 0
       returns word 0 when A = 5 was set in power-down. Letting A through
       during the wake instead moves the word line when A changes before
       READY. The read testbench wakes only at address 0 and passes either
       way.
     - high
     - The rising edge of EN captures A and holds it until READY. The read
       testbench wakes with A = 5, changes A before READY, and then reads all
       eight words by RD.
     - None yet (rompath).
   * - R2-2
     - The reference line carries eight comparator inputs, so the kickback
       when the input pairs leave triode lifts it more than a bitline (about
       214 mV against 179 mV in the case's figures). The 35 mV difference
       works against every unprogrammed bit after margin_mv is taken.
     - high
     - The reference line gets eight times a bitline's wiring and junction
       load, its cells are scaled to match, and the 30 mV split is held
       during integration as well as at the clock edge. The first-cut input
       pair has 5.2 um2 of gate a side against the case's 4 um2, so its kick
       charge is larger still.
     - None yet (rompath).
   * - R2-3
     - The offset rows run at 0.7 V only, while the read path senses between
       about 0.55 and 0.85 V. A schematic trial of the first-cut sizes (16
       fixed-seed mismatch samples, run outside the committed testbenches)
       gave an offset sigma of 10.9 mV at 0.85 V against 3.7 mV at 0.7 V at
       tt and 27 degC, and 12.3 mV against 4.6 mV at ff and 85 degC.
     - high
     - The read path runs the offset Monte Carlo at the sense voltage that
       its read testbench measures at each corner, and a project check
       requires margin_mv of at least six times that sigma.
     - None yet (rompath).
   * - R2-4
     - Both static noise cases hold CLK high, so the kT/C noise that M7 and
       M8 leave on XP and XN when CLK rises is never counted. At 85 degC and
       C_X = 55 fF it is 0.42 mV differential, enough to turn a 0.95 mV
       reading into a true 1.02 to 1.05 mV.
     - high
     - Each decision gets an independent random voltage of variance kT/C_X on
       XP and on XN at the end of reset. It is checked against .noise with
       CLK low and added to the sizing formula.
     - tests/noise.test (noise-reset-steps-charge, 0.905 of the CLK-low
       .noise) and the noise row of ``signoff run``, which holds the steps
       at nine points. The sizer's noise estimate adds 2 k T / C_X over the
       first-stage gain (tests/noise.test, noise-estimate-hand).

4 Review of revision 2
======================

The plan was revised after the first landing and reviewed again, with only
the requirements and the plan. The findings are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - DR12
     - The kick of about 7 fC a side lifts a floating bitline by about
       0.1 V for the whole integration, so a sense common mode taken at the
       sense clock reads low and the 0.8 V offset row with ideal sources
       reads about half the true sigma.
     - high
     - sense_vcm is the largest line mean from the sense clock to the
       decision, and the 0.8 V offset row drives each input from a
       precharged capacitor equal to the bitline load.
     - None yet (rompath).
   * - DR13
     - The CI estimate grew to 131 to 137 CPU minutes with 3 CPU seconds an
       offset sample and 17 to 21 decisions a half-width sample, more than
       two cores give in 60 minutes.
     - high
     - One offset sample costs at most 1.5 CPU seconds, the bracket widens
       only at the end that disagrees, and the read path's own offset row
       runs at 85 degC only.
     - The cost table of README section 5.2 (0.8 to 1.1 CPU seconds a
       sample), the decision counts held by tests/offset.test, and the part
       times that .ci/run prints (1780 s on two cores for commit 886e210).
   * - DR14
     - With reset steps added, the second-stage noise test that removes only
       the input sources reads 1.41 times its prediction, and a testbench
       without output sources passes.
     - high
     - The test removes the reset steps with the input sources, and a third
       test keeps only the steps.
     - tests/noise.test: noise-latch-sigma (input sources and steps
       removed, within 25 %), noise-reset-steps-charge (drawn step charges
       against the CLK-low .noise, within 10 %), and two listed misses,
       noise-reset-steps-variance (0.864 of the .noise on XP 1 ps after the
       step) and noise-reset-steps-sigma (the steps alone reach the decision
       through more gain than the trip point has).
   * - DR15
     - The missing_rom_contact fault named an item that fails on a clean
       copy while the read path has no layout, so it could never be caught.
     - high
     - The entry names the schematic item until the read path is drawn, and
       every entry's item is confirmed to pass on a clean copy first.
     - None yet (fault:missing_rom_contact).
   * - DR16
     - access_ns was the slowest of words 1 to 7, so a slow word 0 could not
       fail the access row.
     - high
     - access_ns is the slowest of all eight RD reads in both programs.
     - None yet (rompath).

5 Review of revision 3
======================

The plan was revised after the offset, sizer-core and noise landings. It
added the wiring table, the completed models, the sizing order, ``make``
sizing from source and a measured CI budget. One reviewer who had no part in
it, given only the requirements and the plan, showed the faults listed in the
following table. Each was fixed in the plan. Where the part that covers a
finding is not built yet, its pending row is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - DR17
     - At ff and 85 degC the latch carried about 0.49 mV^2, all of the
       variance that the 0.7 mV target allows, and C_X does not lower it. A
       C_X sized first from the noise target came to about 3.5 times the
       first cut's, whose reset charge alone passes 200 fJ, and the energy
       step could not shrink it.
     - high
     - The second stage and the latch are sized first. C_X takes the noise
       budget that remains, as far as the delay and energy targets allow,
       and otherwise the noise limit less its 8 % estimation margin, with the
       missed target printed. The energy step may shrink C_X to that floor.
     - Superseded by revision 4 (DR32 to DR34): the search prints every
       binding figure with its target, bound and limit and the rows it gave
       up (doc/sizing.rst section 9.6); tests/procedure.test holds the
       fallbacks (procedure-targets) and tests/sizing.test the give-up rule
       on a tightened noise limit (sizing-spec-noise-*). The
       noise row of ``signoff run`` in CI holds the sized design at all nine
       points (0.900 mV worst, README.md section 5.1).
   * - DR18
     - A tightened-specification test that ran the whole sizer was a second
       sizer run inside ``make test``, and the noise saving it counted on had
       no mechanism. The budget came to about 61 minutes on two cores.
     - high
     - The test runs the equation steps alone with the committed factors and
       wiring and simulates nothing. The sizer is counted at two passes, and
       CI is measured again before the read path lands.
     - tests/sizing.test searches a reduced range for the locked and four
       tightened specifications with a committed calibration and wiring
       table and the cached device tables, and fails on any device run
       (sizing-library-cached). .ci/run prints the time of the sizing part
       beside the others (README.md section 3).
   * - DR19
     - DP and DN carry almost no wiring, so a 20 % rule divides by zero or
       fires on every layout change, the repeat stops at its count, and a
       table made from other sizes then fails ``rebuilt`` on a fresh clone.
     - high
     - A node moves only past the larger of 20 % and 0.5 fF of its table
       figure. ``make`` extracts its own layout and writes the table again,
       and ``rebuilt`` holds the committed comparator/wiring.tcl to it.
     - tests/wiring.test holds the rule just inside and just past each bound,
       at 10, 2 and 0 fF (wiring-moved-\*), and the node figures against a
       hand sum and a second sum over the extracted netlist
       (wiring-small-totals, wiring-extracted-xp). The ``rebuilt`` check of
       ``signoff run`` compares comparator/wiring.tcl with the fresh table.
   * - DR20
     - A delay rise term taken where XP passes the threshold of M17 divides
       by well under 1 uA and comes out in nanoseconds. The real rise follows
       XP's further fall at I_1 / C_X, so it grows with C_X and with a lower
       common mode.
     - medium
     - The output charge is integrated over XP's ramp, with M13 in triode,
       until the output reaches V_th of M11, and the term's unfitted ratio is
       printed against the phase run.
     - tests/models.test holds the rise, its ramp and full-drive parts and
       the latch's starting split against hand calculations
       (models-rise-hand, models-rise-split-hand, -split-sign, -stuck) and
       the three-term sum (models-three-term-hand, -large-split, -no-split). The ratio table and the
       phase table of doc/sizing.rst sections 5 and 6.1 (commit e519ea4)
       give the rise at 1.01 and 1.02 of the phase run and the three-term
       delay at 1.09 and 1.08 of the simulated delay.
   * - DR21
     - The sizer exited non-zero for a binding row simulated past its limit,
       so its 40 fixed-seed schematic samples judged a row that the sign-off
       command judges. A true sigma of 4.6 mV reads above 5.0 mV about one
       time in five, and the fixed seed repeats that on every landing.
     - high
     - The sizer exits non-zero only for a run that failed, is missing or
       did not converge. A figure past a target or a limit is printed with
       its margins and marked.
     - tests/ratios.test holds each rule on both sides (ratios-exit-just-past,
       -far-past, -stretch, -not-run, -no-model, -failed, -no-failure,
       -reasons) and the marks (ratios-mark-\*). The ratios run of
       doc/sizing.rst section 5 exits 0 with the noise at ff and 85 degC
       marked past its limit.

6 Review of the variant table
=============================

Three extracted variants of the first cut were added to the plan, with the
finding that the offset follows the integration time T = C_X dV / I_1 as
well as area. One reviewer who had no part in it, given only the
requirements and the plan, showed the faults listed in the following table.
Each was fixed in the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - DR22
     - The variants' offsets came from 40 samples each, and variants with
       other unit counts draw new instances, so a change carried about 16 %.
       The changes of -6, +24 and -19 % lay within 0.4 to 1.3 standard
       errors.
     - medium
     - The offsets were measured again over 200 samples (-12, +36 and
       -11 %, each to about 5 %). The model rule applies to changes above
       10 %, each variant with its own wiring table.
     - The variant runs of doc/sizing.rst section 8, each with its own
       extracted wiring table and 200 samples at both offset points, and
       the noise over four seeds. The changes that the models miss are
       named in doc/sizing.rst section 8.
   * - DR23
     - The delay of the variants fits about 300 ps plus 170 ps times T over
       the first cut's T, so a third of it scales with T. A rise term on an
       unbounded ramp puts 86 to 96 % on T and misses variants B and C by a
       factor of 2 to 3.
     - medium
     - XP's ramp is bounded at VSS, and the rise splits into a ramp part
       that scales with T and a full-drive part set by M17 and M18 against
       the output load. The model is held to variants B and C first.
     - The delay rows of doc/sizing.rst section 8. The three-term model
       predicts the change of every variant in its direction and within a
       factor of 1.5 (B -15.4 % against -14.9 %, C +69.5 % against +54.1 %
       at ss and 85 degC). The report prints the ramp and full-drive parts
       at every point, and tests/models.test holds both against a hand
       calculation (models-rise-hand).
   * - DR24
     - At 472 ps against the 400 ps target there was no room to lengthen T,
       and every move from the first cut failed a limit.
     - high
     - The delay target is pursued first in the part that does not scale
       with T. T is shortened only as far as the delay limit less its
       extraction shift requires. Where the offset target cannot be met
       within the energy limit less its margin, the offset is sized for its
       limit less one standard error of a 40-sample estimate (about
       4.4 mV), and the missed targets are printed.
     - Superseded by revision 4 (DR32 to DR34): the search holds the
       offset at its fallback of 4.43 mV as a hard bound
       (procedure-targets) and gives up the fewest rows for a tightened
       offset (sizing-spec-offset-*), and the search runs of doc/sizing.rst
       section 9.6 print the choice.
   * - DR25
     - T was set against a C_X that later steps changed at a fixed I_1. The
       energy step could remove about 10.6 fF and shorten T to 0.58 to 0.82
       of its value, raising the offset by 5 to 14 % unchecked.
     - medium
     - Every change of C_X after T is set scales the input pair's width at
       its length, so T holds, and the offset is evaluated again after the
       energy step.
     - Every step after step 2 calls holdT on each candidate, and step 5
       prints the offset evaluated again (doc/sizing.rst section 9). The
       offset rows of ``signoff run`` in CI hold the sized design at all
       nine points (README.md section 5.1).
   * - DR26
     - The latch noise came from a static case that the cycle never passes
       and was taken as independent of capacitance, yet the schematic and
       extracted netlists, which differ only by wiring, read 1.34 and
       0.83 mV. Widening the latch raises its own current noise.
     - medium
     - The latch term is taken where regeneration starts (outputs at V_th of
       M11, XP where the delay model places it) and referred through a
       weight fitted against T. The noise budget is shared between the
       latch, M13 and M17, and C_X.
     - tests/models.test holds the three terms and their referral through
       the weight of a step on XP against a hand calculation
       (models-noise-referral-hand and the refusals after it). The noise
       table of doc/sizing.rst section 5 gives 0.937 mV at ff and 85 degC
       against 0.946 mV over four seeds, with the latch at 37 % of the
       variance against 59 % measured, and section 8 names the noise change
       of variant B that the estimate misses. The budget split is step 3's
       of the sizing procedure (doc/sizing.rst section 9).

7 Review of the CI budget
=========================

The CI section of the plan was revised with the times of commit 16edb6a on
two machines, a yardstick and a table of planned savings, and the savings
were moved ahead of the sizing procedure. One reviewer who had no part in
it, given only the requirements, the plan and the repair issue, showed the
faults listed in the following table. Each was fixed in the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - DR27
     - The plan came to 56.5 minutes on the slower machine, so a CI machine
       6 % slower would pass 60 minutes, while the two machines measured
       differ by 1.7 times and nothing in CI flags a 61-minute run.
     - high
     - CI is planned under 50 minutes on the slowest machine seen, and the
       read path must land with its own saving. No wall-clock gate is
       added, because it would fail a landing for the speed of the machine
       and not for the design. .ci/run prints the yardstick first and the
       time of every part.
     - The yardstick and part times that .ci/run prints, pinned to two
       cores (README section 3).
   * - DR28
     - Holding each point's noise within two standard errors of its old
       value compares two independent estimates whose difference spreads
       by 1.4 standard errors. A correct change then fails one of nine
       points about 79 % of the time, and a real 10 % bias passes a point
       about 75 % of the time.
     - high
     - Each point's difference is held within three times the root sum of
       both squared standard errors, and a bias is looked for with eight
       seeds on each side at ff and 85 degC.
     - The noise comparison of README section 5.3, and the test of the
       fitted standard error in tests/probit.test.
   * - DR29
     - About 131 of the 303 s of the test part went to device runs, layout
       and extraction after ``rm -rf build``, so two lanes would take
       about 5.4 minutes on the slower machine, not 3. Moving the
       simulating cases to the schematic would drop the extracted side of
       wiring-delay-extracted, and two lanes would race on the fixed build
       paths of the extraction.
     - high
     - Device runs, layout and extraction are made once before two lanes
       start, the extracted cases stay, and the test part is planned at
       4.5 minutes on the slower machine.
     - The set-up and test times that .ci/run prints, and the tests of the
       lane runner.
   * - DR30
     - The yardstick ran a testbench of the committed netlist, which the
       sizer rewrites, repeated to about 10 CPU seconds, a count that could
       adapt to the machine and then read the same on every machine.
     - medium
     - The yardstick runs a fixed count on a frozen netlist copy in
       tests/cases and prints the ngspice version and the revision of the
       kit.
     - ``make yardstick``, run first by .ci/run.
   * - DR31
     - The sizer in ``make`` was planned at 3 minutes for two passes of
       150 CPU seconds on the faster machine, which is about 550 CPU
       seconds and 9 minutes one run at a time on the slower. A criterion
       of two thirds of the old time for the whole repair allowed 34.7
       minutes for parts planned at 35.
     - medium
     - The sizer is planned at 5 minutes with its simulations two at a
       time, and the repair holds each part to its own share (tests 60 %,
       spec rows 65 % and faults 70 % of the old time on the same
       machine).
     - The part times of .ci/run for this revision against commit 16edb6a
       on the same machine (README section 3). The sizer's cost is printed
       once ``make`` sizes.

The reviewer also noted that the half_width_input fault runs 720 offset
samples, not 360, because the faults check repeats the item on a clean copy,
and that the faster search must be compared on the faulted samples too. The
offset comparison of README section 5.2 covers both.

8 Sign-off of a design for a tighter offset
===========================================

The sizer was run on three specifications that the project does not hold,
each the locked limits with one binding row tightened, and one of its
designs was drawn, extracted and signed off. The finding on the noise
testbench is listed in the following table. The findings on the sizing
procedure that the same review raised are taken up with its revision 4.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - DR40
     - On the design written for a tighter offset row (M1 and M2 at
       2.73 um by 2.00 um in two units a side) the noise testbench gave no
       figure at six of nine points. Five stopped with 'Timestep too small'
       at an extracted label node, and ff and 85 degC did not end within 30
       minutes. Points that passed took 279 to 797 CPU seconds, against
       171 for the committed design, so the cost of the noise row followed
       the design.
     - high
     - The cause was the KLU solver's relative pivot threshold of 1e-3.
       At ss and -40 degC the first window of that design stopped 41 fs in,
       and ran in 210 time points and 535 Newton iterations with the sparse
       solver or with KLU at a threshold of 1. Eight windows of the
       committed design at ff and 85 degC took 6,750 iterations at 1e-3 and
       3,047 at 1, the sparse solver's count. The bench sets pivrel=1, and
       its reset step became a voltage ramp through 1 aF with two corners
       in place of a current pulse with four. ``noise`` without
       ``--netlist`` now writes the netlist from its sizes file, and
       refuses a netlist whose devices differ from that file. The largest
       design of the range still costs about twice the committed design a
       point, because it has 74 devices against 30.
     - tests/noise_held_out.test draws and extracts the design at test time
       and runs its ss and -40 degC point with 16 decisions at one level
       (it fails on the earlier bench). tests/netlist.test and
       tests/noise.test hold the device match. README section 5.3 gives
       the nine points of the committed, held-out, smallest and largest
       designs with their CPU seconds.

9 Review of the sizing procedure, revision 4
============================================

The greedy steps of revision 3 were run on three specifications that the
project does not hold, each the locked limits with one binding row
tightened, and their final ratio runs were read. The procedure was then
rewritten as revision 4, and one reviewer who had no part in it, given only
the requirements and the plan, showed the faults DR32 to DR38. The search,
the calibration rounds and the committed design of this revision raised
DR41 to DR43, and a second reviewer who had no part in the search checked
its choice rule against the requirements (DR41). The findings are listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - DR32
     - Sized for a tighter offset row, the greedy steps wrote a design
       whose own final simulation read 5.64 mV offset sigma at ff and
       85 degC, 1.48 mV noise and 201 fJ, past three limits that the
       committed design met, and the command exited with 0.
     - high
     - The four binding rows are hard bounds at their fallbacks, and the
       fewest rows are given up (sizer/search.tcl). A tighter offset that
       cannot be met leaves delay, energy and noise within their bounds,
       with the offset at the least that they allow.
     - tests/sizing.test, sizing-spec-offset-* on a reduced range against a
       second implementation of the choice, and the whole-range searches of
       README section 5.4.
   * - DR33
     - Sized for a tighter delay row, the steps wrote a design slower than
       the committed one (626 against 453 ps at ss and 85 degC) that read
       24.6 mV offset sigma and 7.2 mV noise, because each step fixed one
       size group against bounds that later steps broke.
     - high
     - The search covers the whole range (29,586 designs), pruned only by
       lower bounds whose left-out terms are zero or more and by a
       bisection along each group, where the delay rises with T.
     - sizing-spec-delay-*, sizing-unpruned, sizing-lower-bounds and
       sizing-delay-rises-with-T on the reduced range.
       tests/search_groups.tcl, which CI does not run, found on the whole range no
       group whose delay comes back within its bound or its limit as T
       rises, and four falls of at most 0.75 ps near 1,047 ps, where no
       bound lies. Every search checks the groups it read and stops with
       an error where one crosses twice.
   * - DR34
     - With every limit a hard bound, the kickback stretch row (15 mV
       against 106 to 142 mV predicted) makes every design infeasible, and
       with two rows out of reach three must go, where only singles and
       pairs were tried.
     - high
     - Only the four binding rows are bounds. Kickback and area are
       printed as stretch rows and never bound. The give-up sets run from
       singles to all four, ranked by the largest overshoot.
     - sizing-stand-two-rows, sizing-stand-all-rows and
       sizing-spec-offset_delay-*.
   * - DR35
     - One 448-decision noise estimate scatters by 8 to 10 %, the noise
       factor moved from 0.953 to 1.162 between two nearby designs, and
       the loop kept its last design even where an earlier round met every
       limit.
     - high
     - ``make calibrate`` takes the noise over four seeds at the noisiest
       point (1,792 decisions), keeps the simulated design of greatest
       least margin and writes the calibration that chose it.
     - procedure-choose-round in both orders, and the ``make calibrate``
       run of doc/sizing.rst section 9.6.
   * - DR36
     - The wiring rule (the larger of 20 % and 0.5 fF) let a landing commit
       sizes whose own extraction differed from the committed table by
       less than the rule, so sizes with the new table could come out
       different.
     - high
     - ``make size`` searches again with the table extracted from its own
       result until the sizes come back unchanged, at most three times,
       and exits non-zero on a cycle or on sizes that still move.
     - procedure-fixed-point-settles, -cycle and -moving, and ``rebuilt``
       in CI.
   * - DR37
     - Revision 4 as first written ran four searches, four simulation
       rounds and three extractions in ``make size``, about 12 minutes
       against 5.5 planned.
     - high
     - The calibration is out of CI (``make calibrate``, committed
       comparator/calibration.tcl). CI runs one search, the extractions
       and one simulation.
     - The part times that .ci/run prints.
   * - DR38
     - At 82 ms for one design at one point on machine A, 60 CPU seconds
       bought about 244 designs, and the range needs about a thousand at
       two or three points each.
     - medium
     - The rise loop reads its curves once and interpolates without dict
       lookups or command calls for min and max, with the same arithmetic,
       and the figures that need no rise are read first. The search prints
       the designs in range, the designs read, the rise integrations, the
       mean time of one evaluation and its CPU time.
     - sizing-evaluation-reference holds 183 figures of three designs
       within 1 % of the sizer of commit 1c9ab0f. README section 5.4 gives
       the benchmark with the yardstick.
   * - DR41
     - On the locked limits no design of the range holds all four bounds in
       the models. Revision 4's rule then gave up the row of least
       overshoot past its bound without looking at its limit. Calibrated
       on its round-2 design, the search gave up the delay and took a
       design that the models put at 510 ps, and sign-off read 515.7 ps at
       ss and 85 degC, past the 500 ps limit.
     - high
     - A row given up is first held within its limit: the fewest rows are
       given up among designs that hold every other bound and the limits
       of the rows given up, and only where no set of any size allows
       that are rows let past their limits. The reviewer showed that
       sharing the shortfall over every row within its limit, the first
       fix tried, gave up rows that a design could hold with every other
       bound, and could push every row to the edge of its limit, so it was
       dropped.
     - sizing-stand-capped, sizing-stand-needless and sizing-stand-fewest,
       and sizing-spec-*-needed against the second implementation.
   * - DR42
     - The offset and noise rows read their 40-sample and 448-decision
       estimates at fixed seeds, and near the front those estimates spread
       more than the bounds allow. Two designs 0.01 um apart in input
       width (2.15 and 2.14 um at 1.60 um, both at ff and 85 degC on their
       extracted netlists) read 5.09 and 4.41 mV offset sigma and 1.014
       and 0.932 mV noise. Four seeds of one design on the schematic read
       0.82 to 1.20 mV, twice the 8 % that the noise bound keeps.
     - high
     - No limit is eased and no bound is moved. The committed design is
       the one that ``make calibrate`` keeps, and its sign-off figures are
       given with the other designs signed off in doc/sizing.rst section 9.6, so
       the spread is read as a spread and not as a change of the design.
     - doc/sizing.rst section 9.6, and the sizing study, which compares designs
       over four seeds and 200 or more offset samples.
   * - DR43
     - The sizes reader refused M5 at ten times the W/L of M1 for 52 widths
       of the grid at M1's length of 1.30 um (for example 3.76 um), because
       the quotient of two quotients came out at 9.999999999999998. The
       greedy steps never wrote such a width, and the search did.
     - medium
     - The check allows a rounding error of one part in 10^9.
     - tests/netlist.test, sizes-clocked-ratio-rounding.
   * - DR44
     - No document named the sources. 2 kOhm inputs fail offset and noise
       at ff, and a sg13g2_buf_2 clock fails delay at ss and 85 degC.
     - medium
     - README section 4 tables the conditions and both cases.
     - No testbench.
