Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by hand.
A second reading of the plan and the specification added case S1. The chopper and the noise method were reviewed
in a second round (R15 to R19), a third round on the drawn core added R20 to R26, a fourth round on its wiring found R27 to R31,
a reading of the first column and its runs found cases L1 to L12, a power run with the bit's next stage found L13, and a reading of the documents against signoff/pending found L14. Each finding is kept below with its failing case,
its severity, the fix now in the design, and the bench, test or run that covers it. Where the covering part is not
built yet, the entry names the part that will carry it, and signoff/pending lists that part.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Largest integrator step: the input pair steers nearly all of the tail to one side, a sink below the tail leaves the
       NMOS cascode with negative current, it cuts off and boost_n rails.
     - serious
     - Each NMOS sink carries 1.25 times the tail. The OTA has a 70 uA tail and 52.5 uA branches, so each sink
       carries 87.5 uA.
     - settle bench, figure boost_n_swing_mv for both step signs (the extracted core's numbered devices hide the
       cascode current)
   * - R2
     - A coefficient generator that reloads itself every 1000 clocks runs free against the 1333.3-clock row, so row 2
       is weighted from h[333] and decodes 13 to 19% off.
     - serious
     - The generator loads OSR and 0 while rst is asserted and is clocked through the same en gate as the
       accumulators; en is high for exactly OSR clocks.
     - tests/test_decimator.py (two rows with a 333-clock gap, Icarus against the Python reference); decimator bench
   * - R3
     - A conversion at OSR 1000 needs 1002 clocks and the row blanking holds 333, so calibration cannot run in
       blanking.
     - serious
     - Calibration conversions take whole row slots of a calibration frame, with cal and calsel choosing the level.
     - input mux in the column (cal, calsel); the two-point trim is python/calibration.py, run by the fpn command
   * - R4
     - The decimator acts on every cycle but was decoded only in Python, so capture of d on the falling clock edge
       through the clock gate was never run against real waveforms.
     - serious
     - The function and startup decks run the decimator RTL through d_cosim with Icarus, and error_pct comes from its
       word; the Python decode of the sampled bitstream is printed beside it.
     - function and startup benches
   * - R5
     - With the bits forced, a model without the pixel-bus charge sharing falls 0.62 mV behind per cycle, 80 mV after
       128 cycles, against the 5 mV agreement row.
     - serious
     - The model carries the bus node as a state, with separate input and DAC gains.
     - agreement command (model/column.sv, python/agreement.py); the row is open, see signoff/pending
   * - R6
     - The model's parameters had no source at 27 C and -20 C, at any fpn sample, or for the comparator offset.
     - serious
     - The agreement, snr and fpn commands run their own block decks at their own corner, temperature and seed, and
       fail when one fails.
     - agreement, snr and fpn commands (python/model_params.py runs the decks in each command's own folder)
   * - R7
     - At the plan's estimates CI takes about 220 CPU-minutes; a column transient 2.3 times slower than its estimate
       pushes CI past 120 minutes.
     - serious
     - Column decks bound their time step, and the first full run records each bench's time.
     - README, section on run times, from the sign-off run recorded there
   * - R8
     - Calibration levels arrived through 50 ohm and the pixels through Rsrc and Cbus, so the trim missed the bus gain.
     - minor
     - Each calibration level has its own copy of the bus (5 kohm, 1.5 pF) in the benches.
     - function, startup and power benches (benches/column_bench.inc)
   * - R9
     - The holding-phase loop crosses over near 600 MHz, twice the integrating phase, but the booster window was set
       against phi2 only.
     - minor
     - The phase margin row takes the worse phase. The booster placement is not met as written: the boosters cross
       over at 80 to 112 MHz, below the main loop's 200 to 280 MHz, because their mirror poles (200 to 350 MHz) keep
       them from reaching 600 MHz, and faster boosters made settling worse. The settle bench shows the cost, an
       overshoot that decays within the window and no slow tail after it.
     - stability bench, pm_phi1_deg and pm_phi2_deg, worst picked by python/stability_post.py; settle bench
   * - R10
     - Bottom-plate phases only 0.1 ns apart, so the vpix and vref switches could conduct together.
     - minor
     - At least 0.3 ns between the two phase families, and top-plate phases fall 0.2 ns before bottom-plate phases.
     - clkgen bench with the column's phase loads, rows clkgen_gap_12, clkgen_gap_21, clkgen_lead_1, clkgen_lead_2
       and clkgen_window
   * - R11
     - The column integrates for about 7.0 ns, but the settling row read the error at 7.5 ns.
     - minor
     - The settling error is read from the instant the integration window closes, measured in the settle bench on
       a clkgen with the column's phase loads at the same corner.
     - settle bench, window_ns and error_pct
   * - R12
     - With 50 mV of offset and 0.1 V of hysteresis the integrator state reaches the whole +-0.3 V gain range.
     - minor
     - Comparator hysteresis at most 20 mV.
     - comparator bench, rows comparator_hysteresis and comparator_offset (3 sigma of 30 mismatch samples at tt);
       row peak_state, the model's peak state over 64 inputs with the comparator offset at +-50 mV (snr command)
   * - R13
     - A calibration level at a bit density of exactly 1/5 sits in a dead zone of a leaky integrator.
     - minor
     - vcallo = 0.4766 V and vcalhi = 0.7357 V.
     - levels in the benches; rows calibration_slope_low and calibration_slope_high, the model's +-50 uV sweep
       (snr command)
   * - R14
     - The startup row decodes 64 cycles, while the plan said every transistor run used 128.
     - minor
     - 64 cycles for the startup bench.
     - startup bench
   * - S1
     - The OTA offset is not cancelled and adds to vin. With DAC levels of exactly +-0.2 V, a column with +5 mV of
       offset has every bit one above about +0.196 V, and its trimmed result at +0.2 V is about 3.6 mV low, 0.9% of
       full scale, while every row still passes.
     - serious
     - DAC levels 0.71 and 0.49 V (+-0.22 V), decode with 0.22 V, input full scale still +-0.2 V. The integrator state
       stays within about +-0.28 V, inside the +-0.3 V gain range.
     - tests/test_dac_range.py, an ideal incremental modulator with the bus kick and +-5 mV of offset, trimmed at the
       calibration levels: 1.27% of full scale at +-0.2 V with DAC levels of +-0.2 V, 0.002% with +-0.22 V; the
       function bench decodes at 0.22 V; the fpn residual at both ends of full scale is for the fpn command, not
       built yet
   * - R15
     - The chopper switches take the settling margin: about 5 fF more on each summing island and a mid-rail
       transmission gate with about 20 fF in the feedback path at the output, against 94 ps of margin at ss_cold and
       85 C.
     - serious
     - The settle bench runs with the column's chopper cells and a swap before the step. The OTA has a 70 uA tail
       and a short input pair, boost_n 9 uA and boost_p 11 uA a side, the input chopper gates 3u and the output
       chopper gates 12u/24u with each PMOS pair in a well on its OTA output, so that at 0.6 V it has no body effect.
       The settling row is missed on the extracted core and met on the schematic (both figures in signoff/pending).
     - settle bench, row settling; the figures and the three attempts are in signoff/pending and doc/failures.md
   * - R16
     - With the bits forced, a constant per-cycle model error d grows to about 125 d over 128 cycles, so the 5 mV
       agreement row allows 40 uV a cycle. Each chop swap moves the OTA input capacitance between the islands.
     - serious
     - The model takes its leakage from a transistor run with the chop swaps. The block hold run showed 0.2% a
       cycle where the column lost 3%, so it is a 2 x 20-cycle run of the whole column, with a three-cycle reset
       between the conversions, fitted cycle by cycle. The fit also holds the summing islands' common-mode
       settling after rst (L11).
     - agreement command, row agreement
   * - R17
     - Decoding with 0.2 V while the DAC is 0.22 V puts vin = 0.17 V 3.9% of full scale off.
     - serious
     - The decode uses 0.22 V, given once in python/parabolic.py.
     - function bench, rows function_tt and function; tests/test_parabolic.py
   * - R18
     - Each swap hands the OTA input capacitance Cg from one island to the other and keeps the noise frozen on the OTA
       inputs, weighted by 2Cg/Cs, and the chopped flicker residue sits near fs/2 and its odd multiples.
     - minor
     - The noise estimate adds the swap term and runs the flicker spectrum up to a few GHz through the chopped
       filter response.
     - noise bench and python/noise_post.py, which prints the kTC, white, flicker and swap parts;
       tests/test_noise_post.py
   * - R19
     - A rst released 3 ns after a clk rise races the chop flip-flop's clock edge in phi1, so the first chop sign
       differs by corner.
     - minor
     - rst changes only while clk is low in every bench (180 ns in the function deck, 496 ns in the startup deck,
       25 ns in the clkgen bench), and rst clears the chop flip-flop to chop1.
     - function and startup benches; the function post fails when chop1 is not on at the first clk rise after rst
   * - L1
     - The noise bench referred the output noise back through Cs/Ci, which overstates the OTA's share by
       (Ci+Cs+Cp)/Cs, 3.4 to 3.8, because the output also carries the summing-node noise times the static noise gain.
     - serious
     - The estimate follows the charge: the noise across Cs in the integrating state refers to the input with unit
       gain. A transient check with a 2 mV source in series with one OTA input (patch tests/cases/referral_offset.patch
       on a copy, `make referral`) confirms the referral.
     - noise bench; `make referral`, run once outside CI at tt on the schematic core of this design on 2026-12-22:
       with the chop phases held the integrator stepped 1.055 to 1.059 mV a cycle against 1.0 mV +-10%, and
       chopping, the drift over each pair of cycles was 0.027 to 0.037 mV against 0.1 mV. The 5 to 6% excess was
       not broken down.
   * - L2
     - At ss_cold the comparator decision reached d 3.44 ns after the clk rise, and no row held it. The chop swap adds
       a second timing in phi1.
     - serious
     - Project rows on the function bench: chop_after_decision (at least 0.5 ns), chop_before_phi2 (at least 3 ns)
       and d_before_register (at least 0.5 ns), each the least over the 128 cycles from the first one.
     - function bench, python/timing.py, tests/test_timing.py
   * - L3
     - The settle bench started its step from a reset integrator, where the OTA gain is highest, with no swap before
       it.
     - minor
     - The step starts from a preset state after a chop swap in the phi1 before it and ends at about +-0.28 V.
     - settle bench
   * - L4
     - A clean-clone CI run took 24.9 minutes and 191 CPU-minutes on one machine of this kind, with 100 CPU-minutes in
       the nine function runs and 48 in the comparator's 30 offset samples.
     - serious
     - The comparator offset has its own short deck (one 8-step search a sample), and the d_cosim decks set xtrtol 7.
     - README, run times, from the CI run recorded there
   * - L5
     - The boosters cross over at 80 to 112 MHz, below the main loop, so only the settle row's long window covers the
       doublet.
     - minor
     - The settle row reads the error from the close of the window to 48 ns after the step, so a doublet tail or a
       booster ring misses the row.
     - settle bench; signoff/pending
   * - L6
     - The stability bench built its own copy of the core, so a change to core.spice or the drawn core never reached
       the phase margin row, and the settle bench defined a second sampler.
     - serious
     - The integrating and holding loops are broken at the core cell's own outputs, with the choppers in the loop,
       on the extracted core. The booster and CMFB loops are opened at their gates inside the core's netlist. Every
       bench uses benches/sampler.inc.
     - stability bench, rows phase_margin, cm_phase_margin, booster_n_phase_margin and booster_p_phase_margin
   * - L7
     - After reset the first decision is taken on a zero state, and in one slow-corner run d settled 0.2 ns before
       the falling edge where the decimator registers it.
     - serious
     - The d_before_register row holds from the first cycle after rst. The chopped column's first decision sees the
       charge left by the reset switches, so no change to the comparator was needed.
     - function bench, row d_before_register
   * - L8
     - The function deck started converting while the output common mode was still coming down from its operating
       point.
     - minor
     - rst is held to 180 ns, and the deck prints the common-mode error at the first decision (start_cm_error_mv).
       The CMFB's equilibrium was also off centre after the OTA's scale-up, and the sinks were recentred.
     - function bench, start_cm_error_mv; startup bench, row startup_cm
   * - L9
     - The README's results were copied by hand and drifted from the run.
     - minor
     - The results table is generated from the sign-off run's spec/values.csv and report.json by
       python/results_table.py (`make results`).
     - tests/test_results_table.py
   * - L10
     - Both choppers took chop1 and chop2, and the output chopper's PMOS took chop1b, made one stage ahead of chop1.
       The output switches opened first and kicked the loop in proportion to the state while the OTA inputs were
       still on the islands, and the inputs carried that kick to the other island: the column gained 1.2% of its
       state a cycle on the extracted core, which gave the loop dead bands near the calibration levels.
     - serious
     - clkgen makes chop1db and chop1d (chop2db and chop2d) one and two stages after chop1 (chop2) for the output
       chopper, so the input chopper opens first and closes first, and the chop non-overlap waits for chop1d.
     - clkgen bench (chop_gap_ns over all six gates, chop_lead_ns printed); agreement command through the fitted
       leakage; doc/failures.md
   * - L11
     - rst holds the islands at vcmi, and their common mode then settles towards vcmi - vin/2 by about 0.7 a cycle.
       The drawn core turns about 5% of each common-mode step into a differential step, so a model without it missed
       the first ten steps of every conversion.
     - minor
     - The model adds cm_gain vin cm_pole^n to step n, fitted with the other terms from the fourth step on, and
       starts from the state that its first three steps carry onto the fitted ones.
     - agreement command; tests/test_model.py (the fit recovers a known cm_gain and cm_pole)
   * - L12
     - The CMFB refreshed its capacitors from the start of phi1. The refresh switches step rtp and rtn from the outputs
       to vcmo, and the drawn core couples each output to its own top plate with 4 to 5 fF, so every cycle the outputs
       were kicked by the state just before the input chopper opened, and the column lost 0.8% of its state a cycle
       at tt and 1.2% at ff_hot.
     - serious
     - clkgen makes phir, which starts a fixed delay after phi1 rises, once the chop swap has ended, and ends with
       phi1. The column drives the core's phi1 pins, which reach only the refresh switches,
       with it, and the settle and referral benches do the same.
     - clkgen bench (phir in the phi1 family of gap_12_ns, refresh_after_swap_ns printed); agreement and snr
       commands through the fitted leakage; doc/failures.md
   * - L13
     - The power bench left the bit's next stage and the clock wiring out, and read 496 instead of 512 uW.
     - minor
     - A long-channel phir delay and quarter-current cascode-bias branches.
     - power bench with those loads, row power
   * - L14
     - At ff, 1.08 V and 85 C the gain row is missed (signoff/pending), and the documents gave it as met.
     - serious
     - None yet; the datasheet and README name the miss.
     - ff_low_hot gain bench, outside CI; signoff/pending
   * - R20
     - At ss, 1.08 V and -20 C the swap started 3.96 ns after the clk rise and the OTA was still recovering from it
       when phi2 opened.
     - serious
     - The comparator is strobed where phi2 ends (phi2db), and the chop flip-flop's clock follows phi1 by two delay
       cells instead of three, so the swap ends at least 4 ns before phi2 at every corner.
     - function bench, row chop_before_phi2 (4 ns) at every corner and input, 4.34 ns or more in the clean-clone CI
       run of 4e4c4e7; clkgen bench, swap_before_phi2_ns
   * - R21
     - The output budget left out the output chopper, so the integrating step settled too slowly.
     - serious
     - The settle bench steps the core through the column's real output chopper after a swap, and prints the time
       constant of its linear settling. The faster integrator that the plan sizes is taken in; on the present floor
       plan its step rings on the extracted core (doc/failures.md), so the settling row stays open.
     - settle bench, rows settling and settle.tau_ns, run in the clean-clone CI run of 4e4c4e7 (missed extracted, in
       signoff/pending)
   * - R22
     - The release of rst, not the input, set the start state.
     - serious
     - clkgen takes rst at a clk rise and releases rsts at the end of that phi1. rsts drives the column's reset
       switches, sets the comparator to d = 0 and holds the chop flip-flop clear, so the first phi2 integrates the
       whole first step with d = 0 in chop1 wherever rst falls in clk low.
     - reset_release bench (two columns released 1 ns apart), row reset_release (0.5 mV), 0.1 uV or less in the
       clean-clone CI run of 4e4c4e7
   * - R23
     - The island's parasitic budget could not be met with the switches outside the core.
     - minor
     - The budget is 20 fF, 8 fF of it inside the core. The present floor plan puts 14 fF on each island inside the
       core.
     - not yet covered; the wiring of the drawn core is measured with the hand-drawn floor plan
   * - R24
     - A cut at the transit frequency dropped real switch noise.
     - minor
     - Both noise sweeps run to 200 GHz, and only the induced gate noise of each core device stops at its own transit
       frequency. The post prints the cut and what it drops.
     - noise bench (cut_ghz, cut_dropped_uv2), 25 to 33 uV2 dropped in the clean-clone CI run of 4e4c4e7;
       tests/test_noise_post.py (known answer of the cut)
   * - R25
     - phir did not run under rst.
     - minor
     - phir comes from a fixed delay after phi1 rises, outside the chop flip-flop, so it runs under rst too.
     - clkgen bench (refresh_after_swap_ns), 0.39 to 0.58 ns in the clean-clone CI run of 4e4c4e7
   * - R26
     - The function bench's CPU figure was unproven.
     - minor
     - The CI run's CPU time is recorded in the README with its split.
     - README, section on run times (clean-clone CI run of 4e4c4e7)
   * - R27
     - The boosters' own poles fell onto their crossover with the drawn wiring on their nodes.
     - serious
     - Each booster is one compact row beside its cascodes.
     - stability bench, booster rows per phase on the extracted core
   * - R28
     - A 40 fF limit on the cascode gates fought the gain row: cascodes small enough for it read 59.2 dB at ss,
       1.08 V and 85 C.
     - serious
     - No such limit is set. Each booster keeps a simple mirror output, with no cascoded output branch. The gain row
       is met at tt, ss_cold and ff_hot and missed at ff, 1.08 V and 85 C (L14).
     - gain bench, row dc_gain; stability bench, booster rows; the ff_low_hot gain bench outside CI;
       signoff/pending, crossing_gain_ff_low_hot
   * - R29
     - A phase line coupling 0.3 fF to a floating vbn-side Cr plate brings about 0.35 fC a cycle, 30 mV of start-up
       common mode at tt. Runs at review showed that the switches' own charge is larger.
     - serious
     - Not built. No wiring bench prints the phase-line couplings against 0.05 fF, the startup bench prints the
       error whole rather than cmc - vbn and the charge part, and no run shows the switches' charge within 0.1 fC a
       cycle (attempts in doc/failures.md, Start-up common mode set by the switches' charge).
     - startup bench, row startup_cm (missed); signoff/pending, startup_cm and review_r29_startup_parts
   * - R30
     - A short hold run could not give the leakage a to the 0.02% a cycle that the agreement row needs at
       vin = 0.17 V.
     - serious
     - Not built as the review asks. The model takes a from the column fit. The hold run (model/hold_run.sp) still
       runs 3 cycles at reltol 1e-3 from a preset cmc, and its a is printed beside the fit's.
     - agreement command (a, a_hold and the transistors' leakage); snr command (leakage_difference_pct);
       signoff/pending, agreement and review_r30_hold_run
   * - R31
     - The CI levers were not counted at the tolerances the rows need; the plan's estimate was near 250
       CPU-minutes.
     - serious
     - Not met. The README gives a per-bench split timed on 896e858, the solver settings tried and the whole run's
       CPU-minutes, which are over 200.
     - README, section on run times; signoff/pending, review_r31_ci_budget
