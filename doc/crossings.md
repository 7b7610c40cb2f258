# Corner crossings

The CI corners move process, supply and temperature together, so they never show a slow transistor in the cold
or a fast one at low supply. Before the corners count as closed, each block's shortest bench is run once at the
crossings that the specification's ranges allow. These runs are outside CI and are started with `make crossings`.

| Crossing | MOS and HBT | rppd and cap_cmim | vdd, vddhv | Temperature |
|---|---|---|---|---|
| slow_cold | ss, hbt wcs | wcs | 1.14 V, 2.375 V | -40 °C |
| fast_hot_low | ff, hbt bcs | bcs | 1.14 V, 2.375 V | 125 °C |
| ss_bcs | ss, hbt wcs | bcs | 1.2 V, 2.5 V | 27 °C |
| ff_wcs | ff, hbt bcs | wcs | 1.2 V, 2.5 V | 27 °C |

The script copies the project configuration to build/crossings/ with these four corners added and calls
`signoff sim` once for each bench and crossing, one simulation at a time. Each row is judged by signoff against
the project's own limits. A run that leaves any row without a value counts as a bench that cannot run, and the
script exits non-zero on that or on any missed row. The full table, with every row's figure, is written to
build/crossings/results.md.

## Results

The run below was made on 2026-12-20 between 20:08 and 22:18 UTC, on schematic netlists with estimated wire
loads, from commit b78225a and the working tree of that evening. It includes the clkout enable flop change and
the bench changes to clkout and tspc noted in the design failures. The ring, pfd and pump schematics were edited
again after their runs (20:49, 20:58 and 21:56 UTC), so those blocks must be run again on the commit that
carries the edits.

| Block | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| vco | pass | pass (fine_range 2.04 %) | pass | pass |
| pump | pass | pass (pump_charge 1.94 %) | pass | pass |
| divider | pass | pass | pass | pass |
| bias | pass | cannot run | pass | pass |
| pfd | pass (pfd_pulse 245.7 ps) | pass | pass | pass |
| tspc | pass | pass | pass | pass |
| cml2cmos | pass | pass | pass | pass |
| clkout | cannot run | pass | pass (clkout_duty 45.7 %) | pass |
| filter | pass | pass | pass | pass |

A figure in parentheses is a row met with less than 3 % of its limit to spare.

## Failures

Two of the 36 runs give no figures:

- **clkout at slow_cold.** The output does not toggle at 3.875 GHz, so every measure of the bench fails and
  the run is void. The first inverters swing 0.30 to 0.88 V and the second 0.07 to 0.72 V, which the output
  NAND never reads as high. Hand runs with keepers of half size, with no keepers, and with a third inverter pair
  between the second stage and its loads gave no output either. The same front end stops at 4.48 GHz at the
  slow corner. It is listed as an open item of clkout.
- **bias at fast_hot_low.** ngspice stops at 2.01 µs with a time step of 1.25e-21 s in the VBIC model of
  xdut.xq1, so bias_flat, bias_start and bias_restart have no value. The bias block and its bench are left as they are, and the case is listed.

## Narrow margins

- vco fine_range is 2.04 % against at least 2 % at fast_hot_low.
- pump_charge is 1.94 % against at most 2 % at fast_hot_low.
- pfd_pulse is 245.7 ps against at most 250 ps at slow_cold.
- clkout_duty is 45.7 % against at least 45 % at ss_bcs.
