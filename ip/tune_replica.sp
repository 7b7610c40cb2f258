.subckt tune_replica ibias vrep vddhv vss

* INPUT AND SINKS
XQin ibias ibias vss vss npn13G2 Nx=1  $ 20 uA input diode
XQk base ibias vss vss npn13G2 Nx=1  $ 20 uA through the level shift resistor
XQk2 dref ibias vss vss npn13G2 Nx=6  $ 120 uA for the output source

* OUTPUT SOURCE
XMr dref dref vddhv vddhv sg13_hv_pmos w=40u l=0.5u ng=4 m=1  $ same device as the ring steering turnaround
XMo vrep dref vddhv vddhv sg13_hv_pmos w=40u l=0.5u ng=4 m=1  $ 120 uA, leaves 100 uA for the shunt device

* REPLICA SHUNT
* XQr copies one steering device at zero differential, so vrep sits one steering VBE above a 0.65 V
* drop (0.25 V control swing plus 0.4 V for the steering tail).
XQr vrep base vss vss npn13G2 Nx=1  $ 100 uA, same density as the ring steering pair
XRx vrep base vss rppd w=1u l=124.7u b=0 m=1  $ 32.5 kohm, 0.65 V at 20 uA
XCx vrep base cap_cmim w=18u l=18u m=1  $ bypasses XRx so the shunt acts as a diode at high frequency
XCo vrep vss cap_cmim w=36u l=36u m=1  $ 2 pF, absorbs sampling kicks from the comparators
cwvrep vrep vss 30f
cwibias ibias vss 20f
.ends tune_replica
