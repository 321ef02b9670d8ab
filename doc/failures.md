# Design failures

Each entry is a failure met while the column was built, with its cause and the fix. Figures are from schematic runs
of the named bench.

## OTA, boosters and bias

- **Bias operating point above the supply.** The first bias generator tied vbn to iref through a kit resistor, and the
  gain bench's operating point put vbn at 1.95 V at tt. The generator was rebuilt with iref into a plain diode and vbn
  from its own wide-swing branch. Which part of the old circuit caused the bad solution was not isolated.
- **NMOS booster in positive feedback.** The gain bench gave 6 to 13 dB at tt with boost_n at the rail. The cascode
  source follows its gate, so a non-inverting booster closes a positive loop. Swapping the booster's mirror outputs
  gave 74.1 dB.
- **Booster phase margin.** The stability bench gave 18 and 10 degrees for boost_n and boost_p, because L = 1 um
  mirrors put their poles near the crossover. L = 0.5 um mirrors and a cap_cmim load on each booster output gave
  52 and 54 degrees at tt.
- **Slow bottom-plate switches.** With 2u/4u transmission gates the settle bench left 0.78% (later 1.9% with the
  final core) at ss_cold and -20 C, because at 0.49 V on 1.08 V both devices are near threshold. The column's gates
  are now 6u/12u with three fingers.
- **Gain at ss_cold and 85 C.** 64.6 dB, because the NMOS folding level rose with temperature through a triode device
  in the bias. Resizing two bias devices gave 67.9 dB.
- **Slow bias start-up at ss_cold.** The startup bench read 166 mV of output common-mode error at ss_cold at the
  first conversion, 300 ns after the supply ramp. The bias generator's cascode gates closed three loops that can sit
  at zero current, and a 0.15u/10u PMOS leak into vbnc was its only way out, so vbn took about 450 ns to come up. A
  stronger leak (0.5u/1u) still left 32 mV. The PMOS and cascode branches now mirror the input diode directly and
  take their gates only from branches above them, so there is no zero-current state; vbn reaches 90% 138 ns after the
  ramp and the startup figure at ss_cold is 12.7 mV.
- **Settling at ss_cold and 85 C.** With the window measured on the column's clkgen (6.63 ns at ss_cold) the settle
  bench gave 0.214% against 0.2%. The step overshoots by 0.5% near 7 ns and decays with about 0.7 ns, so the error
  at the close of the window decides. Two attempts failed: the new bias at the old currents (XN2 and XN4 at 1.2u)
  gave 0.283%, and smaller booster output caps (4u) gave 0.149% there but 0.222% at -20 C and 48.8 degrees of
  booster margin at ff_hot. A second delay cell on the clk path into the phase 2 NOR stretches the window to 6.81 ns
  at ss_cold (7.18 ns at ff_hot), and XN2 and XN4 at 1.3u restore the ss_cold currents, which gives 0.177%.
- **Output common mode off centre.** At the 9u/1u width of the mirror ratio, the NMOS sinks ran about 3 uA strong and
  the gain bench's operating point put the output common mode 8 to 24 mV below vcmo over the corners (startup bench,
  21 mV at tt against 20 mV). Sinks of 8.1u brought it to within -9 to +7 mV and the startup figure at tt to 1.0 mV.
  The sinks were scaled again with the chopped OTA's tail (9.45u, below).

## Clock generator

- **Non-overlap gaps too short.** The clkgen bench gave 0.17 ns at tt and 0.12 ns at ff_hot against 0.3 ns, because
  the cross-coupled NOR loop held only four gate delays. A sg13g2_dlygate4sd3_1 in each feedback path brought the
  gaps to 0.53 ns at tt and 0.43 ns at ff_hot.
- **Integration window shortened by the gaps.** With the longer gaps, the phi2 window fell to 6.75 ns at tt. clk now
  reaches the phase 2 NOR through a sg13g2_dlygate4sd3_1, so phi2 holds past the clock edge, and the window is
  6.96 ns at tt.
- **Shorter gap cells.** sg13g2_dlygate4sd2_1 in the feedback paths gave a gap of 0.26 ns at ff_hot, and with an
  added sg13g2_buf_1 exactly 0.30 ns. The sg13g2_dlygate4sd3_1 cells stay.
- **Top-plate lead lost with smaller drivers.** sg13g2_inv_2 drivers on phi1 and phi2 cut the lead of the top-plate
  phases to 0.18 ns at ff_hot against 0.2 ns. The sg13g2_inv_4 drivers stay, and the lead delay cell is a
  sg13g2_dlygate4sd2_1 (0.24 ns at ff_hot).

