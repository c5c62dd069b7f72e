Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures come from
schematic simulations at the corner named.

Termination
-----------

- A plain 1:1 mirror (W/L 4/2 um) gave 4.7 to 5.7 uA for IN from 0.25 to 1.0 V at ss_cold, against
  5 uA within 5%. Drain-induced lowering of the threshold is strong in the kit's lv devices, even at
  L = 4 um. We use a self-cascode composite (bottom 2/2 um in triode near 0.1 V, top 16/1 um on the
  same gate) for both the reference and the output, which needs no extra bias.
- With the filtered gate shared by the output composite, a full-range step at IN kicked that gate
  through the output device's drain-gate capacitance. The gate recovered with the filter's 1 us time
  constant, and IN was still moving by 410 to 460 uV after 600 ns, so the preamp's settling rows
  missed at tt and ss_cold. A cascode device whose gate sits on the low-impedance diode node now
  takes the step, and the tail fell to about 100 uV.

Preamplifier
------------

- Kit MOS current per um of width changes by up to 50% with width, so mirrors of unequal widths were
  badly off. Every ratio is now built from identical unit instances.
- NMOS gm x ro is only 25 to 50 even at L = 12 um, so the plain folded cascode gave 45 to 55 dB.
  A gain-boosting amplifier on each fold node, referenced to a replica fold voltage, brings the gain
  above 70 dB over the swing at ss_cold.
- The 8 um2 input pair leaks 20 pA of gate current at tt and 120 pA at ff_hot, and VP drifted by
  1 to 4 mV/us. The + input's hold node is now a replica of the summing node (same capacitors and
  switches), so leakage and reset charge move both inputs alike.
- Tying the C_RANGE node to VSS at gain 1 left the off range switch at Vgs = 0 with 0.225 V across
  it, which leaked about 46 pA at tt. At gain 1 the node is now held near IN, so the off switch
  always sees a negative Vgs and C_RANGE carries no charge.
- The 0.3/0.3 um reset switch leaked 3 pA at ff_hot with 0.55 V across it. The minimum-size device
  leaks least in this kit (0.7 pA), because short devices have a higher threshold.
- Uncompensated boosters put their response near the reset-mode crossover: 19 to 34 degrees of
  reset-mode margin and 113 to 127 uV of noise. 150 fF on each booster output fixed both.
- With 300 fF and 0.5 uA the boosters could not recover from slewing and left 1 mV at 600 ns at
  gain 1. 150 fF with 1.5 uA tails recover in time.
- The boosters were 42% of the output noise. A moderate-inversion PMOS input pair and long
  strong-inversion NMOS loads brought that down.
- The preamp benches loaded VP with 0.85 pF to ground and fed V_RST from a stiff source. Working
  copies of preamp_loop, preamp_step and noise with the CDS on VP, made while the bottom plates still
  sat on the V_RST tap, found a load several times lighter. The gain-1 crossover rose from 4.7 to
  8.1 MHz at tt, and the CDS-weighted noise rose to 112.5 to 124.0 uV over the four corners against
  110 uV, because the tap's 54 kOhm in series with C_pre or C_samp left VP's load resistive from
  about 3 to 30 MHz. A 0.3 pF MIM from the OTA's output to VSS cut that off (97.7, 88.3, 95.8 and
  103.7 uV at tt, ss_cold, ss_hot and ff_hot in that copy), and a 0.6 pF one gave 87.0 uV at tt and
  94.1 uV at ff_hot. The bottom plates now sample against VREF (below), so those copies no longer
  describe the circuit. preamp_loop and noise still load VP with 0.85 pF and have not been run with
  the present CDS on VP (signoff/pending, review_preamp_load).
- preamp_step now loads VP with the whole macro. Each gain has its own pulskip, with the CDS held in
  its track phase from clock 5 to the end of the run, the comparator on the held node, the sensor's
  thick-oxide follower on IN and the DAC idle with C_L cleared. With the circuits as they were, VP at
  gain 10 was 1453 uV (tt), 577 uV (ss_cold), 1459 uV (ss_hot) and 1720 uV (ff_hot) from its final
  value 600 ns after a full-range step, and 1524 uV at ff, 1.08 V and 85 C. At ss, 1.32 V and 85 C
  two errors of opposite sign cancelled to 182 uV, and at ff, 1.32 V and -40 C the operating point
  failed. Gain 1 missed at ff_hot (327 uV). There were three causes, each shown by changing one
  thing in a scratch copy of the deck:

  - In the track phase the comparator's input stage follows the held node, and it took its bias from
    the termination's filtered gate nbias. The step kicked nbias by about 0.5 mV, which relaxed with
    the filter's 1 us, and the termination current moved IN for microseconds. The comparator now
    takes its bias from the termination's diode (the IBIAS net), and nbias is 17 to 28 uV from its
    final value 600 ns after the step. With the comparator on a bias of its own, ff_hot gave -17 uV,
    the part that the termination and the preamp kick in themselves.
  - C_samp's bottom plate sat on the V_RST tap, 54 kOhm behind the ladder. The tap took the track
    charge, and its recovery current returned through C_samp into VP, whose closed-loop output
    impedance at gain 10 is about eleven times the inverse of the input pair's gm. The tap was still
    0.4 to 3.4 mV high at 600 ns. With the comparator already moved and an ideal 0.225 V source in
    the tap's place, gain 10 settled to 137 uV at tt. Ladder segments a quarter as long would draw about 10 uA against the 3 uA of the ladder
    row. The bottom plates now sample against VREF, which the array holds stiff, and the held node
    does not depend on where they sat as long as it is the same at both sample instants. C_samp's top
    is tied to V_RST during the pre-sample, so the track phase starts with top at VP's level. With
    the top grounded instead, VP fell to 0.08 V when the track gate closed, below the preamp's swing,
    and the boosters took longer to recover. VREF lies in the transmission-gate dead band at ss_cold,
    so a PMOS with its gate at the negative rail stands beside the bottom switch's NMOS.
  - With both mended, VP at ff_hot still drifted by about 150 uV/us at gain 10 and 50 uV/us at gain 1
    after the step (475 uV at 600 ns). The open reset switch and, at gain 10, the open XMG leak into
    the summing node from VP and IN, while their replicas on the hold node had V_RST on both sides.
    The replicas now end on the same nodes, a new XMHD on VP and XMHG on IN, and the figure fell to
    114 uV.

  After the three fixes gain 10 settles to 141, 188, 145 and 114 uV at tt, ss_cold, ss_hot and
  ff_hot, and gain 1 to at most 67 uV (preamp_step, schematic, bench runs). The operating point of
  the two macros needed noopiter and a 300 GOhm rshunt at ss_cold and at ff and -40 C; the deck
  says so. At ss, 1.32 V and 85 C gain 10 gives 283 uV, the smallest margin: there VP overshoots by
  13 mV after slewing and the boosters bring it back with a time constant of about 70 ns (scratch
  run with the booster nodes saved). The preamp alone with 0.85 pF on VP settles to 51 uV there.
  The whole run on these circuits gave the same settling figures. The channel's codes rose by 2 to
  3 (136, 373, 620 and 859 at ss_cold, from 134, 371, 617 and 856), and the second level's move by
  one code against the others took the fit at trim code 32 from 2.9 to 3.2 LSB at ss_cold against
  the 3 LSB own row. At code 32 the DAC schematic's C_L lies about 2.8% above C_R, so the carry into
  512 makes the middle step 247 codes against 237 and 239; the row waits for a trimmed channel and
  stands in the open items.
