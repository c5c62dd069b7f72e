# pulskip

pulskip is a hard macro for a hybrid readout IC under a Skipper CCD-in-CMOS sensor, on IHP SG13G2
(sg13_lv MOS, cap_cmim, rppd). Each copy is one pixel channel. It terminates the sensor's source
follower with 5 uA, amplifies the pedestal-to-signal step at gain 1 or 10, removes the pedestal by
correlated double sampling, and converts the result with a 10-bit serial charge-redistribution SAR
at 100 kS/s (64 clocks at 6.4 MHz). The serial DAC has two equal capacitors, C_R and C_L, and a
6-bit trim array that makes C_L equal C_R.

```
            VDD  VREF  IBIAS                         CLK
             |     |     |                            |
 IN ---+-----|-----|-----|----------------------------|----------------+
 (bump)|     |     |     |                            |                |
   termination  +--preamp (x1 / x10)--VP--CDS--top--comparator--comp---+--> controller (RTL)
   (5 uA sink)  |   C_IN, C_RANGE, C_FB     C_pre     |   ^            |     64-clock frame,
 INJ ---C_INJ---+                           C_samp    |   |            |     55-cycle LSB-first SAR
                                            V_RST     +--lvl--serial DAC (C_R, C_L, trim[5:0])
                                                                        |
                                       code[9:0], valid, frame <--------+
```

## Results

The figures below come from ngspice at the four corners of the specification: tt (1.2 V, 27 C),
ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C), from the last whole run
(`.ci/run` on a clean clone of commit 06388ba), which ended with SIGNOFF OPEN for
signoff/pulskip.toml (every failure on signoff/pending) and SIGNOFF PASS for signoff/sar_core.toml.
The ratio, trim_steps and DAC benches (dac_timing, dac_hold, dac_cl) simulate the extracted
sar_core. The channel decks and the termination, preamp, CDS and comparator benches simulate the
schematics. The worst corner is given.