- **clkgen operating point after the longer delay lines.** The clkgen bench's operating point failed at ss_cold (gmin
  and source stepping, NaN at clk) once the skew and refresh delay lines grew. Every delay-line node and the new latches
  now get guesses in clkgen.sp, column_bench.inc, reset_release.sp and the model's hold run.
- **Output-chopper drivers at inv_4.** They shortened the swap but cut the input chopper's lead to 59 ps at ff_hot. The
  drivers stay inv_2, and the time comes from a shorter delay before the chop flip-flop (sd3 and sd1 for three sd3).
- **rst taken by a latch in phi1.** It saved 20 transistors but could release in the same clk-low half when rst fell
  within a gate delay of the clk fall. rst is taken by a flip-flop at the clk rise.
- **Window at ss_cold.** With the earlier swap the window read 6.77 ns at ss_cold against 6.8 to 7.2 ns. The skew line
  is now two sd2, an sd1 and two inverters in place of sd3 and sd1, which gives 6.88 to 7.14 ns over the corners.

## Comparator

- **Hysteresis from the SR latch.** The comparator bench gave 15.5 mV of hysteresis, because the input capacitance of
  the NAND SR latch depends on the stored bit and loads the two latch nodes unequally. Inverters now isolate the latch
  nodes and the SR latch is made of NOR gates, and the hysteresis is below the bench's 0.05 mV search step.

- **Comparator tail gated by rst alone.** rsts falls while the strobe is high, so the comparator would start a decision
  at the release and put a decision taken on nothing on d for the first phi2. A NOR latch that rst clears, and that is
  set again only while the strobe and rst are both low, keeps the tail off until the next strobe.

## Decimator in the transistor run

- **Gated clock never ran.** Icarus 12 (/usr/bin/iverilog) leaves the delayed clock and enable copies inside the kit's
  sg13g2_lgcp_1 model undriven, so every word read 0. The build needs Icarus 13 and stops with a message on an older
  one.
- **Kit cell library does not compile in Icarus.** Other cells of sg13g2_stdcell.v stop Icarus on an edge-sensitive
  ifnone path. The build cuts the sg13g2_lgcp_1 module out into build/rtl/ and compiles it with sg13g2_udp.v.

## Column benches

- **Operating point at ss_cold.** The function deck's operating point failed at ss_cold (gmin and source stepping,
  then the transient operating point), with every node of the clkgen latch at nan. Guesses for the phases, with clk
  low and so phi2 on, let it converge.
- **Settle bench diverged.** The first settle bench held the floating inputs and cmc with 1 TH inductor servos, and
  its nodes jumped to -125 V at the first time step. It now clears the integrator as the column does (inputs to
  vcmi, outputs shorted) and presets cmc during that reset.
- **Settle bench operating point.** At tt and ff_hot, -20 and 27 C, the settle bench's operating point failed in gmin
  and source stepping and fell back to a transient one, because Cr floated while neither CMFB phase was on. The
  refresh phase now also runs under rst, and guesses at the preset state are given.
- **Settle window taken from the plan.** The settle bench first read the error at a fixed 7.0 ns window, while the
  column's clkgen gives 6.63 ns at ss_cold. The bench now measures the window on its own clkgen with the column's
  phase loads. Its clkgen is powered by a 0.5 ns supply ramp, because its latch again stopped the operating point at
  ss_cold.

- **Column transient too slow.** The first 128-cycle function run at tt took 9.9 CPU-minutes at reltol 1e-4, against
  6 minutes planned. The column decks set reltol 1e-3 and a 50 ps bound on the time step. At tt and vin = 0.01 V the
  128 bits were the same as with 1e-4, and the run took 4.6 minutes.

## Chopper and the drawn core

Figures in this section are from single `signoff sim` runs of the named bench in the working tree, on the schematic
unless they say extracted.

- **Chop swap on the comparator's heels.** With two delay cells between phi1 and the chop flip-flop, the clkgen bench
  put the start of the swap 3.53 ns after the clk rise at ss_cold, 0.09 ns after the comparator's 3.44 ns decision. A
  third sg13g2_dlygate4sd3_1 moved it to 3.97 ns. The chop gap was 0.199 ns at ff_hot with sg13g2_dlygate4sd1_1 in
  the chop non-overlap, and the sg13g2_dlygate4sd2_1 cells give 0.24 ns.
- **Function deck operating point at ss_cold.** The operating point failed once the chop flip-flop and its NOR latch
  were in the column. Guesses for the cleared flip-flop (chop1 on) in benches/column_bench.inc let it converge.
