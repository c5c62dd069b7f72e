Crossing corners
================

The sign-off holds every row at four corners: tt, ss_cold, ss_hot and ff_hot. Each of them moves the
transistors, the supply, the temperature and the passives together, so some crossings that the
specification's ranges allow are never simulated there. We ran each block's shortest bench once at
four such crossings, outside CI, with the limits of the sign-off rows, and the preamp's step bench
at two more.

Corners
-------

Each crossing differs from one sign-off corner in exactly one setting, so that a change in a figure
can be put down to that setting. All of them use the sign-off's parameters (VREF 0.6 V, 5 uA bias,
2.5 V sensor supply).

.. list-table::
   :header-rows: 1
   :widths: 16 10 8 8 14 44

   * - Corner
     - MOS
     - VDD
     - Temp
     - res, cap, hbt
     - Differs from
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
     - ff_hot in the supply (1.08 V against 1.32 V)
   * - ss_cold_typ
     - ss
     - 1.08 V
     - -40 C
     - typical
     - ss_cold in the passives (typical against wcs)
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
     - ss_cold in the passives (bcs against wcs)
   * - ff_hot_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs
     - ff_hot in the passives (wcs against bcs)
   * - ff_cold
     - ff
     - 1.32 V
     - -40 C
     - bcs
     - ff_hot in the temperature (-40 C against 85 C); preamp_step only so far
   * - ss_hot_high
     - ss
     - 1.32 V
     - 85 C
     - wcs
     - ss_hot in the supply (1.32 V against 1.08 V); preamp_step only so far

For the passives against the transistors we kept the supply and temperature at which the slow and
fast transistors are signed off, rather than 1.2 V and 27 C. A crossing at the nominal supply would
differ from every sign-off corner in two settings or more. The slow transistors get both typical and
bcs passives at -40 C, so together with ss_cold the passives are swept from one end to the other
under them. The channel holds no HBT, so hbt bears on nothing.

Benches and rows
----------------

signoff/crossings.toml names these corners, the benches below and copies of their sign-off rows,
with the same figures and limits. It holds no check of its own. The DAC rows keep the 20 mismatch
samples of the sign-off rows, and the core's row without mismatch stands beside them. The drawn
core takes its layout from build/layout/sar_core.gds, so the ratio bench runs on its extraction,
while every other block is simulated as its schematic. `make crossings` builds the layout and runs
every bench at every crossing on two cores into build/crossings. It is not part of `make check`.
The whole run took 76 minutes on a loaded machine, most of it in the four cds runs (13 to 15
minutes each) and the 84 ratio runs (about a minute each).

.. list-table::
   :header-rows: 1
   :widths: 16 24 16 44

   * - Block
     - Bench
     - Netlist
     - Rows
   * - Termination
     - termination
     - schematic
     - termination_low_in, termination_range
   * - Preamp
     - preamp_step, preamp_loop
     - schematic
     - settle_gain1, settle_gain10, phase_margin_gain1, phase_margin_gain10, preamp_reset_margin
   * - CDS
     - cds
     - schematic
     - cds_vzero_low, cds_vzero_high, cds_headroom, cds_ghost, cds_ladder
   * - Comparator
     - comparator
     - schematic
     - comparator_time_005, _030 and _059, comparator_wrong
   * - DAC and trim
     - ratio
     - extracted core, schematic termination
     - core_ratio, dac_ratio and dac_ratio_spare (20 samples)

Results
-------

