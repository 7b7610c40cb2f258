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

RESULTS_TABLE

## Tools

The project needs these tools on the path: `signoff` (the sign-off command), ngspice 45 with the IHP SG13G2 kit
under `$PDK_ROOT`, GNU make and Python 3 with numpy and pytest. Only a `signoff run` whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the list in `signoff/pending`,
which `make test` prints.

On a fresh machine:

```
make lock     # the closed loop on transistors at the typical corner, N = 31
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