- **A comparison read as a redirect.** The function deck's `let decide = outa*(outa < outb) + ...` made ngspice write a
  file named `outb)`, and the run ended without its timing record after 12 CPU-minutes. decide is now
  0.5 (outa + outb - |outa - outb|).
- **Settling lost to the chopper.** With the output chopper at the sampling gate's size and the first-cut boosters,
  the settle bench gave 0.34% at ss_cold and 85 C. Twice the gate width gave 0.096%, and boosters at 5 uA a side
  (from 3 uA) with the narrow gates gave 0.024%. Both together gave 0.33% again, because the wide gates' junctions
  load outp and fbp. With the narrow gates the holding loop's phase margin fell to 48 degrees at ss_cold and -20 C, so
  the gates are 9u/18u, which gave 54.9 degrees on the extracted core with the first booster capacitors and 60.1
  degrees with the 8u ones.
- **Extracted core settles slowly.** The first drawn core carried 1614 fF of wiring, and the extracted settle bench
  gave 1.2%. Moving every wiring capacitor to ground left 1.3%, and removing all of them gave 0.124%, so the load and
  not the coupling or the drawn devices is the cause. The boosters ring at about 140 MHz with 20 to 25 fF more on each
  folding node and booster output. Three attempts are recorded in signoff/pending: a second layout cut (553 fF), booster
  compensation and current swept on the extracted netlist (3.5u to 14u, 0.6 to 2 times the tail), which chose 8u at
  5 uA, and a third layout cut (549 fF), which did not shorten the folding-node spans.
- **Device probes on the extracted core.** The extraction numbers its devices, so the gain bench's headroom probes and
  the settle bench's cascode current stopped the runs. The benches now read only nets, and the settle bench's boost_n
  swing stands for the cascode current. The noise post took its chopped devices by block name and now takes every
  device inside the core instance.
- **Phase margins a turn away.** With the 8u booster capacitors the continuous phase of the integrator loops started
  360 degrees away at 1 kHz, and the stability bench printed 433 degrees. Margins are now taken modulo 360 degrees.
- **Output common mode off centre after the scale-up.** The CMFB's DC equilibrium held the output common mode 3 to
  19 mV low at 27 C with 10.2u sinks, and 27 mV low at ss_cold and -20 C during reset (63 mV on the extracted core).
  9.45u sinks centre it within -11 to +9 mV over every corner and temperature.
- **Slower function runs.** The chopped column took 12 CPU-minutes for one 128-cycle run at tt, against 4.5 before.
  ngspice cuts trtol to 1 in any deck with XSPICE devices, and `set xtrtol=7` halved the run. At tt and vin = 0.01 V it
  moved two adjacent bits and the decoded input by 0.1 mV against trtol 1. In the first whole run one mismatch sample
  at tt stopped on a time step too small at 1.52 us with trtol 7, and ran through at 5 (9.4 CPU-minutes) and at 1.
  The decks use 5.
- **A planted fault that never reached the simulation.** The first circuit fault swapped a mirror output in
  boost_n.spice, and the gain bench caught it at every corner on the schematic. Once the core was drawn, the benches
  simulated its extraction, which the patch does not change, so the faults check found nothing to catch. The fault is
  now a slip in clkgen.spice, which is not drawn.
- **Expressions in .nodeset.** In the sign-off fault runs signoff adds a long line of spare parameters, and ngspice
  then refused `{vdd-0.15}` in a .nodeset line with a syntax error. Every guess is now a plain number.
- **clkgen operating point.** The clkgen bench's operating point failed at ss_cold in one whole run and at ss with
  fast passives and -20 C in the crossings, with its latch undecided. The bench now gives the latch and the chop
  flip-flop the same guesses as the column decks.
- **Output common mode after power-up on the drawn core.** The whole run gave 65.7 mV at ff_hot on the startup row
  against 20 mV, while the schematic core gives 13 to 19 mV there. The offset holds at about +37 mV from 300 ns on, so
  it is the CMFB's balance against what the switches pump onto the outputs each cycle, not a slow start. cmc carries
  33 fF of wiring on the drawn core, which weakens the sense capacitors' hold on it. Cr at 3u gave 43 mV, Cc at 4u
  36 mV and Cr at 4u 32 mV (26.6 mV averaged over the cycle before the conversion). Cr is now 4u, and the row stays
  in signoff/pending.