Every figure in the table comes from `make crossings` (termination, preamp_loop, cds and comparator
on the schematics, ratio on the extracted core with the DAC's earlier delay cell, see below),
except the two preamp_step rows, which come from the deck with the macro as VP's load (below). A DAC cell gives the range over the mismatch samples that finished.

.. list-table::
   :header-rows: 1
   :widths: 22 12 16 16 18 16

   * - Row (bench)
     - Limit
     - ff_hot_low
     - ss_cold_typ
     - ss_cold_bcs
     - ff_hot_wcs
   * - termination_low_in (termination)
     - <= 5 %
     - 1.22, met
     - 1.35, met
     - 1.35, met
     - 0.77, met
   * - termination_range (termination)
     - <= 5 %
     - 1.22, met
     - 1.35, met
     - 1.35, met
     - 1.09, met
   * - settle_gain1 (preamp_step)
     - <= 300 uV
     - 40.1, met
     - 68.4, met
     - 72.0, met
     - 14.8, met
   * - settle_gain10 (preamp_step)
     - <= 300 uV
     - 112.8, met
     - 138.8, met
     - 123.3, met
     - 113.1, met
   * - phase_margin_gain1 (preamp_loop)
     - >= 60 deg
     - 64.9, met
     - 64.8, met
     - 64.1, met
     - 65.4, met
   * - phase_margin_gain10 (preamp_loop)
     - >= 60 deg
     - 79.8, met
     - 82.0, met
     - 81.5, met
     - 80.2, met
   * - preamp_reset_margin (preamp_loop)
     - >= 45 deg
     - 57.0, met
     - 46.6, met
     - **44.2, missed**
     - 62.1, met
   * - cds_vzero_low, cds_vzero_high (cds)
     - 25 to 39.4 mV
     - 35.3, met
     - 30.3, met
     - 32.1, met
     - 32.2, met
   * - cds_headroom (cds)
     - >= 20 mV
     - 23.9, met
     - 28.4, met
     - 26.6, met
     - 27.2, met
   * - cds_ghost (cds)
     - <= 0.25 LSB
     - 0.007, met
     - 0.025, met
     - 0.031, met
     - 0.004, met
   * - cds_ladder (cds)
     - <= 3 uA
     - 2.83, met
     - 2.60, met
     - 2.89, met
     - 2.32, met
   * - comparator_time_005, _030, _059 (comparator)
     - <= 20 ns
     - 0.90, met
     - 2.29, met
     - 2.29, met
     - 0.61, met
   * - comparator_wrong (comparator)
     - 0
     - 0, met
     - 0, met
     - 0, met
     - 0, met
   * - core_ratio (ratio, no mismatch)
     - -4.2 to 4.2 %
     - -0.018, met
     - -0.033, met
     - -0.278, met
     - -0.209, met
   * - dac_ratio (ratio, 20 samples)
     - -4.2 to 4.2 %
     - -0.068 to 0.029, met
     - **-0.075 to 0.016 in 18 runs, not measured**
     - **-0.322 to -0.206 in 19 runs, not measured**
     - -0.244 to -0.157, met
   * - dac_ratio_spare (ratio, 20 samples)
     - >= 4 codes
     - 30, met
     - **30 in 18 runs, not measured**
     - **28 in 19 runs, not measured**
     - 29, met

The comparator's three decision times lie within 0.02 ns of each other at every crossing, so the
table gives the longest. The trim step is 0.102 to 0.111% and the best code 32 to 35 over every
DAC run. The DAC rows come from the trim array as it was before its banks' tracks were redrawn
(design notes, Layout); the crossings have not been run on the present core.

Preamp settling with the macro as its load
------------------------------------------

preamp_step loads VP with the whole macro, the CDS in its track phase and the sensor's follower on
IN. Two more crossings were added for it, ff_cold (ff, 1.32 V, -40 C, bcs passives; ff_hot at
-40 C) and ss_hot_high (ss, 1.32 V, 85 C, wcs passives; ss_hot at 1.32 V). Only preamp_step has
been run at those two; `make crossings` now includes them for every bench.

With the circuits as they were before its fixes (design notes, Preamplifier) and the channel
decks' 1 TOhm rshunt, the deck missed settle_gain10 at ff_hot_low (1524 uV), gave 182 uV at
ss_hot_high, where two errors of opposite sign cancelled, and found no operating point at ff_cold.
With its present solver settings the old circuits gave 187 uV at ss_hot_high and stopped at ff_cold
(operating point) and at ff_hot_low ('timestep too small' 1.1 ns after the first clock edge). With the present circuits and deck
(`signoff sim signoff/crossings.toml preamp_step`, schematic):

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Row
     - ff_hot_low
     - ss_cold_typ
     - ss_cold_bcs
     - ff_hot_wcs
     - ff_cold
     - ss_hot_high
   * - settle_gain1 (uV)
     - 40.1
     - 68.4
     - 72.0
     - 14.8
     - 48.5
     - 82.4
   * - settle_gain10 (uV)
     - 112.8
     - 138.8
     - 123.3
     - 113.1
     - 99.7
     - 282.9

At ss_hot_high VP overshoots by 13 mV after slewing, and the boosters bring it back with a time
constant of about 70 ns (scratch run with the booster nodes saved). The preamp alone, with 0.85 pF
on VP, settles to 51 uV there, so the small margin comes with the macro's load.

Reset-mode margin of the preamp
--------------------------------

The preamp's loop in reset, with C_pre on VP, has 44.2 deg of phase margin at ss_cold_bcs against
45 deg (preamp_loop, schematic), so preamp_reset_margin is missed there. The capacitors set it. We
ran the same bench at ss, 1.08 V and -40 C with the resistor and capacitor corners set apart
(scratch corners). The margin was 48.7 deg with wcs capacitors and resistors (ss_cold), 46.6 deg
with typical passives, 44.2 deg with bcs capacitors and wcs resistors, and 48.7 deg with bcs
resistors and wcs capacitors. The reset-mode crossover rises from 28.4 to 32.5 MHz as the MIM
capacitors go from wcs to bcs. At the sign-off corners the margin is 54.2 deg (tt), 48.7 deg
(ss_cold), 57.6 deg (ss_hot) and 58.6 deg (ff_hot). ss_cold is the sign-off's worst corner for this
row, but the slow transistors with bcs capacitors are 4.5 deg worse. The amplify-mode margins move
by under 1.5 deg over the same sweep.

Ratio bench at the cold crossings
---------------------------------

Three of the 80 mismatch runs of the ratio bench stopped with 'timestep too small' (ss_cold_typ
samples 9 and 12, ss_cold_bcs sample 12), so dac_ratio and dac_ratio_spare are not measured at
those two corners. The 77 runs that finished are far inside both rows. All three stops fell
13.39 ns into an edge of the clock source, at 169.6, 638.4 and 1107.1 ns, which is just after the
bench's pacing breakpoints (9.6 to 12.4 ns into each edge). The pacing was centred on the clock
inverter's switching at about 10 ns into the edge. In scratch copies of the nominal decks (first
300 ns, clock nets saved), the clock inverter crossed half the supply 13.6 to 13.8 ns into the edge
at ss_cold_typ and ss_cold_bcs, and the DAC's local clocks followed up to 16.5 ns. At ff_hot_low
and ff_hot_wcs the inverter crossed at 11.0 to 11.7 ns. At the cold crossings the pacing ends
before the clock switches. We added a third pacing source (breakpoints 12.8 to 14.0 ns into each
edge) to a scratch copy of each stopped run, and all three ran to the end, with ratio errors of
-0.042, -0.012 and -0.227% and 29 to 31 spare codes. At ss_cold itself the same bench and the
same 20 seeds finished every run (-0.158 to -0.069%, 30 codes spare, scratch run). The bench's
pacing now reaches 15.6 ns into each edge, with four sources. The crossings have not been run again
with it.

