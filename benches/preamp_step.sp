preamp full-range step at gain 1 and gain 10, loaded by the CDS in its track phase inside the macro
.include ../circuits/pulskip.spice

* Each copy is the whole macro, so VP carries the CDS with its own V_RST ladder and the comparator on
* the held node, biased as the macro biases it. The controller's outputs come from sources: reset for
* the warm-up and clock 0, pre-sample in clocks 1 to 4, then the track phase to the end of the run,
* so that the settled value is taken with the same load. The DAC idles with C_L cleared.
.param tclk=156.25n
.param twarm={16*tclk}
.param tframe={twarm}
.param tstep={tframe+5*tclk+10n}
.param vg_ped1=1.70 vg_ped10=1.85
* The follower passes about 0.84 of its gate step, so IN steps by about 0.54 V and 54 mV
.param vg_step1=0.645 vg_step10=64.5m
.param trim_code=32

* At reltol 1e-4 the operating point of the two macros fails. With noopiter ngspice goes straight to
* gmin stepping, rshunt (300 GOhm on every node, under 4 pA) gives every node a DC path, and the CDS's
* negative rail, which has none but its clamp, gets a starting guess. With the channel decks' 1 TOhm and
* no guess the operating point failed at ss_cold or at ff and -40 C, depending on the circuit. At tt,
* ss_cold, ss_hot and ff_hot the settling figures moved by under 20 uV between 100 GOhm and 1 TOhm,
* and at tt by under 16 uV against chgtol 1e-16 with a 2 ns largest step.
.options method=gear reltol=1e-3 rshunt=3e11 noopiter
.nodeset v(x1.xcds.vneg)=-0.3 v(x10.xcds.vneg)=-0.3

* SUPPLIES
Vdd vdd 0 {vdd}
Vsens vsens 0 {vsens}

* CLOCK
Vclk clk_src 0 pulse({vdd} 0 {tclk-1n} 2n 2n {tclk/2-2n} {tclk})
Xclk clk clk_src vdd 0 sg13g2_inv_1

* PACING
* Breakpoints every 0.4 ns from 0.4 ns before to 2.4 ns after each clock edge, as in the channel decks
Vpace_early pace_early 0 pulse(0 1 {tclk-0.4n} 0.4n 0.4n 0.4n {tclk/2})
Rpace_early pace_early 0 1k
Vpace_late pace_late 0 pulse(0 1 {tclk+1.2n} 0.4n 0.4n 0.4n {tclk/2})
Rpace_late pace_late 0 1k

* CONTROLLER OUTPUTS
* Each changes 0.5 ns after a rising CLK edge, as the controller's do
Vrst rst_src 0 pwl(0 {vdd} {tframe+tclk+0.5n} {vdd} {tframe+tclk+0.6n} 0)
Vpre pre_src 0 pwl(0 {vdd} {tframe+5*tclk+0.5n} {vdd} {tframe+5*tclk+0.6n} 0)
Vtrack track_src 0 pwl(0 0 {tframe+5*tclk+0.5n} 0 {tframe+5*tclk+0.6n} {vdd})
Vbottom bottom_src 0 {vdd}
Vclear clear_src 0 {vdd}
Rrst rst_src rst 1k
Rpre pre_src pre 1k
Rtrack track_src track 1k
Rbottom bottom_src bottom 1k
Rclear clear_src clear 1k

* STATIC PINS
Vgain10 gain10_src 0 {vdd}
Rgain10 gain10_src gain10 1k
Rgain1 gain1 0 1k
Vtrim5 trim5_src 0 {vdd*(floor(trim_code/32)-2*floor(trim_code/64))}
Rtrim5 trim5_src trim5 1k
Rtrim4 trim4 0 1k
Rtrim3 trim3 0 1k
Rtrim2 trim2 0 1k
Rtrim1 trim1 0 1k
Rtrim0 trim0 0 1k
Rlow low 0 1k
Vinj inj_src 0 0.6
Rinj inj_src inj 1k