- **Gain low at full scale.** The whole run read vin = 0.17 V at 163.5 mV at tt (1.61% of full scale against 1.5%) and
  162.0 mV at ff_hot (1.99% against 2%). The schematic core reads 167.5 mV (0.61%), and a 50 ohm pixel source takes
  2.3 mV of that away, so the bus kick is the schematic's share. Per-cycle steps on the referral bench, with the DAC held
  at either level and the chop phases held, match the schematic within 0.3%, and so does a function run of the
  extracted core with the chop cells tied straight (0.615%, on the mirrored cut below, which reads 1.90% chopped). The drawn core's error therefore comes with the chop
  swaps. A least-squares fit of each cycle's step over the 128 cycles of the function run, in the island frame and with
  two terms for the pixel-bus memory, gives a loss of 2.7% of the integrator state a cycle on the extracted core and
  none on the schematic, and an ideal modulator with that loss decodes 0.17 V 1.25% low. An earlier note here ruled
  leakage out by the OTA's gain alone, which was wrong for the chopped column. On that cut's extracted netlist, removing all
  the core's wiring capacitors gave 0.39%, removing one group of nets at a time gave 1.2 to 1.85%, averaging every
  coupling with its mirror pair gave 1.86%, and doubling the booster tails gave 1.84%. The loss grows with the wiring
  load and not with its asymmetry or the boosters' speed. Drawing the Cs channel as a mirror (equal bottom-to-top
  plate couplings on both sides) gave 1.90% and was not kept. The next entry found the cause and closed both rows.
- **The chop swap froze the CMFB's pull on the islands.** Probing the islands in a 32-cycle column run of the drawn
  core showed why the loss comes with the swaps. At the start of phi1 the refresh capacitors Cr joined the outputs
  and pulled them towards vcmo in proportion to the state, which moved the islands by about 6% of the state. The
  drawn core recovers from that slowly (the booster doublet), so the islands were still off when the input chopper
  handed the OTA's input capacitance to the other island 1.4 ns later, and that charge was lost. With Cr refreshed
  in phi1 and shared in phi2, the fitted leakage went from 0.970 to 1.009 a cycle (the same 32-cycle run), and
  vin = 0.17 V at tt decodes 0.03% of full scale off instead of 1.61% (function bench at tt, extracted core). The
  settle bench then reads 0.45 to 3.6% instead of 0.23 to 0.35%, because the output now also settles Cr's pull in
  the integrating window; that row was already open, and its entry in signoff/pending gives both sets of figures.
- **Output chopper opened ahead of the input chopper.** After the CMFB change the column still gained about 1.2% of
  its state a cycle (fitted leakage 1.012 at tt on the extracted core, 1.026 on the schematic core). Both choppers
  took chop1 and chop2, and the output chopper's PMOS took chop1b, made one stage ahead of chop1. Its switches
  therefore opened first, and their channel charge, which follows the voltages on fbp and fbn and so the state,
  kicked the loop while the OTA inputs were still on the islands. The inputs then left with that kick and handed it
  to the other island. These are two-conversion runs of model/column_run.sp at tt, run directly with ngspice on
  variants of the column: with ideal output-chopper switches the schematic core leaked 0.9994 a cycle, with ideal
  input-chopper switches 1.045, with an ideal comparator input the extracted core still gave 1.013, and with a
  twice-as-long phi2 1.014. clkgen now makes chop1db and chop1d one and two stages after chop1 for the output
  chopper, so the input chopper opens first, and the same runs give 0.999 on the schematic core and 0.992 on the
  extracted core. A fourth delay cell before the chop flip-flop, which gives the OTA more time to settle before the
  swap, moved the extracted core only to 0.994 and was not kept.

## Model and decimator flow

Figures in this section are from `signoff sim` runs of the named command at tt and 27 C in the working tree, with
the drawn core extracted.

- **Block hold run without the loss.** The referral bench (the core with the column's switches and choppers, bench
  phases) gave a loss of 0.2% of the state a cycle with the chop phases toggling, while the column lost 3%. The
  model therefore takes its leakage, weights, bus terms and offsets from a least-squares fit over a short run of
  the whole column, and only the settling, comparator and noise terms from block decks.
- **Fit over two inputs in one conversion.** A first fit over 16 cycles at +0.16 V and 16 at -0.16 V left 505 uV
  rms per cycle, because the bits hardly change within each half, so the input and DAC weights were nearly
  collinear. One input with the weight ratio from the capacitors left 93 uV, but the column's input weight is
  0.7% above that ratio, and the agreement run drifted 7.7 mV. The run now holds two conversions (-0.08 and +0.12 V)
  separated by a reset, so the input weight and the start state that the reset leaves, which follows the input
  (62 mV/V), are both fitted.
- **Agreement with noise.** The first agreement run stepped the model with its noise, which the transient does not
  have, and read 5.7 mV. The agreement command now runs the model without noise.
