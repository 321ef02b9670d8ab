# Dercol

Dercol is one column of a column-parallel ADC for a CMOS image sensor. Each column holds a fully differential,
first-order, single-bit switched-capacitor delta-sigma modulator that is reset at the start of every row, so it
converts as an incremental ADC. The bitstream is weighted by the optimal parabolic filter of the first-order loop,
computed by a shared coefficient generator and one accumulator per column. The target is 68 dB SNR at 50 kS/s per
column (OSR 1000 at 66.7 MHz) in IHP SG13G2 on sg13_lv devices, 1.2 V (1.08 to 1.32 V), -20 to 85 C.

The design follows A. Mahmoodi and D. Joseph, "Optimization of Delta-Sigma ADC for Column-Level Data Conversion in
CMOS Image Sensors" (Sections II and III), with the departures listed in the datasheet.

```
 vpix (bus: 5 kohm, 1.5 pF) --+
 vcallo, vcalhi (cal) ---[input mux]--vinp--[Cs+]--+        +--[Ci+]--+
 vrin ------------------------------------[Cs-]--+--[core: ota, boost_n, boost_p, cmfb]--outp/outn--[comparator]--d--> decimator
 vrefp, vrefn ---[DAC switches, chosen by d]--(Cs bottom plates in phi2)            |
 iref --[bias]--vbn vbnc vbp vbpc--> core                                  clk --[clkgen]--phi1, phi2 (+ delayed, + complements)
```

## Results

RESULTS_TABLE

## Levels

The levels and ports of the architecture plan hold, with one change. The DAC levels are 0.71 V and 0.49 V
(+-0.22 V differential) instead of 0.70 V and 0.50 V, and the decode uses 0.22 V, while the input full scale stays
0.4 V differential (vin from -0.2 to +0.2 V). With DAC levels equal to the input range, a column whose OTA offset
is a few mV positive has every bit one near the top of the range and clips there after trim. The integrator state
then stays within about +-0.28 V, inside the +-0.3 V range over which the gain row holds.

| signal | value |
|---|---|
| vdd | 1.2 V (1.08 to 1.32 V) |
| vrefp, vrefn | 0.71 V, 0.49 V |
| vrin | 0.60 V |
| vpix | vrin + vin, through 5 kohm with 1.5 pF |
| vcallo, vcalhi | 0.4766 V, 0.7357 V, each through its own 5 kohm and 1.5 pF |
| vcmi | 0.25 V |
| vcmo | 0.60 V |
| iref | 10 uA |
| clk | 66.7 MHz, phi1 (sampling) high, phi2 (integration) low |

The decoded input is vin = 0.22 V (2 D / S - 1), with D the accumulated word and S = OSR (OSR + 1) (OSR + 2) / 6.

## Using it

The tools are on the machine that this project runs on: ngspice 45 with its Icarus bridge (ivlng), Icarus Verilog 13,
Python 3.11 with numpy, scipy and pytest, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the sign-off command
that the project needs. Only a run of `signoff run signoff/dercol.toml` whose last line is SIGNOFF PASS is signed
off. Until then its last line is SIGNOFF OPEN, and signoff/pending lists every row, part and planted fault that is
not met or built yet.

Convert the three DC inputs of the function row (-0.15, 0.01 and 0.17 V) at the typical corner and print the
decoded values (vin_mv):

    make convert

Run the tests:

    make test

`make sim BENCH=settle CORNER=ss_cold` runs one bench at one corner, and `make signoff` runs the whole sign-off.

## Files

| folder | content |
|---|---|
| spice/ | one block a file: ota, boost_n, boost_p, cmfb, core, bias, clkgen, comparator, column |
| benches/ | ngspice decks, one a bench, and the d_cosim wrapper of the decimator |
| rtl/ | coefficient_generator, column_accumulator and decimator in SystemVerilog |
| python/ | parabolic weights and decode, and the post scripts of the benches |
| tests/ | pytest tests, with their own inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review and design failures |

## Run times

RUN_TIMES
