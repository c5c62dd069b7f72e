CDS stage: droop of the held top plate over the conversion, at zero and full scale
.include ../circuits/cds.spice

.param tclk=156.25n
.param tframe={64*tclk}
.param tedge=0.5n
.param lag=2n
.param vdark=0.225
.param vbright=0.765

V1 vdd 0 {vdd}

* REFERENCE
Vref vrefsrc 0 {vref}
Rref vrefsrc vref 200
Cref vref 0 2p

* CLOCK AND PHASES
Vclk clkin 0 pulse({vdd} 0 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
Xclk clk clkin vdd 0 sg13g2_inv_1
Vpre prein 0 pulse(0 {vdd} {lag} {tedge} {tedge} {5*tclk-tedge} {tframe})
Vtrack trackin 0 pulse(0 {vdd} {5*tclk+lag} {tedge} {tedge} {4*tclk-tedge} {tframe})
Vbottom bottomin 0 pulse(0 {vdd} {lag} {tedge} {tedge} {9*tclk-tedge} {tframe})
Vconv convin 0 pulse(0 {vdd} {9*tclk+lag} {tedge} {tedge} {55*tclk-tedge} {tframe})
Xpre pre prein vdd 0 sg13g2_buf_1
Xtrack track trackin vdd 0 sg13g2_buf_1
Xbottom bottom bottomin vdd 0 sg13g2_buf_1
Xconv conv convin vdd 0 sg13g2_buf_1

* PREAMP OUTPUT
* Frames: warm-up, dark, full scale
Vvp vpsrc 0 pwl(0 {vdark}
+ {2*tframe+5*tclk+10n} {vdark} {2*tframe+5*tclk+30n} {vbright})
Rvp vpsrc vp 3k

* COMPARATOR AND DAC LEVEL
* C_L is cleared until the flip, then sits near the held level and steps 2 mV either side of it every
* clock, so that the latch decides both ways
.param lvl_zero=0.032
.param lvl_full=0.572
Vlvl lvlbase 0 pwl(0 0 {9*tclk} 0 {9*tclk+10n} {lvl_zero} {tframe} {lvl_zero} {tframe+10n} 0
+ {tframe+9*tclk} 0 {tframe+9*tclk+10n} {lvl_zero} {2*tframe} {lvl_zero} {2*tframe+10n} 0
+ {2*tframe+9*tclk} 0 {2*tframe+9*tclk+10n} {lvl_full})
Vdither lvlsrc lvlbase pulse(-2m 2m {tclk/4} 1n 1n {tclk-1n} {2*tclk})
Rlvl lvlsrc lvl 1k
.include cds_load.cir

Xdut vp top vrst vref pre track bottom conv clk vdd 0 cds

* With every phase low the sampling plates and the pump nodes have no DC path, and at ss_cold
* no operating point converges. The run starts from these levels instead (uic).
.ic v(top)=0.225 v(xdut.joined)=0.225 v(xdut.pre_top)=0.225 v(xdut.track_out)=0.225
.ic v(xdut.vneg)=0 v(xdut.pump1)=0 v(xdut.pump2)=0

.save v(top)
.options method=gear reltol=1e-4
.control
tran 0.1n 30u 0 1n uic
let tc = 156.25e-9
let tf = 64*tc

* The hold starts at the first comparator decision, half a clock after the flip.
let tzero0 = 1*tf+9*tc+70e-9
let tzero1 = 1*tf+64*tc-1e-9
let tfull0 = 2*tf+9*tc+70e-9
let tfull1 = 2*tf+64*tc-1e-9
meas tran zero_start find v(top) at=$&tzero0
meas tran zero_end find v(top) at=$&tzero1
meas tran full_start find v(top) at=$&tfull0
meas tran full_end find v(top) at=$&tfull1
let droop_zero_lsb = abs(zero_end-zero_start)/0.586e-3
let droop_full_lsb = abs(full_end-full_start)/0.586e-3
echo "droop_zero_lsb = $&droop_zero_lsb"
echo "droop_full_lsb = $&droop_full_lsb"
.endc
.end
