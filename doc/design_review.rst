Design review
=============

The plan was read by reviewers who had only the specification, the plan and the
locked limits. Each finding below is a case that fails on the plan as it stood,
worked by hand from the kit's model cards. The plan was then changed, and no
limit was eased. A second reading of the plan added C1 to C3, and C1 changed the
architecture, so the changed switch network was read again (C4).

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - An S3 wide enough for 400 Ohm at ss_cold dumps 4 to 6 fC on X, which
       is 1.3 to 1.8 mV at the input and outside the trim range once the
       latch offset is added. It also moves with supply.
     - blocks offset_g16
     - S3 with balanced NMOS and PMOS overlap and a half-size dummy, and since
       C1 a matched S3b on Y, so the injected charge is common to both inputs.
       CAL_CLIP flags a search that ends at a rail.
     - offset bench prints the untrimmed offset and both codes at every
       corner and sample; ``make review`` holds code 32 at 1.08, 1.2 and
       1.32 V (doc/review_runs.rst)
   * - R2
     - A trim unit copied from the flat 10 uA grows 22 to 26 % against gm1
       from 27 to 105 C, so a code found at 27 C leaves 185 to 340 uV at
       ss_hot.
     - blocks offset_g16 at ss_hot
     - The unit current comes from a replica of the input device at its
       current density, unbalanced by IBIAS times a kit resistor.
     - ``make review``: codes 16 and 48 held in the whole circuit at 0, 27
       and 105 C (doc/review_runs.rst); offset_g16 at ss_hot
   * - R3
     - One latch decision carries about 100 uVrms of sampled noise, so single
       decisions scatter the mean code by about 60 uV.
     - silicon offset margin
     - Majority votes per bit (VOTES), see C2.
     - ``signoff sim signoff/cutazi.toml logic``: the search around the
       model with 109.9 uVrms on each latch decision, 200 seeded runs a
       case. The held code scatters by 0.82 to 0.84 LSB against the 0.5 LSB
       of this line, with a mean error of -8.0 to -12.0 uV (model). Missed,
       see doc/design_notes.rst
   * - R4
     - Every phi2 starts from VX, so the step at gain 16 is 0.49 V, and the
       1 kOhm source sat inside the amplify loop. Settling took 850 to 963 ns
       at the slow corners.
     - blocks settling_g16
     - GBW of 35 MHz at ss_hot, the budget written from VX. Since C1 the input
       is disconnected in phi2, so the source is no longer in the amplify loop.
     - settling bench from VX to both full-scale levels at every corner:
       672 ns at worst (ss_hot, CI run of ccc23c3, extracted core)
   * - R5
     - A StrongARM strobed near the phase edges races S3 closing, and the
       charge sharing moves OUT by about 150 mV before a slow latch resolves.
     - blocks offset_g16 at ss
     - The latch reads OUT and VCM through matched sampling switches that
       open at the end of phi2 and resolves during phi1.
     - ``make review``: latch at ss_cold with +-0.3 mV at OUT in both swap
       states (doc/review_runs.rst)
   * - R6
     - Rz with its gate at VDD varies with body effect and with the n-p
       threshold difference, which leaves about 50 deg at the sf crossing.
     - erodes phase_margin_az
     - Rz's gate comes from a replica bias, so Rz gm6 is set by ratios.
     - loop bench at every corner, which prints Rz gm6 and the amplify-phase
       slow pole beside the margins: Rz gm6 4.45 at tt and 4.04 to 5.09 at
       the corners, margins 70.5 deg or more (CI run of ccc23c3, extracted
       core); sf and fs crossings in R17
   * - R7
     - Idle Cf units floated at gain 16 and leaked into X at ff, 105 C; a
       RANGE change inside phi2 dumps about 170 fC onto X.
     - gain error at fast and hot; function
     - Idle plates are held at VX and VCM, and RANGE is registered on the
       rising CLK edge.
     - system bench toggles RANGE 300 ns into a phi2, with no missed phase at
       any corner (CI run of ccc23c3, extracted core); gain deck at ff,
       1.08 V, 105 C: 0.95 % at gain 16 and 0.60 % at gain 4 (``make
       crossings``, fast_hot_low, schematic)
   * - R8
     - The plan's time budget per run was broken by the long model and
       calibration runs.
     - CI time
     - Budget by simulated time at a measured CPU rate, the model run split
       by range.
     - bench CPU times from the CI run in the README
   * - R9
     - At 64 dB of open-loop gain the gain-error terms leave only 0.3 fF of
       coupling between X and OUT.
     - gain error margin
     - 70 dB is the design target at every corner, and X is shielded from
       OUT in the core.
     - loop bench: 80.0 dB at worst (ss_hot); X-to-OUT capacitance from the
       extracted core (``core_xout.c_x_out_ff`` in signoff/core.toml):
       2.07 fF, which misses the 0.3 fF stretch row, while the gain rows read
       0.22 % and 0.60 % at worst (CI run of ccc23c3)
   * - R10
     - The noise estimate without the mirror factor, S3 and the amplify-phase
       terms read 85 uVrms, about 100 uVrms with them.
     - margin only
     - Budget updated.
     - noise bench prints each term: 109.9 uVrms at tt, 104.7 sampled and
       33.4 from the amplify phase (CI run of ccc23c3, extracted core)
   * - C1
     - INP was sampled at the end of phi1 and INN during phi2, so OUT was
       VCM + G (INP(phi1) - INN(phi2)). Both pins falling from 0.605 to
       0.600 V between the phases gave 80 mV at OUT at gain 16, a false
       reading of 28 % of full scale. Every bench held the common mode, so
       every row passed.
     - blocks the function for a moving supply
     - A matched network on the OTA's non-inverting input Y (Csn, Cfy and
       S3b). Both inputs are sampled at the end of phi1, and in phi2 the two
       bottom plates are joined, so only the difference reaches OUT.
     - system bench moves both inputs by 20 mV inside the phi2 of every odd
       phase from 101. At tt phases 100 and 101 read 0.83865 and 0.83873 V
       (the CI run of 2026-12-25, schematic). In the CI run of ccc23c3
       (extracted core) no phase missed at any corner.
   * - C2
     - With single decisions on bits 5 to 3, a true code of 36 gives a wrong
       bit 5 in 6.7 % of searches, which later votes cannot mend. The mean
       code is then 75 to 187 uV off.
     - silicon offset
     - Every bit takes a majority of VOTES decisions, so calibration takes
       88 periods (CAL_DONE 176.5 us after CAL in the system run at tt).
     - ``signoff sim signoff/cutazi.toml logic`` with true codes 24.3, 31.6,
       40.7 and 32.0 (the bit-5 threshold): every sequence check passed, and
       the code sigma of 0.82 to 0.84 LSB misses R3's 0.5 LSB, because a
       majority of seven keeps only the signs of the decisions (model;
       doc/design_notes.rst, "Calibration noise in the logic bench")
   * - C3
     - The startup bench compared each branch with its own settled value, so
       a branch that never starts compares zero with zero and passes.
     - startup row blind to a dead state
     - Branch figures are compared with their design values for 10 uA of
       IBIAS, and the fifth and tenth amplify phases with VCM + G Vin.
     - startup bench: 0 failures at every corner (CI run of ccc23c3,
       extracted core)
   * - C4
     - The Y network must match X, or a common-mode step leaks through. A
       Cfy that differs from Cfx by dC leaves (dC/Cf) times the move of Y.
     - gain and common-mode rejection
     - Cfy is switched by RANGE exactly as Cfx, with the same idle-plate
       treatment on Y.
     - system bench with common-mode steps, as for C1: no missed phase at
       any corner (CI run of ccc23c3, extracted core)