* GAIN 1 CHANNEL
* Thick-oxide sensor follower biased by the termination, with its own reference and bias current
Vref1 vref1_src 0 {vref}
Rref1 vref1_src vref1 200
Cref1 vref1 0 2p
Vbsup1 bsup1 0 {vdd}
Ibias1 bsup1 ibias1 {ibias}
Rbias1 bsup1 ibias1 10meg
Vgate1 gate1_src 0 pwl(0 {vg_ped1} {tstep} {vg_ped1} {tstep+20n} {vg_ped1-vg_step1})
Rgate1 gate1_src gate1 10k
XMsens1 vsens gate1 in1 0 sg13_hv_nmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
Cbump1 in1 0 100f
X1 in1 inj gain1 trim5 trim4 trim3 trim2 trim1 trim0 vref1 ibias1 clk
+ rst pre track bottom low low low low clear low comp1
+ vdd 0 pulskip

* GAIN 10 CHANNEL
Vref10 vref10_src 0 {vref}
Rref10 vref10_src vref10 200
Cref10 vref10 0 2p
Vbsup10 bsup10 0 {vdd}
Ibias10 bsup10 ibias10 {ibias}
Rbias10 bsup10 ibias10 10meg
Vgate10 gate10_src 0 pwl(0 {vg_ped10} {tstep} {vg_ped10} {tstep+20n} {vg_ped10-vg_step10})
Rgate10 gate10_src gate10 10k
XMsens10 vsens gate10 in10 0 sg13_hv_nmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
Cbump10 in10 0 100f
X10 in10 inj gain10 trim5 trim4 trim3 trim2 trim1 trim0 vref10 ibias10 clk
+ rst pre track bottom low low low low clear low comp10
+ vdd 0 pulskip

* VP AND IN BEFORE THE STEP, 600 NS AFTER IT AND 3.6 US AFTER IT
.meas tran vp1_pre find v(x1.vp) at={tstep-2n}
.meas tran vp1_600 find v(x1.vp) at={tstep+600n}
.meas tran vp1_fin find v(x1.vp) at={tstep+3.6u}
.meas tran vp10_pre find v(x10.vp) at={tstep-2n}
.meas tran vp10_600 find v(x10.vp) at={tstep+600n}
.meas tran vp10_fin find v(x10.vp) at={tstep+3.6u}
.meas tran in1_pre find v(in1) at={tstep-2n}
.meas tran in1_600 find v(in1) at={tstep+600n}
.meas tran in1_fin find v(in1) at={tstep+3.6u}
.meas tran in10_pre find v(in10) at={tstep-2n}
.meas tran in10_600 find v(in10) at={tstep+600n}
.meas tran in10_fin find v(in10) at={tstep+3.6u}
.meas tran vrst10_600 find v(x10.vrst) at={tstep+600n}
.meas tran vrst10_fin find v(x10.vrst) at={tstep+3.6u}
.meas tran nbias10_600 find v(x10.nbias) at={tstep+600n}
.meas tran nbias10_fin find v(x10.nbias) at={tstep+3.6u}

.meas tran settle_g1_uv param='1e6*abs(vp1_600-vp1_fin)'
.meas tran settle_g10_uv param='1e6*abs(vp10_600-vp10_fin)'
.meas tran vp_step_g1 param='vp1_fin-vp1_pre'
.meas tran vp_step_g10 param='vp10_fin-vp10_pre'
* The part of the error that IN's own motion after 600 ns explains, scaled by the measured gain
.meas tran in_part_g1_uv param='1e6*(vp1_fin-vp1_pre)/(in1_fin-in1_pre)*(in1_600-in1_fin)'
.meas tran in_part_g10_uv param='1e6*(vp10_fin-vp10_pre)/(in10_fin-in10_pre)*(in10_600-in10_fin)'
.meas tran vrst_tail_g10_uv param='1e6*(vrst10_600-vrst10_fin)'
.meas tran nbias_tail_g10_uv param='1e6*(nbias10_600-nbias10_fin)'

.save v(x1.vp) v(x10.vp) v(in1) v(in10) v(x10.vrst) v(x10.nbias)
.tran 1n {tstep+3.62u} 0 10n
.end
