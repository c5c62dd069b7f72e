DAC hold: drift of C_L and C_R over 10 clocks with every switch off, at 0.05, 0.3 and 0.55 V
.include ../circuits/sar_core.spice
.include ../circuits/termination.spice

.param tclk=156.25n
.param lsb={vref/1024}
.options method=gear reltol=1e-4

* SUPPLIES, REFERENCE AND BIAS
Vdd vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 200
Cref vref 0 2p
Ibias vdd ibias {ibias}
Rbias vdd ibias 10meg
Vterm term_src 0 0.5
Rterm term_src term 10k
Xterm term ibias nbias vdd 0 termination

* CLOCK
Vclk clk_src 0 pulse({vdd} 0 0 20n 20n {tclk/2-20n} {tclk})
Xclk clk clk_src vdd 0 sg13g2_inv_1

* PACING
.include core_pacing.cir

* CONTROLS
* The run starts from zero volts, so the
* sequence starts at t0, with the DAC clearing, charging and sharing every clock until then. Clock 0
* clears C_L; six charges and shares, LSB first, build the level on both capacitors; from the
* falling edge of clock 6 every switch is off for the 10 clocks measured.
.param t0={20*tclk}
Vclear clear_src 0 pwl(0 {vdd} {t0+tclk+2n} {vdd} {t0+tclk+2.1n} 0)
Vcharge charge_src 0 pwl(0 {vdd} {t0+6*tclk+2n} {vdd} {t0+6*tclk+2.1n} 0)
Vshare share_src 0 pwl(0 {vdd} {t0+6*tclk+2n} {vdd} {t0+6*tclk+2.1n} 0)
Xb1 clear clear_src vdd 0 sg13g2_buf_1
Xb2 charge charge_src vdd 0 sg13g2_buf_1
Xb3 share share_src vdd 0 sg13g2_buf_1
Ven en 0 0
Vtrim5 trim5 0 {vdd}
Vtrim_lo trim_lo 0 0

* BITS
* 000101, 100000 and 111011 from the MSB give 0.078, 0.5 and 0.92 of VREF (0.047, 0.3 and 0.553 V)
Vbit_low bit_low_src 0 pwl(0 {vdd} {t0+tclk+2n} {vdd} {t0+tclk+2.1n} 0 {t0+2*tclk+2n} 0 {t0+2*tclk+2.1n} {vdd}
+ {t0+3*tclk+2n} {vdd} {t0+3*tclk+2.1n} 0)
Vbit_mid bit_mid_src 0 pwl(0 0 {t0+5*tclk+2n} 0 {t0+5*tclk+2.1n} {vdd} {t0+6*tclk+2n} {vdd} {t0+6*tclk+2.1n} 0)
Vbit_high bit_high_src 0 pwl(0 {vdd} {t0+2*tclk+2n} {vdd} {t0+2*tclk+2.1n} 0 {t0+3*tclk+2n} 0 {t0+3*tclk+2.1n} {vdd}
+ {t0+6*tclk+2n} {vdd} {t0+6*tclk+2.1n} 0)
Xb4 bit_low bit_low_src vdd 0 sg13g2_buf_1
Xb5 bit_mid bit_mid_src vdd 0 sg13g2_buf_1
Xb6 bit_high bit_high_src vdd 0 sg13g2_buf_1

* THREE DRAWN CORES
Xlow held out_low vref clk bit_low charge share clear en decision_low done_low vdd trim_lo trim_lo trim_lo trim_lo trim_lo ibias vdd 0 sar_core
Xmid held out_mid vref clk bit_mid charge share clear en decision_mid done_mid vdd trim_lo trim_lo trim_lo trim_lo trim_lo ibias vdd 0 sar_core
Xhigh held out_high vref clk bit_high charge share clear en decision_high done_high vdd trim_lo trim_lo trim_lo trim_lo trim_lo ibias vdd 0 sar_core
Vheld held 0 0.3

* MEASURES
.param thold={t0+7*tclk}
.param tend={t0+17*tclk}
.meas tran vl_low find v(out_low) at={thold}
.meas tran vl_mid find v(out_mid) at={thold}
.meas tran vl_high find v(out_high) at={thold}
.meas tran vl_low_end find v(out_low) at={tend}
.meas tran vl_mid_end find v(out_mid) at={tend}
.meas tran vl_high_end find v(out_high) at={tend}
.meas tran vr_low find v(xlow.xdac.rtop) at={thold}
.meas tran vr_mid find v(xmid.xdac.rtop) at={thold}
.meas tran vr_high find v(xhigh.xdac.rtop) at={thold}
.meas tran vr_low_end find v(xlow.xdac.rtop) at={tend}
.meas tran vr_mid_end find v(xmid.xdac.rtop) at={tend}
.meas tran vr_high_end find v(xhigh.xdac.rtop) at={tend}
.meas tran drift_l_low_lsb param='(vl_low_end-vl_low)/lsb'
.meas tran drift_l_mid_lsb param='(vl_mid_end-vl_mid)/lsb'
.meas tran drift_l_high_lsb param='(vl_high_end-vl_high)/lsb'
.meas tran drift_r_low_lsb param='(vr_low_end-vr_low)/lsb'
.meas tran drift_r_mid_lsb param='(vr_mid_end-vr_mid)/lsb'
.meas tran drift_r_high_lsb param='(vr_high_end-vr_high)/lsb'
.meas tran hold_drift_lsb param='max(max(max(abs(drift_l_low_lsb),abs(drift_l_mid_lsb)),abs(drift_l_high_lsb)),max(max(abs(drift_r_low_lsb),abs(drift_r_mid_lsb)),abs(drift_r_high_lsb)))'

