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
           +--> tspc_div2 --> control logic (not built yet)
```

## Results

Figures come from the schematic with estimated wire loads (no layout is drawn yet), from one whole
`signoff run` of 2026-12-20 on this repository. The loop figures come from the settling run of the loop bench:
every block on transistors except the ring, the divider and the output buffer, which are behavioural, with the
ring fitted at that corner. No model figure exists yet.

| Row | Specification | typ | slow | fast | Source |
|---|---|---|---|---|---|
| Lowest frequency, lowest band | at most 2.0 GHz | 1.51 | 1.21 | 1.80 | vco bench, schematic |
| Highest frequency, highest band | at least 3.875 GHz | 5.42 | 4.07 | 6.84 | vco bench, schematic |
| Smallest band overlap | at least 15 % | 62 | 58 | 69 | vco bench, schematic |
| Fine range less worst residual (project) | at least 2 % | 8.0 | 5.1 | 7.6 | vco bench, schematic |
| Lock error, last 10 reference cycles | at most 100 ppm | 93 | 32 | **793** | loop bench, settling run |
| Largest PFD phase error, last 10 cycles | at most 100 ps | 93 | **302** | 87 | loop bench, settling run |
| Reference spur | at most -32 dBc | **-22** | **-12** | -36 | loop bench, settling run |
| Power at 3.875 GHz | at most 60 mW | 39.8 | 32.7 | 46.8 | loop bench, settling run plus ring fit run |
| Filter output CM against vrep (project) | within ±10 mV | 3.2 | 7.2 | -6.3 | loop bench, settling run |
| CMFB switch closed, share of a reference period | | 74 % | 67 % | 81 % | loop bench, settling run |
| Pump current at code 16 (project) | 90 to 110 µA | 101.9 | 101.1 | 103.0 | pump bench, schematic |
| Pump up/dn match (project) | at most 2 % | 0.25 | 0.27 | 0.33 | pump bench, schematic |
| Divider count error at 6 GHz (project) | 0 | 0 | no run | 0 | divider bench, schematic |
| Flat bias drift, -40 to 125 °C (project) | at most 5 % | 0.43 | 0.54 | 0.48 | bias bench, schematic |
| PFD reset pulse (project) | 150 to 250 ps | 213 | no run | 182 | pfd bench, schematic |
| Opamp GBW with loads (project) | at least 200 MHz | 281 | 222 | 333 | filter bench, schematic |
| Output clock duty at 3.875 GHz (project) | 45 to 55 % | 49.7 | no run | 50.8 | clkout bench, schematic |

Bold figures miss their limit. "no run" means that the bench failed at that corner (an operating point that
did not converge or a measure that found nothing), so the row has no figure there. Every unmet row, and every
part of the specification not built yet, is listed with its reason in `signoff/pending`, which `make test`
prints. The loop settles into a period-2 limit cycle at every corner, with the phase error alternating by about
120 ps from one reference cycle to the next, and this sets the spur and the phase figures. In the settling run
at typical the detector gives only the leading output pulse in each cycle (about 190 ps wide, 0.7 ns after the
reference edge), and the lagging output never rises. The pump then stretches that lone pulse into about 1.5 ns
of one-sided current, so each cycle corrects too far. The detector and pump pair is the next design item.
With every block as its behavioural stand-in (`make loop-behav`, typical corner) the same schedule locks to
35 ppm and 2.9 ps with a -62 dBc spur, so the loop itself settles as designed.

The loop bench takes the two-run form, because the whole transistor deck would need over 25 minutes a
corner (the ring alone takes 4.5 ms a time step and the divider bench 24 ms, at about 200 steps a
nanosecond) and its operating point does not converge. Only the settling run exists so far. The second run, ten reference
cycles on transistors alone started in lock, is not built and is listed as pending.

## Run time

`.ci/run` on a clean clone took 1,458 s of wall time (24 min 18 s) on this 8-core machine on 2026-12-20, and
ended in `SIGNOFF OPEN` with 62 unit tests passed. In the work tree, the whole `signoff run` took 25 min 41 s
of wall time with `-j 7` (170 min of CPU). The loop bench took 24 to 25 min of wall time a corner (1,440 s
slow, 1,469 s fast, 1,506 s typical), of which the settling run took 19 to 21 min, with every other bench
running beside it. This is near the 25 minute mark at which the settling run alone would have to be split
further. On a 2-core machine the same CPU time means about 90 minutes of wall time.

## Tools

The project needs these tools on the path: `signoff` (the sign-off command), ngspice 45 with the IHP SG13G2 kit
under `$PDK_ROOT`, GNU make and Python 3 with numpy and pytest. Only a `signoff run` whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the list in `signoff/pending`,
which `make test` prints.

On a fresh machine:

```
make lock     # the loop bench at the typical corner, N = 31 (ring fit and settling run)
make test     # unit tests of the measurement code, signoff run on each configuration, open items
```

`.ci/run` installs the Python packages and runs `make test`. Each block bench runs alone with
`make BENCH CORNER=typ|slow|fast` (vco, pump, divider, bias, pfd, tspc, cml2cmos, clkout, filter), and
`make loop-behav` closes the loop on the behavioural stand-ins in `bench/behav`.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one leaf subcircuit a file; `hoatileclock.sp` and `divider.sp` only connect leaves |
| bench/ | ngspice testbenches and the closed-loop driver `loop.py`; `behav/` holds the stand-ins |
| measure/ | waveform measurement for the loop bench (frequency, phase, spur, power, CMFB duty) |
| signoff/ | the sign-off configuration, its locked limits and the list of open items |
| doc/ | architecture, design review, block notes and the failure log |
| tests/ | unit tests of the measurement code; `cases/` holds inputs the project writes |
