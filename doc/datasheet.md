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
| rst | in | clears the integrator, held for at least two clocks before a conversion |
| cal | in | selects a calibration level instead of vpix |
| calsel | in | with cal, selects vcalhi (high) or vcallo (low) |
| d, db | out | the bit and its complement, valid from the strobe at the start of phi1 through phi2 |
| vdd, vss | supply | 1.2 V |

The decimator has one coefficient generator and eight column accumulators (rtl/decimator.sv).

| port | direction | function |
|---|---|---|
| clk | in | modulator clock, gated inside by en through sg13g2_lgcp_1 |
| rst | in | asynchronous; loads the generator with OSR and 0 and clears the accumulators |
| en | in | high for exactly OSR clocks from the first clock after rst |
| d[7:0] | in | the columns' bits, registered on the falling edge of clk |
| word[7:0] | out | 28-bit words, loaded at dump |
| dump | out | high during the last enabled clock |

## Conversion

A conversion starts with rst for at least two clocks in the blanking, which shorts the OTA outputs and holds its
inputs at vcmi. After rst falls, en is raised between a falling and a rising clock edge and held for exactly OSR
clocks. The n-th enabled clock adds h[n] = OSR + n (OSR - 1) - n^2 to the word when the bit registered at the falling
edge before it is one. The word D is loaded at dump, in the last enabled clock, and the input is

    vin = 0.22 V (2 D / S - 1),  S = OSR (OSR + 1) (OSR + 2) / 6.

The word must be read before the next rst, which clears it. Calibration conversions use whole row slots of a
calibration frame with cal asserted, because a conversion does not fit in the row blanking.

## Performance

The figures come from the sign-off run of commit 8ac9305, on schematic netlists with estimated wire loads, and
describe the column before its OTA was chopped and its core drawn. The README's generated table holds the figures
of the chopped column, and this datasheet has not been brought up to date with them.

Decoded input of one 128-cycle conversion through the decimator RTL, before trim (function bench):

| vin (mV) | tt | ss_cold | ff_hot |
|---|---|---|---|
| -150 | -149.31 | -148.75 | -149.79 |
| 10 | 8.77 | 8.51 | 8.26 |
| 170 | 167.64 | 167.64 | 166.52 |

The spread follows a gain about 1.4% low and an offset near -1 mV. The plan puts the pixel-bus kick at -0.74% of
gain, and the rest has not been broken down. Both are common to the pixel and calibration paths, which is what the
two-point trim relies on.

| figure | value | condition |
|---|---|---|
| OTA DC gain over +-0.3 V differential output | 68.3 dB or more | worst at ss_cold, 85 C |
| phase margin, integrating and holding loops | 74.6 degrees or more | worst at ff_hot, -20 C |
| CMFB loop phase margin | 91.6 degrees or more | |
| booster loop phase margins | 58.1 degrees or more | |
| integrator settling, largest step | 0.175% or less at the window close | worst at ss_cold, 85 C |
| integration window | 6.80 to 7.20 ns | ss_cold to ff_hot, in the settle bench |
| phase gaps, top-plate leads | 0.42 ns, 0.24 ns or more | worst at ff_hot |
| comparator offset, 3 sigma | 29.5 mV | 30 mismatch samples at tt |
| comparator hysteresis | below 0.05 mV | search step of the bench |
| comparator delay at 1 mV | 1.33 ns or less | worst at ss_cold |
| first conversion after power-up | 0.73% of full scale or less, output common mode within 15.9 mV | 64 cycles from 300 ns after the supply ramp |

Column power at tt is 245 uW from the supply and 0.2 uW from the references, with the decimator aside (power
bench, 24 cycles of conversion). The bias current is included. The input-referred noise of one conversion at 85 C
is estimated at 302 to 1715 uV rms, far above the 60 uV row (see below).

The two plots are generated by `make plots` (python/plots.py) from that run's folder.

![Decoded error of the function bench](plots/function_error.png)

![Largest integrator step](plots/settle_step.png)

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

## Limits and open items

- The noise row is missed. The estimate at 85 C is 397 uV rms at tt, of which about 390 uV is flicker noise of the
  OTA input pair, its PMOS current sources and the boost_n inputs, and the sampled thermal part alone is 66 to 74 uV.
  Closing it needs larger input devices and capacitors, or double sampling against flicker.
- The boosters cross over at 80 to 112 MHz, below the main loop, rather than above the holding-phase crossover. The
  step overshoots by up to 1% and settles within the window.
- The comparator's decision lands about 3.44 ns after the clk rise at ss_cold (hand clkgen run), against the 3.5 ns
  that keeps d valid 4 ns before the falling edge where the decimator registers it.
- The real-number model, the fpn and snr figures, the calibration trim, the decimator's flow and the drawn core are
  not built yet (signoff/pending).

Later work is a linearised column buffer ahead of the sampler.
