DAC ratio on the drawn core: C_L against C_R at trim codes 0, 32 and 63, untrimmed error, trim step and spare codes
.include ../circuits/sar_core.spice
.include ../circuits/termination.spice

.param tclk=156.25n
.param tw={3*tclk}
* The extracted core has no operating point at tt and ss_cold: gmin and source stepping fail, and
* the transient fallback stops at vref on a step too small, with rshunt or without. The deck starts
* from zero (uic); window 0 charges every node before the measured windows.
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
* Each window of three clocks clears C_L and charges C_R, charges C_R to the window's bit, then shares.
* Window 0 shares ground for the switches' offset; windows 1 to 3 share VREF at trim codes 0, 32 and 63.
Vclear clear_src 0 pulse(0 {vdd} 2n 0.1n 0.1n {tclk} {tw})
Vcharge charge_src 0 pulse(0 {vdd} 2n 0.1n 0.1n {2*tclk} {tw})
Vshare share_src 0 pulse(0 {vdd} {tclk+2n} 0.1n 0.1n {tclk} {tw})
Vbit bit_src 0 pulse(0 {vdd} {tw+tclk+2n} 0.1n 0.1n {tclk} {tw})
Xb1 clear clear_src vdd 0 sg13g2_buf_1
Xb2 charge charge_src vdd 0 sg13g2_buf_1
Xb3 share share_src vdd 0 sg13g2_buf_1
Xb4 bit bit_src vdd 0 sg13g2_buf_1
Ven en 0 0

* TRIM PINS
Vtrim_msb trim_msb 0 pwl(0 {vdd} {tw} {vdd} {tw+1n} 0 {2*tw} 0 {2*tw+1n} {vdd})
Vtrim_low trim_low 0 pwl(0 0 {3*tw} 0 {3*tw+1n} {vdd})
Rt5 trim_msb trim5 1k
Rt4 trim_low trim4 1k
Rt3 trim_low trim3 1k
Rt2 trim_low trim2 1k
Rt1 trim_low trim1 1k
Rt0 trim_low trim0 1k

* DRAWN CORE
Xcore held out vref clk bit charge share clear en decision done trim5 trim4 trim3 trim2 trim1 trim0 ibias vdd 0 sar_core
Vheld held 0 0.3

* MEASURES
* C_R's level at the end of its charge phase, C_L's at the end of the share
.meas tran offset find v(out) at={0*tw+2.5*tclk-1n}
.meas tran vr_0 find v(xcore.xdac.rtop) at={1*tw+2*tclk-1n}
.meas tran vl_0 find v(out) at={1*tw+2.5*tclk-1n}
.meas tran vr_32 find v(xcore.xdac.rtop) at={2*tw+2*tclk-1n}
.meas tran vl_32 find v(out) at={2*tw+2.5*tclk-1n}
.meas tran vr_63 find v(xcore.xdac.rtop) at={3*tw+2*tclk-1n}
.meas tran vl_63 find v(out) at={3*tw+2.5*tclk-1n}
.meas tran ratio_0 param='vr_0/(vl_0-offset)-1'
.meas tran ratio_32 param='vr_32/(vl_32-offset)-1'
.meas tran ratio_63 param='vr_63/(vl_63-offset)-1'
.meas tran step param='(ratio_63-ratio_0)/63'
.meas tran error_pct param='100*(ratio_32-1)'
.meas tran step_pct param='100*step'
.meas tran best_code param='floor(32-(ratio_32-1)/step+0.5)'
.meas tran spare_codes param='min(best_code,63-best_code)'
.meas tran share_offset_mv param='1000*offset'

.save v(out) v(xcore.xdac.rtop)
.tran 1n 1.885u uic
.end