- **A figure read as an error.** The parameter script first flagged every line starting with "error" in the
  ngspice log, which stopped it on the settle deck's `error_rise_pct`. It now flags ngspice's own error lines only.
- **Nested includes.** Decks run by the parameter script outside signoff could not find `spice/column.spice`,
  which benches/sampler.inc includes. The script's .spiceinit adds the project's root to the source path.
- **ABC target of the flow.** With `-period $period` in the SDC, the platform set yosys-abc's target to 0 ps
  without a warning, because it reads the period from a `set clk_period` line or a literal. The SDC sets
  clk_period.
- **Slack per corner.** `report_worst_slack -corner` fails in this OpenROAD (STA-0562). The flow's hook writes each
  corner's worst slack with `report_checks -scenes`.
- **Stale final report.** After that report step failed, `make finish` did not run it again until its log and
  reports were deleted.
- **Bus terms out of range.** At tt and 85 C the fit gave a bus relaxation of -1.5 from two small coefficients, and
  the model's bus node ran away (SNR 15.7 dB, peak state 322 V). A relaxation outside 0 to 0.9, or a negative
  sharing term, now keeps the bus out of the model at that point, and the same point reads 79.3 dB.
- **Slope rows tighter than the model can resolve.** The first calibration-slope rows asked for 0.9 to 1.1 from
  11 points over +-50 uV, and six and eight of the nine points missed. The parabolic filter's quantization error
  of about 13 uV rms at OSR 1000 moves a slope over 100 uV by about 0.1 to 0.2, while a dead zone reads near zero,
  so the rows now take 21 points and ask for 0.5 to 1.5. Two points still miss (signoff/pending).
- **One-cycle reset between the fit's conversions.** The fit run's second reset lasted one cycle, and the second
  conversion started 32 mV away from where a conversion after a long reset starts (-8.6 mV against 23.5 mV at
  +0.12 V, tt, extracted core). The model's start state, a line through the two, then missed the agreement run at
  0.17 V by 36 mV. The reset now lasts three cycles, as the blanking allows at least two, and the second start lies
  within 0.1 mV of the long-reset line.
- **Start of every conversion.** rst holds the summing islands at vcmi, and in the conversion their common mode
  settles to about vcmi - vin/2 (177 mV at vin = 0.17 V, tt), by a factor of about 0.7 a cycle. On the extracted
  core about 5% of each common-mode step turns differential, through the unequal wiring of the two sampling
  branches, so the first ten steps of a conversion missed the per-cycle fit by up to 0.5 mV and the agreement run
  by 6 mV at its worst. The first three steps also carry a disturbance that no per-cycle term holds. The model now
  adds cm_gain times vin times cm_pole to the n-th power to each step, the fit takes cm_pole from 0.40 to 0.95 as
  the value that leaves the least residue (0.67 at tt) and uses the steps from the fourth on, and the start state is
  the one from which the model's first three steps land on the state after them. On the tt runs above the fit then
  leaves 20 uV rms a step instead of 88 uV, and the model with the agreement run's bits stays within 0.54 mV of it.
- **The CMFB refresh kicked the outputs before the swap.** With the input chopper opening first, the drawn core still
  lost 0.8% of its state a cycle at tt (fitted leakage 0.992, 0.988 at ff_hot), and the model's SNR fell to 62.0 dB
  at ss_cold and -20 C, where the earlier column's model had read 74.6 dB. The OTA inputs carried about 1% of the state
  when the input chopper opened, against 0.3% on the schematic core. Two-conversion runs of model/column_run.sp at tt,
  run directly with ngspice on copies of the extracted netlist, found the cause: without any of the core's wiring
  capacitors the leakage was 0.998, without the wiring of outp, outn and the CMFB nets 0.998, without only the two
  capacitors between each output and its own refresh top plate (4.7 fF outn to rtn, 4.0 fF outp to rtp) 0.997, while
  booster capacitors of 5.6u or 4u, Cr of 2u or 3u and the other wiring groups left it at 0.991 to 0.993. At the start
  of phi1 the refresh switches step rtp and rtn from the outputs to vcmo, which kicks the outputs by the state through
  those capacitors just before the swap. Keeping the two tracks a line apart in layout/core.py changed neither capacitor
  by more than 0.3 fF, so they do not come from the Metal3 channel, and that cut was not kept. clkgen now makes phir, which starts
  one delay cell after the chop flip-flop's clock (0.16 to 0.18 ns after the input chopper opens), and the column
  drives the core's phi1 pins with it. The leakage is 0.996 at ff_hot and at ss_cold and 27 C, and the model's SNR is
  78.8 dB or more there (snr command, working tree).
