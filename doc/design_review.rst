Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by hand.
A second reading of the plan and the specification added case S1. Each finding is kept below with its failing case,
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
     - Largest integrator step: the input pair steers nearly all of a 50 uA tail to one side, a 45 uA sink leaves the
       NMOS cascode with negative current, it cuts off and boost_n rails.
     - serious
     - Tail 40 uA, output branches 30 uA, so each NMOS sink carries 50 uA (1.25 times the tail).
     - settle bench, figures cascode_min_ua and boost_n_swing_mv, both step signs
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
     - input mux in the column (cal, calsel); the two-point trim is carried by the fpn command, not built yet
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
     - agreement command, not built yet
   * - R6
     - The model's parameters had no source at 27 C and -20 C, at any fpn sample, or for the comparator offset.
     - serious
     - The agreement, snr and fpn commands run their own block decks at their own corner, temperature and seed, and
       fail when one fails.
     - agreement, snr and fpn commands, not built yet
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
       the model's peak-state run is not built yet
   * - R13
     - A calibration level at a bit density of exactly 1/5 sits in a dead zone of a leaky integrator.
     - minor
     - vcallo = 0.4766 V and vcalhi = 0.7357 V.
     - levels in the benches; the +-50 uV slope sweep belongs to the model, not built yet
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
