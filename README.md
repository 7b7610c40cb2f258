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
because ngspice has no periodic noise analysis. Unless noted, the figures are from the whole `signoff run`
of the clean-clone CI run of 2026-12-20 recorded under Run time.

| Row | Specification | typ | slow | fast | Source |
|---|---|---|---|---|---|
| Lock error, last 10 reference cycles | at most 100 ppm | 16.9 | **2494** | **1.0e6** | loop bench, settling run |
| Largest PFD phase error, last 10 cycles | at most 100 ps | 12.0 | **572** | **522** | loop bench, settling run |
| Largest cycle-to-cycle phase change (project) | at most 10 ps | 2.0 | **23.7** | **15.6** | loop bench, settling run |
| Control ripple, last 10 cycles (project) | at most 20 mV | 2.3 | **150** | **139** | loop bench, settling run |
| Frequency error at the step (project) | within ±0.1 % | -0.023 | **-37** | **+99** | loop bench, settling run |
| Reference spur | at most -32 dBc | -61.2 | **-20.3** | **-13.1** | loop bench, settling run |
| Power at 3.875 GHz | at most 60 mW (typ) | 48.9 | 39.3 | 58.0 | loop bench, settling run plus ring fit run |
| Model against transistors, 300 ps step | at most 20 % | **34.7** | no run | | loop bench, model and settling run |
| Closed-loop bandwidth, N = 16 / 31 | 5 to 10 MHz | 6.84 / 6.99 | | 7.25 / 7.09 | model |
| Peaking, N = 16 / 31 | at most 2 dB | 1.34 / 1.32 | | 1.53 / 1.55 | model |
| Worst of 240 hops to 100 ppm | at most 1.5 µs | 0.72 | | 0.68 | model |
| Cold start (stretch) | 8 µs | **28.0** | | **28.0** | model |
| Random jitter, 100 kHz to 62.5 MHz | at most 6 ps (typ) | **6.38** | 6.30 | 6.22 | noise bench, estimate |
| Jitter from 20 mV at 800 kHz on 2.5 V (stretch) | 3 ps | **8.6** | **20.6** | **9.5** | noise bench, estimate |
| Pump current at code 16 (project) | 90 to 110 µA | 100.3 | 100.1 | 100.7 | pump bench |
| Pump window against its input pulse (project) | at most 20 ps | 8.8 | 12.7 | 6.1 | pump bench |
| Filter CM within 5 mV after power-up (project) | at most 0.5 µs | 0.25 | 0.32 | 0.19 | filter bench (work tree) |
| Logic bench failures | 0 | 0 | | | logic bench around the model |
| Unknown outputs after reset | 0 | 0 | | | Icarus reset test |

Bold figures miss their limit. At typical the loop now settles linearly after the 300 ps step to a static
phase error near -10 ps, where the first transistor loop sat in a period-2 limit cycle. At slow and fast the
bench's C1 preset passes diverged and the loop ran from a railed control, so those figures say nothing about the
loop yet (doc/failures.md). At slow the loop bench stopped when the model's ring measurement failed, so it
gave no model comparison there. The filter-bench figures come from the filter bench's own runs in the work
tree. Every unmet row, and every part of the specification not built yet, is listed with its reason in
`signoff/pending`, which `make test` prints.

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

`.ci/run` on a clean clone of the commit before the last took 40 min 22 s of wall time on this 8-core machine
on 2026-12-20, with four other simulation jobs running beside it, and ended in `SIGNOFF FAIL` only because
`signoff/pending` did not yet list six rows that failed (the vco rows of an unfinished oscillator bench and the
slow-corner clkout rows). The last commit brings the finished oscillator bench and lists the clkout rows; it
was not run through CI again. The loop bench took 29 min of wall time at typical and fast in that run (settling
run 9.4 to 9.5 min of CPU, ring fit and model fit the rest), over the 15 minute target, and the ten-cycle run
stopped at ring start. The whole run needs about 30 minutes on an idle 8-core machine, and about 90 on 2 cores.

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
