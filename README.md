# hoatileclock

hoatileclock is a clock generator for the compute tiles of a many-tile accelerator in IHP SG13G2. It is a fully
differential integer-N charge-pump PLL that turns a 125 MHz reference into any tile clock from 2.0 to 3.875 GHz
in 125 MHz steps (N = 16 to 31). A four-stage npn13G2 ECL ring runs at the output frequency, and the active loop
filter holds its output common mode with a sampled common-mode feedback that is connected only while the
charge pump is idle.

```
        1.2 V domain            |                 2.5 V domain
 ref -->+-----+ up,dn  +-----------------+ ip,in +------------------+ ctlp,ctln +--------------+
        | pfd |------->| pump, 5-bit DAC |------>| opamp + lpf_net  |---------->| ring, 4 ECL  |--> clkout --> clk_out
 fb  -->+-----+        +-----------------+       +------------------+           | stages, 16   |
  ^                          | idle                 ^ cmc      ^ vrep           | cmim bands   |
  |                          +-------------------> cmfb (S/H) <-+- tune_replica  +------+-------+
  |                                                                                    |
  +---- cml2cmos <---- divider: 4 x div23, N = 16 + p[3:0], reset <--------------------+
           |
           +--> tspc_div2 --> control logic (rtl/): sequencer, lock detector, registers
```

## Results

Every figure below comes from the schematic with estimated wire loads (no layout is drawn yet). Every deck
bench and every block measurement of the model and loop benches carries the bias cell (ip/bias.sp) at its
corner, so the blocks see the bias currents the circuit makes. The loop figures come from the settling run of
the loop bench, in which every block is on transistors except the ring, the divider and the output buffer,
which are phase-domain stand-ins with the ring fitted at that corner. The model figures come from the
real-number model around the real control logic, with its block parameters measured at that corner. The
jitter figures are estimates from simulated sensitivities and device noise, because ngspice has no periodic
noise analysis. All figures are from the whole `signoff run` of the clean-clone CI run of commit 6cfae1b on
2026-12-21. The clean-clone CI runs of dc4d399 and cabcaee on 2026-12-22, whose commits change only documents,
gave the same figure for every row (see Run time).

