# Dercol column ADC

Dercol converts one column of a CMOS image sensor with a fully differential, first-order, single-bit
switched-capacitor delta-sigma modulator. The modulator is reset at the start of every row and runs for OSR clocks,
and its bitstream is weighted by the optimal parabolic filter of a first-order loop. The weights come from a
coefficient generator shared by all columns, so each column holds only an accumulator. At OSR 1000 and 66.7 MHz a
conversion takes 15 us of the 20 us row, for 1000 rows at 50 frames per second.

The analog part is built on sg13_lv devices of IHP SG13G2 at 1.2 V (1.08 to 1.32 V) from -20 to 85 C. The
integrator is a gain-boosted PMOS-input folded-cascode OTA with switched-capacitor common-mode feedback, a sampling
capacitor Cs of 49 fF and an integrating capacitor Ci of 98 fF (g = 1/2), both cap_cmim. A wide-swing cascode bias
generator takes a 10 uA bench current. A cross-coupled NOR generator makes the two non-overlapping phases with delayed
bottom-plate copies, and a StrongARM latch with an SR latch makes the bit.

## Pins

| pin | direction | function |
|---|---|---|
| vpix | in | pixel bus, vrin + vin, vin from -0.2 to +0.2 V |
| vrin | in | input reference, 0.60 V |
| vcallo, vcalhi | in | calibration levels, 0.4766 V and 0.7357 V |
| vrefp, vrefn | in | DAC levels, 0.71 V and 0.49 V |
| vcmi | in | top-plate level in phi1, 0.25 V |
| vcmo | in | OTA output common mode, 0.60 V |
| iref | in | bias current, 10 uA into the pin |
| clk | in | 66.7 MHz modulator clock; high is phi1 (sampling), low is phi2 (integration) |
| rst | in | clears the integrator, held for at least two clocks before a conversion and changed only while clk is low |
| cal | in | selects a calibration level instead of vpix |
| calsel | in | with cal, selects vcalhi (high) or vcallo (low) |
| d, db | out | the bit and its complement, valid from the strobe where phi2 ends through the next phi2; each drives one kit gate input and up to 10 fF of wiring beside the column's own 3 fF (the load of the power figure: a sg13g2_dfrbpq_1 D input and 10 fF on d, a sg13g2_inv_1 and 5 fF on db); the timing figures take the column's 3 fF alone |
| vdd, vss | supply | 1.2 V |

The decimator has one coefficient generator and eight column accumulators (rtl/decimator.sv).

| port | direction | function |
|---|---|---|
| clk | in | modulator clock, gated inside by en through sg13g2_lgcp_1 |
| rst | in | asynchronous; loads the generator with OSR and 0 and clears the accumulators |
| en | in | high for exactly OSR clocks from the clock after the phi1 in which the column leaves reset |
| d[7:0] | in | the columns' bits, registered on the falling edge of clk |
| word[7:0] | out | 28-bit words, loaded at dump |
| dump | out | high during the last enabled clock |

## Conversion

A conversion starts with rst for at least two clocks in the blanking, which shorts the OTA outputs and holds its
inputs at vcmi. The column takes the fall of rst at the next clk rise and leaves reset at the end of that phi1, with
d held at 0, so the first phi2 integrates a whole step with d = 0 in the straight chop phase whenever rst fell. en is
raised in the clk-low half after that phi1 and held for exactly OSR clocks. Its first enabled clock adds the forced
0 with the weight h[0], because that step is the first of the conversion from the reset state. The n-th enabled clock adds h[n] = OSR + n (OSR - 1) - n^2 to the word when the bit registered at the falling
edge before it is one. The word D is loaded at dump, in the last enabled clock, and the input is

    vin = 0.22 V (2 D / S - 1),  S = OSR (OSR + 1) (OSR + 2) / 6.

The word must be read before the next rst, which clears it. Calibration conversions use whole row slots of a
calibration frame with cal asserted, because a conversion does not fit in the row blanking.
The two-point trim (python/calibration.py) refuses a column whose two levels read the same or in the wrong
order; such a column keeps the nominal decode, and the fpn bench reports its error untrimmed.

## Performance

The decoded table below comes from the clean-clone CI run of commit c2340d9 on 2026-12-24, before the estimated wiring
of the clock lines and the present clock generator and bias. The figures table comes from signoff sim runs of each
bench at every corner on the present column on 2026-12-25, except the agreement at tt and ss_cold, which were taken
from the clean-clone CI run of commit bf8b49b, and the gain at ff, 1.08 V and 85 C, whose run its row names. The core
is simulated from its drawn and extracted layout, the other blocks from their schematics. The plots were not
regenerated for either run, except the layout.

Decoded input of one 128-cycle conversion through the decimator RTL, before trim (function bench, extracted core):

| vin (mV) | tt | ss_cold | ff_hot |
|---|---|---|---|
| -150 | -150.14 | -149.13 | -150.14 |
| 10 | 8.78 | 8.23 | 8.62 |
| 170 | 168.39 | 168.68 | 167.71 |

The worst error is 0.57% of full scale (ff_hot, 170 mV), and four mismatch samples at tt and 170 mV read 0.40 to
0.65%. The errors are common to the pixel and calibration paths, which the two-point trim removes.

