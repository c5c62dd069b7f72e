* Shared by the channel benches: the macro, its controller in Icarus, the sensor model and the frame schedule
* Reset is held for the first 32 clocks with the clock running, because the operating point converges only
* through a transient and the CDS's negative rail needs clocks to pump down

.param t0={32*tclk}
.param tframe={64*tclk}
* Against reltol 1e-4 with a 1 ns largest step, reltol 1e-3 with a 10 ns largest step (set on each
* deck's .tran) left the DAC levels at the ten firings of a frame within 1 uV and the held node within
* 82 uV (frame at tt). KLU is left out: with it the operating point at ss_cold fails.
* rshunt (1 TOhm on every node, under 1 pA) lets the operating point converge at ss_cold and keeps gain10 from stalling in the warm-up
* ngspice sets trtol to 1 when XSPICE devices are present (the controller, the bridges); xtrtol=2
* sets 2. Against a run with chgtol 1e-16, which the tool notes found within 2 uV of the reltol 1e-4
* reference on a held node (a reltol 1e-4 run now fails its operating point), the DAC levels at the
* 55 falling edges of the conversion stayed within 1.7 uV with xtrtol 2 and within 1.6 uV without it,
* and the held node within 52.6 and 45.4 uV (mean 3.1 and 2.4 uV), for 19% fewer time points
* (frame at tt). xtrtol=3 shifted the held node by 52 uV on average and is not used.
* The operating point converges only through ngspice's transient fallback. Each deck sets noopiter
* (skip the first direct Newton solve) or not: without it the fallback failed at ff_hot in the
* channel and repeat decks once the CDS's bottom plates sat on VREF, and with it the gain-10 deck
* stopped at a clock edge at tt.
.options method=gear reltol=1e-3 rshunt=1e12 xtrtol=2

* SUPPLIES, REFERENCE AND BIAS
Vdd vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 200
Cref vref 0 2p
* IBIAS comes from its own bench supply, so that the VDD current holds only the macro's and the clock
* driver's; the macro's share of the bias power is v(ibias) x IBIAS
Vbsup bsup 0 {vdd}
Ibias bsup ibias {ibias}
Rbias bsup ibias 10meg

* CLOCK AND RESET
* The clock source has 2 ns edges, near what a clock tree gives at the pin; with 20 ns edges every
* clocked gate spent longer between the rails and the frames ran slower
Vclk clk_src 0 pulse({vdd} 0 {tclk-1n} 2n 2n {tclk/2-2n} {tclk})
Xclk clk clk_src vdd 0 sg13g2_inv_1

* PACING
* Breakpoints every 0.4 ns from 0.4 ns before to 2.4 ns after each clock edge, so that no step spans
* the edge. A step across it switches all of the DAC's clocked logic in one Newton solve, and without
* voltage limiting in PSP103 the iterate can run away and stop the run with 'timestep too small'.
* Each source drives only its own resistor; its edges must follow Vclk's.
Vpace_early pace_early 0 pulse(0 1 {tclk-0.4n} 0.4n 0.4n 0.4n {tclk/2})
Rpace_early pace_early 0 1k
Vpace_late pace_late 0 pulse(0 1 {tclk+1.2n} 0.4n 0.4n 0.4n {tclk/2})
Rpace_late pace_late 0 1k
* The comparator fires about 7 ns after each falling edge of CLK (at 1.5 tclk): breakpoints every
* 0.6 ns from 4.8 to 11.4 ns after it, where the latch, done and the clear of C_L switch. Without
* such breakpoints 16 of 80 offset samples stopped with 'timestep too small' at the firing.
Vpace_fire1 pace_fire1 0 pulse(0 1 {1.5*tclk+4.8n} 0.6n 0.6n 0.6n {tclk})
Rpace_fire1 pace_fire1 0 1k
Vpace_fire2 pace_fire2 0 pulse(0 1 {1.5*tclk+7.2n} 0.6n 0.6n 0.6n {tclk})
Rpace_fire2 pace_fire2 0 1k
Vpace_fire3 pace_fire3 0 pulse(0 1 {1.5*tclk+9.6n} 0.6n 0.6n 0.6n {tclk})
Rpace_fire3 pace_fire3 0 1k
Vrst rst_src 0 pwl(0 0 {t0-tclk/2} 0 {t0-tclk/2+20n} {vdd})
Rrst rst_src rst_n 1k
Crst rst_n 0 5f

* SENSOR
* Thick-oxide source follower on its own supply, biased by the termination; its gate falls by sensor_N in frame N
Vsens vsens 0 {vsens}
Vgate gate_src 0 pwl(0 {vg_ped}
+ {t0+(0*64+5)*tclk+10n} {vg_ped} {t0+(0*64+5)*tclk+30n} {vg_ped-sensor1} {t0+1*64*tclk} {vg_ped-sensor1} {t0+1*64*tclk+20n} {vg_ped}
+ {t0+(1*64+5)*tclk+10n} {vg_ped} {t0+(1*64+5)*tclk+30n} {vg_ped-sensor2} {t0+2*64*tclk} {vg_ped-sensor2} {t0+2*64*tclk+20n} {vg_ped}
+ {t0+(2*64+5)*tclk+10n} {vg_ped} {t0+(2*64+5)*tclk+30n} {vg_ped-sensor3} {t0+3*64*tclk} {vg_ped-sensor3} {t0+3*64*tclk+20n} {vg_ped}
+ {t0+(3*64+5)*tclk+10n} {vg_ped} {t0+(3*64+5)*tclk+30n} {vg_ped-sensor4} {t0+4*64*tclk} {vg_ped-sensor4} {t0+4*64*tclk+20n} {vg_ped}
+ {t0+(4*64+5)*tclk+10n} {vg_ped} {t0+(4*64+5)*tclk+30n} {vg_ped-sensor5} {t0+5*64*tclk} {vg_ped-sensor5} {t0+5*64*tclk+20n} {vg_ped}
+ {t0+(5*64+5)*tclk+10n} {vg_ped} {t0+(5*64+5)*tclk+30n} {vg_ped-sensor6} {t0+6*64*tclk} {vg_ped-sensor6} {t0+6*64*tclk+20n} {vg_ped}
+ {t0+(6*64+5)*tclk+10n} {vg_ped} {t0+(6*64+5)*tclk+30n} {vg_ped-sensor7} {t0+7*64*tclk} {vg_ped-sensor7} {t0+7*64*tclk+20n} {vg_ped})
Rgate gate_src gate 10k
XMsens vsens gate in 0 sg13_hv_nmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ gm near 100 uS at 5 uA
Cbump in 0 100f

* INJECT
* Inject falls by inject_N 10 ns into clock 5, after C_pre has opened, of frame N and returns during the next reset
Vinj inj_src 0 pwl(0 {vinj}
+ {t0+(0*64+5)*tclk+10n} {vinj} {t0+(0*64+5)*tclk+30n} {vinj-inject1} {t0+1*64*tclk} {vinj-inject1} {t0+1*64*tclk+20n} {vinj}
+ {t0+(1*64+5)*tclk+10n} {vinj} {t0+(1*64+5)*tclk+30n} {vinj-inject2} {t0+2*64*tclk} {vinj-inject2} {t0+2*64*tclk+20n} {vinj}
+ {t0+(2*64+5)*tclk+10n} {vinj} {t0+(2*64+5)*tclk+30n} {vinj-inject3} {t0+3*64*tclk} {vinj-inject3} {t0+3*64*tclk+20n} {vinj}
+ {t0+(3*64+5)*tclk+10n} {vinj} {t0+(3*64+5)*tclk+30n} {vinj-inject4} {t0+4*64*tclk} {vinj-inject4} {t0+4*64*tclk+20n} {vinj}
+ {t0+(4*64+5)*tclk+10n} {vinj} {t0+(4*64+5)*tclk+30n} {vinj-inject5} {t0+5*64*tclk} {vinj-inject5} {t0+5*64*tclk+20n} {vinj}
+ {t0+(5*64+5)*tclk+10n} {vinj} {t0+(5*64+5)*tclk+30n} {vinj-inject6} {t0+6*64*tclk} {vinj-inject6} {t0+6*64*tclk+20n} {vinj}
+ {t0+(6*64+5)*tclk+10n} {vinj} {t0+(6*64+5)*tclk+30n} {vinj-inject7} {t0+7*64*tclk} {vinj-inject7} {t0+7*64*tclk+20n} {vinj})
Rinj inj_src inj 1k

* STATIC PINS
Vgain gain_src 0 {gain_level}
Rgain gain_src gain 1k
* Each deck sets trim_code
Vtrim5 trim5_src 0 {vdd*(floor(trim_code/32)-2*floor(trim_code/64))}
Vtrim4 trim4_src 0 {vdd*(floor(trim_code/16)-2*floor(trim_code/32))}
Vtrim3 trim3_src 0 {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
Vtrim2 trim2_src 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
Vtrim1 trim1_src 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
Vtrim0 trim0_src 0 {vdd*(floor(trim_code)-2*floor(trim_code/2))}
Rtrim5 trim5_src trim5 1k
Rtrim4 trim4_src trim4 1k
Rtrim3 trim3_src trim3 1k
Rtrim2 trim2_src trim2 1k
Rtrim1 trim1_src trim1 1k
Rtrim0 trim0_src trim0 1k

* MACRO
Xdut in inj gain trim5 trim4 trim3 trim2 trim1 trim0 vref ibias clk
+ pre_rst cds_pre cds_track cds_bottom cds_conv dac_bit dac_charge dac_share dac_clear comp_en comp
+ vdd 0 pulskip

* CONTROLLER
* d_cosim lists each vector from its top bit down
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pulskip_ctrl.vvp"]
* Equal thresholds, so the clock never passes through an unknown state, which Verilog would count as a second edge
.model to_logic adc_bridge in_low={vdd*0.5} in_high={vdd*0.5} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model to_count dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
Ain [comp rst_n clk] [comp_d rst_n_d clk_d] to_logic
Actrl [comp_d rst_n_d clk_d] [frame_d valid_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ comp_en_d dac_clear_d dac_share_d dac_charge_d dac_bit_d cds_conv_d cds_bottom_d cds_track_d cds_pre_d pre_rst_d] controller
Aout [comp_en_d dac_clear_d dac_share_d dac_charge_d dac_bit_d cds_conv_d cds_bottom_d cds_track_d cds_pre_d pre_rst_d]
+ [comp_en dac_clear dac_share dac_charge dac_bit cds_conv cds_bottom cds_track cds_pre pre_rst] to_analog

* CODE READOUT
* Binary-weighted resistors into a held node turn the code into a current, code = 1000 x I(Vcount)
Acount [code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] to_count
Rc9 code9 count {1000/512}
Rc8 code8 count {1000/256}
Rc7 code7 count {1000/128}
Rc6 code6 count {1000/64}
Rc5 code5 count {1000/32}
Rc4 code4 count {1000/16}
Rc3 code3 count {1000/8}
Rc2 code2 count {1000/4}
Rc1 code1 count {1000/2}
Rc0 code0 count 1000
Vcount count 0 0
