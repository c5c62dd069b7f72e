Design review
=============

The plan was read by three reviewers who had no part in it, each hunting one kind of failure: ordinary
operation; limits, errors and mode changes; and the budgets. A second reading of the plan and the
specification added three cases. Every case below held for the plan, and each is covered by a row of
the sign-off configuration or by a run named in the last column. No limit was eased.

Cases R1 to R16 come from a review of the channel's first version, tried as a new user would on a
clean clone and read from its netlists, benches and last whole run. The ones still open are listed
in signoff/pending with their reasons.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The clear of C_L was gated by the comparator's done, which stays low in clocks 0 to 8, so
       approximation 1 started on the previous frame's level. Two frames at 0.40 V gave 511, not 683.
     - high
     - A clear with no firing (clocks 0 to 8) is not gated; only a clear after a firing waits for
       done. The DAC gates its clear with the retimed comp_en.
     - Row channel_repeat (one level above mid-scale in two consecutive frames, at every corner),
       met at every corner in the last whole run; the logic bench is not built yet.
   * - DR2
     - A PMOS-input StrongARM has at most 0.45 V of source-gate voltage at 0.6 V input, 1.08 V and
       -40 C, and needs about 100 ns to decide.
     - high
     - A static complementary input stage (NMOS and PMOS pairs) ahead of the StrongARM latch.
     - Rows comparator_time_005, _030 and _059 (decision for 0.25 LSB, at every corner).
   * - DR3
     - Kickback onto inp (0.27 pF) and inn (1.4 pF) differs by five times, giving a -4.5% gain term
       and an offset the model misses.
     - high
     - The static stage isolates the latch; the comparator offset is taken at three levels.
     - Comparator bench (kick_inp_uv, kick_inn_uv, inp driven from a floating capacitance);
       comparator_offset_* (reported); gain10_slope.
   * - DR4
     - 15 fF on the held and joined nodes held back 15.6 mV of the flip, so full scale reached
       0.616 V, above the top DAC level.
     - high
     - C_pre's top plate goes to VSS in conversion, a designed C_T sets V_ZERO, and the unity-gain
       range is 0.54 V.
     - Rows cds_vzero_low, cds_vzero_high and cds_headroom at every corner.
   * - DR5
     - At 1.08 V and -40 C neither device of a transmission gate conducts between about 0.4 and
       0.65 V.
     - high
     - Boosted NMOS for the DAC's share and VREF switches; bootstrapped NMOS in the CDS gates where VP
       crosses mid-rail; the C_RANGE switch on the summing-node side.
     - Rows dac_share_settling and cds_track at every corner; settle_gain10 and noise.
   * - DR6
     - Load devices at low headroom, a 4 um2 pair and a doubled termination noise put gain-10 noise at
       113 to 117 uV at ss_hot.
     - high
     - C_pre = C_samp = 0.8 pF, an 8 um2 input pair, about 32 uA and an RC-filtered termination gate.
     - Row noise at every corner.
   * - DR7
     - The Magic generator's 2 x 2 um minimum MIM gives a 0.41% trim step.
     - high
     - The trim unit is the DRC-minimum MIM (1.14 x 1.145 um) and U about 345 fF.
     - Row trim_step (0.15% of C_R) and row dac_ratio_spare, from the ratio bench on the extracted
       sar_core at every corner with 20 mismatch samples.
   * - DR8
     - Planted faults rerunning the trim and DAC benches would take CI to about 70 minutes.
     - high
     - The ratios in one ngspice run, the sweep from extracted weights, and the DAC and trim faults as
       the project's own commands at one corner and two seeds.
     - The README records the measured CI time.
   * - DR9
     - With a 0.153% step, a neighbour of the best trim code leaves 0.77 LSB of DNL.
     - medium
     - The trim procedure ramps in steps of at most 0.05 LSB and compares its code with both
       neighbours.
     - Rows dnl_trimmed and trim_choice; the trim procedure is not built yet.
   * - DR10
     - The bit for L_j changed on the edge that ends L_(j-1), with zero hold margin.
     - medium
     - The DAC retimes its bit and phase enables on the falling edge of CLK.
     - Row dac_bit_retiming (bit edge 5 ns either side of the rising edge, at every corner).
   * - DR11
     - With no CDS capacitor on VP in clock 0, the reset loop crosses near 300 MHz with little margin.
     - medium
     - C_pre is on VP from clock 0.
     - Row preamp_reset_margin at every corner.
   * - DR12
     - At 1.32 V and 85 C, switch leakage moves the 0.27 pF held node by 0.54 LSB per 10 pA over the
       conversion.
     - medium
     - Low-leakage switches on the held and joined nodes; the model takes the measured droop.
     - Rows cds_droop_zero and cds_droop_full at every corner.
   * - DR13
     - With IN at 0.45 V and the termination needing 0.25 V, a gain-1 signal can swing only 0.2 V.
     - medium
     - The IN pedestal is 0.80 to 1.0 V, from a sensor model on its own 2.5 V supply.
     - Rows termination_low_in and termination_range; the channel bench runs at a 0.85 V pedestal.
   * - R2-1
     - At gain 1 the node between C_RANGE and its off switch floats; a -0.54 V step at IN carries it
       to about -0.3 V and the switch conducts, so large signals read high.
     - high
     - At gain 1 the node is switched to IN, so C_RANGE carries no charge and the node never leaves
       the IN range. Tying it to VSS, as first proposed, left 0.225 V across the off switch, which
       leaked about 46 pA at tt.
     - Row channel_in_gain1 (a step of 0.4 V at IN after Inject frames, compared with the same
       step on Inject, at every corner), met at every corner in the last whole run and still
       reported without gating.
   * - R2-2
     - C_samp keeps a bright frame's charge until clock 5 and then dumps it into the V_RST ladder,
       so the next dark frame reads about 5 LSB high.
     - high
     - C_samp's top is tied to V_RST while pre is high, so every frame starts from the same charge,
       and its bottom plate samples against VREF.
     - Row cds_ghost (a full-scale frame followed by a dark frame, at every corner).
   * - R2-3
     - The power row measured no controller power, because d_cosim draws none, and ran with IN at
       0.35 V.
     - medium
     - gain10.power_uw adds the controller's 10 uW budget until the flow reports its power, and the
       gain-10 bench runs with the IN pedestal at 1.0 V.
     - Row power.
   * - R1
     - The whole-channel decks stopped with 'timestep too small' near a clock edge at every corner,
       and so did 6 of the 80 ratio runs, so gain10_slope, power and the channel's rows had no
       figure.
     - high
     - Not a circuit fault: a time step spanning the clock inverter's switching sends Newton
       iteration off through the DAC's clocked logic. Two pacing sources per deck place
       breakpoints around every clock edge, so no step spans one.
     - Rows gain10_slope and power at tt, dac_ratio and dac_ratio_spare over 80 runs, and the
       channel decks at the four corners, all in the whole sign-off run.
   * - R2
     - CI took 53.6 minutes on 8 cores against about 30; the channel cost about 46 s of CPU per
       simulated microsecond.
     - high
     - The channel decks take a 10 ns largest step, which left the DAC levels at the firings within 1
       uV of a reltol 1e-4 reference and cut the CPU of one frame by 27%, and xtrtol 2, which left
       them within 1.7 uV of a chgtol 1e-16 run for 19% fewer time points. The comparator's firing
       delay and the DAC's phase delay are single stages in place of chains of kit delay cells,
       which had doubled the comparator decks' time points. KLU was measured and not kept (design
       notes).
     - The README's run time; open in signoff/pending (ci_time).
   * - R3
     - The CDS benches loaded the held node with a stand-in, not the comparator; with it, V_ZERO
       reached 44 mV at ff_hot.
     - high
     - The CDS benches share one include with the comparator, its termination bias and its enable, and
       C_T went from 45 to 25 fF.
     - Rows cds_vzero_low, cds_vzero_high and cds_headroom at every corner, now with the comparator as
       the load.
   * - R4
     - Comparator offset sigma 3.5 to 4.3 mV against 3 mV, and no figure for its change with the common
       mode.
     - high
     - Open for the offset at each level. The offset deck is paced and prints offset_shift_mv for each
       sample, whose sigma (1.7 to 2.0 mV at the four corners) meets the 3 mV budget; the stage loads
       and the latch dominate the offset, and longer loads make the comparator remember the previous
       input.
     - Row comparator_offset_shift at every corner; rows comparator_offset_005, _030 and _059
       (reported until met), open in signoff/pending (comparator_offset).
   * - R5
     - The comparator's input is a level-dependent part of C_L, unmeasured, and it put the best trim
       code at 7 to 15.
     - medium
     - The dac_cl bench measures C_L (with the comparator on it) and C_R from 0 to 0.6 V on the
       extracted sar_core and bounds a share's level error. A Metal4 plate on C_R's top balances the
       wiring and puts the best code at 31 to 33 without mismatch (30 to 34 over the 80 mismatch runs).
     - Rows dac_level_error (open in signoff/pending) and core_ratio in signoff/sar_core.toml.
   * - R6
     - Full-scale droop of the held node at ff_hot was 0.37 LSB against 0.25.
     - medium
     - The droop came from the bench's stand-in; with the comparator as the load it is 0.066 LSB at
       ff_hot. The zero-scale droop is now the open one, from the comparator's input gate current.
     - Rows cds_droop_full and cds_droop_zero (open in signoff/pending).
   * - R7
     - Margins under 5% on noise, gain-1 phase margin and gain-10 settling.
     - medium
     - Open. With the CDS on VP (preamp benches in a working copy) the phase margins rise above 85
       deg, but noise and gain-10 settling miss; a 0.6 pF MIM on the preamp output was tried there.
     - Open in signoff/pending (review_margins).
   * - R8
     - The comparator fires at the same edge that opens the share switch.
     - medium
     - A third PMOS tail unit speeds the input stage, and the comparator fires through a
       current-starved stage about 7 ns after the edge (6.1 to 7.6 ns at the four corners), after
       the share's charge has landed. A bench moves the comparator's clock 2 ns either side of the
       share switch's opening at 0.25 LSB from the trip level.
     - Row comparator_share_timing at every corner (no wrong decision of 12).
   * - R9
     - The preamp's two gain boosters are feedback loops with no stability check.
     - medium
     - Open in the tree. A Tian-probe bench in a working copy gave at least 68.5 deg and 40.8 dB for
       both boosters at the four corners.
     - Open in signoff/pending (review_boosters).
   * - R10
     - The negative rail's start-up was seen only inside the channel's warm-up.
     - medium
     - A bench powers the CDS up from zero with the controller in reset.
     - Row cds_startup (the rail within 10% of its settled level after the 32 clocks of reset, at every
       corner).
   * - R11
     - The summing-node capacitance is not reported.
     - low
     - Open in the tree. A working copy measured 49 to 101 fF beyond the designed capacitors, against
       the plan's 55 fF.
     - Open in signoff/pending (review_summing_node).
   * - R12
     - The preamp benches load VP with 0.85 pF instead of the CDS, and the reset path from VP onto the
       + input is not seen.
     - high
     - preamp_step loads VP with the whole macro in the track phase. The bottom plates now sample
       against VREF, which removes the reset path through V_RST; preamp_loop and noise still load VP
       with 0.85 pF.
     - Rows settle_gain1 and settle_gain10 at every corner; the rest open in signoff/pending
       (review_preamp_load).
   * - R13
     - dac_bit_retiming could not fail: both bit edges came before the clock crossing.
     - medium
     - Each bit edge follows the clock crossing by 5 ns either way at every corner, and a second pair
       straddles the falling edge that retimes the bit.
     - Rows dac_bit_retiming, dac_bit_edges and dac_bit_capture at every corner.
   * - R14
     - The complement gate's bootstrap grounded its capacitor before the gate was down.
     - medium
     - The capacitor is grounded by a NOR of the enable and the gate itself, so only once the gate is
       down. The CDS bench prints the gain's distance from 1 (gain_error_pct, 0.002 to 0.09%).
     - cds bench (gain_error_pct at every corner); the row that holds it is open in signoff/pending
       (cds_gain_row).
   * - R15
     - The DAC's boosted gates put 1.75 to 1.9 V across lv gate oxide at 1.32 V.
     - high
     - Open: the bootstrap that follows the switch's own channel is not built.
     - Row dac_lv_stress at ff_hot (open in signoff/pending).
   * - R16
     - C_R and C_L hold through switches at Vgs = 0 that leak about 1 nA per um at ff_hot.
     - medium
     - The clear switch, C_R's ground switch and the trim ground switches are thick-oxide, and the trim
       ties are stacks of two; C_L's drift over 10 clocks at ff_hot fell from 6.3 to under 0.6 LSB.
     - Row dac_hold at every corner.
   * - VP load
     - With the macro on VP, gain 10 missed its settling (0.6 to 1.7 mV) at every corner.
     - high
     - Comparator biased from the termination's diode; bottom plates on VREF; hold-node replicas on VP
       and IN.
     - Rows settle_gain1 and settle_gain10.
   * - Power-up
     - Reset released 0.9 us after the supplies: the first frame's code was far off at every corner.
     - medium
     - Hold reset 20 us after the supplies and IBIAS; discard the first frame.
     - README (use).
   * - Trim bits
     - Neighbouring trim banks coupled by about one unit on the drawn core: steps up to 0.98% of C_R.
     - high
     - Bank tracks in segments, shields between rows, lvl flanks matched to each bank.
     - Rows trim_step_largest, trim_step_positive.
   * - Gain change
     - The first frame after the gain pin changes read 8 LSB off at tt and was marked valid.
     - medium
     - Discard the first frame after a change of the gain pin.
     - README (use).