Review of the first circuit
---------------------------

The first whole circuit was read again by a reviewer who had the
specification, the plan, the circuits and this table, and its benches were run
at corners that the lock does not pair. R11 to R17 are the cases it found.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R11
     - OUT sits at VX in phi1 and near VCM in phi2, so finite A0 leaves about
       1.06 (VX - VCM) / A0 of input offset. VX was a resistor drop below
       VDD, so that term moved with the supply after the code was found at
       1.2 V. Code 32 at tt read 166, 273 and 422 uV at 1.08, 1.2 and 1.32 V,
       and the offset at a fixed code moved by +118 uV from 27 to 105 C. The
       first review had taken VX as fixed.
     - offset_g16 at hot and high supply, inside the specified ranges
     - VX referred to VCM through 1 kOhm, and A0 raised to 79.9 dB at
       ss_hot (R12). VX then carries 2 pF, because S3b's charge split against
       a soft VX still moved the offset by 140 uV per 100 mV after trim.
     - ``make offset-drift``: the code found at 27 C and 1.2 V and held at
       1.08 and 1.32 V with 0 and 105 C, at the tt, ff, ss, sf and fs
       processes. At most 44.9 uV after trim (sf, 1.08 V, 105 C), 1.8 uV per
       100 mV and 0.6 uV per 10 C at tt, on the schematic
       (doc/offset_drift.rst)
   * - R12
     - A0 read 60.8 dB at ss_hot, 62.6 dB at ss_cold and 60.1 dB at fs,
       1.08 V and 105 C, and the gain error at gain 16 was 2.05 % at ss_hot.
     - blocks dc_gain and gain_error_g16
     - More output resistance at the first stage, sized with the A0 equation
       on the swept gds in sizing/ota_sizing.py: a cascoded input pair, 79.9 dB
       at ss_hot. The rest of the gain error was the common mode of X and Y
       following OUT, which 0.25 pF on each input plate cuts to 0.66 % at
       ss_hot (doc/design_notes.rst)
     - loop and gain benches at every corner and crossing; attempts in
       doc/design_notes.rst
   * - R13
     - Whole-circuit transients stopped with "Timestep too small" a few
       tenths of a nanosecond into a clock edge. Newton failed on a blind
       0.4 ns step across the linear edge, the retry started from the failed
       iterate, and PSP without voltage limiting let it run to NaN.
     - the ff_cold rows gave no figure
     - Clock edges written as a PWL of 0.1 ns segments in every bench, typed
       out period by period with no repeat, and the retry removed
     - every bench at every corner without a stop (the CI runs of a2cc8c5,
       ccc23c3 and eb8cf53)
   * - R14
     - The loop and noise benches drove the switch phases from ideal
       E-sources in place of the clock generator, an ideal source between
       the IP's blocks.
     - breaks the rule on ideal sources
     - The real clock generator with CLK held static, nodesets for the
       operating point, and the range latch pinned by a DC-only inductor;
       each operating point is checked for the intended phase
     - loop and noise benches at every corner in the CI runs since a2cc8c5;
       on the schematic the loop bench now also converges at ss, 1.08 V, 0 C
       (D2)
   * - R15
     - g16 was registered on the rising CLK edge, while phi2 falls only after
       the clock generator's delay cells, so the range switches moved as S5
       and S2 opened, and each join and hold pair made before it broke.
     - margin, and a disturbed OUT for a late sampler
     - g16 reaches the range switches only while phi2 is low, and each join
       and hold pair breaks before it makes (circuit/rangectl.spice)
     - ``signoff sim benches/review.toml range_edge --corner
       ss_cold,ff_cold`` (gain deck across the RANGE edge, schematic): the
       range lines move 1.76 and 0.85 ns after phi2 is low, the pairs break
       0.10 and 0.04 ns before they make, and OUT moves 3.99 and 4.54 mV
       from its sample point to the end of phi2, as in the phase before
       (3.99 and 4.54 mV); see doc/review_runs.rst
   * - R16
     - The trim DAC's reference loop once relaxed into oscillation, and no
       row showed its stability.
     - stability of a feedback amplifier
     - An AC bench of the loop for the locked row dac_reference_stability
       (55 deg). It read 51.8 deg at ff_cold with 2 pF on ``diff``, so the
       gate capacitor there is now about 4 pF
     - dac_loop bench at every corner: 67.9 deg at worst (ff_cold), schematic,
       in the CI runs of a2cc8c5 and ccc23c3; a planted fault with that capacitor typed
       one tenth as wide is caught by the row
   * - R17
     - Rz gm6 spanned 3.25 (fs, 1.08 V, 105 C) to 6.42 (sf, 1.32 V, 105 C),
       wider than at the locked corners (3.74 to 4.92). The margins still
       held there (73.6 and 91.5 deg).
     - margin after the A0 change
     - none needed while the margins hold
     - loop bench at the sf and fs crossings. With the cascoded pair Rz gm6
       spans 3.33 (fs, 1.08 V) to 6.69 (sf, 1.32 V), pm_az is 73.2 deg at
       least and pm_amplify 87.7 deg at least, on the schematic
       (doc/design_notes.rst). ``make crossings`` run again after D2: Rz gm6
       3.34 (fs, 1.32 V) to 6.63 (sf, 1.32 V) and pm_az 73.4 deg at least
       (doc/crossings.rst)

