* Behavioural stand-ins for the loop bring-up (bench only, never in ip/)

* BIAS
.subckt bias_behav en ring_en ib_ring if_ring if_rep if_pump ib_opamp ib_cmfb ib_div0 ib_div1 ib_div2 ib_div3
+ ib_c2c ib_clk vdd vddhv vss
i1 vddhv ib_ring 20u
i2 vddhv if_ring 20u
i3 vddhv if_rep 20u
i4 vddhv if_pump 20u
i5 vddhv ib_opamp 20u
i6 vddhv ib_cmfb 20u
i7 vddhv ib_div0 20u
i8 vddhv ib_div1 20u
i9 vddhv ib_div2 20u
i10 vddhv ib_div3 20u
i11 vddhv ib_c2c 20u
i12 vddhv ib_clk 20u
.ends bias_behav

.subckt tune_replica_behav ibias vrep vddhv vss
rin ibias vss 40k
vref ref vss 1.5
rout ref vrep 1k
.ends tune_replica_behav

* DETECTOR
.subckt pfd_behav ref fb en frc_up frc_dn up upb dn dnb vdd vss
aadc [ref fb en frc_up frc_dn vdd] [dref dfb den dfu dfd dhi] adcpfd
aupff dhi dref dnull dclr qu qub dffpfd
adnff dhi dfb dnull dclr qd qdb dffpfd
aboth [qu qd] both andpfd
anen den nen invpfd
aclr [both nen] dclr orpfd
aoutu [qu dfu] uo orfast
aoutd [qd dfd] do orfast
anegu uo uob invfast
aneg do dob invfast
adac [uo uob do dob] [up upb dn dnb] dacpfd
anull dnull zeropfd
.model adcpfd adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
.model dffpfd d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
.model andpfd d_and(rise_delay=160p fall_delay=20p)
.model orpfd d_or(rise_delay=1p fall_delay=1p)
.model invpfd d_inverter(rise_delay=1p fall_delay=1p)
.model orfast d_or(rise_delay=1p fall_delay=1p)
.model invfast d_inverter(rise_delay=1p fall_delay=1p)
.model zeropfd d_pulldown
.model dacpfd dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.ends pfd_behav

* PUMP
.subckt pump_behav up upb dn dnb code0 code1 code2 code3 code4 iref vrep idle outp outn vdd vddhv vss
rref iref vss 40k
bcode code vss v = 6.25u*((v(code0)>0.6?1:0)+(v(code1)>0.6?2:0)+(v(code2)>0.6?4:0)+(v(code3)>0.6?8:0)+(v(code4)>0.6?16:0))
bsu su vss v = 0.5*(1+tanh((v(up)-0.6)/0.04))
bsd sd vss v = 0.5*(1+tanh((v(dn)-0.6)/0.04))
bp outp vss i = v(code)*(v(su)-v(sd))
bn outn vss i = -v(code)*(v(su)-v(sd))
bcmp outp vss i = 20u*((v(outp)+v(outn))/2-v(vrep))
bcmn outn vss i = 20u*((v(outp)+v(outn))/2-v(vrep))
bidle idle vss v = v(vddhv)*0.5*(1-tanh((v(up)+v(dn)-0.12)/0.02))
.ends pump_behav

* ACTIVE FILTER
.subckt opamp_behav inp inn outp outn cmc ibias vddhv vss
rin ibias vss 40k
bx x vss i = 1m*(v(inp)-v(inn))
rx x vss 1meg
cx x vss 0.53p
bop op vss v = min(max(v(cmc)+v(x)/2, 0.3), v(vddhv)-0.3)
bon on vss v = min(max(v(cmc)-v(x)/2, 0.3), v(vddhv)-0.3)
rop op outp 50
ron on outn 50
.ends opamp_behav

.subckt lpf_net_behav inp inn outp outn hold vdd vddhv vss
rp inp midp 6k
c1p midp outp 27.6p
c2p inp outp 1.1p
rn inn midn 6k
c1n midn outn 27.6p
c2n inn outn 1.1p
bhp midp outp i = (v(midp)-v(outp))*(v(hold)>0.6 ? 1m : 1n)
bhn midn outn i = (v(midn)-v(outn))*(v(hold)>0.6 ? 1m : 1n)
.ends lpf_net_behav

.subckt cmfb_behav outp outn vrep idle pfd_en cmc ibias vdd vddhv vss
rin ibias vss 40k
bcm cmc vss i = -100u*(v(vrep)-(v(outp)+v(outn))/2)*((v(idle)>v(vddhv)/2 || v(pfd_en)<v(vdd)/2) ? 1 : 0)
chold cmc vss 2p
.ends cmfb_behav

