DAC timing: share settling at V_L = 0.45 V, and bit edges 5 ns either side of the clock edges
.include ../circuits/sar_core.spice
.include ../circuits/termination.spice

.param tclk=156.25n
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
Xclk clk clk_src vdd 0 sg13g2_inv_4

* PACING
.include core_pacing.cir

* CONTROLS
* Clock 0 clears C_L and charges C_R to VREF, clock 1 charges it again, clock 2 charges it to ground;
* each shares in the high half after. Each bit edge comes from a 20 ns source edge like the clock's,
* 5 ns before or after it and through a kit gate that switches at the same point of the edge, so it
* stays 5 ns from the clock crossing at every corner (measured below). The retimed pair falls either
* side of the rising edge that ends its charge phase, and must not move the shared level. The capture
* pair falls either side of the falling edge that retimes it, and must move it by a whole charge
* phase, so the bench would see a flip-flop that captures on the wrong edge.
Vclear clear_src 0 pwl(0 {vdd} {tclk+2n} {vdd} {tclk+2.1n} 0)
Vcharge charge_src 0 pwl(0 {vdd} {3*tclk+2n} {vdd} {3*tclk+2.1n} 0)
Vshare share_src 0 pwl(0 {vdd} {3*tclk+2n} {vdd} {3*tclk+2.1n} 0)
* CLK, with four drawn cores on an inv_4, crosses later than a lightly loaded gate on the same edge, so
* the bit edges start later too; these delays centre the crossings' spread over the four corners
.param tload_rise=1.4n tload_fall=1.2n
Vbit_early bit_early_src 0 pwl(0 {vdd} {2*tclk-5n+tload_rise} {vdd} {2*tclk+15n+tload_rise} 0)
Vbit_late bit_late_src 0 pwl(0 {vdd} {2*tclk+5n+tload_rise} {vdd} {2*tclk+25n+tload_rise} 0)
Vbit_before bit_before_src 0 pwl(0 0 {2.5*tclk-5n+tload_fall} 0 {2.5*tclk+15n+tload_fall} {vdd})
Vbit_after bit_after_src 0 pwl(0 0 {2.5*tclk+5n+tload_fall} 0 {2.5*tclk+25n+tload_fall} {vdd})
Xb1 clear clear_src vdd 0 sg13g2_buf_1
Xb2 charge charge_src vdd 0 sg13g2_buf_1
Xb3 share share_src vdd 0 sg13g2_buf_1
Xb4 bit_early bit_early_src vdd 0 sg13g2_buf_1
Xb5 bit_late bit_late_src vdd 0 sg13g2_buf_1
Xb6 bit_before bit_before_src vdd 0 sg13g2_inv_1
Xb7 bit_after bit_after_src vdd 0 sg13g2_inv_1
Ven en 0 0
Vtrim5 trim5 0 {vdd}
Vtrim_lo trim_lo 0 0

* FOUR DRAWN CORES
Xearly held out_early vref clk bit_early charge share clear en decision_early done_early vdd trim_lo trim_lo trim_lo trim_lo trim_lo ibias vdd 0 sar_core
Xlate held out_late vref clk bit_late charge share clear en decision_late done_late vdd trim_lo trim_lo trim_lo trim_lo trim_lo ibias vdd 0 sar_core
Xbefore held out_before vref clk bit_before charge share clear en decision_before done_before vdd trim_lo trim_lo trim_lo trim_lo trim_lo ibias vdd 0 sar_core
Xafter held out_after vref clk bit_after charge share clear en decision_after done_after vdd trim_lo trim_lo trim_lo trim_lo trim_lo ibias vdd 0 sar_core
Vheld held 0 0.3

* MEASURES
.meas tran clk_rise2 when v(clk)={vdd/2} rise=1 td={2*tclk}
.meas tran clk_fall2 when v(clk)={vdd/2} fall=1 td={2.5*tclk}
.meas tran edge_early when v(bit_early)={vdd/2} fall=1 td={1.5*tclk}
.meas tran edge_late when v(bit_late)={vdd/2} fall=1 td={1.5*tclk}
.meas tran edge_before when v(bit_before)={vdd/2} fall=1 td={1.5*tclk}
.meas tran edge_after when v(bit_after)={vdd/2} fall=1 td={1.5*tclk}
.meas tran bit_margin_ns param='1e9*min(min(clk_rise2-edge_early,edge_late-clk_rise2),min(clk_fall2-edge_before,edge_after-clk_fall2))'
.meas tran vl_early_1 find v(out_early) at={2.5*tclk-1n}
.meas tran vl_late_1 find v(out_late) at={2.5*tclk-1n}
.meas tran vr_late_1 find v(xlate.xdac.rtop) at={2.5*tclk-1n}
.meas tran vl_early_2 find v(out_early) at={3.5*tclk-1n}
.meas tran vl_late_2 find v(out_late) at={3.5*tclk-1n}
.meas tran vl_before_2 find v(out_before) at={3.5*tclk-1n}
.meas tran vl_after_2 find v(out_after) at={3.5*tclk-1n}
.meas tran share_error_uv param='1e6*abs(vl_late_1-vr_late_1)'
.meas tran retime_shift_uv param='1e6*max(abs(vl_early_1-vl_late_1),abs(vl_early_2-vl_late_2))'
.meas tran capture_shift_uv param='1e6*abs(vl_before_2-vl_after_2)'

.save v(clk) v(bit_early) v(bit_late) v(bit_before) v(bit_after) v(out_early) v(out_late) v(out_before) v(out_after) v(xlate.xdac.rtop)
* With the hv switches, four DACs found no operating point at tt or ss_cold (gmin and source stepping
* and the transient fallback all stopped), so the run starts from zero volts; the DACs are cleared and
* charged in clocks 0 and 1, before anything is measured
.tran 1n 0.75u uic
.end