| Row | Limit | Worst figure | Bench |
|---|---|---|---|
| Gain-10 slope for 1.1 mV steps at IN, trim code 11 (the DAC schematic's best code at tt), IN steps of 10 to 13 mV; holds on a trimmed channel, not at code 32 | 17.86 to 19.74 LSB | 18.89 LSB (tt) | gain10 |
| Power at 100 kS/s, termination and the controller's 10 uW budget included | 80 uW | 63.7 uW (tt) | gain10 |
| Termination current, IN 0.25 to 1.0 V | 5 uA within 5% | 2.1% (ss_hot) | termination |
| Preamp settling, gain 1, 600 ns after a full-range step, the macro as VP's load and the sensor's follower (below) on IN | 300 uV | 67 uV (tt) | preamp_step |
| Preamp settling, gain 10, the same load | 300 uV | 188 uV (ss_cold) | preamp_step |
| Phase margin, gain 1 | 60 deg | 62.4 deg (tt) | preamp_loop |
| Phase margin, gain 10 | 60 deg | 79.3 deg (ff_hot) | preamp_loop |
| Phase margin in reset, C_pre on VP (own row) | 45 deg | 48.7 deg (ss_cold) | preamp_loop |
| Gain-10 noise at IN, .noise estimate with CDS weighting plus kT/C | 110 uV | 105 uV (ff_hot) | noise |
| Noise, stretch | 55 uV | missed, 105 uV | noise |
| Comparator decision, 0.25 LSB at 0.05, 0.3, 0.59 V (own rows) | 20 ns | 8.94 ns (ss_cold) | comparator |
| Comparator offset sigma at 0.05, 0.3 and 0.59 V, 20 samples (own rows, reported) | 3 mV budget | over budget: 6.43, 5.21 and 5.21 mV (ff_hot), 5.47, 4.17 and 3.95 mV (tt) | comparator_offset |
| Change of comparator offset from 0.05 to 0.59 V, sigma of 20 samples (own row) | 3 mV | 2.09 mV (tt) | comparator_offset |
| Comparator decision unchanged with its clock 2 ns either side of the share switch's opening (own row) | 0 wrong | 0 of 12 at every corner | comparator_share |
| V_ZERO, comparator on the held node (own rows) | 25 to 39.4 mV | 30.0 to 37.8 mV | cds |
| Full-scale headroom below the top DAC level (own row) | 20 mV | 21.6 mV (ff_hot) | cds |
| Dark frame after a full-scale frame (own row) | 0.25 LSB | 0.052 LSB (ss_cold) | cds |
| C_samp track settling across the VP swing (own row) | 150 uV | missed, 248 uV (ss_cold) | cds_track |
| Held node droop over 55 clocks, zero scale (own row) | 0.25 LSB | missed, 1.09 LSB (ff_hot) | cds_droop |
| Held node droop over 55 clocks, full scale (own row) | 0.25 LSB | 0.13 LSB (ff_hot) | cds_droop |
| Negative rail 32 clocks after power-up, from its settled level (own row) | 10% | 2.24% (ss_cold) | cds_startup |
| DAC share settling at V_L = 0.45 V, drawn core (own row) | 146 uV | 1.23 uV (ss_cold) | dac_timing |
| DAC bit edge 5 ns either side of the rising edge, drawn core (own row) | 59 uV | 3.39 uV (ff_hot) | dac_timing |
| DAC bit edge 5 ns either side of the retiming falling edge moves the level, drawn core (own row) | at least 59 uV | 299503 uV (ss_hot) | dac_timing |
| Bench bit edges from the measured CLK crossings (own row) | at least 4 ns | 4.32 ns (ff_hot) | dac_timing |
| DAC hold on the drawn core: drift of C_L or C_R over 10 clocks, every switch off (own row) | 1 LSB | 0.58 LSB (ff_hot) | dac_hold |
| Largest gate voltage across an lv device of the DAC's boosters, ff_hot, drawn core (own row) | 1.32 V | missed, 1.67 V | dac_hold |
| Share level error from C_L/C_R's change over 0 to 0.6 V, drawn core (own row) | 0.12 LSB | missed, 0.47 LSB (ss_cold) | dac_cl |
| Untrimmed C_L to C_R ratio error, 20 mismatch samples a corner, drawn core | +-4.2% | -0.06 to +0.12%, all 80 runs | ratio |
| Trim codes spare at the nearer end, drawn core | 4 | 30 | ratio |
| Trim step, drawn core (own row, DR7) | 0.15% of C_R | 0.103 to 0.109%, all 80 runs | ratio |
| Largest step between adjacent trim codes, every code, drawn core, no mismatch (own row) | 0.15% of C_R | 0.127% (tt); 0.121 to 0.127% at the four corners | trim_steps |
| Steps between adjacent trim codes that do not raise C_L/C_R, drawn core (own row) | 0 | 0 of 63 at every corner | trim_steps |
| sar_core: DRC errors, LVS | 0, match | 0 errors, LVS match; 55827 um2 | sar_core.toml |
| sar_core: untrimmed ratio error on the extracted core, no mismatch (own row) | +-4.2% | +0.018 to +0.044%, best code 32 at the four corners | sar_core.toml |
| Channel at trim code 32: codes of four Inject levels rise (own row) | rising | rising at every corner | channel |
| Channel at trim code 32: distance from the fitted line (own row) | 3 LSB | missed, 3.2 LSB (ss_cold); 2.3 at tt, 2.6 at ss_hot, 1.2 at ff_hot | channel |
| One level above mid-scale in two frames (DR1) | same code | same code at every corner: 743 (tt), 738 (ss_cold), 739 (ss_hot), 746 (ff_hot) | channel_repeat |
| Gain-1 step at IN against the Inject line (own row) | 3 LSB | 0.35 LSB (tt) | channel_repeat |
| Channel at 12.8 MHz, stretch, trim code 32 | 3 LSB | missed, 5.5 LSB (tt), codes rising | channel_fast |

At tt the channel converts the four Inject levels (50, 190, 330 and 470 mV at gain 1, trim code 32)
to codes 141, 379, 624 and 864, and 0.4 V on Inject to 743 in two consecutive frames.

The settling rows assume the sensor's source follower of preamp_step: a thick-oxide NMOS of W/L
10/0.5 um on the 2.5 V sensor supply, carrying the termination's 5 uA, with 100 fF on IN. After a
step the termination's current relaxes over microseconds, and IN follows that change through the
follower's transconductance, ten times over at VP at gain 10, so the settling figures depend on the
follower. A weaker follower, 2/1 um at the same current, was seen to miss the gain-10 settling row
at ss, 1.32 V and 85 C (preamp_step with the follower changed, schematics).

The rows not met, and the parts of the specification not built yet, are listed with their reasons in
signoff/pending, which `make check` prints. The trim procedure, the real-number model and the
controller's benches and flow are not built yet, and the channel decks still simulate the DAC and
comparator schematics, not the extracted sar_core. The drawn comparator's wiring has been mended:
inside the extracted core it now decides right at 0.25 LSB with about 0.1 mV of offset (it had 5 to
7 mV, and kicked its input by 2 mV, design notes). On the drawn core the channel fails the 3 LSB fit
at its best trim code at tt, ss_hot and ss_cold, with the codes rising (channel deck with the
extracted sar_core at the trim code nearest C_L = C_R, bench runs made before the trim banks were
redrawn and the comparator's bias moved to the termination's diode, not repeated since), so the
linearity row is missed by the circuit as built, not only unmeasured. A probed frame on an earlier
step of the wiring showed the comparator's input stage, with about 45 fF of wiring on each output,
still recovering from the clear of C_L when it fires. Until the trim procedure exists, the channel
bench runs at trim code 32 and names its fit for that code, so the specification's linearity and
monotonicity rows, which hold at the procedure's code, stay open. The power figure adds the
controller's budgeted 10 uW, because d_cosim draws no current and the flow that would report the
controller's power is not built yet; IBIAS comes from its own bench supply, and the macro's share of
it is v(IBIAS) x IBIAS.

The CDS's bottom plates sample against VREF, and C_samp's top is tied to V_RST during the
pre-sample. The comparator takes its bias from the termination's diode (the IBIAS net), not from the
filtered gate that sets the termination current. With the bottom plates on the V_RST tap and the
comparator on the filtered gate, VP at gain 10 was still 0.6 to 1.7 mV from its final value 600 ns
after a full-range step, once the step bench carried the macro as VP's load (design notes).

The comparator fires about 7 ns after the falling clock edge, through one current-starved stage on
its own bias, once the DAC's share switch has dropped its charge on C_L, and resets at the rising
edge without the delay. The DAC's phases open about 1 ns after its local clock, through one slow
inverter. Each replaced a chain of kit delay cells whose staggered stages made every transient
take more time steps (design notes).

The whole-channel decks, the ratio and DAC decks, the comparator offset and share decks and the CDS
start-up deck carry pacing sources at bench level (four in the ratio deck, two elsewhere), which
place time-step breakpoints around every clock edge; the decks in which the comparator fires carry
three more around each firing. Without them ngspice stopped with 'timestep too
small' at a clock edge (design notes).

Six crossing corners that the sign-off leaves out (ff at 1.08 V and 85 C, ss at 1.08 V and -40 C
with typical and with bcs passives, ff at 1.32 V and 85 C with wcs passives, ff at 1.32 V and
-40 C, and ss at 1.32 V and 85 C) run outside CI with `make crossings`; doc/corners.rst records each
block's rows there. The last two have been run for the preamp's step bench only, whose smallest
margin is 282.9 uV against 300 uV at ss, 1.32 V and 85 C. The preamp's reset-mode margin is
missed at ss with bcs capacitors (44.2 against 45 deg), and three ratio runs at the cold crossings
stopped before the ratio deck's pacing was widened.

In the drawn core each trim bank's bottom plate runs on one track segment under its own units, with
its own switches and riser, and grounded shields stand between the rows, so that neighbouring banks
couple by under 0.1 fF against a 2.14 fF unit and the bits add in binary (trim_steps, above).

![sar_core layout](doc/sar_core.png)

## Use

Two commands cover normal work:

| Command | What it does |
|---|---|
| `make frame` | Converts one frame at the typical corner (0.33 V on Inject, gain 1) and prints the code |
| `make check` | The project's test command: the measurement tests, then `signoff run` on signoff/pulskip.toml and signoff/sar_core.toml, then the open items |

After VDD, VREF and IBIAS are up, RST_N must be held low with CLK running for at least 20 us
(128 clocks) before the first frame, and the first frame after power-up is to be discarded. The
termination's filtered gate, which biases the termination and the preamp, takes about 10 us to
settle. With the supplies ramped in 100 ns and reset released 0.9 us later, the first frame's code
was far off at every corner (0.19 V on Inject gave 0 at ss_cold, 131 at tt and 451 at ff_hot,
against about 375 in the frames after it), and after a 20 us ramp the first frame was right
(power-up runs of the channel deck, schematics). The controller marks the first frame valid
regardless. The channel benches hold reset for 32 clocks after an operating point, and even there
the first frame's held level sits up to 0.16 LSB below the later frames'.

The first frame after a change of the gain pin is to be discarded too. At tt, with the gain pin
switched from 1 to 10 between frames and the same input, the first frame at gain 10 read 8 LSB from
the next one, and the controller marked it valid (a copy of the channel deck with the gain switched
between frames, schematics, run outside CI). No row of the specification limits this error.

`make bench BENCH=ratio CORNER=ss_cold` runs one bench at one corner while designing. `make layout`
draws sar_core (build/layout/sar_core.gds) with Magic from layout/sar_core.tcl, and `make picture`
redraws doc/sar_core.png from it with KLayout ($PYTHON_EXE). `make crossings` runs the crossing
corners of doc/corners.rst, which `make check` leaves out.

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`).
It runs every bench of signoff/pulskip.toml at the corners of the specification, with fixed-seed
mismatch where a row asks for samples, and holds each figure to its limit. Only a run whose last
line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the
list of open items, signoff/pending. The configuration includes signoff/pulskip.limits.toml, an
unchanged copy of the locked limits. A second configuration, signoff/sar_core.toml, checks the drawn
core alone: DRC, LVS, extraction, its ratio on the extracted netlist at four corners, and a planted
layout fault. Everything else the checks use is installed by `.ci/run`: Icarus Verilog, ngspice and
Magic come with the design machines, pytest and numpy from PyPI.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | One hand-written subcircuit a block, and the analog top pulskip.spice with the controller's output buffers and estimated wire loads |
| rtl/ | The conversion controller, and the wrapper with one input and one output vector for ngspice's d_cosim |
| benches/ | Plain ngspice decks, one a bench, each printing its figures as `name = value` |
| layout/ | The Magic script that draws sar_core, its device tables, and the script that draws its picture |
| measure/ | The line fit, the CDS-weighted noise integration and the loop-margin extraction, with tests in tests/ |
| signoff/ | The two sign-off configurations, the crossing corners' configuration, the copied limits, and the open items |
| doc/ | Design review, design notes, the crossing corners, and a picture of the sar_core layout (made by `make picture`) |

## Run time

The last whole `.ci/run` on a clean clone (commit 06388ba), with an empty HOME and shared/ beside it
(read-only), took 2820 s (47 minutes) on 8 cores, against the plan's budget of about 25 minutes;
signoff/pulskip.toml spent 2742 s on its benches. ngspice's analysis time per run, with all cores
busy: channel (45 us, four frames after 32 clocks of warm-up) 731 to 817 s; gain10 731 s;
channel_fast 727 s; channel_repeat (35 us) 565 to 638 s; preamp_step (two whole macros) 140 to
177 s; ratio on the extracted core 29 s a sample on average (at most 32 s); dac_hold (three
extracted cores) 268 to 298 s; dac_timing 57 to 64 s. trim_steps (64 trim codes on the extracted
core) took about 9.5 minutes of wall time a corner, the CDS decks 2 to 7.5 minutes each, the
comparator offset samples under a minute each. signoff runs the benches in the order of the rows,
so the 80 ratio samples start beside the first channel decks and channel_repeat and channel_fast
start only after them; one 45 us channel deck, about 13 minutes, is the shortest that a whole run
can take. The sar_core configuration (DRC, LVS, extraction, its ratio at four corners and its
layout fault) took about 75 s. On a 2-core machine the same run would take about three hours.
