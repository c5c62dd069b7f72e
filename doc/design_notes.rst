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
- Open: with the comparator's input pair on the held node in place of the bench stand-in, V_ZERO
  spreads from 31 to 44 mV across corners (above 39.4 mV at ff_hot) and the zero-scale droop at
  ff_hot reaches 2.75 LSB from the PMOS pair's gate leakage. The comparator's input capacitance must
  be smaller and flatter, and its gate leakage on inp a few pA at most. This was seen in a scratch run
  only; the cds benches still load the held node with the stand-in.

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
- A kit latch on the inverted clock first served in place of that flip-flop. It closed at the same
  rising edge that raised its input, and the 12.8 MHz channel deck stopped with 'timestep too small'
  at its first clock edge (79 ns at tt); the flip-flop samples an input that has been steady for
  half a clock, and the deck ran to its end (2442 s in the last whole run). With the latch, the held
  node of the two repeated frames at ff_hot differed by 51 uV (0.09 LSB) at the last firing.

- Open: at ff_hot the held top plate moves 0.37 LSB over the 55 conversion clocks at full scale,
  against 0.25 LSB, while the other corners stay under 0.1 LSB. The leakage path has not been
  isolated yet.
- Open: the comparator's offset sigma at 0.05 V is about 4.6 mV over 20 samples at tt, against the
  3 mV budget; at 0.3 and 0.59 V it is about 2.3 mV. The cause has not been analysed yet.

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

- The ratio bench gave no value in 21 of its 80 mismatch runs. At ss_cold 16 of 20 runs failed
  their operating point; with rshunt (1 TOhm from every node to ground), as in the channel decks,
  the operating point converges. The rest, 4 of 20 at tt among them, were the solver stops at a
  clock edge described above, and the pacing cured them. Before the cause was found, changes near
  VREF (1 mOhm in series with it, or the VREF charge switch or the boosters' VREF devices removed)
  let the study case run to its end while 20 Ohm or 12 pF did not. Any change to the netlist moved
  the stops, so a single passing run proved little.

- rshunt in the dac_timing deck made its operating point fail at ss_cold with the tied trim banks,
  so that deck runs without it; it converges at all four corners through ngspice's transient
  fallback (`signoff sim` of dac_timing at the four corners).

- The comparator offset bench gave no offset at 0.3 or 0.59 V for 30 and 18 of its 80 samples.
  Its first firing after each jump of the common mode came 68 ns after the jump, before the static
  input stage had settled at ss_cold, and the stale 1 voided the level. The 26 firings of each level
  now start one clock before its ramp, 224 ns after the jump; three samples at ss_cold then gave all
  three offsets (`signoff sim signoff/pulskip.toml comparator_offset --corner ss_cold --samples 3`).

- With a .control section, ngspice evaluated the decks' .meas lines twice, and every 'param' measure
  failed on the second pass. The decks run their analysis with .tran and no .control section.