* LV OXIDE STRESS
* Largest gate-to-source or gate-to-drain voltage of the share switch in each DAC and of every lv device
* in the first DAC's two boosters, from t0 on
.meas tran stress_0 max par('abs(v(xlow.xdac.gsh)-v(xlow.xdac.rtop))') from={t0}
.meas tran stress_1 max par('abs(v(xlow.xdac.gsh)-v(out_low))') from={t0}
.meas tran stress_2 max par('abs(v(xmid.xdac.gsh)-v(xmid.xdac.rtop))') from={t0}
.meas tran stress_3 max par('abs(v(xmid.xdac.gsh)-v(out_mid))') from={t0}
.meas tran stress_4 max par('abs(v(xhigh.xdac.gsh)-v(xhigh.xdac.rtop))') from={t0}
.meas tran stress_5 max par('abs(v(xhigh.xdac.gsh)-v(out_high))') from={t0}
.meas tran stress_6 max par('abs(v(xlow.xdac.ghi)-v(xlow.xdac.xghi.ct))') from={t0}
.meas tran stress_7 max par('abs(v(xlow.xdac.ghi)-v(vdd))') from={t0}
.meas tran stress_8 max par('abs(v(xlow.xdac.hi_onb)-v(xlow.xdac.ghi))') from={t0}
.meas tran stress_9 max par('abs(v(xlow.xdac.hi_onb)-v(xlow.xdac.xghi.ct))') from={t0}
.meas tran stress_10 max par('abs(v(xlow.xdac.ghi)-v(xlow.xdac.xghi.cb))') from={t0}
.meas tran stress_11 max par('abs(v(xlow.xdac.ghi)-v(vref))') from={t0}
.meas tran stress_12 max par('abs(v(xlow.xdac.xghi.gl)-v(xlow.xdac.xghi.cb))') from={t0}
.meas tran stress_13 max par('abs(v(xlow.xdac.xghi.gl)-0)') from={t0}
.meas tran stress_14 max par('abs(v(xlow.xdac.ghi)-v(xlow.xdac.xghi.gl))') from={t0}
.meas tran stress_15 max par('abs(v(xlow.xdac.ghi)-0)') from={t0}
.meas tran stress_16 max par('abs(v(vdd)-v(xlow.xdac.ghi))') from={t0}
.meas tran stress_17 max par('abs(v(vdd)-v(xlow.xdac.xghi.gx))') from={t0}
.meas tran stress_18 max par('abs(v(xlow.xdac.hi_onb)-v(xlow.xdac.xghi.gx))') from={t0}
.meas tran stress_19 max par('abs(v(xlow.xdac.hi_onb)-0)') from={t0}
.meas tran stress_20 max par('abs(v(xlow.xdac.gsh)-v(xlow.xdac.xgsh.ct))') from={t0}
.meas tran stress_21 max par('abs(v(xlow.xdac.gsh)-v(vdd))') from={t0}
.meas tran stress_22 max par('abs(v(xlow.xdac.share_onb)-v(xlow.xdac.gsh))') from={t0}
.meas tran stress_23 max par('abs(v(xlow.xdac.share_onb)-v(xlow.xdac.xgsh.ct))') from={t0}
.meas tran stress_24 max par('abs(v(xlow.xdac.gsh)-v(xlow.xdac.xgsh.cb))') from={t0}
.meas tran stress_25 max par('abs(v(xlow.xdac.gsh)-v(vref))') from={t0}
.meas tran stress_26 max par('abs(v(xlow.xdac.xgsh.gl)-v(xlow.xdac.xgsh.cb))') from={t0}
.meas tran stress_27 max par('abs(v(xlow.xdac.xgsh.gl)-0)') from={t0}
.meas tran stress_28 max par('abs(v(xlow.xdac.gsh)-v(xlow.xdac.xgsh.gl))') from={t0}
.meas tran stress_29 max par('abs(v(xlow.xdac.gsh)-0)') from={t0}
.meas tran stress_30 max par('abs(v(vdd)-v(xlow.xdac.gsh))') from={t0}
.meas tran stress_31 max par('abs(v(vdd)-v(xlow.xdac.xgsh.gx))') from={t0}
.meas tran stress_32 max par('abs(v(xlow.xdac.share_onb)-v(xlow.xdac.xgsh.gx))') from={t0}
.meas tran stress_33 max par('abs(v(xlow.xdac.share_onb)-0)') from={t0}
.meas tran lv_stress_v param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(stress_0,stress_1),stress_2),stress_3),stress_4),stress_5),stress_6),stress_7),stress_8),stress_9),stress_10),stress_11),stress_12),stress_13),stress_14),stress_15),stress_16),stress_17),stress_18),stress_19),stress_20),stress_21),stress_22),stress_23),stress_24),stress_25),stress_26),stress_27),stress_28),stress_29),stress_30),stress_31),stress_32),stress_33)'

.save v(out_low) v(out_mid) v(out_high) v(xlow.xdac.rtop) v(xmid.xdac.rtop) v(xhigh.xdac.rtop)
.save v(vdd) v(vref) v(xhigh.xdac.gsh) v(xlow.xdac.ghi) v(xlow.xdac.gsh) v(xlow.xdac.hi_onb) v(xlow.xdac.share_onb) v(xlow.xdac.xghi.cb) v(xlow.xdac.xghi.ct) v(xlow.xdac.xghi.gl) v(xlow.xdac.xghi.gx) v(xlow.xdac.xgsh.cb) v(xlow.xdac.xgsh.ct) v(xlow.xdac.xgsh.gl) v(xlow.xdac.xgsh.gx) v(xmid.xdac.gsh)
* With the thick-oxide switches and 150 fF pumps the operating point failed at tt and ss_hot
.tran 1n {tend+10n} uic
.end