- **Column decks at a 200 ps step bound.** ngspice's smallest step is 1e-11 of the bound, and with a 200 ps bound the
  128-cycle agreement run at tt stopped at 1.297 us (cycle 74) with "timestep too small" at vrefp. The column decks
  keep the 50 ps bound.
- **One 20 GHz cut on the holding-state noise.** It dropped the input chopper's kT/C tail (about 7% of the white noise
  lies between 20 and 200 GHz) and kept the input pair's induced gate noise to eleven times its 1.75 GHz transit
  frequency. Both sweeps now run to 200 GHz, and only each core device's induced gate noise stops at its own transit
  frequency.
- **Column fit at ss_cold and -20 C.** The fit leaves 3.1 mV rms there against 26 uV at tt, and its leakage swings
  from 0.937 to 0.994 with the number of fitted cycles, so the SNR there follows the fit rather than the column. The
  block hold run gives 0.9952 at that point. The fit keeps 20 cycles, and the phi1 disturbance there is still open.
- **Hold run's first cycle.** The state drops 0.5 to 1.0% in the first cycle after the preset is released, then 0.09
  to 0.16% a cycle. The cause was not found, and the leakage is taken from the second cycle on.
- **SNR at ss, 1.08 V and -20 C.** Even with the late refresh the model reads 63.3 dB there (snr command, working
  tree). The swap starts 3.96 ns after the clk rise, after the comparator's decision, and the OTA is still recovering
  from it in phi2. Steps that start from states beyond 0.12 V miss the per-cycle fit by up to 6.6 mV (3.1 mV rms over
  the fit, 0.30 mV without them), and the fitted leakage is 0.975. Unchopped, the same column at that point leaks
  0.981 with the same residue. A fourth delay cell before the chop flip-flop gave 0.974 and was not kept. The row
  stays in signoff/pending.
- **Start state after rst follows the reset-time bit.** With the late refresh phase the agreement run at tt read
  33.7 mV, a constant start difference (agreement command, working tree). After rst falls in phi2 the state moves by
  about -20 mV when the comparator held d = 1 through the reset and about +20 mV when it held d = 0 (-21.5 mV at
  -0.08 V and -3.2 mV at +0.17 V with d = 1, +24.5 mV at +0.12 V with d = 0, tt), and that bit is a decision on a
  zero state. In the earlier runs the three conversions happened to hold the same bit, which is why the model's
  start-state line met them. The row stays in signoff/pending.

- **Column runs slower with the reset synchroniser.** The new clkgen and comparator cells add about 100 transistors
  (clkgen 202 to 286, comparator 23 to 40), which raises the cost of each solver step by about 25%. A 250 ps step bound
  in the function and startup decks takes back about 15% (9.46 to 8.05 CPU-minutes at tt and 0.17 V, the decoded input
  0.23 mV apart), so one function run costs about 18% more than before. trtol 7 would save 12% more but has already
  stopped one mismatch sample, so it is not used. The CI time stays over its aim (README, run times).

## Faster integrator on the present floor plan

A faster integrator was tried three times on the present drawn core and was taken in on the fourth attempt (below). Each attempt had the 20u input pair replaced by a short one, the tail at 70 uA with
branches of 52 uA, the CMFB sharing Cr with the outputs in phir and refreshing it in phi2 (Cr at most half of Cc),
and boosters at 11 uA a side without the 96 fF capacitors. All figures are from `signoff sim` on the working tree.

- **Attempt 1, short devices everywhere.** Pair 14u/0.13u (about 17 fF a side), cascodes 8u/0.25u and 20u/0.13u,
  booster mirrors at L = 0.25 um with 14 fF on each output. The schematic settle bench read 0.024% at ss_cold and
  85 C, against 0.77% for the present core on the same bench, once the bench also refreshed Cr under rst. The gain
  bench read 59.2 dB at ss_cold and 85 C (schematic), because boosters with 0.25 um output devices give a loop gain
  near 15 and the folding node sees 14 kohm. The holding loop kept 39.6 degrees at ss_cold and -20 C.
- **Attempt 2, gain back.** Cascodes 12u/0.5u and 30u/0.25u, pair 18u/0.13u (21 fF), the booster output devices and
  their mirror partners at L = 0.5 um with a quarter of the width over length, so that their gate area stayed the
  same. The gain bench read 65.0 dB at ss_cold and 85 C (schematic and extracted alike). On the extracted core the
  settle step rang at about 250 MHz and read 0.98% (tau 1.9 ns), and the holding loop kept 40 degrees at ss_cold and
  -20 C. Both loops show a notch of 30 to 50 degrees at the boosters' crossover (350 to 400 MHz), and only at -20 C
  does the holding loop cross over there.
