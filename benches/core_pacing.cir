* Pacing of the decks whose clock source has 20 ns edges, with the drawn core on CLK
* Breakpoints every 0.4 ns from 9.6 to 15.6 ns into each source edge, so that no step spans the
* switching of Xclk and the DAC's local clocks (see the channel decks). Xclk crosses about 10 ns into
* the edge at tt and 13.6 to 13.8 ns at ss and -40 C, and the local clocks follow by up to 3 ns.
* Each source drives only its own resistor; each deck sets tclk.
Vpace_early pace_early 0 pulse(0 1 9.6n 0.4n 0.4n 0.4n {tclk/2})
Rpace_early pace_early 0 1k
Vpace_late pace_late 0 pulse(0 1 11.2n 0.4n 0.4n 0.4n {tclk/2})
Rpace_late pace_late 0 1k
Vpace_cold pace_cold 0 pulse(0 1 12.8n 0.4n 0.4n 0.4n {tclk/2})
Rpace_cold pace_cold 0 1k
Vpace_tail pace_tail 0 pulse(0 1 14.4n 0.4n 0.4n 0.4n {tclk/2})
Rpace_tail pace_tail 0 1k
