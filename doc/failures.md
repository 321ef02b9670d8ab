# Design failures

Each entry is a failure met while the column was built, with its cause and the fix. Figures are from schematic runs
of the named bench.

## Clock generator

- **Non-overlap gaps too short.** The clkgen bench gave 0.17 ns at tt and 0.12 ns at ff_hot against 0.3 ns, because
  the cross-coupled NOR loop held only four gate delays. A sg13g2_dlygate4sd3_1 in each feedback path brought the
  gaps to 0.53 ns at tt and 0.43 ns at ff_hot.
- **Integration window shortened by the gaps.** With the longer gaps, the phi2 window fell to 6.75 ns at tt. clk now
  reaches the phase 2 NOR through a sg13g2_dlygate4sd3_1, so phi2 holds past the clock edge, and the window is
  6.96 ns at tt.
- **Top-plate lead lost with smaller drivers.** sg13g2_inv_2 drivers on phi1 and phi2 cut the lead of the top-plate
  phases to 0.18 ns at ff_hot against 0.2 ns. The sg13g2_inv_4 drivers stay, and the lead delay cell is a
  sg13g2_dlygate4sd2_1 (0.24 ns at ff_hot).

## Comparator

- **Hysteresis from the SR latch.** The comparator bench gave 15.5 mV of hysteresis, because the input capacitance of
  the NAND SR latch depends on the stored bit and loads the two latch nodes unequally. Inverters now isolate the latch
  nodes and the SR latch is made of NOR gates, and the hysteresis is below the bench's 0.05 mV search step.

## Decimator in the transistor run

- **Gated clock never ran.** Icarus 12 (/usr/bin/iverilog) leaves the delayed clock and enable copies inside the kit's
  sg13g2_lgcp_1 model undriven, so every word read 0. The build needs Icarus 13 and stops with a message on an older
  one.
- **Kit cell library does not compile in Icarus.** Other cells of sg13g2_stdcell.v stop Icarus on an edge-sensitive
  ifnone path. The build cuts the sg13g2_lgcp_1 module out into build/rtl/ and compiles it with sg13g2_udp.v.

## Column benches

- **Column transient too slow.** The first 128-cycle function run at tt took 9.9 CPU-minutes at reltol 1e-4, against
  6 minutes planned. The column decks set reltol 1e-3 and a 50 ps bound on the time step. At tt and vin = 0.01 V the
  128 bits were the same as with 1e-4, and the run took 4.6 minutes.