- **Attempt 3, a slower holding loop.** Cc 6u, Cr 3.6u and 2u/4u sharing switches, so that Cr loads the outputs in
  phir. The holding loop kept 53 to 57 degrees at ss_cold and -20 C on the extracted core and 63 to 77 degrees
  elsewhere, but the NMOS booster's common-mode loop kept 40 to 45 degrees against 45, and the gain margin at ss_cold
  and 85 C was 0.04 dB.
- **Cause.** The drawn core puts 27 fF of wiring on each folding node and PMOS cascode source and 20 fF on each
  cascode gate, which halves the booster window (the boosters' crossover against half the sensed node's pole, about
  0.75 GHz). Within it the boosters cannot be fast enough for the holding loop at ss_cold and -20 C and damped enough
  at ff_hot, with enough gain at ss_cold and 85 C. The booster-window rows stay in signoff/pending, and the next step
  is the hand-drawn floor plan within the plan's wiring budget, on which the same sizes are to be tried again.
- **Gain bench latched above the supply.** With the CMFB sharing in phir, the gain bench's operating point at ss_cold
  and -20 C put cmc at 2.3 V and the outputs at vdd. The common-mode servo is a controlled source, and above vdd it
  turned on the PMOS of an open sharing switch, which pulled vbn up with it. A servo held within the supplies gave
  70.5 dB there.
- **Attempt 4, taken in: the output chopper's body effect.** Node by node, the holding loop at ss_cold and -20 C lost
  27 degrees at 250 MHz in the output chopper alone: at 0.6 V on 1.08 V both halves of its gates are near off, the
  PMOS with 0.48 V of body bias. The loop in phi1 before phir, without Cr on the outputs, kept only 46 degrees, and
  the stability bench did not look at that state. Cause: the gate's pole, not the boosters. Fix: each PMOS pair of
  the output chopper sits in a well tied to the OTA output that it joins (15 fF of well to the substrate is
  modelled), the input chopper's gates are 3u, and the stability bench also runs the holding loop before phir
  (pm_phi1_early_deg, part of pm_deg). The boosters' own mirror poles left them 43 to 54 degrees, so each has a
  small capacitor on its output (25 and 14 fF). The gain at the swing ends at ss_cold and 85 C, 63.8 dB on the
  extracted core, came back with longer cascodes (NMOS 18u/0.75u, PMOS 42u/0.35u) and boost_n's output mirror at
  L = 1 um. Cc went down to 4u and Cr to 2.7u, since the holding loop no longer needs the load.
- **Extracted step rings near 150 MHz.** On the extracted core the settle step at ss_cold and 85 C swung back by
  1.5% after it had reached 0.8% and rang out over about 10 ns, while the schematic settled cleanly. With the loops
  opened at the cascode gates inside the extracted netlist, boost_n kept 35 to 39 degrees at tt against 45 (stability
  bench, extracted core), where the
  stability bench had passed it, because that bench ran the boosters as schematic blocks with wiring on the OTA's
  nets only. Cause: the floor plan spread each booster over three rows and put 8.5 to 18.6 fF of wiring on its mirror,
  tail and reference nodes, and leaving out only those capacitors gave 53 to 57 degrees. Fix: each booster is one row
  of devices one to two um tall, boost_p under the sources and boost_n between the sinks and the input pair, which
  brings those nodes to 3 to 8 fF. The drawn ncgp then carries less wiring, so boost_n's capacitors went from 3u to
  4u, and its output mirror from L = 1 um to 0.75 um for the remaining margin. The stability bench now opens every
  loop inside the core's netlist. A second row order (41.5 degrees) and a 0.5 um mirror (1 dB less gain at ss_cold
  and 85 C) were not kept. The step now settles without a ring, but too slowly for the settling row.
- **Power 515 uW with the faster integrator.** The power bench at tt read 515.5 uW against 500. The rise had been put
  down to the OTA and the boosters' tails at the operating point, which left 90 uW unexplained. Split by block in
  the transient at tt, the two boosters draw 73 and 76 uA, not the 53 uA of their tails: each side carries its tail
  current three times, in the input pair, in the diode mirror and in the output branch. The clock generator draws
  71 uA and the bias 18 uA. Fix: boost_n's tails from 12u to 9.5u (9 uA), with its output capacitors from 4u to 3u,
  since its crossover had the most room over the loop. Steps on the way, each read in the settle bench with
  --schematic at ss_cold and 85 C (0.092% before): tails at 9u with 4u and 3.5u capacitors read 0.139%, with 3u
  0.102%, and with 2.5u 0.052%, but 2.5u left the holding loop before phir 53.9 degrees at ss_cold and -20 C against
  55. With 9.5u tails and 3u capacitors the step reads 0.086%, the holding loop keeps 55.2 degrees there (stability
  bench at ss_cold), and the power bench at tt reads 499.3 uW: both rows are met with little room.
