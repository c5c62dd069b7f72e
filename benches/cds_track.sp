CDS stage: settling of the pre and track switches across the VP swing, and charge injection
.include ../circuits/cds.spice

* Frames are cut to 16 clocks, since nothing here is measured late in the conversion.
.param tclk=156.25n
.param tframe={16*tclk}
.param tedge=0.5n
.param lag=2n
.param vreset=0.225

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
Vconv convin 0 pulse(0 {vdd} {9*tclk+lag} {tedge} {tedge} {7*tclk-tedge} {tframe})
Xpre pre prein vdd 0 sg13g2_buf_1
Xtrack track trackin vdd 0 sg13g2_buf_1
Xbottom bottom bottomin vdd 0 sg13g2_buf_1
Xconv conv convin vdd 0 sg13g2_buf_1

* PREAMP OUTPUT
* Frame 0 warms up. Frames 1 to 4 step VP from the reset level into the track window, and
* frames 5 to 7 step it into the pre-sample window and hold it there.
Vvp vpsrc 0 pwl(0 {vreset}
+ {2*tframe+5*tclk+10n} 0.225 {2*tframe+5*tclk+30n} 0.45
+ {3*tframe} 0.45 {3*tframe+20n} {vreset}
+ {3*tframe+5*tclk+10n} 0.225 {3*tframe+5*tclk+30n} 0.6
+ {4*tframe} 0.6 {4*tframe+20n} {vreset}
+ {4*tframe+5*tclk+10n} 0.225 {4*tframe+5*tclk+30n} 0.765
+ {5*tframe} 0.765 {5*tframe+20n} {vreset}
+ {5*tframe+tclk+10n} {vreset} {5*tframe+tclk+30n} 0.45
+ {6*tframe} 0.45 {6*tframe+20n} {vreset}
+ {6*tframe+tclk+10n} {vreset} {6*tframe+tclk+30n} 0.6
+ {7*tframe} 0.6 {7*tframe+20n} {vreset}
+ {7*tframe+tclk+10n} {vreset} {7*tframe+tclk+30n} 0.765
+ {8*tframe} 0.765 {8*tframe+20n} {vreset})
Rvp vpsrc vp 3k

* COMPARATOR AND DAC LEVEL
* C_L is cleared until the flip, then sits at mid-range and steps 2 mV either side every clock
Vlvl lvlbase 0 pulse(0 0.3 {9*tclk} 10n 10n {tframe-9*tclk-20n} {tframe})
Vdither lvlsrc lvlbase pulse(-2m 2m {tclk/4} 1n 1n {tclk-1n} {2*tclk})
Rlvl lvlsrc lvl 1k
.include cds_load.cir

Xdut vp top vrst vref pre track bottom conv clk vdd 0 cds

* With every phase low the sampling plates and the pump nodes have no DC path, and at ss_cold
* no operating point converges. The run starts from these levels instead (uic).
.ic v(top)=0.225 v(xdut.joined)=0.225 v(xdut.pre_top)=0.225 v(xdut.track_out)=0.225
.ic v(xdut.vneg)=0 v(xdut.pump1)=0 v(xdut.pump2)=0

.save v(vp) v(top) v(xdut.pre_top)
.options method=gear reltol=1e-4
.control
tran 0.1n 20u 0 1n uic
let tc = 156.25e-9
let tf = 16*tc
let dpre = v(vp)-v(xdut.pre_top)
let dtrack = v(vp)-v(top)
let tpre = 1*tf+5*tc+1e-9
let ttrack = 1*tf+9*tc+1e-9
meas tran pre1 find dpre at=$&tpre
meas tran track1 find dtrack at=$&ttrack
let tflip = 1*tf+9*tc+70e-9
meas tran before1 find v(top) at=$&ttrack
meas tran after1 find v(top) at=$&tflip
let shift1 = after1-before1
let tpre = 2*tf+5*tc+1e-9
let ttrack = 2*tf+9*tc+1e-9
meas tran pre2 find dpre at=$&tpre
meas tran track2 find dtrack at=$&ttrack
let tflip = 2*tf+9*tc+70e-9
meas tran before2 find v(top) at=$&ttrack
meas tran after2 find v(top) at=$&tflip
let shift2 = after2-before2
let tpre = 3*tf+5*tc+1e-9
let ttrack = 3*tf+9*tc+1e-9
meas tran pre3 find dpre at=$&tpre
meas tran track3 find dtrack at=$&ttrack
let tflip = 3*tf+9*tc+70e-9
meas tran before3 find v(top) at=$&ttrack
meas tran after3 find v(top) at=$&tflip
let shift3 = after3-before3
let tpre = 4*tf+5*tc+1e-9
let ttrack = 4*tf+9*tc+1e-9
meas tran pre4 find dpre at=$&tpre
meas tran track4 find dtrack at=$&ttrack
let tflip = 4*tf+9*tc+70e-9
meas tran before4 find v(top) at=$&ttrack
meas tran after4 find v(top) at=$&tflip
let shift4 = after4-before4
let tpre = 5*tf+5*tc+1e-9
let ttrack = 5*tf+9*tc+1e-9
meas tran pre5 find dpre at=$&tpre
meas tran track5 find dtrack at=$&ttrack
let tpre = 6*tf+5*tc+1e-9
let ttrack = 6*tf+9*tc+1e-9
meas tran pre6 find dpre at=$&tpre
meas tran track6 find dtrack at=$&ttrack
let tpre = 7*tf+5*tc+1e-9
let ttrack = 7*tf+9*tc+1e-9
meas tran pre7 find dpre at=$&tpre
meas tran track7 find dtrack at=$&ttrack
let pre_all = vector(7)
let pre_all[0] = pre1
let pre_all[1] = pre2
let pre_all[2] = pre3
let pre_all[3] = pre4
let pre_all[4] = pre5
let pre_all[5] = pre6
let pre_all[6] = pre7
let track_all = vector(7)
let track_all[0] = track1
let track_all[1] = track2
let track_all[2] = track3
let track_all[3] = track4
let track_all[4] = track5
let track_all[5] = track6
let track_all[6] = track7
let shift_all = vector(4)
let shift_all[0] = shift1
let shift_all[1] = shift2
let shift_all[2] = shift3
let shift_all[3] = shift4
let track_error_uv = 1e6*vecmax(abs(track_all))
let pre_error_uv = 1e6*vecmax(abs(pre_all))
let injection_spread_uv = 1e6*(vecmax(shift_all)-vecmin(shift_all))
echo "track_error_uv = $&track_error_uv"
echo "pre_error_uv = $&pre_error_uv"
echo "injection_spread_uv = $&injection_spread_uv"
.endc
.end