Review of the model, the logic and the datasheet
------------------------------------------------

Once the model, the logic's bench and flow and the datasheet were in, the whole
project was read against the specification again, and the benches of the CI run
of ccc23c3 and the crossings were run. D1 to D5 are the faults found.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - D1
     - With 109.9 uVrms of noise on every latch decision, the held code
       scatters by 0.82 to 0.84 LSB over 200 seeded calibrations, against the
       0.5 LSB of R3 and C2. R3 counted the seven votes of a bit as an average,
       but a majority keeps only the sign of each decision.
     - blocks logic_bench; silicon offset 221 uV of 250 when the spread is
       added in quadrature
     - None in this release. Seven, 15 and 31 votes a bit gave 0.844, 0.668
       and 0.545 LSB. A search that keeps the count of about 140 decisions near
       the final code would meet it, but it roughly doubles the calibration,
       which the system bench simulates on transistors at every corner.
       logic_bench stayed in signoff/pending until E2 below closed it.
     - logic bench (``signoff sim signoff/cutazi.toml logic``, model), 4
       failures in the CI run of ccc23c3
   * - D2
     - The loop bench found no operating point in phi2 on the schematic at
       ss, 1.08 V, 0 C, because it started the phi2 point from scratch after a
       ``reset``; the DAC's reference loop runs only in phi2 and failed gmin
       and source stepping there.
     - a bench with no figure at one crossing
     - The bench reaches phi2 from the auto-zero point with ``alter vclk
       dc=0``, as dac_loop.sp does. The extracted core gives the same figures
       as before to the last digit.
     - ``signoff sim signoff/cutazi.toml loop --corner ss_cold --schematic``:
       86.6 dB, 83.7 and 83.4 deg; ``make crossings``: every loop figure at
       all eight crossings
   * - D3
     - The trim step drifts 8.7 % (ss, 1.08 V, 0 C) and 8.9 % (ff, 1.08 V,
       105 C) over temperature, and 5.1 and 6.2 % at the sf and fs crossings,
       against the 5 % of R2.
     - margin in the offset budget
     - None needed now: the search finds code 31 at every process, so the trim
       is one step, and a part at the end of the trim range would move by
       about 108 uV, which still fits.
     - ``make offset-drift`` at the tt, ff, ss, sf and fs processes: at most
       44.9 uV after trim over 1.08 to 1.32 V and 0 to 105 C (schematic,
       doc/offset_drift.rst)
   * - D4
     - The datasheet gave the trim step as 33 uV a code (+-1.07 mV), from the
       review run of doc/review_runs.rst, which was made on the first
       circuit. The model bench's trim run on the present circuit reads
       39.8 uV a code at gain 16 (+-1.27 mV).
     - a wrong figure in the datasheet
     - The datasheet takes the step from the model bench of the CI run, and
       ``make review`` was run again on the present circuit.
     - model bench (CI run of ccc23c3, extracted core); ``make review``
       (doc/review_runs.rst)
   * - D5
     - An earlier merge had interleaved six sections of doc/design_notes.rst:
       tables of one section stood in another, two tables lost their headers
       and some rows were dropped. docutils reported an unterminated block
       quote and a table with rows of 8 and 3 cells.
     - the record of design failures unreadable in part
     - The six sections were rebuilt from the two sides of that merge; no
       later commit had touched them.
     - docutils reads every file in doc/ with no warning