| Row | Specification | typ | slow | fast | Source |
|---|---|---|---|---|---|
| Lowest and highest output frequency (GHz) | 2.0 and 3.875 covered | 1.54 / 5.72 | 1.25 / 4.48 | 1.86 / 7.01 | vco bench |
| Adjacent band overlap | at least 15 % | 62.5 | 62.3 | 66.4 | vco bench |
| Lock error, last 10 reference cycles | at most 100 ppm | 7.4 | 21.5 | 7.4 | loop bench, settling run |
| Largest PFD phase error, last 10 cycles | at most 100 ps | 13.3 | 23.4 | 6.8 | loop bench, settling run |
| Largest cycle-to-cycle phase change (project) | at most 10 ps | 2.6 | 0.7 | 1.2 | loop bench, settling run |
| Control ripple, last 10 cycles (project) | at most 20 mV | 1.7 | 2.5 | 1.3 | loop bench, settling run |
| Frequency error at the step (project) | within ±0.1 % | -0.005 | +0.002 | -0.023 | loop bench, settling run |
| Reference spur | at most -32 dBc | -60.0 | -57.8 | -63.6 | loop bench, settling run |
| Power at 3.875 GHz, clk_out into 150 fF | at most 60 mW (typ) | 58.5 | 54.2 | 62.6 | loop bench, settling run plus ring fit run |
| Model against transistors, 300 ps step | at most 20 % | 7.2 | 7.7 | 3.5 | loop bench, model and settling run |
| Ten-cycle run, count error and correction (project) | 0, right sign | 0, right | 0, right | 0, right | loop_ten bench, every block on transistors |
| Closed-loop bandwidth, N = 16 / 31 (MHz) | 5 to 10 | 9.32 / 8.61 | **10.13 / 10.26** | 8.33 / 9.07 | model |
| Peaking, N = 16 / 31 (dB) | at most 2 | 1.12 / 1.18 | 0.94 / 0.94 | 1.40 / 1.33 | model |
| Worst of 240 hops to 100 ppm (µs) | at most 1.5 | 0.72 | 0.83 | 0.65 | model |
| Cold start (stretch, µs) | 8 | **28.2** | **28.2** | **28.2** | model |
| Opamp loop margin, fit against transistors (project, °) | within 10 | 1.0 | 0.4 | 1.4 | model bench |
| Random jitter, 100 kHz to 62.5 MHz (ps) | at most 6 (typ) | 4.78 | 4.90 | 4.23 | noise bench, estimate, bias cell's own noise left out |
| Jitter from 20 mV at 800 kHz on 2.5 V (stretch, ps) | 3 | **7.7** | **14.9** | **5.3** | noise bench, estimate |
| Static phase error, 3σ of 30 samples (ps) | within ±80 | **no value**, sample 12 of 30 found no operating point | | | mismatch bench |
| Detector and pump gain error (project) | at most 10 % | 9.6 | **15.2** | **11.9** | pfd_pump bench |
| Pump current at code 16 against its bias reference (project) | within ±10 % | +0.09 | +1.13 | +0.19 | pump bench |
| Pump charge against code × its bias reference (project) | at most 2 % | 0.78 | **2.82** | 0.75 | pump bench |
| Pump settling after a calibration code step (project, ns) | at most 64 | 2.6 | 5.0 | 1.6 | pump bench |
| Pump settling after a hop code step (project, ns) | at most 16 | 7.0 | **25.4** | 3.5 | pump bench |
| Pump window against its input pulse (project, ps) | at most 20 | 10.5 | 14.3 | 8.1 | pump bench |
| idle ahead of the first switch (project, ps) | at least 20 | 120 | 90 | 107 | pump bench |
| Opamp GBW with its loads (project, MHz) | at least 200 | 234 | 204 | 253 | filter bench |
| Filter loop margin, double injection (project, °) | at least 45 | 49.1 | 54.0 | **44.4** | filter bench |
| Filter margin from one pump pulse (project, °) | at least 45 | **39.5** | **43.4** | **35.6** | filter bench |
| Filter CM within 5 mV, bench power-up (project, µs) | at most 0.5 | 0.39 | **0.53** | 0.20 | filter bench |
| Filter CM within 5 mV, closed-loop power-up (project, µs) | at most 0.5 | 0.44 | **0.501** | 0.31 | filter_up bench |
| Filter CM through a gain-trim window (project, mV) | within ±10 | 6.0 | 9.4 | 5.9 | trim bench |
| Filter CM through the sequencer's trains (project, mV) | within ±50 | **241** | **189** | **no value** | cm_trains bench |
| Summing nodes inside the opamp's input range (project, mV) | at least 0 | **-7.6** | **-18.1** | **no value** | cm_trains bench |
| Filter CM back from either rail (project, µs) | at most 0.5 | 0.30 | 0.38 | **no value**, the deck stops at 2.67 µs | cm_trains bench |
| Output duty cycle into 150 fF, 3.875 GHz / top of the ring (project) | 45 to 55 % | 49.9 / 49.4 | 50.0 / 53.3 | 50.1 / 49.9 | clkout bench |
| Logic bench failures | 0 | 0 | | | logic bench around the model |
| Unknown outputs after reset | 0 | 0 | | | Icarus reset test |
| Routing violations, setup and hold slack (ns) | 0, at least 0, at least 0 | 0, +0.71, +0.08 | | | stock OpenROAD flow, slow and fast corners with 5 % derate |

Bold figures miss their limit. Every unmet row, and
every part of the specification not built yet, is listed with its reason in `signoff/pending`, which
`make test` prints.

The loop bench takes the two-run form. The settling run holds the ring, the divider and clkout as phase-domain
stand-ins fitted to the transistor ring at the corner. The ten-cycle run (bench loop_ten) holds every block on
transistors and enters only states the sequencer enters. It powers the whole deck up from zero with hold high
and the ring still, starts the ring, and measures the free-running feedback period at zero differential
control. The reference then runs 0.25 % faster than that period, so the ten-cycle run's reference is not
125 MHz but the rate of the band's free-running ring (119.9 MHz at typical, 126.5 MHz at slow and 118.1 MHz
at fast in the clean-clone CI run of 6cfae1b, schematic). Hold falls and the PFD is enabled 2 ns before the first counted feedback edge, with the
reference 250 ps ahead of it, and ten reference cycles are counted.

