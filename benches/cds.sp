CDS stage: zero level, gain, ghost of a bright frame, V_RST ladder
.include ../circuits/cds.spice

.param tclk=156.25n
.param tframe={64*tclk}
.param tedge=0.5n
.param lag=2n
.param vdark=0.225
.param vbright=0.765

V1 vdd 0 {vdd}
V2 vddcds 0 {vdd}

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
* Frames: dark, dark, bright, dark. VP returns to the reset level at every frame start.
Vvp vpsrc 0 pwl(0 {vdark}
+ {1*tframe} {vdark}
+ {2*tframe+5*tclk+10n} {vdark} {2*tframe+5*tclk+30n} {vbright}
+ {3*tframe} {vbright} {3*tframe+20n} {vdark})
Rvp vpsrc vp 3k

* COMPARATOR AND DAC LEVEL
* C_L is cleared until the flip, then sits near the held level and steps 2 mV either side of it every
* clock, so that the latch decides both ways
.param lvl_zero=0.032
.param lvl_full=0.572
Vlvl lvlbase 0 pwl(0 0 {9*tclk} 0 {9*tclk+10n} {lvl_zero} {tframe} {lvl_zero} {tframe+10n} 0
+ {tframe+9*tclk} 0 {tframe+9*tclk+10n} {lvl_zero} {2*tframe} {lvl_zero} {2*tframe+10n} 0
+ {2*tframe+9*tclk} 0 {2*tframe+9*tclk+10n} {lvl_full} {3*tframe} {lvl_full} {3*tframe+10n} 0
+ {3*tframe+9*tclk} 0 {3*tframe+9*tclk+10n} {lvl_zero})
Vdither lvlsrc lvlbase pulse(-2m 2m {tclk/4} 1n 1n {tclk-1n} {2*tclk})
Rlvl lvlsrc lvl 1k
.include cds_load.cir

Xdut vp top vrst vref pre track bottom conv clk vddcds 0 cds

* With every phase low the sampling plates and the pump nodes have no DC path, and at ss_cold
* no operating point converges. The run starts from these levels instead (uic).
.ic v(top)=0.225 v(xdut.joined)=0.225 v(xdut.pre_top)=0.225 v(xdut.track_out)=0.225
.ic v(xdut.vneg)=0 v(xdut.pump1)=0 v(xdut.pump2)=0

.save v(vp) v(top) v(vrst) v(vrefsrc) v(vddcds) i(Vref) i(V2)
.options method=gear reltol=1e-4
.control
tran 0.1n 40u 0 1n uic
let tc = 156.25e-9
let tf = 64*tc
let tdark = 1*tf+9*tc+70e-9
let tbright = 2*tf+9*tc+70e-9
let tghost = 3*tf+9*tc+70e-9
let tsample = 1*tf+9*tc-1e-9
let tsample2 = 2*tf+9*tc-1e-9
let tstart = 1*tf
let tstop = 2*tf
meas tran top_dark find v(top) at=$&tdark
meas tran top_bright find v(top) at=$&tbright
meas tran top_ghost find v(top) at=$&tghost
meas tran vrst_sample find v(vrst) at=$&tsample
meas tran vp_dark find v(vp) at=$&tsample
meas tran vp_bright find v(vp) at=$&tsample2
meas tran iladder avg i(Vref) from=$&tstart to=$&tstop
meas tran isupply avg i(V2) from=$&tstart to=$&tstop
let vzero_mv = 1000*top_dark
let gain = (top_bright-top_dark)/(vp_bright-vp_dark)
let gain_error_pct = 100*abs(gain-1)
let headroom_mv = 599.4-(vzero_mv+gain*540)
let ghost_lsb = abs(top_ghost-top_dark)/0.586e-3
let vrst_mv = 1000*vrst_sample
let ladder_ua = -1e6*iladder
let power_uw = -1e6*(iladder*v(vrefsrc)[0]+isupply*v(vddcds)[0])
echo "vzero_mv = $&vzero_mv"
echo "gain = $&gain"
echo "gain_error_pct = $&gain_error_pct"
echo "headroom_mv = $&headroom_mv"
echo "ghost_lsb = $&ghost_lsb"
echo "vrst_mv = $&vrst_mv"
echo "ladder_ua = $&ladder_ua"
echo "power_uw = $&power_uw"
.endc
.end
