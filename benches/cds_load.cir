* Comparator load of the CDS benches, fired at every conversion clock and biased from the termination as in the macro
* Each deck drives lvl and sets tclk, tframe, tedge and lag
.include ../circuits/comparator.spice
.include ../circuits/termination.spice

* COMPARATOR SUPPLY AND BIAS
* The comparator and its bias sit on their own supply, so that the CDS supply carries the CDS alone
Vaux aux 0 {vdd}
Ibias aux ibias {ibias}
Rbias aux ibias 10meg
Vsensor sensorsrc 0 0.5
Rsensor sensorsrc sensor 1k
Xterm sensor ibias nbias aux 0 termination

* ENABLE
Ven enin 0 pulse(0 {vdd} {9*tclk+lag} {tedge} {tedge} {tframe-9*tclk-tedge} {tframe})
Xen en enin aux 0 sg13g2_buf_1

* COMPARATOR
Xcomp top lvl clk en comp done nbias aux 0 comparator
Xcompout comp_load comp aux 0 sg13g2_buf_1
Xdoneout done_load done aux 0 sg13g2_buf_1
Cw_top top 0 4f         ; wire estimate, as in the macro
Cw_lvl lvl 0 4f
Cw_nbias nbias 0 10f
.ic v(comp)=0 v(xcomp.outb)={vdd}