- The PMOS of the bottom switch first had its well on VDD. Its junction and GIDL leakage into the
  joined plates raised the full-scale droop at ff_hot from 0.07 to 0.20 LSB and the zero-scale droop
  from 1.03 to 1.16 LSB (cds_droop, 1 um device). With its well on VREF they are 0.13 and 1.09 LSB,
  and a 0.3 um device gave 0.09 and 1.04 LSB (scratch copies of cds_droop at ff_hot). The 0.3 um
  device was too slow at ss_cold, though: the ghost row rose to 0.22 LSB and the track error to
  472 uV, against 0.05 LSB and 248 uV with 1 um (cds and cds_track at ss_cold). The switch is 1 um
  with its well on VREF.

CDS and comparator
------------------

- Closing the track gate on the clock-5 edge dumped the previous frame's charge into VP while C_pre
  was still being sampled (ghost 1.6 LSB). The track gate now waits for the delayed pre gate.
- At ff_hot an lv NMOS with its gate at 0 V leaks about 1 nA/um at L = 0.13 um and about 8 nA/um at
  L >= 0.5 um, so longer switches make droop worse in this kit. The held-node switches are turned off
  to a small negative rail (about -0.3 V) from a charge pump on CLK, through level shifters with
  stacked 0.15/0.3 um pull-downs, which flip at ss_cold.
- The transmission-gate dead band at ss_cold exists only at L = 0.13 um (184 kOhm near 0.55 V,
  against 33 kOhm at L = 0.25 um). The pre and track gates use L = 0.25 um, and the complement gate
  is a bootstrapped NMOS alone, because its PMOS's well junction leaked into the held node.
- V_RST sat 0.48 mV high at the clock-8 sample at ss_cold, because the ladder and the track path
  were in series with C_samp. The decoupling went from 0.3 to 0.1 pF, with a 2 um track gate.
- The CDS benches loaded the held node with a stand-in pair (4/0.5 um NMOS and PMOS with source and
  drain at 0.3 V) in place of the comparator. With the comparator itself on the held node, biased
  from the termination and fired at every conversion clock, V_ZERO was 37.0 mV at ss_cold and
  43.7 mV at ff_hot with C_T at 45 fF (cds), so ff_hot missed the 39.4 mV limit and its full-scale
  headroom fell to 15.8 mV. C_T is now 25 fF, and V_ZERO lies between 28.9 mV (ss_cold) and
  36.0 mV (ff_hot) with at least 23.3 mV of headroom (cds, four corners). The CDS benches share one
  include that holds the comparator, its termination bias and its enable.
- The full-scale droop of 0.37 LSB at ff_hot came from the stand-in. With the comparator as the load
  it is 0.028 LSB at ff_hot and 0.013 LSB at tt (cds_droop). In a scratch copy of cds_droop at
  ff_hot with a 0 V source in series with every terminal on the held and joined nodes, the CDS's own
  switches carried about 2 pA (complement gate) and under 1 pA (discharge gate) into the held node,
  and 3.5 pA (bottom switch) into the joined node.
- Open: with the comparator as the load, the held node rises through the conversion at zero scale,
  by 0.58 LSB at tt and 1.00 LSB at ff_hot (cds_droop), against 0.25 LSB. At ff_hot the comparator's
  input pair draws 26.5 pA into inp at 0.04 V with the latch idle (10.8 pA through the PMOS gate,
  15.7 pA through the NMOS gate), against 3.2 pA at 0.57 V (operating point of the comparator on
  its termination bias). That is most of the 31 pA that the slope at ff_hot implies. At tt the idle
  gate current is 4.3 pA, so most of the tt droop comes with the firings, and that part has not been
  isolated. The 0.25 LSB limit allows about 8 pA on the held node, and the CDS cannot add enough
  capacitance there without moving V_ZERO or C_samp, so the comparator's gate current on inp must
  come down.
- The complement gate's bootstrap grounded its capacitor from the inverted enable, before the gate
  had come down through the level shifter. For that moment the bootstrap's input device tied the
  grounded plate to track_out while the track gate and the complement gate were still closed, a path
  from VP to ground with the held node on it. The plate is now grounded by a NOR of the enable and of
  the gate itself, the latter taken through an NMOS whose gate is at VDD, so that the NOR never sees
  the boosted level. The enable input releases the plate as soon as the switch turns on. The CDS
  gain is 1.0000 to 1.0009 at the four corners (cds).
- Open: with the comparator as the load, the held node sits above VP at the end of the track
  window, by 140 to 380 uV, against 150 uV (cds_track: 291 uV at tt, 377 uV at ss_cold, 342 uV at
  ss_hot, 237 uV at ff_hot). The offset is there when VP does not step at all (frame 1) and grows
  with the level, while the pre gate, the same switch, settles within 39 uV. The earlier bootstrap
  in the same deck at ff_hot gave 233 uV, so the change above is not the cause. The source has not
  been isolated.
- The source of that offset, found later in scratch copies of the cds_track deck at tt (direct
  ngspice runs): 1, 20 and 80 ns before the clock edge that ends the track window the held node lies
  within 70 nV of VP; the row's instant, 1 ns after the edge, is where the bench's lvl starts its
  0.3 V step. With a 30 fF capacitor in place of the comparator the figure is 1.4 uV; with the
  comparator's enable held low, its clock held low or lvl's dither removed it stays at -150 uV
  (VP at 0.225 V). So lvl's step couples through the comparator's input stage onto top while the
  track path is still closing. In the channel the DAC's first share opens on the same edge (the
  controller shares from the high half of clock 9 and starts the conversion phase at clock 9). A
  later first share, or a track window that ends before it, is the repair; neither is made yet.

- Two frames at the same Inject level (0.4 V at gain 1) gave codes 750 and 749 at tt and 754 and 750
  at ff_hot (channel_repeat). In the second frame at tt the held node sat 1.0 mV (1.7 LSB) lower,
  although VP's step was the same within 51 uV: the whole of VP's pedestal lay 7.4 mV below V_RST,
  and the flip passes a common shift of VP to the held node through C_T, about 0.13 of it. The short
  of C_samp began at the rising edge of clock 1, the edge that opens the preamp's reset and hold
  switches, and the last conversion's charge on top (C_T and the comparator input at about 0.6 V)
  kicked V_RST and VP while those switches were still turning off. The short now starts at the
  falling edge of clock 1, after both have opened, and V_RST still has 3.5 clocks to recover before
  the pre sample. A second flip-flop, on the inverted clock, passes the first one's output half a
  clock later. In the last whole run the same level gave the same code twice at all four corners,
  the gain-10 slope at tt rose from 18.47 to 18.81 LSB (frames 2 to 4 read 1 to 2 LSB lower before),
  and the worst ghost went from 0.032 to 0.042 LSB (ss_cold).