Review of the drawn core, the model and the calibration
-------------------------------------------------------

With every row but logic_bench met and the core drawn, the core, the model and
the calibration were read again with the extracted netlist of a clean-clone
CI run (E1 to E4). That CI run found E5, and a supply-ripple run on the whole
circuit found E6. E2 to E5 were closed in that work and E6 in the next. E1
stays open, with the figures that show it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - E1
     - The core is drawn as one device row under a bus of about 45 Metal4
       tracks, one a net. The cell is 678 x 250 um (0.170 mm2) and devices
       fill about 8 % of it. X carries 337 fF of wiring (245 fF to ground),
       so Cp is about 0.54 pF against the plan's 0.2 pF, and X sits 11.6 and
       11.9 fF from phi1e and phi1eb. Gain 16 stays near 16 only because X is
       27 fF heavier to ground than Y. The offset before trim is -12 uV on the
       schematic and 129 uV on the extracted core at tt. The mirror and
       cascodes alternate ABAB and the pair is interdigitated in one dimension.
     - area of a per-core IP, settling and noise margin, a gain that rests on
       a routing asymmetry
     - Open. The next work draws the core as a floorplan (the plan's "Changes
       after the drawn core"), with goals on its area and the wiring of X and
       Y.
     - the failing case is read from the extracted netlist of ffcbf32; the
       layout is unchanged, and the CI run of 1beea91 gives core.area_um2 of
       169,820 and 2.07 fF from X to OUT
   * - E2
     - The search kept only the sign of each decision. With the noise of one
       decision at 2.8 LSB, seven-vote majorities left the held code scattered
       by 0.82 to 0.84 LSB against 0.5.
     - 99 uV at 3 sigma on every part, 40 % of the offset limit
     - Each search ends with 128 tracking decisions whose codes are summed,
       and the rounded mean of the two searches' mean codes is held. CAL_DONE
       comes 272 periods after CAL. The transistor benches elaborate two
       tracking decisions, because a transient has no device noise.
     - logic bench in the CI run of 1beea91 (model): 0 failures, code
       sigma 0.20 to 0.49 LSB at 120 uVrms a decision, CAL_DONE within 273
       periods; ``make calibration`` (tt, extracted core): code 29, CAL_DONE
       544.5 us after CAL
   * - E3
     - The model's Cs/Cf was the closed-loop gain of the front end's own
       step run with the finite-gain factor put back, so the ramp re-measured
       its end points, and the capacitor run's ratio (15.81 and 3.97) went
       unused. The slew was the larger range's.
     - model_agreement could not see a missing term
     - The model's gain comes from the charge on X, Y and the joined plates,
       with every capacitance from an AC run of the static phases at 1 kHz.
       The X/Y imbalance (+1.15 %) and Y's coupling to OUT (+0.37 %) were the
       missing terms, not the switches' charge. A0 and beta come from their
       own AC runs, and slew and tau from step runs of each range.
     - model bench in the CI run of 1beea91: model.error_mv 0.09 mV at
       gain 16 and 0.45 mV at gain 4, G of 16.034 and 4.0208 from the charge
       equations; the full-scale step at gain 16 reaches 1 mV in 428.8 ns on
       the transistors and 443.5 ns on the model
   * - E4
     - VX is referred to VCM through a resistor, so it reads 0.6 V whether or
       not the bias starts, and the supply window saw only the OTA. A part
       with its DAC reference left without feed passed every start-up check
       (180.5 uA, VX 0.6000 V, both phases in their window at tt).
     - a dead bias branch passes
     - Every bias node and the DAC unit current are checked against ranges
       about each corner's design value after each ramp. The planted fault
       ``tests/faults/circuit_bias_dac_feed.patch`` removes that feed.
     - startup row in the CI run of 1beea91: 0 failures at every
       corner, and the fault caught (faults 4 of 4); on a patched copy the DAC
       unit current read 0.005 to 0.43 nA against ranges from 3.6 nA up at
       every corner (``signoff sim``)
   * - E5
     - With PYTHON_EXE unset, the layout fault's build ran the layout script
       in signoff's own Python, which had no gdstk, and CI failed.
     - CI fails on a clean machine
     - The Makefile runs the layout in python3 whatever PYTHON_EXE says, and
       ``.ci/install`` installs gdstk there.
     - the CI run of 1beea91 with PYTHON_EXE unset and gdstk first
       removed from python3: the layout fault was built and caught, and
       signoff/core.toml gave SIGNOFF PASS
   * - E6
     - 10 mV of sine on VDD at 730 kHz, with +5 mV held at the input at gain
       16 and the calibrated code loaded, moved OUT at the end of phi2 by up
       to 5.6 mV (0.35 mV input-referred, 29 dB), more than the offset limit.
       The amplify phase's transfer from VDD to OUT is 0.014 at 10 kHz, 0.048
       at 100 kHz, 0.32 at 730 kHz and 0.96 at 10 MHz. The second stage is a
       PMOS whose source is VDD, and above the loop's bandwidth Cc holds its
       gate to OUT.
     - a telemetry IP whose output follows its own supply above 100 kHz
     - Closed. The NMOS pair folds into PMOS sources and cascodes onto a
       cascoded NMOS mirror, and an NMOS driver with a PMOS source on OUT
       forms the second stage, with the same Cc and triode Rz. Every PMOS
       gate is referred to VDD, and vbp's feed is cascoded so that vbp
       follows VDD.
     - before: the ripple benches on the circuit of 2328dee, 29.1 dB at
       730 kHz and gain 16 at tt, 25.5 dB at ss_hot, 23.0 dB at 2.23 MHz and
       gain 4 at tt; after: the same benches on the circuit of fa21c09, at
       least 52.5 dB at every frequency, range and corner (gain 4, 2.23 MHz,
       ss_hot), with the rows supply_rejection and supply_rejection_tt met
   * - E7
     - Auto-zero margin 53.6 deg at ss, 1.08 V, 0 C, bcs passives, input at
       0.4 or 0.8 V.
     - a missed row
     - Closed. The node 1 replica is a whole M6 finger, so Rz tracks.
     - phase_margin_az_crossing, 67.4 deg

The plan for this work was read once more before it began (P1 to P5).

.. list-table::
   :header-rows: 1
   :widths: 4 50 46

   * - Case
     - Failing case
     - Fix
   * - P1
     - A cap of 150 CPU-minutes cannot hold the locked 16 samples, a longer
       calibration at four corners, a start-up fault and a ripple bench.
     - a cap of 200 CPU-minutes, with a table by bench in the README and time
       won where no figure moves
   * - P2
     - A cascoded PMOS source on OUT reaches only about 0.84 V at 1.08 V, and
       a PMOS pair at VX = 0.6 V does not fit under 1.08 V at ss and 0 C.
     - for E6, a folded first stage on the NMOS pair and a PMOS source on OUT
       with its gate referred to VDD
   * - P3
     - Ripple on a harmonic of the clock is sampled at one phase and can read
       a quarter of the real move.
     - ripple at 230 kHz, 730 kHz and 2.23 MHz, in windows of six periods or
       more
   * - P4
     - A logic bench with today's noise (109.9 uVrms) can pass a search that a
       noisier OTA would fail.
     - the logic bench draws 120 uVrms a decision, the specification's limit
   * - P5
     - A row met now could be parked as pending after a rebuild.
     - only a row never met may stand pending, with analysis and three
       attempts
