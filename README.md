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

Every figure below comes from `bash .ci/run` on a clean clone of commit 8ac9305, with the shared documents beside it,
HOME empty and CI=true, on 2026-12-22. The analog figures are from schematic
netlists (no layout is drawn yet), each the worst over the corners tt, ss_cold and ff_hot and, where the row asks,
over -20, 27 and 85 C. The decimator figures are from Icarus. The run's last line is SIGNOFF OPEN: signoff/pending
lists the noise row, which is missed, and the rows and parts that are not built yet (the real-number model with its
snr, agreement and fpn commands, the decimator's flow, the drawn core, the calibration trim and the planted faults).
Nothing is signed off.

<!-- BEGIN RESULTS TABLE -->
| row | limit | worst figure | where | from | status |
|---|---|---|---|---|---|
| function_tt | at most 1.5 % FS | 0.5896 % FS | tt vin=0.17 | schematic | met |
| function | at most 2 % FS | 0.8712 % FS | ff_hot vin=0.17 | schematic | met |
| startup | at most 2 % FS | 0.7308 % FS | ff_hot | schematic | met |
| startup_cm | at most 20 mV | 15.92 mV | ff_hot | schematic | met |
| dc_gain | at least 65 dB | 68.29 dB | ss_cold temp=85 | schematic | met |
| phase_margin | at least 55 deg | 74.55 deg | ff_hot temp=-20 | schematic | met |
| settling | at most 0.2 % | 0.1749 % | ss_cold temp=85 | schematic | met |
| cm_phase_margin | at least 45 deg | 91.62 deg | ss_cold temp=-20 | schematic | met |
| booster_n_phase_margin | at least 45 deg | 59.46 deg | ff_hot temp=-20 | schematic | met |
| booster_p_phase_margin | at least 45 deg | 58.13 deg | ff_hot temp=-20 | schematic | met |
| noise | at most 60 uV rms | 1715 uV rms | ff_hot temp=85 | schematic | missed |
| power | at most 500 uW | 245.1 uW | tt | schematic | met |
| snr | at least 68 dB |   |  |  | not built |
| agreement | at most 5 mV |   |  |  | not built |
| fpn_low | at most 0.05 % FS rms |   |  |  | not built |
| fpn_mid | at most 0.05 % FS rms |   |  |  | not built |
| fpn_high | at most 0.05 % FS rms |   |  |  | not built |
| decimator_bench | at most 0 mismatches | 0 | 4 rows at OSR 1000, 128 and 64 | Icarus | met |
| decimator_reset | at most 0 unknown outputs | 0 | from power-up | Icarus | met |
| flow_period | at most 15 ns |   |  |  | not built |
| flow_derate | at least 5 % |   |  |  | not built |
| flow_setup_slow | at least 0 ns |   |  |  | not built |
| flow_hold_slow | at least 0 ns |   |  |  | not built |
| flow_setup_fast | at least 0 ns |   |  |  | not built |
| flow_hold_fast | at least 0 ns |   |  |  | not built |
| flow_route | at most 0  |   |  |  | not built |
| flow_antenna | at most 0  |   |  |  | not built |
| clkgen_gap_12 | at least 0.3 ns | 0.4242 ns | ff_hot | schematic | met |
| clkgen_gap_21 | at least 0.3 ns | 0.4312 ns | ff_hot | schematic | met |
| clkgen_lead_1 | at least 0.2 ns | 0.2614 ns | ff_hot | schematic | met |
| clkgen_lead_2 | at least 0.2 ns | 0.2361 ns | ff_hot | schematic | met |
| clkgen_window | at most 7.5 ns | 7.178 ns | ff_hot | schematic | met |
| comparator_hysteresis | at most 20 mV | 0.04883 mV | tt | schematic | met |
| comparator_delay | at most 3 ns | 1.326 ns | ss_cold | schematic | met |
| comparator_offset | at most 50 mV | 29.51 mV | tt, 3sigma of 30 samples | schematic | met |
<!-- END RESULTS TABLE -->

The noise figure is an estimate from .noise plus sampled kTC, since ngspice has no periodic noise analysis. It misses
the 60 uV row by a wide margin because flicker noise of the OTA dominates. The extracted rows (dc_gain,
phase_margin, settling) hold on the schematic only.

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
| doc/ | datasheet, design review, design failures, and the datasheet's plots (generated by `make plots`) |

## Run times

That whole .ci/run took 12.3 minutes on 8 cores (96 CPU-minutes), of which the sign-off's spec check took 12.2
minutes. One 128-cycle function run takes
4.5 CPU-minutes at tt and 4.6 at ss_cold, and one startup run 3.1 CPU-minutes at tt (single runs with `time`,
schematic). The column decks set reltol to 1e-3 and bound the time step at 50 ps. At tt and vin = 0.01 V this gave the
same 128 bits as reltol 1e-4, which took 9.9 CPU-minutes.