- With the single-stage delays (below) channel_repeat gave 734 then 736 at ss_hot and 745 then 744
  at ff_hot, and the same code twice at tt (741) and ss_cold (734) (whole run). A scratch copy of
  the deck with a third frame at 0.40 V, and the held node, VP and the negative rail read in each
  frame, gave 741, 741, 741 at tt, 734, 736, 736 at ss_hot and 745, 744, 744 at ff_hot: the second
  and third frames agree, and the first frame after the 32 clocks of reset differs. In that frame
  the held node sat 77, 96 and 67 uV lower than in the next (0.13 to 0.16 LSB) and VP at clock 8
  125 to 387 uV higher, while the negative rail agreed within 0.1 mV. At ss_hot the small shift
  crosses the carry into 736, where the untrimmed DAC (code 32) takes its larger steps. The cause of
  the first frame's offset (the bias filter or the preamp's reset state after the operating point)
  is not isolated; the row still compares the first two frames. Once the comparator took its bias
  from the termination's diode and the CDS's bottom plates sat on VREF, the first two frames gave
  the same code at the four corners (743, 738, 739 and 746, whole run).
- A kit latch on the inverted clock first served in place of that flip-flop. It closed at the same
  rising edge that raised its input, and the 12.8 MHz channel deck stopped with 'timestep too small'
  at its first clock edge (79 ns at tt); the flip-flop samples an input that has been steady for
  half a clock, and the deck ran to its end (2442 s in the last whole run). With the latch, the held
  node of the two repeated frames at ff_hot differed by 51 uV (0.09 LSB) at the last firing.

- The comparator offset deck stopped with 'timestep too small' in 2 of its 80 samples (ss_hot
  sample 13, ff_hot sample 19), because it had no pacing. Two pulse sources, each into its own
  resistor, now put breakpoints 0.4 ns apart from 0.8 ns before to 2 ns after the middle of every
  edge of the clock source (78.125 ns plus multiples of half a clock), where the clock inverter
  switches. All 20 samples then gave the three offsets at ff_hot (sample 19 included) and at
  ss_hot (sample 13 included, with the trial firing delay below in the comparator). The deck also
  prints offset_shift_mv, the offset at 0.59 V less the offset at 0.05 V.
- Open: the offset sigma is still above 3 mV at 0.05 V. Mismatch in a DC scratch deck (20 samples
  at tt, mismatch enabled one device group at a time through mm_ok) put the input stage alone at
  about 2.8 mV at 0.05 V, mostly from the diode loads (1.9 mV) and the cross-coupled pair
  (1.3 mV), against 1.0 mV from the PMOS input pair. The same latch with the input stage's
  mismatch turned off gave about 3 mV at 0.05 V and 2.4 mV at 0.3 V in the offset deck, so the
  latch offset is about 12 mV at its own input and the stage gain of 3.8 to 4.8 divides it down.
- Longer input-stage loads cut the stage offset but made the comparator remember the previous
  input. With the loads, cross-coupled pair and fold mirrors at L = 4 um and 4/1 um latch inputs,
  the offset sigma at tt fell to about 2 mV (first 6 samples), but 85 ns after a 0.3 V step on inn
  the stage still held 3.3 mV of input-referred error, against 0.19 mV with the 2 um devices
  (scratch transient at tt, x - y over the stage gain). The loads alone at 1/4 um gave 0.87 mV,
  and 2/3 um loads 1.2 mV. The DAC makes such a step in the share that ends each approximation,
  78 ns before the firing, so these sizes were dropped. Larger StrongARM cross pairs (2/0.6 um)
  with the original stage did not lower the offset (sigma about 4.5 mV at tt, first 9 samples).
