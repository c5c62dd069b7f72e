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

All figures below come from schematic simulations of the transistor-level blocks in ngspice
(no layout is drawn yet), at the four corners of the specification: tt (1.2 V, 27 C), ss_cold
(1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C). They are from the last whole
`signoff run signoff/pulskip.toml` (`.ci/run` on a clean clone of the commit that starts the C_samp
short from a falling-edge flip-flop). The worst corner is given.

| Row | Limit | Worst figure | Bench |
|---|---|---|---|
| Gain-10 slope for 1.1 mV steps at IN | 17.86 to 19.74 LSB | 18.81 LSB (tt) | gain10 |
| Power at 100 kS/s, termination and the controller's 10 uW budget included | 80 uW | 62.2 uW (tt) | gain10 |
| Termination current, IN 0.25 to 1.0 V | 5 uA within 5% | 2.1% (ss_hot) | termination |
| Preamp settling, gain 1, 600 ns after a full-range step | 300 uV | 130 uV (tt) | preamp_step |
| Preamp settling, gain 10 | 300 uV | 219 uV (ff_hot) | preamp_step |
| Phase margin, gain 1 | 60 deg | 62.4 deg (tt) | preamp_loop |
| Phase margin, gain 10 | 60 deg | 79.3 deg (ff_hot) | preamp_loop |
| Phase margin in reset, C_pre on VP (own row) | 45 deg | 48.7 deg (ss_cold) | preamp_loop |
| Gain-10 noise at IN, .noise estimate with CDS weighting plus kT/C | 110 uV | 105 uV (ff_hot) | noise |
| Noise, stretch | 55 uV | missed, 105 uV | noise |
| Comparator decision, 0.25 LSB at 0.05, 0.3, 0.59 V (own rows) | 20 ns | 2.29 ns (ss_cold) | comparator |
| Comparator offset sigma at 0.05 V, 19 to 20 samples (own row, reported) | 3 mV budget | 4.3 mV (ff_hot), 3.5 mV (tt): over budget | comparator_offset |
| Comparator offset sigma at 0.3 and 0.59 V (own rows, reported) | 3 mV budget | 3.6 mV (ff_hot): over budget; 2.5 mV at tt | comparator_offset |
| V_ZERO (own rows) | 25 to 39.4 mV | 26.9 to 31.9 mV | cds |
| Full-scale headroom below the top DAC level (own row) | 20 mV | 21.7 mV (ff_hot) | cds |
| Dark frame after a full-scale frame (own row) | 0.25 LSB | 0.042 LSB (ss_cold) | cds |
| C_samp track settling across the VP swing (own row) | 150 uV | 59 uV (ss_cold) | cds_track |
| Held node droop over 55 clocks, zero scale (own row) | 0.25 LSB | 0.20 LSB (ff_hot) | cds_droop |
| Held node droop over 55 clocks, full scale (own row) | 0.25 LSB | missed, 0.37 LSB (ff_hot) | cds_droop |
| DAC share settling at V_L = 0.45 V (own row) | 146 uV | 2.0 uV (ff_hot) | dac_timing |
| DAC bit edge 5 ns either side of the rising edge (own row) | 59 uV | 0.002 uV (ss_hot) | dac_timing |
| Untrimmed C_L to C_R ratio error, 20 mismatch samples a corner, DAC schematic | +-4.2% | 3.33% (ff_hot), all 80 runs | ratio |
| Trim codes spare at the nearer end | 4 | 7 (ff_hot) | ratio |
| Trim step, printed by the ratio bench (no row yet) | 0.15% of C_R | 0.132 to 0.135%, all 80 runs | ratio |
| Channel at trim code 32: codes of four Inject levels rise (reported) | rising | rising at every corner | channel |
| Channel at trim code 32: distance from the fitted line (reported) | 3 LSB | missed, 4.8 LSB (ss_cold), 3.2 LSB (ss_hot); 0.9 LSB at tt | channel |
| One level above mid-scale in two frames (DR1, reported) | same code | same code at every corner | channel_repeat |
| Gain-1 step at IN against the Inject line (reported) | 3 LSB | 0.86 LSB (tt) | channel_repeat |
| Channel at 12.8 MHz, stretch, trim code 32 | 3 LSB | missed, 12.4 LSB (tt), codes rising | channel_fast |

At tt the channel converts the four Inject levels (50, 190, 330 and 470 mV at gain 1, trim code 32)
to codes 147, 388, 632 and 873, and 0.4 V on Inject to 750 in two consecutive frames. One frame at
tt (`make frame`, 0.33 V on Inject) gave code 632 in a bench run before the C_samp short was moved;
the whole run does not include that deck, because no row uses it.

The rows not met, and the parts of the specification not built yet, are listed with their reasons
in signoff/pending, which `make check` prints. The trim procedure, the real-number model, the
controller's benches and flow, and the drawn core (sar_core) are not built yet. Until the trim
procedure exists, the channel bench runs at trim code 32 and names its fit for that code, so the
specification's linearity and monotonicity rows, which hold at the procedure's code, stay open.
The power figure adds the controller's budgeted 10 uW, because d_cosim draws no current and the
flow that would report the controller's power is not built yet; IBIAS comes from its own bench
supply, and the macro's share of it is v(IBIAS) x IBIAS.

The whole-channel decks and the ratio deck carry two pacing sources at bench level, which place
time-step breakpoints around every clock edge. Without them ngspice stopped with 'timestep too
small' at a clock edge (design notes).

## Use

Two commands cover normal work:

| Command | What it does |
|---|---|
| `make frame` | Converts one frame at the typical corner (0.33 V on Inject, gain 1) and prints the code |
| `make check` | The project's test command: the measurement tests, then `signoff run` on signoff/pulskip.toml and signoff/sar_core.toml, then the open items |

`make bench BENCH=ratio CORNER=ss_cold` runs one bench at one corner while designing, and `make
layout` draws sar_core (build/layout/sar_core.gds) with Magic from layout/sar_core.tcl.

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
| layout/ | The Magic script that draws sar_core, and its device tables |
| measure/ | The line fit, the CDS-weighted noise integration and the loop-margin extraction, with tests in tests/ |
| signoff/ | The two sign-off configurations, the copied limits, and the open items |
| doc/ | Design review, design notes, and a picture of the sar_core layout |

## Run time

The last whole `.ci/run` on a clean clone, with an empty HOME and shared/ beside it, took 83.8
minutes of wall time on 8 cores (5028 s), against the plan's budget of about 25 minutes. ngspice's
analysis time per run in it, with all cores busy: channel (45 us, four frames after 32 clocks of
warm-up) 2724 to 3022 s, gain10 2817 s, channel_fast 2442 s, channel_repeat (35 us) 1679 to 2061 s,
ratio 41 to 81 s a sample (comparator_offset's deck, which runs from a .control section, prints no
analysis time). On a 2-core machine the same run would take several hours.