- **Power 512 uW with the bit's next stage and the wire loads.** The power bench had left d and db without their
  next stage and the clock generator's and comparator's nets without wiring. With d on a kit flip-flop's D input and
  10 fF, db on a kit inverter and 5 fF, 10 fF on each phase and reset line and the kit's wire-load table on the two
  blocks' own nets, it read 512.3 uW at tt against 500. Cause: the current budget. Split by block in the transient
  at tt, the clock generator drew 86 uW, 40 uW of it in its 16 kit delay cells, and the bias generator 21 uW in four
  branches of 4.3 uA, two of which drive gates alone. Fix: phir's delay, four sg13g2_dlygate4sd3_1 and a
  sg13g2_dlygate4sd1_1 (172 fJ a cycle at tt in a run of the chain alone), is two inverters with 1.6 um channels and
  two kit inverters (about 40 fJ), and the two cascode-bias branches carry a quarter of their current, with vbpc and
  vbnc within 15 mV of before at every corner. The power bench reads 494.6 uW. The wiring on the chop lines leaves
  the swap's end 4.007 ns before phi2 at ss_cold against 4 (function bench). Without the second delay cell before
  the chop flip-flop it was 4.20 ns, but the agreement row, met at ff_hot before, then read 5.17 mV there. One-change
  variants read 1.22 (the cell kept) to 12.9 mV (no phase-line wiring) at ff_hot, so the cell stays.
- **Start-up common mode set by the switches' charge.** With the CMFB sharing in phir, the output common mode settles
  70 to 120 mV away from vcmo, a steady state and not a slow approach. The sense loop holds the charge of the cmc
  node, so the error is the charge that the vbn-side plate of Cr brings in at phi2 and takes out at phir, over Cr
  (11 fF); an 11 fF capacitor turns 1 fC into 90 mV. Attempts, none taken in:
  1. The sharing switches back at 0.5u/1u: 77 mV at ff_hot.
  2. NMOS-only switches on the vbn side, where a PMOS stays off and only couples its gate: 0.8 mV at ff_hot on the
     schematic, but 53, 78 and 124 mV at ff_hot, tt and ss_cold on the extracted core, and the schematic settle step
     at ss_cold and 85 C went from 0.09 to about 0.6 %.
  3. The phi2 and phir switches on the vbn side of equal size (1u NMOS), so that their channel charge cancels: 67 mV at
     ss_cold on a hand-edited extracted netlist, and 66 mV with the vcmo-side switches four times larger.
  The extracted vbn-side plate carries about 8 fF of wiring to cmc, vbn, vcmo and the substrate beside Cr, and at
  ss_cold the refresh of the vcmo-side plate is not complete within phi2 with the small switches. Not fixed; the row
  stays in signoff/pending.
- **A dead column gave no value.** With the planted bias fault, 6 of 30 fpn samples had an OTA gain below 0 dB. Their
  columns read both calibration levels as one word, the trim refused them, and the fpn command exited with no value,
  which the faults check counts as a crash rather than a catch. Fix: a column that the trim refuses keeps the
  nominal decode and is reported with its error.
- **Agreement: the drawn core carries part of each decision into the next cycle.** At tt and vin = 0.17 V the model
  drifts from the transistors by 0.3 mV a cycle and ends 38.4 mV off. Regressed on the bit of the step and the two
  before it, the transistors' per-cycle steps carry -0.69 mV of the previous bit and +0.29 mV of the one before. The
  schematic core carries +1.77 and +0.22 mV there, which is the pixel bus's charge sharing (its fit gives k = 0.016
  and r = 0.12), and the model follows it within 7.35 mV. On the drawn core the fit's bus term comes out negative,
  which no bus gives, so the model leaves the bus out and ramps. Both column runs at reltol 1e-4 gave the same terms
  (-0.64 and +0.24 mV) and 24.7 mV, so the memory is the circuit's: about 2.5 mV of each 108 mV DAC step reaches the
  state a cycle late, together with the drawn core's incomplete settling. Not fixed on this floor plan. The
  agreement command prints the step terms of the transistors and the model at each corner.