- A firing delay was tried against the share switch. The first version used a self-cascode copy
  of the tail (3.2/1 um over 0.4/2 um) as the starved pull-down and delayed firing by only
  0.6 ns at tt: the top device's channel shared charge with the delay node the moment the clock
  switch closed. A single 0.4/2 um device above the switches gave 6.1, 6.7 and 8.3 ns from the
  falling clock edge to fireb at ff_hot, tt and ss_cold, and the comparator rows held (decision
  7.4, 10.4, 8.8 and 6.5 ns at tt, ss_cold, ss_hot and ff_hot, no wrong decision). With it, the
  operating point of the DAC timing deck failed at ss_cold ('Transient op failed, timestep too
  small'), with or without the enable device in the stack, while it converges with the present
  comparator, so the delay is not in the comparator yet.
- The comparator decided before the share switch's charge (350 to 610 uV on C_L) has
  reached the input stage's outputs. The share deck finds the held level at which each decision
  flips with the two clocks aligned, then moves the comparator's clock 2 ns early and late with
  the held side 0.25 LSB either side of it. With the present comparator no decision changed at tt
  (trip levels up to 656 uV above C_L's settled level), and 2 of 12 changed at ss_cold (trip levels
  up to 1.59 mV above it). With the delay they lay 94, 281
  and 469 uV above it at tt (up to 594 uV at ff_hot), and one of 12 decisions changed at ff_hot.
  The stage's time constant (about 12 ns at tt, 10 to 14.5 MHz over the corners) is longer than
  any delay that fits in the 20 ns decision time.
- The share deck's operating point failed at ss_cold ('Transient op failed, timestep too small')
  with either comparator. rshunt (1 TOhm from every node to ground) lets it converge.
- The comparator share deck counted a run that stopped as a right decision: after a failed
  transient its measures found no data and every test of a wrong decision was false, so tt read 0
  with the operating point failed in most of its runs. Each run now checks that it reached its
  end and that its measures succeeded. A run that does not, or a trip level that the search does
  not bracket, counts all 12 decisions as wrong, and the deck prints share_failed_runs.
- The share deck's operating point failed at tt in every run and at ss_cold in some, after the
  gmin and source stepping and the transient fallback ('timestep too small' at vref, NaN in every
  node). The DAC alone fails the same way, and at tt nodesets on its flip-flop and booster nodes
  or rshunt did not help. Whether a run converged changed with a few mV on the held input or with
  sources that connect to nothing. Every run now starts from zero volts (uic). The termination's
  gate filter (1 us) would then hold the comparator's bias low for microseconds, so the filter
  nodes start at the reference diode's level, which the first run measures. The MIM's internal
  node (behind its series resistor) needs its own initial condition, or it drags nbias to zero and
  the comparator runs unbiased.
- The pacing of the share deck covered 8.8 to 11.6 ns into each clock source edge, short of the
  clock inverter's crossing at ss_cold (about 13.7 ns). It now covers 9.6 to 15.6 ns for both
  clocks, as core_pacing.cir does, and every run finished at the four corners.
- With the deck repaired, the comparator as it was gave 0 wrong decisions at tt and ff_hot, and 4
  of 12 at ss_cold, where the trip level lay 2.53 mV above C_L's settled level (comparator_share).
  Moving its clock 6 and 10 ns later in a scratch copy of the deck still left 2 and 1 wrong
  decisions (trip levels 1.78 and 1.41 mV), so a firing delay alone does not fix ss_cold inside
  the 20 ns decision time. The error is the input stage's memory of the share's step. At 0.225 V
  at ss_cold the NMOS pair is off (its tail sits at 6 mV), the PMOS pair alone drives x and y,
  and x - y decays from -0.33 V with a time constant of about 14.5 ns, so at the firing, 70 ns
  after the share, it still sat about 7 mV from its settled value (scratch transient of the share
  deck, ss_cold).
- A third PMOS tail unit (1.5 uA in place of 1 uA) speeds the stage where only the PMOS pair
  conducts. With it and a 6 ns shift the scratch deck gave no wrong decision at ss_cold (trip
  level 0.72 mV). The comparator then fired six delay cells (sg13g2_dlygate4sd3_1) after the
  falling clock edge (a starved stage since, below), and an AND of the enable, the clock and the
  delayed clock resets the latch at the rising edge without waiting for the delay. An enable that
  rises at a rising edge therefore never meets a delayed clock that is still high.
- The comparator bench's operating point failed at ss_cold with the delay chain ('timestep too
  small'). The comparator and offset benches now start from zero volts like the share deck, with
  the filter nodes at the reference level from a 200 ns first run. With a 10 ns first step the
  start from zero failed at its initial time point at tt and ff_hot; the runs now take a 1 ns
  first step and keep the 10 ns largest step.
- With the third tail unit and the six delay cells the share deck gave no wrong decision at the
  four corners, with trip levels at most 594 uV (tt), 906 uV (ss_cold), 719 uV (ss_hot) and 906 uV
  (ff_hot) above C_L's settled level, against 781 uV, 2.53 mV, not measured and 781 uV before
  (comparator_share, schematic). The comparator bench gave decision times of 3.13 ns (tt),
  5.07 ns (ss_cold), 4.86 ns (ss_hot) and 2.47 ns (ff_hot) at 0.25 LSB, no wrong decision and no
  spurious firing, and 5.85, 3.55, 4.38 and 8.70 uW (comparator). The chain adds about 1.7 ns at
  ff_hot (share_tdec_ns 0.77 ns before, 2.52 ns after) and about 2.8 ns at ss_cold (2.29 ns in
  the last whole run).
- The delay does not reach into the DAC's low half. After a firing the clear of C_L waits for
  done, so C_L holds until the decision is latched, and the clear then starts at most 5.1 ns
  after the falling edge (ss_cold). The 1.5 um hv clear switch (about 3.9 kOhm at ss_cold, a time
  constant near 5.5 ns on C_L) still has more than 70 ns, or 13 time constants. The next share
  opens at the rising edge 78 ns later, and the latch resets there without the chain. At ff_hot
  the chain is shortest, but its inverter, six delay cells and AND gate follow the same CLK edge
  as the share switch's single AND gate, so the firing comes after the switch opens, and the
  share deck at ff_hot gave no wrong decision.
- The six delay cells, the AND gate and the inverter stood with the clock inverter left of the
  comparator's NMOS row (the starved stage and its inverter stand there now), outside the latch's span. On the drawn core (make layout, extracted by
  signoff's pex) o1, o2, p1 and p2 kept their wiring, x and y gained 1.3 fF each, lvl 2 fF, fireb
  fell from 64.3 to 55.5 fF, and the core grew from 49486 to 53819 um2.
- Open: the offset sigma is still above 3 mV. With the third tail unit and the delay chain the
  offset deck gave 4.09, 3.21 and 3.21 mV at 0.05, 0.3 and 0.59 V over 20 samples at tt, and the
  offset at 0.59 V less the offset at 0.05 V (offset_shift_mv) had a sigma of 1.70 mV
  (comparator_offset, tt). The earlier 3.56, 2.56 and 2.56 mV came from other draws, because the
  new instances move the order of the mismatch draws. In scratch copies of the comparator with
  the new instances placed last, so that every other device drew the same mismatch, the old and
  the new comparator gave the same offset at 0.05 V in all 4 samples run (tt), and at 0.3 and
  0.59 V the same or 1 mV apart, which is the deck's step. The other corners were not run with the
  new comparator. No sizing for a lower offset was simulated; the notes above on longer loads
  still hold.
- The six delay cells doubled the timepoints of the comparator decks (20486 to 43494 in the offset
  deck at tt, no mismatch, 24 s to 82 s of analysis) and made the whole-channel decks about 45%
  slower, because each cell switches four stages one after another at every firing. The firing
  delay is now one current-starved stage: once clkn rises, da (a 1.2/1.2 um gate capacitor) falls
  at the current of a 0.8/2 um device on nbias, about 2 uA, and a kit inverter squares it. Its
  current follows the reference, so the delay moves little with the corner. With a 1 um capacitor
  the delay was 4.7 to 5.5 ns from clkn to fire at the four corners (offset deck, no mismatch;
  32 to 37 s of analysis), but the share deck then saw 2 wrong decisions of 12 at ff_hot (once the
  DAC's own delay had also changed, below); with 1.2 um the delay is 6.1 to 7.6 ns (offset decks of
  20 mismatch samples at the four corners, direct ngspice runs), the share deck
  gives no wrong decision at the four corners (trip levels 469, 656, 594 and 781 uV above C_L's
  settled level at tt, ss_cold, ss_hot and ff_hot; done 7.3 to 10.3 ns after the clock edge), and
  the comparator's rows hold (comparator_share and comparator, schematic, bench runs).
- The firing then fell outside the pacing windows around the clock edges, and 16 of 80 offset
  samples (1 mV ramp) stopped with 'timestep too small' 3.5 to 5.8 ns after the falling edge, at
  the firing. Breakpoints every 0.6 ns from 4.8 to 11.4 ns after each falling edge, added to the
  offset deck, the CDS decks' comparator load and the channel decks, let those 16 samples finish
  (direct ngspice runs of the generated decks; first at 0.4 ns spacing with the 1 um capacitor, then
  at the present 0.6 ns spacing with the 1.2 um one, and the 80 samples of the offset deck ran
  through with the latter in `signoff sim`). They add about 5% to a frame's analysis time
  (315 s against 298 s with three sources at 0.4 ns spacing, frame at tt).
- The offset deck ramped 12 mV either side of the trip point; with the new instances the mismatch
  draws changed and 3 of 80 samples had an offset beyond 12 mV at some level (up to 13.4 mV at
  0.05 V), which printed no value. It now ramps 18 mV either side at 1.5 mV a clock, over the same
  number of clocks. The step adds about 0.43 mV rms to each offset, under 2% of a 3 mV sigma.

DAC
---

- The first boosted gate driver grounded the pump capacitor's bottom plate with the clock while the
  self-boosted device still tied that plate to VREF, so each turn-off shorted VREF to ground for a
  moment. ngspice stopped with 'timestep too small' at the VREF node. The bottom plate is now
  grounded from the inverted gate, so the two devices are never on together.
- Retiming with the kit's reset flip-flops (34 transistors each) made the DAC the largest block in
  the channel's transient. Falling-edge C2MOS flip-flops of 12 transistors do the same job.
- In the channel, CLK reaches the blocks with edges of about 2 ns, because one kit inverter drives
  all three clocked blocks. The C2MOS flip-flops, clocked from CLK and a local inverse, then ran
  through at the edges, and C_L took shares in the wrong clocks. The flip-flops now take both phases
  from two local inverters, whose edges are sharp.
- The trim banks whose bit was 0 had floating bottom plates. Their switches leak about 1 nA per um
  of width at ff_hot (bank 5's is 4.8 um), so each floating plate drifted during the frame and moved
  the charge that C_L held; two frames at the same level at gain 1 gave codes 1 LSB apart at tt and
  3 LSB apart at ff_hot (channel_repeat, before this change). An off bank's bottom plate is now tied
  to C_L's top by a minimum switch, so it holds no charge, and each ground switch is a stack of two,
  which leaks much less from the tied plate. The extra junctions raise C_L by about 0.2%: the nominal
  ratio error at tt went from 2.58 to 2.76% and the best code from 13 to 11 (ratio bench, tt, no
  mismatch).
- The untrimmed C_L is 2.25 to 3.33% above C_R on the schematic with the tied trim banks (74 of 80
  ratio runs of the last whole run), mostly the comparator's input and the wire on C_L. That leaves
  7 trim codes spare at the nearer end at ff_hot, against 4 needed; a matching dummy on C_R would
  centre the range once the comparator's input capacitance is final.
- With every switch off, C_L lost 6.3 LSB and C_R 2.1 LSB over 10 clocks at 0.55 V at ff_hot
  (dac_hold, trim code 32). An operating-point probe of each switch at 0.55 V gave 1.04 nA through
  the clear switch, 1.04 nA through C_R's ground switch and 2.1 nA through the trim banks, of which
  0.92 nA went through bank 4's stacked ground switch and 0.35 nA through bank 5's off tie. A stack
  of two minimum lv devices leaks only 2.5 times less than one, and a longer lv device leaks more
  (4.5 nA at 0.15/0.5 um against 0.35 nA at 0.15/0.13 um), but a thick-oxide NMOS leaks about 8 pA
  per um there. The clear switch, C_R's ground switch and the trim ground switches are now hv
  devices (R_on near 5.8 kOhm per um at ss_cold, so 2 um for C_R and 1.5 um for the clear); the
  ties stay lv, because an hv tie at 0.6 V on C_L is off at ss_cold, and are stacks of two. The
  drift was then 0.38 LSB at most, on C_L at 0.55 V (dac_hold, ff_hot).
- An hv VREF switch for C_R, tried with the ground switches, charged C_R to only 0.32 to 0.55 V on
  the extracted core (sar_core_ratio), because the drawn pump's top plate and gate carry 15 to
  21 fF of wiring against its 50 fF capacitor, and the hv device needs the whole boost. The VREF
  switch is lv again. It leaks into C_R only at low levels, where C_R's ground switch leaked out of
  it before.
- On the drawn core, the delay cell that opened the charge phases took CLK itself, and it switched
  before clkb, whose net carries the five flip-flops and three phase gates. At the falling edge that
  retimed charge to 0 after a 1 bit, the VREF phase opened for 0.6 ns on the old bit, C_R rose from
  the shared 0.300 V to 0.336 V, and C_L, whose share switch was still turning off, moved by 0.3 mV
  (dac_hold at tt on the extracted core, one core of the three, waveforms read from a direct ngspice
  run). The phases now open on the flip-flops' own clock (clkl) delayed by two dlygate4sd3 cells,
  about 1 ns, after the retimed controls have settled. After the same share C_R then holds 0.29835 V
  and C_L 0.29829 V (dac_hold at tt, extracted), and the drawn core still passes DRC and LVS.
- The two dlygate4sd3 cells that delay the phases switch eight stages one after another at every
  clock edge. Replacing them by a plain buffer cut a frame's timepoints by 15% (30463 to 25840,
  298 to 252 s of analysis, frame at tt, scratch copy), so the delay is now one slow inverter
  (0.8/1.5 um PMOS, 0.3/1.5 um NMOS) on a 1.2/1.2 um gate capacitor, squared by a kit inverter:
  0.89 to 1.16 ns on both edges at tt, ss_cold and ff_hot against 0.61 to 0.96 ns for the two cells
  (transient of the two side by side). On the extracted core the DAC rows hold as before: share
  settling 1.2 to 2.0 uV, retiming shift 0.3 to 3.6 uV, bit margin 4.32 to 4.78 ns (dac_timing),
  hold drift 0.35 to 0.59 LSB (dac_hold), untrimmed ratio -0.13 to +0.11% with best codes 31 to 33
  (ratio, no mismatch), four corners, bench runs.

Layout
------

- The kit's Magic generator draws the 1.14 um trim MIM with a 0.74 um top contact. The kit's
  output rules keep 0.36 um between the contact's edge and any Vmim cut, so no cut was written and
  every trim unit's top plate stood on a net of its own in LVS. The contact now covers the whole
  MIM, which leaves exactly 0.36 um around one cut. The 1.145 um side is drawn as 1.15 um (0.4%
  over, inside LVS's 1%).
- On devices 0.15 to 0.6 um wide the generator's drain and source vias sat within 0.22 um of the
  gate's via, and their Metal1 was under 0.09 um2 (V1.b, M2.b, M1.b and M1.d in the kit's deck).
  Drain and source now leave on Metal1 to vias below the device, and the generator draws no vias of
  its own there.
- On the 0.15 and 0.3 um thick-oxide ground switches the generator's drain and source Metal1 came
  within 0.09 um of the gate contact's (M1.b). The gate contact is set 0.45 um from the gate on
  those two devices.
- The first two pump capacitors stood 8.5 um apart, and one's top-plate stack landed on the
  other's Metal5 plate, which shorted ct of one pump to cb of the other in LVS. Each capacitor now
  stands above its own pump's devices, 18 um from the other.
- In the first floorplan (one Metal4 track for each net across a 420 um channel, main units 17.3 um
  apart) the extracted wiring was 327 fF on lvl and 191 fF on rtop, with 56 fF between the two.
  Nets whose spans do not overlap now share tracks, a grounded TopMetal1 strip stands between main
  units side by side, C_R's and C_L's TopMetal2 lines run in different row gaps, and the arrays
  stand over their switches. lvl now carries 149 fF, rtop 100 fF and lvl to rtop 13 fF.
- With the trim banks interleaved unit by unit, every bank's bottom plate ran the full length of
  four rows, and bank 5 carried 87 fF (bank 0 26 fF). An off bank is tied to C_L's top, so its
  wiring adds to C_L, and each bank's step shrinks by its wiring to ground. Each bank now fills
  whole rows (bank 5 two, bank 4 one, banks 0 to 3 the bottom row from the spines outward), with
  the widest bank's track next to the plates. Bank 5 is down to 38 fF, bank 0 to 17 fF.
- The drawn pumps lost their boost to wiring. The gate and top plate of each pump carried 33 to
  37 fF (ghi 20 fF, gsh 22 fF, ct 13 to 15 fF) against the 50 fF capacitor, and C_R reached only
  0.534 V at ss_cold and 0.573 V at ss_hot (sar_core_ratio, extracted). With 100 fF, C_R still
  ended 196 uV short of VREF at ss_cold. The pump capacitor is now 10 x 10 um (about 150 fF), and
  C_R ends within 1.7 uV of VREF at tt, ss_cold, ss_hot and ff_hot (sar_core_ratio, extracted).
  On the schematic, dac_timing still passes at ss_cold and ff_hot (share error 0.07 and 1.75 uV,
  retiming shift 0.33 and 0.02 uV).
- An off trim bank's bottom plate is tied to C_L's top. Any of its wiring that does not couple to
  C_L's top then adds to C_L while the bank is off, and that capacitance is lost from the bank's
  step. With the switches in the base row, each bank's plate came down a spine, ran across the
  channel and climbed two metal3 columns. This was 16 fF of wiring for bank 0 and 38 fF for bank
  5, and each tie's middle node added another 5 fF. The step was 0.056 to 0.068% against 0.133% on
  the schematic. The banks' ground switches and ties now stand in their own row under the trim
  array. Each bank's plate rises on metal3 from its switches straight to its own row tracks. A
  tie's middle node joins its two devices on Metal2 under the row and never reaches the channel,
  and the gates fall to the channel on the side away from the riser. The banks now carry 6.7 fF
  (bank 0) to 24.7 fF (bank 5), the middle nodes 0.7 fF, and the step is 0.105 to 0.107% at the
  four corners (sar_core_ratio, extracted, no mismatch). Bank 0 still carries about 3.7 fF to
  nodes other than C_L's top and bank 1's plate, against its 2.1 fF unit.
- Once C_R reached VREF, the untrimmed C_L was 5.2% (ss_cold) to 5.8% (tt) above C_R on the
  extracted core. Two things caused this: C_L's top had 149 fF of wiring against 100 fF on C_R's
  top, and the off banks' wiring adds to C_L at code 32. A Metal4 plate on C_R's top now stands
  under the main array's ground plane, next to C_R's lower stack. It is 29 x 19 um and adds
  49 fF (extracted). Because it is wiring, it follows the wiring on C_L's side over process. A
  dummy MIM unit would follow the MIM instead. The untrimmed error is now -0.23% at tt, -0.12% at
  ss_cold, -0.21% at ss_hot and -0.14% at ff_hot, with best codes 33 to 34 (sar_core_ratio,
  extracted, no mismatch). A Metal4 plate wider than 30 um needs slits (Slt.c.M4), so the plate
  stays under that width.
- After the pump capacitor grew, the gsh pump's bottom-plate column fell where the vdd well's tie
  was placed. The tie moved left, and its well came within 0.4 um of the boosted well (NW.b). The
  vdd well group now starts 5 um after the boosted one.
- On the drawn core the comparator decided wrongly. Run alone inside the extracted core it gave
  the same output for every decision, took 2.6 ns to decide at tt against 0.9 ns on the schematic
  and kicked its held input by 2.1 mV at each firing (a scratch copy of the comparator bench with
  sar_core in place of the comparator), and in the channel it converted the four Inject levels to
  codes 0, 247, 564 and 807 at tt and to 0 at every level at ff_hot. Its nets shared the channel's
  tracks with everything else. done ran beside y (10.6 fF) and en beside dn1 (10.8 fF), and the
  latch node o1 ran the whole comparator's length with 18 fF to VDD and 18 fF to the DAC's share
  gate. The comparator's analog pairs and bias nets now run on a band of their own nearest the
  devices, each track between two grounded shields, and the latch's devices stand on either side
  of the SR latch's cells so that o1, o2, p1 and p2 stay short. The kick fell to 144 uV.
- With the band in place the comparator still had 7.0, 6.0 and 5.0 mV of offset at 0.05, 0.3 and
  0.59 V with no mismatch (a scratch copy of the offset bench on the extracted core, tt), against
  none on the schematic. The second net of each pair sat two track pitches higher, so its columns
  were longer, and in the device rows the two halves of a pair had different neighbours (p2 beside
  inp, o2 beside a VDD tie, x beside the NMOS pair's tail, inp beside the bias branch). The nodes
  differed by 0.2 to 1.8 fF. Adding the missing capacitance to o1, p1, x and dn1 in the extracted
  netlist removed the offset, so the layout was made to match instead. The columns of a pair's
  lower net now run on to its partner's track, and the rows are ordered so that both nets of every
  pair see the same neighbours (the StrongARM's tail is split in two halves, one with each side's
  PMOS). The nets of each pair now agree within 0.07 fF against every other net. The offset is
  -0.11, -0.13 and -0.06 mV at the three levels (a scratch copy of the offset bench with a 0.05 mV
  step, extracted, tt), and the comparator bench's six decisions at 0.25 LSB are right with the
  core in place of the comparator. The decision takes 4.4 ns at tt against 1.0 ns on the
  schematic, with 35 fF of wiring on o1 and o2 and 45 fF on x and y.
- The en edge kicked the held input by 0.37 mV. en's track ran beside the StrongARM's tail, which
  floats while the latch is reset, and the tail's column stood beside inp's. The tail now runs in
  the band, and each input pair follows a device that ends on its own tail, so that inp and lvl
  carry the same wiring to the comparator's nodes.
- With the comparator's wiring mended the channel on the drawn core converts, but not yet well
  enough. At trim code 32 the four Inject levels gave codes 145, 384, 653 and 890 at tt (fit 9.8
  LSB), 131, 362, 658 and 891 at ss_hot (19.7 LSB) and 155, 396, 653 and 891 at ff_hot (6 LSB),
  against 136, 375, 621 and 861 on the schematics at tt (channel bench runs on an earlier step of
  the same wiring, whose offset was within 0.5 mV). In a probed frame at 0.33 V the wrong
  decisions are all ones, taken with top - lvl at -5.7 mV (tt) and -10 to -14 mV (ss_hot). Between
  two firings C_L is cleared to 0 V while top stays near 0.37 V, and the next share brings lvl
  back within the clock's high half. The input stage, whose outputs now carry about 45 fF of
  wiring, has not recovered from that swing when the comparator fires, and the decision also takes
  4.4 ns, while the firing kicks top by up to 1.9 mV and the share switch's opening moves lvl by 2
  mV. With the wiring of x, y, dn1 and dn2 taken out of the extracted netlist, the same frame at
  ss_hot decided all ten times right and gave code 634 (the schematic gives 632 at tt), and with
  all of the comparator's wiring taken out, 628. The comparator bench does not see this, because
  its inputs never swing between decisions. The channel decks keep the schematics until the input
  stage is fast enough on the drawn core.
- The band first took the channel's lowest rows over its whole length and raised the arrays by
  13 um. The columns of every other net grew with it. The boosted VREF switch's gate and pump then
  carried more wiring, and C_R reached only 0.59596 V at ss_cold (ratio bench, no mismatch), and
  the untrimmed error moved from -0.24% to -0.68% at tt as C_R's switch columns grew. Other nets
  now share the band's rows outside the shields' span, so the pumps keep their low tracks and the
  arrays stand 6 um higher than before. C_R reaches VREF at the four corners again. The Metal4 plate
  on C_R's top is now 29 x 12.5 um, and the untrimmed error is -0.15% (tt), +0.03% (ss_cold),
  -0.005% (ss_hot) and -0.23% (ff_hot), with best codes 32 to 34 (ratio bench, no mismatch).
  With the smaller plate the planted layout fault (the plate strapped to lvl) moves the error to
  only +4.25% at tt, +4.63% at ff_hot and +4.04% at ss_hot, so the core's ratio row catches it
  with little to spare.
- The drawn trim array was not binary. Stepping C_L/C_R through every trim code on the extracted
  core (trim_steps) gave a largest step of 0.91% (tt) to 0.98% (ff_hot) of C_R, at the carry from
  code 31 to 32, and 16 to 20 of the 63 steps went down. The banks' bottom-plate tracks ran side by
  side under row 1 and coupled by about one unit (bank 0 to 1 1.84 fF, 2 to 3 2.56 fF, 4 to 5
  2.45 fF, against a 2.14 fF unit), and lvl reached the banks out of proportion (1.17 fF on bank 0,
  0.77 fF on bank 1). A coupling between two banks counts in C_L only while their bits differ, so
  the bits did not add. The ratio bench read codes 0, 32 and 63 only and could not see it. Each
  bank's track is now one segment under its own units, each bank has its own switch group and one
  riser, bank 5's two rows stand together above bank 4's, grounded Metal4 and Metal5 shields run
  between the rows, and each riser climbs between lvl flanks sized to the bank's fixed capacitance
  to ground. The first try (segments and shields alone) left 0.30%, from about 0.7 fF of tie and
  junction capacitance a bank that nothing matched; the flanks brought it to 0.140%, and wider gaps
  between the banks' plates in row 1 to 0.136 to 0.140%, with too little margin. The Metal5 shield,
  0.5 um above the plates, lowers every unit alike and brought the mean step to about 0.105%. The
  couplings between banks are now 0.094 fF (banks 0 to 3) and 0.007 fF (4 to 5), and the largest
  step is 0.121 (ss_cold) to 0.127% (tt) with every step positive (trim_steps, extracted, no
  mismatch). C_R's balance plate grew from 12.5 to 21 um for the added lvl wiring, the best code
  is 32 at the four corners (ratio, no mismatch), and the core grew from 53028 to 55827 um2. Code 0
  still reads 0.015 to 0.022% below the line of the others, so the step from 0 to 1 is the largest.

Benches
-------

- The controller counted two clocks for every edge of CLK. d_cosim's input bridge passes an unknown
  state while its input lies between in_low and in_high, and Verilog takes both 0 to x and x to 1 as
  rising edges. With equal thresholds the bridge never passes x.
- The operating point of the whole channel converges only through ngspice's transient fallback, and
  the CDS's negative rail then starts near +0.9 V. Without a running clock before the first frame,
  V_RST and the preamp's hold node sat near 55 mV through frame 0. The channel benches now hold the
  controller in reset for 32 clocks with the clock running.
- At ss_cold the channel's operating point did not converge even through the transient fallback, and
  at tt the gain-10 deck stopped with 'timestep too small' during the warm-up. The channel decks set
  ngspice's rshunt to 1e12 (1 TOhm from every node to ground, under 1 pA at these levels), with which
  the operating point converges by gmin stepping.
- Once the CDS's bottom plates sat on VREF, the channel and repeat decks' operating point failed at
  ff_hot even through the transient fallback. Skipping the first direct Newton solve (noopiter)
  cured both, but with it the gain-10 deck stopped with 'timestep too small' 25.47 us in, inside a
  clock edge, at tt (whole run). The channel, repeat, fast and frame decks set noopiter; the gain-10
  deck does not, and converges at tt (18.89 LSB, 63.73 uW, bench run).
- The whole-channel decks stopped with 'timestep too small' part way through, about once in 5 to 30
  us of simulated time, at any corner, and ngspice named no node or a quiet one (vref). Every stop
  fell within a few ns of a clock edge. In scratch copies, more Newton iterations (itl4), gmin, KLU,
  other largest steps, d_cosim's delay, sharper clock edges, a fixed negative rail in place of the
  CDS pump and plain inverters in place of the DAC's boosters each moved the stop without removing
  it; with the DAC's clock held low it went away. The cause is recorded in the tool notes (Whole-
  channel transients): a step of 0.1 to 1 ns that spans the clock inverter's switching puts the
  whole of the DAC's clocked logic into one Newton solve. PSP103 has no voltage limiting, so the
  iterate can run off to 1e3 V or more, where the model returns NaN, and every smaller retry starts
  from there until the step falls below the minimum. Each channel deck and the ratio deck now carry
  two pacing sources, each into its own resistor and connected to nothing else, which place
  breakpoints 0.4 ns apart from 0.4 ns before to 2.4 ns after every crossing of the clock inverter.
  No step then spans an edge, and the quiet stretches keep the 1 ns step. The case kept for study is
  sample 10 of the ratio bench at tt: without the pacing it stops at 166.7 ns, 0.5 ns after the
  second rising crossing (166.25 ns), after 8 s of wall time in a direct ngspice run; with it, the
  run ends with a ratio error of 2.76%. With the pacing the ratio bench gave a value in all 80 of
  its runs at the four corners, and the frame deck converted 0.33 V on Inject to code 632 at tt, as
  before the stops appeared (`signoff sim` of each at each corner named).
- The whole channel is slow in ngspice: about 450 PSP transistors, and Newton iterations spend most
  of the time loading the device models. With the pacing, a 45 us deck of four frames took 2724 to
  3022 s of ngspice's analysis time in the last whole run, with all eight cores busy. The repeated
  level and the step at IN run as their own bench (channel_repeat) beside the four Inject levels.
- To cut that time we ran the frame deck (0.33 V on Inject, tt) directly in ngspice with the ten
  DAC levels at the firings and the held node saved, against a reference at reltol 1e-4 (1287 s of
  CPU, 45391 time points), all runs on a loaded machine at the same time. reltol 1e-3 as before took
  763 s (30351 points); with KLU and a 10 ns largest step it took 555 s (18792 points); with a 3 ns
  step 595 s. All gave code 632, and every DAC level lay within 1 uV of the reference. The held
  node lay 68 uV from the reference at reltol 1e-3, 70 uV with the 3 ns step and 82 uV with the
  10 ns step. Overriding the trtol that XSPICE forces (xtrtol 2 and 3) saved another 14 and 21% but
  moved the held node by 121 and 242 uV, so the decks keep trtol at 1 and take the 10 ns step.
  KLU was then dropped again: with it the channel's operating point at ss_cold failed (gmin and
  source stepping and the transient fallback all stopped, 'singular matrix' at ibias), with the
  thick-oxide DAC switches and with lv ones alike, and without it the same deck converges. About
  three quarters of the remaining points lie within 3 ns after the clock edges, where the logic
  switches. This comparison was made at tt only. The tool notes (Whole-channel
  transients) record one frame at ss_hot whose last decision changed with a 10 ns step although
  top - lvl was -379 uV at its firing in both runs; that is the comparator deciding while the share
  switch's charge lands (review finding R8).
- With the single-stage delays in the comparator and the DAC the comparison was repeated on the
  frame deck at tt, with the DAC level (lvl) and the held node (top) read 5 ns after each of the 55
  falling edges of the conversion. A reltol 1e-4 run now fails its operating point (also with gmin
  1e-12 and more iterations), so the reference is a run with chgtol 1e-16 and the 10 ns step, which
  the tool notes found within 2 uV of the reltol 1e-4 reference on a held node (90131 points, 695 s).
  Against it the deck as it was (reltol 1e-3) held lvl within 1.6 uV and top within 45.4 uV (mean
  2.4 uV, 31359 points, 344 s); with xtrtol 2, lvl within 1.7 uV and top within 52.6 uV (mean
  3.1 uV, 25553 points, 293 s); with xtrtol 3, lvl within 1.7 uV and top within 96.5 uV (mean
  52.4 uV, 23278 points). All runs ran side by side on a loaded machine. The earlier comparison
  above (121 uV for xtrtol 2) was made on the circuit with the kit's delay cells and against the
  reltol 1e-4 run. The channel decks now set xtrtol 2.

- The ratio bench gave no value in 21 of its 80 mismatch runs. At ss_cold 16 of 20 runs failed
  their operating point; with rshunt (1 TOhm from every node to ground), as in the channel decks,
  the operating point converges. The rest, 4 of 20 at tt among them, were the solver stops at a
  clock edge described above, and the pacing cured them. Before the cause was found, changes near
  VREF (1 mOhm in series with it, or the VREF charge switch or the boosters' VREF devices removed)
  let the study case run to its end while 20 Ohm or 12 pF did not. Any change to the netlist moved
  the stops, so a single passing run proved little.

- signoff's row lines and spec/values.csv label the DAC rows of signoff/pulskip.toml 'schematic',
  although each of those decks' cells.spice holds the extracted sar_core (1537 capacitors in the
  ratio, dac_hold and dac_cl decks of the last whole run). The rows' about strings and the README
  say which netlist a row judges.

- rshunt in the dac_timing deck made its operating point fail at ss_cold with the tied trim banks,
  so that deck runs without it; it converges at all four corners through ngspice's transient
  fallback (`signoff sim` of dac_timing at the four corners).

- The comparator offset bench gave no offset at 0.3 or 0.59 V for 30 and 18 of its 80 samples.
  Its first firing after each jump of the common mode came 68 ns after the jump, before the static
  input stage had settled at ss_cold, and the stale 1 voided the level. The 26 firings of each level
  now start one clock before its ramp, 224 ns after the jump; three samples at ss_cold then gave all
  three offsets (`signoff sim signoff/pulskip.toml comparator_offset --corner ss_cold --samples 3`).

- dac_bit_retiming could not fail. Its bit edges lay 5 ns either side of the source's clock edge,
  but the clock inverter switches about 11 ns into that 20 ns edge, so both bit edges came before
  the crossing, and a flip-flop that captured on the rising edge passed too. Placing the bit edges
  at a fixed time did not hold over corners, because the crossing moves by 2 ns between ff_hot and
  ss_cold. Each bit edge now comes from a 20 ns source edge like the clock's, through a kit gate
  that switches at the same point of the edge, so it follows the clock crossing, and the
  dac_bit_edges row checks both crossings as measured (4.25 ns of margin at ff_hot and 4.37 ns at
  ss_cold). A second pair straddles the falling edge that retimes the bit and moves the shared
  level by 295 mV (dac_bit_capture), so the bench sees a capture on the wrong edge.
- With the hv switches, the four DACs of that bench found no operating point at tt or ss_cold:
  gmin stepping, source stepping and the transient fallback all stopped, with or without rshunt.
  The bench now starts from zero volts (uic). The DACs are cleared and charged in clocks 0 and 1,
  before anything is measured.

- The first C_L and C_R bench (dac_cl) held the clock low and found C_R 176 fF lower at 0 V than
  at 0.6 V at ss_cold. With no clock edge the retiming flip-flops sat where leakage left them at
  the operating point (charge and bit both 1), so the VREF switch was on and its channel charge
  followed the level. The bench now holds the clock high, which turns off every charge and clear
  gate through the inverted clock; C_R then varies by under 0.3 fF over the range.

- The ratio bench found no operating point on the extracted core at tt. Gmin and source stepping
  failed, and ngspice's transient fallback stopped at vref on a step too small. This happened with
  rshunt (1 TOhm) and, after the switches moved under the trim array, also without rshunt at tt
  and ss_cold. The bench now starts from zero (uic) and computes no operating point. Window 0
  charges every node before the measured windows, and the offset that window 0 measures is -0.26
  to +0.18 mV at the four corners (sar_core_ratio, extracted).

- With the thick-oxide switches and 150 fF pumps, the operating point of the DAC hold deck failed at
  tt and ss_hot, and so did the schematic ratio deck's and the comparator share deck's at tt. The
  ratio and hold decks now start from zero volts (uic). In the hold deck that first gave C_L a
  drift of 1.15 LSB at tt, toward mid-range from both ends, while the comparators' bias settled
  from zero; the DAC's sequence now starts 20 clocks in, and the drift is 0.24 to 0.59 LSB at the
  four corners (dac_hold). A start from zero in the share deck gave 6 wrong decisions at tt and
  ss_cold, so that deck keeps its operating point and fails at tt and ss_hot.

- With a .control section, ngspice evaluated the decks' .meas lines twice, and every 'param' measure
  failed on the second pass. The decks run their analysis with .tran and no .control section.

- The ratio bench stopped with 'timestep too small' in 3 of 40 mismatch runs at ss, 1.08 V and
  -40 C with typical and bcs passives (crossing corners in doc/corners.rst), each 13.39 ns into a
  clock source edge. Its pacing breakpoints ended 12.4 ns into the edge, while the clock inverter
  crossed half the supply at 13.6 to 13.8 ns there and the DAC's local clocks followed up to
  16.5 ns. A third pacing source (12.8 to 14.0 ns) let all three runs finish in scratch copies. The
  bench now paces from 9.6 to 15.6 ns into each edge with four sources, and so do the DAC timing and
  hold decks, which had the same gap, through one shared include (core_pacing.cir).
- The CDS start-up deck stopped at ss_cold in a whole run ('timestep too small' at 5.47 us, 0.6 ns
  after a clock edge), because it had no pacing sources. With them, as in the channel decks, the
  rail lies 2.25% from its settled level after 32 clocks at ss_cold (cds_startup).
- On the drawn core, the four cores of the DAC timing deck slowed the clock inverter's edges, and
  the rising CLK crossing came 2.5 ns later than before, 2.56 ns from a bit edge at tt against the
  4 ns that dac_bit_edges asks. The deck's clock inverter is now an inv_4, and the bit edges' delays
  centre the crossings' spread over the four corners (4.31 to 4.77 ns of margin, dac_timing on the
  extracted core).
