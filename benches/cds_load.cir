* Comparator load of the CDS benches, fired at every conversion clock and biased from the termination's diode as in the macro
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

* PACING OF THE FIRING
* The comparator fires about 7 ns after each falling edge of clk (clkin rises at tclk/2): breakpoints
* every 0.6 ns from 4.8 to 11.4 ns after it, as in the channel decks
Vpace_fire1 pace_fire1 0 pulse(0 1 {tclk/2+4.8n} 0.6n 0.6n 0.6n {tclk})
Rpace_fire1 pace_fire1 0 1k
Vpace_fire2 pace_fire2 0 pulse(0 1 {tclk/2+7.2n} 0.6n 0.6n 0.6n {tclk})
Rpace_fire2 pace_fire2 0 1k
Vpace_fire3 pace_fire3 0 pulse(0 1 {tclk/2+9.6n} 0.6n 0.6n 0.6n {tclk})
Rpace_fire3 pace_fire3 0 1k

* COMPARATOR
Xcomp top lvl clk en comp done ibias aux 0 comparator
Xcompout comp_load comp aux 0 sg13g2_buf_1
Xdoneout done_load done aux 0 sg13g2_buf_1
Cw_top top 0 4f         ; wire estimate, as in the macro
Cw_lvl lvl 0 4f
Cw_ibias ibias 0 10f
.ic v(comp)=0 v(xcomp.outb)={vdd}