The DAC's phases now open on its local clock through two dlygate4sd3 cells, where one dlygate4sd1
on CLK served in the runs above, and the drawn core changed with them. On that core the ratio bench
gave -0.033% at ff_hot_low, -0.032% at ss_cold_typ, -0.285% at ss_cold_bcs and -0.221% at
ff_hot_wcs without mismatch, with 28 to 31 codes spare. Samples 1 to 12 at ss_cold_typ and
ss_cold_bcs all finished on it, the three stopped seeds included, with -0.329 to +0.027% and 28 to
31 codes spare (`signoff sim` of signoff/crossings.toml, extracted). Samples 13 to 20 and the two
other crossings have not been run with mismatch on that core.

Since then the DAC's two delay cells and the comparator's six have been replaced by one slow or
current-starved stage each (design notes, DAC and CDS and comparator). The crossings have not been
run on that version: every figure in this file comes from the DAC and comparator with the kit's
delay cells.

Other rows
----------

Every other row is met at every crossing. The smallest margins are:

- settle_gain10 at ss_hot_high, 282.9 uV against 300 uV (below).
- preamp_reset_margin at ss_cold_typ, 46.6 deg against 45 deg.
- cds_ladder at ss_cold_bcs, 2.89 uA against 3 uA. The bcs poly resistors lower the ladder's
  resistance, and the current rises from 2.60 uA (ss_cold_typ).
- cds_headroom at ff_hot_low, 23.9 mV against 20 mV.