* OSCILLATOR
.subckt ring_behav ctlp ctln band0 band1 band2 band3 iptat iflat oscp oscn vdd vddhv vss params: f0=3.875g krel=0.2
rin1 iptat vss 40k
rin2 iflat vss 40k
bf phase vss i = -{f0}*(1+{krel}*(v(ctlp)-v(ctln)))
cphase phase vss 1
.ic v(phase)=0
bop oscp vss v = v(vddhv)-0.2+0.2*tanh(4*sin(6.283185307*v(phase)))
bon oscn vss v = v(vddhv)-0.2-0.2*tanh(4*sin(6.283185307*v(phase)))
.ends ring_behav

* FEEDBACK PATH
.subckt divider_behav inp inn p0 p1 p2 p3 rst ib0 ib1 ib2 ib3 fbp fbn vdd vddhv vss params: n=31
rin0 ib0 vss 40k
rin1 ib1 vss 40k
rin2 ib2 vss 40k
rin3 ib3 vss 40k
bdiff diff vss v = 0.6+(v(inp)-v(inn))*5
aadc [diff] [dclk] adcdiv
adiv dclk dout fdiv
adac [dout] [fbs] dacdiv
bfp fbp vss v = v(vddhv)-0.4+0.4*v(fbs)
bfn fbn vss v = v(vddhv)-0.4*v(fbs)
.model adcdiv adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
.model fdiv d_fdiv(div_factor={n} high_cycles={floor(n/2)} i_count=0 rise_delay=1p fall_delay=1p)
.model dacdiv dac_bridge(out_low=0 out_high=1 t_rise=30p t_fall=30p)
.ends divider_behav

.subckt cml2cmos_behav inp inn ibias out vdd vddhv vss
rin ibias vss 40k
bo o vss v = v(vdd)*0.5*(1+tanh((v(inp)-v(inn))/0.03))
ro o out 200
.ends cml2cmos_behav

.subckt tspc_div2_behav clk rst_n q qb vdd vss
aadc [clk rst_n] [dclk drst] adctspc
ainv drst dclr invtspc
aff qbint dclk dnull dclr qint qbint dfftspc
anull dnull zerotspc
adac [qint qbint] [q qb] dactspc
.model adctspc adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
.model invtspc d_inverter(rise_delay=1p fall_delay=1p)
.model dfftspc d_dff(clk_delay=50p rise_delay=1p fall_delay=1p)
.model zerotspc d_pulldown
.model dactspc dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
.ends tspc_div2_behav

* OUTPUT
.subckt clkout_behav inp inn en ibias clk_out vdd vddhv vss
rin ibias vss 40k
bo o vss v = v(vdd)*0.5*(1+tanh((v(inp)-v(inn))/0.03))*(v(en)>0.6?1:0)
ro o clk_out 200
.ends clkout_behav

* PHASE-DOMAIN OSCILLATOR AND DIVIDER FOR THE SETTLING RUN
* oscp carries the output phase in cycles against a free-running N*fref grid, so no
* GHz waveform is simulated. f = f0 + k1*vc + k2*vc^2 is fitted to the transistor ring.
.subckt ring_phase_behav ctlp ctln band0 band1 band2 band3 iptat iflat oscp oscn vdd vddhv vss
+ params: fnom=3.875g f0=3.875g k1=0.775g k2=0
rin1 iptat vss 40k
rin2 iflat vss 40k
bf oscp vss i = -({f0}-{fnom}+{k1}*(v(ctlp)-v(ctln))+{k2}*(v(ctlp)-v(ctln))*(v(ctlp)-v(ctln)))
cphase oscp vss 1
rnull oscn vss 1k
.ends ring_phase_behav

.subckt divider_phase_behav inp inn p0 p1 p2 p3 rst ib0 ib1 ib2 ib3 fbp fbn vdd vddhv vss
+ params: n=31 fnom=3.875g high=2.45 swing=0.4
rin0 ib0 vss 40k
rin1 ib1 vss 40k
rin2 ib2 vss 40k
rin3 ib3 vss 40k
* The edge is slowed to about 200 ps so that the loop run's 100 ps step limit resolves it. A 30 ps
* edge put up to 25 ps of timing error on single feedback edges.
bsq sq vss v = tanh(6*sin(6.283185307*(v(inp)+v(shift)+{fnom}*time)/{n}))
* The loop bench moves the divider phase (in output cycles) with alter on vshift while the
* PFD is off, to place the feedback edge against the reference.
vshift shiftsrc vss 0
rshift shiftsrc shift 1k
cshift shift vss 0.2p
bfp fbp vss v = {high}-{swing}/2+{swing}/2*v(sq)
bfn fbn vss v = {high}-{swing}/2-{swing}/2*v(sq)
.ends divider_phase_behav

.subckt clkout_load_behav inp inn en ibias clk_out vdd vddhv vss
rin ibias vss 40k
rout clk_out vss 10k
.ends clkout_load_behav
