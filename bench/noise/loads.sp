.subckt noise_ring_loads oscp oscn vddhv vss

* WIRE
cwdivp oscp vss 15f
cwdivn oscn vss 15f
cwclkp oscp vss 15f
cwclkn oscn vss 15f

* DIVIDER CLOCK FOLLOWERS
* The emitter capacitor stands for the clock bases of the first div23 cell.
XQdivp vddhv oscp divp vss npn13G2 Nx=1
XQdivn vddhv oscn divn vss npn13G2 Nx=1
idivp divp vss 350u
idivn divn vss 350u
cdivp divp vss 60f
cdivn divn vss 60f

* OUTPUT BUFFER FOLLOWERS
* The emitter capacitor stands for the coupling capacitor of clkout and the gate behind it.
XQclkp vddhv oscp clkp vss npn13G2 Nx=1
XQclkn vddhv oscn clkn vss npn13G2 Nx=1
iclkp clkp vss 160u
iclkn clkn vss 160u
cclkp clkp vss 60f
cclkn clkn vss 60f
.ends noise_ring_loads