## Loop model

The model (model/, doc/model.md) is real-number SystemVerilog around the real control logic (rtl/). A tile team
can run it on its own block parameters:

```
signoff sim signoff/hoatileclock.toml model --corner typ       # measure the blocks, fit and run
python3 bench/model.py --params FILE                           # the model alone on a parameter file
python3 -m model.step --params FILE --step-ps 300 --cycles 100 # phase step response at N = 31
```

## Run time

CI wall time: 45 minutes (clean-clone `.ci/run` of commit cabcaee, 2026-12-22, 8 cores)

CI CPU time: 276 minutes (same run, user and system time of every process `make test` waited for)

That run passed and ended SIGNOFF OPEN, with every failing item on the list in `signoff/pending`. The spec part
took 36 minutes and the planted faults 9 more. The run of dc4d399 before it took 47 minutes and 288 minutes of
CPU, and that of 6cfae1b on 2026-12-21 took 82 minutes and 501 minutes of CPU. The runs of 2026-12-22 had the
machine to themselves, and the cause of the difference was not looked into. The commits after cabcaee change
only documents and `signoff/pending`, and no `.ci/run` was made on them. In the run of cabcaee the longest
benches are the ten-cycle runs (15.4, 11.8 and 20.4 minutes of CPU at typ, slow and fast), the loop bench (13.0
to 14.7 minutes of CPU and 10.7 to 11.7 minutes of wall time a corner), the divider bench with the bias cell
(its reset is held until the bias cell has settled) and the cm_trains deck. The ten-cycle run still needs trap
at reltol 1e-4, because the divider chain stops with a NaN on leaving reset at looser tolerances. The run is
over the 30 minute aim on eight cores, and its CPU is above the 240 minutes that would let a two-core machine
finish within CI's limit.

## Tools

The project needs these tools on the path: `signoff` (the sign-off command), ngspice 45 with the IHP SG13G2 kit
under `$PDK_ROOT`, GNU make, Python 3 with numpy and pytest, Verilator 5 (the model) and Icarus Verilog 13
(the reset test, the sequencer self-check, and the model as an alternative), and the OpenROAD flow scripts
with Yosys for the logic flow. Only a `signoff run` whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the list in `signoff/pending`,
which `make test` prints.

On a fresh machine:

```
make lock     # the loop bench at the typical corner, N = 31 (ring fit and settling run)
make test     # unit tests of the measurement code, signoff run on each configuration, open items
```

`.ci/run` installs the Python packages and runs `make test`. Each block bench runs alone with
`make BENCH CORNER=typ|slow|fast` (vco, pump, divider, bias, pfd, tspc, cml2cmos, clkout, filter, cm_trains,
noise, model), `make loop-ten` runs the ten-cycle run, `make logic` and `make reset` run the logic's benches, and
`make loop-behav` closes the loop on the behavioural stand-ins in `bench/behav`. `make flow` runs the control
logic through the stock OpenROAD flow. Two sweeps run outside CI and record their results: `make model-gain`
(the model at loop gain 0.8 and 1.2 at the slow and fast corners) and `make crossings` (each block's shortest
bench at the corner crossings, one simulation a core).

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one leaf subcircuit a file; `hoatileclock.sp` and `divider.sp` only connect leaves |
| rtl/ | the control logic in SystemVerilog (doc/registers.md) |
| model/ | the real-number loop model around the control logic (doc/model.md) |
| flow/ | the stock OpenROAD flow script for the control logic |
| bench/ | ngspice testbenches and the closed-loop driver `loop.py`; `behav/` holds the stand-ins |
| measure/ | waveform measurement for the loop bench (frequency, phase, spur, power, CMFB duty) |
| signoff/ | the sign-off configuration, its locked limits and the list of open items |
| doc/ | architecture, design review, block notes and the failure log |
| tests/ | unit tests of the measurement code; `cases/` holds inputs the project writes, `faults/` the planted faults |
