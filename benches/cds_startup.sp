CDS negative rail: start-up from power-up with the controller in reset
.include ../circuits/cds.spice
.include ../circuits/comparator.spice
.include ../circuits/termination.spice

.param tclk=156.25n
.param tramp=1u

* SUPPLIES, REFERENCE AND BIAS
* VDD, VREF and IBIAS rise together from zero over 1 us, and the clock runs from the start
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vref vrefsrc 0 pwl(0 0 {tramp} {vref})
Rref vrefsrc vref 200
Cref vref 0 2p
Ibias vdd ibias pwl(0 0 {tramp} {ibias})
Rbias vdd ibias 10meg
Vterm tsrc 0 0.5
Rterm tsrc tin 1k
Xterm tin ibias nbias vdd 0 termination

* CLOCK
Vclk clkin 0 pulse({vdd} 0 0 2n 2n {tclk/2-2n} {tclk})
Xclk clk clkin vdd 0 sg13g2_inv_1

* PACING
* Breakpoints every 0.4 ns from 0.4 ns before to 2.4 ns after the instant where Xclk switches, 1 ns into
* each source edge, as in the channel decks; without them the run stops at a clock edge at ss_cold
Vpace_early pace_early 0 pulse(0 1 {tclk+0.6n} 0.4n 0.4n 0.4n {tclk/2})
Rpace_early pace_early 0 1k
Vpace_late pace_late 0 pulse(0 1 {tclk+2.2n} 0.4n 0.4n 0.4n {tclk/2})
Rpace_late pace_late 0 1k

* PHASES IN RESET
* The controller holds the pre and bottom phases on and the track and conversion phases off
Xpre pre vdd vdd 0 sg13g2_buf_1
Xbottom bottom vdd vdd 0 sg13g2_buf_1
Vtrack track 0 0
Vconv conv 0 0

* PREAMP OUTPUT AT ITS RESET LEVEL
Vvp vpsrc 0 pwl(0 0 {tramp} 0.225)
Rvp vpsrc vp 3k

* DEVICE UNDER TEST, LOADED BY THE COMPARATOR
Xdut vp top vrst vref pre track bottom conv clk vdd 0 cds
Ven en 0 0
Vlvl lvl 0 0.3
Xcomp top lvl clk en decision done ibias vdd 0 comparator

* MEASURES
* The channel decks hold the controller in reset for 32 clocks before the first frame
.meas tran vneg_32 find v(xdut.vneg) at={tramp+32*tclk}
.meas tran vneg_settled find v(xdut.vneg) at={tramp+128*tclk}
.meas tran startup_error_pct param='100*abs(vneg_32-vneg_settled)/abs(vneg_settled)'

.save v(xdut.vneg) v(vdd)
.tran 1n {tramp+128*tclk+10n} uic
.end