| figure | value | condition | source |
|---|---|---|---|
| OTA DC gain over +-0.3 V differential output | 66.5 dB or more at tt, ss_cold and ff_hot from -20 to 85 C; 63.6 dB at ff, 1.08 V and 85 C (row missed) | worst of the three at ss_cold, 85 C; the ff, 1.08 V, 85 C figure is from the gain bench at that crossing on the core of c2340d9 (signoff sim, outside CI), not rerun since | extracted |
| phase margin, integrating and holding loops (in phir and before it) | 61.2 degrees or more | worst at ss_cold, -20 C | extracted |
| CMFB loop phase margin | 96.8 degrees or more | | extracted |
| booster loop phase margins, differential and common mode in each phase | 50.0 degrees or more (boost_n), 56.6 or more (boost_p) | worst at ff_hot, -20 C | extracted |
| booster crossover over the integrating loop's | 1.40 or more (boost_n), 1.24 or more (boost_p) | worst at ss_cold, -20 C | extracted |
| integrator settling, largest step after a swap | 0.083 to 0.93% at the window close | row missed at ss_cold and at 85 C, see below | extracted |
| input-referred noise of one conversion at OSR 1000 | 32.8 to 37.1 uV rms | 85 C, estimate from .noise and sampled kTC | extracted |
| column power at tt | 494.6 uW | decimator aside; d into a kit flip-flop's D input and 10 fF, db into a kit inverter and 5 fF, 10 fF on each phase and reset line, the kit's 0_1k wire-load table on the clock generator's and comparator's nets | extracted |
| first conversion after power-up | 0.53% of full scale or less | 64 cycles | extracted |
| output common mode at the first decision | 2.6 to 102.1 mV | row missed at tt and ff_hot | extracted |
| SNR at OSR 1000, 64 inputs | 81.0 to 83.3 dB | every corner and temperature | model |
| FPN after two-point trim, 30 columns | 0.0034, 0.0016, 0.0009% rms at -0.16, 0.01, 0.16 V | tt | model |
| FPN before trim, mid-scale | 0.0028% rms | tt | model |
| agreement of the model with a forced bitstream | 3.0 mV at tt, 25.4 mV at ss_cold, 1.2 mV at ff_hot | row missed at tt and ss_cold, see below | model against extracted |
| decimator in the stock OpenROAD flow | setup slack 2.53 and 4.55 ns, hold 0.36 and 0.12 ns, no route or antenna violation | slow and fast corners, 15 ns with 5% derate | flow |

The noise estimate is dominated by the charge that each swap moves with the OTA input capacitance (590 to
823 uV2 of the 1078 to 1376 uV2 at OSR 1000); the chopped flicker part is about 4 uV2.

The plots are generated by `make plots` (python/plots.py) from a sign-off run's folder.

![Decoded error of the function bench](plots/function_error.png)

![Largest integrator step](plots/settle_step.png)

![Deviation from the best-fit line, model](plots/linearity.png)

![Noise estimate by part](plots/noise_parts.png)

![FPN before and after trim, model](plots/fpn.png)

![Drawn core](plots/core_layout.png)

## Departures from the published design

The design follows A. Mahmoodi and D. Joseph, "Optimization of Delta-Sigma ADC for Column-Level Data Conversion in
CMOS Image Sensors". It departs from it as follows.

- The input range is 0.4 V differential instead of 0.7 V, because the supply is 1.2 V and the OTA must hold its gain
  over +-0.3 V of differential output.
- The DAC levels are +-0.22 V against the +-0.2 V input range. The OTA offset adds to the input, and with equal
  ranges a column with a few mV of offset would clip near one end of full scale.
- The capacitors are 4 um by 4 um cap_cmim units (Cs two units, Ci four) chosen for ratio matching and parasitics.
  kTC noise averages over 1000 samples, so it does not set their size. The gain Cs/Ci is 1/2 instead of 1/3.
- The common-mode feedback is switched-capacitor instead of a differential-difference amplifier, since the
  integrator is clocked anyway and the switched-capacitor loop draws no static current.
- The accumulator clock is the modulator clock gated by en, not the bitstream. The bit is registered on the falling
  edge and gates the addition, so every column sees the same clock tree and the count of enabled clocks fixes OSR.
- The coefficient generator is loaded by rst as well as by its zero detect, so it cannot run free against a row of
  1333.3 clocks.
- The OTA is chopped at half the clock rate, because the parabolic filter passes its flicker noise with unit gain.
  The comparator is strobed where phi2 ends and the chop swap lands in phi1 after its decision. The input chopper
  opens before the output chopper, so the OTA inputs leave their islands before the output switches kick the loop;
  clkgen therefore has delayed copies of the chop phases (chop1d, chop1db, chop2d, chop2db) for the output chopper.
  The CMFB's refresh capacitors join the outputs only in phir, a phase from a fixed delay after phi1 rises, later
  than the latest swap, to the end of phi1, and are refreshed in phi2, so the integrating step carries no CMFB
  charge. The output chopper's PMOS sit in wells on the OTA outputs, since at 0.6 V on 1.08 V both halves of a gate
  with body bias are near off and its pole fell inside the holding loop.

## Limits and open items

- The settling row is missed on the drawn core at ss_cold and at 85 C (0.083 to 0.93% against 0.2%). The step
  settles as a clean exponential, too slowly (tau 1.36 ns at ss_cold and 85 C).
- The output common mode at the first decision is 102.1 mV off at ff_hot and 38.5 mV at tt against 20 mV.
- The gain row is missed at ff, 1.08 V and 85 C (63.6 dB against 65 dB).
- The column draws 494.6 uW at tt against 500 uW with its next stage and estimated wiring, with little room.
- The model's agreement row is missed at ss_cold (25.4 mV against 5 mV, clean-clone CI run of bf8b49b). At ss_cold
  the column fit's leakage (0.9953) differs from the transistors' (1.0004) in that run.
- The fpn command takes its leakage from the OTA's DC gain rather than the column fit, to stay within seconds a
  sample, so its columns leak less than the fitted column.
- signoff/pending holds each open row with its best figure and its attempts.

Later work is a linearised column buffer ahead of the sampler.
