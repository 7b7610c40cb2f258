.subckt divider inp inn p0 p1 p2 p3 rst ib0 ib1 ib2 ib3 fbp fbn vdd vddhv vss

* CELLS, FASTEST FIRST
X0 inp inn mod1p mod1n p0 rst out0p out0n mod0p mod0n ib0 vdd vddhv vss div23 share=1
X1 out0p out0n mod2p mod2n p1 rst out1p out1n mod1p mod1n ib1 vdd vddhv vss div23 share=0.3333
X2 out1p out1n mod3p mod3n p2 rst out2p out2n mod2p mod2n ib2 vdd vddhv vss div23 share=0.1667

* The last cell's modulus input is held active with min on the 1.2 V rail, which keeps its ECL input off
* without reverse-biasing the emitter. Its output is taken inverted, so the rising feedback edge is the
* falling edge of the last cell, eight input cycles after the end of a division cycle.
X3 out2p out2n vddhv vdd p3 rst fbn fbp mod3p mod3n ib3 vdd vddhv vss div23 share=0.1667

* WIRE LOADS
cwout0p out0p vss 5f
cwout0n out0n vss 5f
cwout1p out1p vss 5f
cwout1n out1n vss 5f
cwout2p out2p vss 5f
cwout2n out2n vss 5f
cwmod1p mod1p vss 5f
cwmod1n mod1n vss 5f
cwmod2p mod2p vss 5f
cwmod2n mod2n vss 5f
cwmod3p mod3p vss 5f
cwmod3n mod3n vss 5f
cwmod0p mod0p vss 1f
cwmod0n mod0n vss 1f
cwfbp fbp vss 15f
cwfbn fbn vss 15f
.ends
