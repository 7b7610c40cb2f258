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

Every figure below comes from the schematic with estimated wire loads (no layout is drawn yet). The loop
figures come from the settling run of the loop bench, in which every block is on transistors except the ring,
the divider and the output buffer, which are phase-domain stand-ins with the ring fitted at that corner. The
model figures come from the real-number model around the real control logic, with its block parameters
measured at that corner. The jitter figures are estimates from simulated sensitivities and device noise,
because ngspice has no periodic noise analysis. All figures are from the whole `signoff run` of the clean-clone
CI run of commit 8949aeb on 2026-12-21 (see Run time), except the noise bench at typ and slow and the on-time
of the pfd_pump bench at typ, which stopped in that run on a log and an operating-point fault of the benches
(Design failures, Noise bench and pump, third design). Those come from `signoff sim` runs of the mended
benches on the same circuits.

| Row | Specification | typ | slow | fast | Source |
|---|---|---|---|---|---|
| Lowest and highest output frequency (GHz) | 2.0 and 3.875 covered | 1.54 / 5.73 | 1.25 / 4.48 | 1.86 / 7.01 | vco bench |
| Adjacent band overlap | at least 15 % | 62.4 | 62.0 | 66.4 | vco bench |
| Lock error, last 10 reference cycles | at most 100 ppm | 17.5 | 24.0 | 6.9 | loop bench, settling run |
| Largest PFD phase error, last 10 cycles | at most 100 ps | 14.0 | 23.4 | 6.5 | loop bench, settling run |
| Largest cycle-to-cycle phase change (project) | at most 10 ps | 1.3 | 0.7 | 0.7 | loop bench, settling run |
| Control ripple, last 10 cycles (project) | at most 20 mV | 2.2 | 2.9 | 1.2 | loop bench, settling run |
| Frequency error at the step (project) | within ±0.1 % | -0.005 | -0.014 | -0.017 | loop bench, settling run |
| Reference spur | at most -32 dBc | -59.4 | -58.2 | -63.7 | loop bench, settling run |
| Power at 3.875 GHz | at most 60 mW (typ) | 51.5 | 41.3 | 61.6 | loop bench, settling run plus ring fit run |
| Model against transistors, 300 ps step | at most 20 % | 8.5 | 6.2 | 8.7 | loop bench, model and settling run |
| Ten-cycle run, count error and correction (project) | 0, right sign | **stopped**, 31 in every period, 144 to 8 ps | **14**, **wrong sign** | **stopped**, 31 in every period, 183 to -51 ps | loop_ten bench, every block on transistors |
| Closed-loop bandwidth, N = 16 / 31 (MHz) | 5 to 10 | 7.86 / 8.00 | 9.61 / 8.89 | 7.94 / 8.62 | model |
| Peaking, N = 16 / 31 (dB) | at most 2 | 1.24 / 1.23 | 0.97 / 1.01 | 1.46 / 1.39 | model |
| Worst of 240 hops to 100 ppm (µs) | at most 1.5 | 0.68 | 0.83 | 0.65 | model |
| Cold start (stretch, µs) | 8 | **28.2** | **28.2** | **28.2** | model |
| Random jitter, 100 kHz to 62.5 MHz (ps) | at most 6 (typ) | 4.89 | 5.05 | 4.37 | noise bench, estimate |
| Jitter from 20 mV at 800 kHz on 2.5 V (stretch, ps) | 3 | **7.4** | **21.8** | **6.1** | noise bench, estimate |
| Static phase error, 3σ of 30 samples (ps) | within ±80 | -22.8 / +19.4 | | | mismatch bench |
| Detector and pump gain error (project) | at most 10 % | 5.5 | 9.1 | 9.7 | pfd_pump bench |
| Pump current at code 16 (project, µA) | 90 to 110 | 100.0 | 100.1 | 100.2 | pump bench |
| Pump window against its input pulse (project, ps) | at most 20 | 10.5 | 14.3 | 8.1 | pump bench |
| idle ahead of the first switch (project, ps) | at least 20 | 120 | 100 | 107 | pump bench |
| Filter CM within 5 mV, bench power-up (project, µs) | at most 0.5 | 0.23 | 0.40 | 0.23 | filter bench |
| Filter CM within 5 mV, closed-loop power-up (project, µs) | at most 0.5 | 0.37 | 0.46 | 0.28 | filter_up bench |
| Filter CM through a gain-trim window (project, mV) | within ±10 | 6.8 | **12.3** | 6.4 | trim bench |
| Output duty cycle (project) | 45 to 55 % | 49.7 | 47.1 | 50.7 | clkout bench |
| Logic bench failures | 0 | 0 | | | logic bench around the model |
| Unknown outputs after reset | 0 | 0 | | | Icarus reset test |
| Routing violations, setup and hold slack (ns) | 0, at least 0, at least 0 | 0, +0.64, +0.10 | | | stock OpenROAD flow, slow and fast corners with 5 % derate |

Bold figures miss their limit. Every unmet row, and
every part of the specification not built yet, is listed with its reason in `signoff/pending`, which
`make test` prints.

The loop bench takes the two-run form. The settling run holds the ring, the divider and clkout as phase-domain
stand-ins fitted to the transistor ring at the corner. The ten-cycle run (bench loop_ten) holds every block on
transistors, powers the whole deck up from zero, starts the ring with a kick once its currents are on, places the
reference 250 ps ahead of a feedback edge and counts ten reference cycles.

## Loop model

The model (model/, doc/model.md) is real-number SystemVerilog around the real control logic (rtl/). A tile team
can run it on its own block parameters:

```
signoff sim signoff/hoatileclock.toml model --corner typ       # measure the blocks, fit and run
python3 bench/model.py --params FILE                           # the model alone on a parameter file
python3 -m model.step --params FILE --step-ps 300 --cycles 100 # phase step response at N = 31
```

## Run time

The clean-clone `.ci/run` of commit 8949aeb started at 04:58 on 2026-12-21 on this 8-core machine, with up to
three other simulation jobs beside it at times. The ten-cycle runs started 27 minutes into the run, behind the benches of the locked rows, and took 39 minutes of wall time at slow, 57 at typical and 82 at fast, so the spec part of the run took 106 minutes. The ten-cycle run needs trap at reltol 1e-4,
because at looser tolerances the divider chain stops with a NaN on leaving reset, and so takes 36 to 77
minutes of CPU a corner. The whole run therefore takes over an hour against the 30 minute aim, while the other
benches' jobs add up to about 260 minutes of wall time (about 33 minutes on eight cores). The settling run of the loop bench takes 11 to 14 minutes of wall
time a corner and the flow about 8 minutes on two threads.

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
`make BENCH CORNER=typ|slow|fast` (vco, pump, divider, bias, pfd, tspc, cml2cmos, clkout, filter, noise,
model), `make loop-ten` runs the ten-cycle run, `make logic` and `make reset` run the logic's benches, and
`make loop-behav` closes the loop on the behavioural stand-ins in `bench/behav`. `make flow` runs the control
logic through the stock OpenROAD flow. Two sweeps run outside CI and record their results: `make model-gain`
(the model at loop gain 0.8 and 1.2 at the slow and fast corners) and `make crossings` (each block's shortest
bench at the corner crossings, about two hours on one thread).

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
