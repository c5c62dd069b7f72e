Comparator firing against the opening of the DAC's share switch
.include ../circuits/dac.spice
.include ../circuits/comparator.spice
.include ../circuits/termination.spice

.param tclk = 156.25n
.csparam overdrive = {0.25*vref/1024}
.param shift = 0 armed = 0
.param delta1 = 0 delta2 = 0 delta3 = 0
.param level1 = 0.3 level2 = 0.45 level3 = 0.225
.csparam vsupply = {vdd}
.options method=gear reltol=1e-4

* SUPPLIES, REFERENCE AND BIAS
Vdd vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 200
Cref vref 0 2p
Ibias vdd ibias {ibias}
Rbias vdd ibias 10meg
Vterm term_src 0 0.5
Rterm term_src term 10k
Xterm term ibias nbias vdd 0 termination

* CLOCKS
* The DAC and the comparator take their clocks from equal inverters on two sources, and the
* comparator's source is moved by shift, so its firing moves against the share switch's opening.
Vclk clk_src 0 pulse({vdd} 0 4n 20n 20n {tclk/2-20n} {tclk})
Xclk clk clk_src vdd 0 sg13g2_inv_1
Vclk_comp clk_comp_src 0 pulse({vdd} 0 {4n+shift} 20n 20n {tclk/2-20n} {tclk})
Xclk_comp clk_comp clk_comp_src vdd 0 sg13g2_inv_1

* PACING
* Breakpoints 0.4 ns apart from 9.6 to 15.6 ns into each source edge of either clock, where
* the clock inverters and the DAC's local clocks switch (about 10 ns into the edge at tt and
* 13.6 to 13.8 ns at ss_cold), so that no step spans the DAC's clocked logic.
Vpace_early pace_early 0 pulse(0 1 13.6n 0.4n 0.4n 0.4n {tclk/2})
Rpace_early pace_early 0 1k
Vpace_late pace_late 0 pulse(0 1 15.2n 0.4n 0.4n 0.4n {tclk/2})
Rpace_late pace_late 0 1k
Vpace_cold pace_cold 0 pulse(0 1 16.8n 0.4n 0.4n 0.4n {tclk/2})
Rpace_cold pace_cold 0 1k
Vpace_tail pace_tail 0 pulse(0 1 18.4n 0.4n 0.4n 0.4n {tclk/2})
Rpace_tail pace_tail 0 1k
Vpace_comp_early pace_comp_early 0 pulse(0 1 {13.6n+shift} 0.4n 0.4n 0.4n {tclk/2})
Rpace_comp_early pace_comp_early 0 1k
Vpace_comp_late pace_comp_late 0 pulse(0 1 {15.2n+shift} 0.4n 0.4n 0.4n {tclk/2})
Rpace_comp_late pace_comp_late 0 1k
Vpace_comp_cold pace_comp_cold 0 pulse(0 1 {16.8n+shift} 0.4n 0.4n 0.4n {tclk/2})
Rpace_comp_cold pace_comp_cold 0 1k
Vpace_comp_tail pace_comp_tail 0 pulse(0 1 {18.4n+shift} 0.4n 0.4n 0.4n {tclk/2})
Rpace_comp_tail pace_comp_tail 0 1k

* CONTROLS
* Clock 0 clears C_L and charges C_R to VREF, clock 1 charges it again, clock 2 charges it to
* ground; each shares in the high half after, so C_L holds 0.3, 0.45 and 0.225 V at the ends of
* the shares of clocks 1, 2 and 3.
Vclear clear_src 0 pwl(0 {vdd} {tclk+6n} {vdd} {tclk+6.1n} 0)
Vcharge charge_src 0 pwl(0 {vdd} {3*tclk+6n} {vdd} {3*tclk+6.1n} 0)
Vshare share_src 0 pwl(0 {vdd} {3*tclk+6n} {vdd} {3*tclk+6.1n} 0)
Vbit bit_src 0 pwl(0 {vdd} {2*tclk+6n} {vdd} {2*tclk+6.1n} 0)
Xb1 clear clear_src vdd 0 sg13g2_buf_1
Xb2 charge charge_src vdd 0 sg13g2_buf_1
Xb3 share share_src vdd 0 sg13g2_buf_1
Xb4 bit bit_src vdd 0 sg13g2_buf_1
Vdac_en dac_en 0 0
* enable rises while CLK is high
Vcomp_en comp_en_src 0 pwl(0 0 40n 0 41n {vdd*armed})
Xb5 comp_en comp_en_src vdd 0 sg13g2_buf_1
Vtrim5 trim5 0 {vdd}
Vtrim_lo trim_lo 0 0

* DAC AND COMPARATOR
Xdac vref lvl clk bit charge share clear dac_en done vdd trim_lo trim_lo trim_lo trim_lo trim_lo vdd 0 dac
Xcomp held lvl clk_comp comp_en decision done ibias vdd 0 comparator
Cwire lvl 0 4f
Xnext decision_load decision vdd 0 sg13g2_buf_1

* HELD INPUT
* Each level is applied on the held side, delta from C_L's settled level, before the share that
* builds it
Vheld held_src 0 pwl(0 {level1+delta1} {2*tclk} {level1+delta1} {2*tclk+10n} {level2+delta2}
+ {3*tclk} {level2+delta2} {3*tclk+10n} {level3+delta3})
Rheld held_src held 1k
Cheld held 0 1p

* START
* The DAC's booster and flip-flop nodes have no DC path, and the operating point failed at tt
* with or without rshunt or nodesets on them, so every run starts from zero volts (uic). The
* bias diode and the termination's gate filter start at the diode's level, which the first run
* measures.
.param nbias0 = 0.5
.ic v(ibias)={nbias0} v(nbias)={nbias0} v(xterm.f1)={nbias0} v(xterm.f2)={nbias0} v(xterm.f3)={nbias0}
.ic v(xterm.f4)={nbias0} v(xterm.f5)={nbias0} v(xterm.f6)={nbias0} v(xterm.f7)={nbias0}
.ic v(xterm.f8)={nbias0} v(xterm.f9)={nbias0} v(xterm.xc1.1)={nbias0}
.ic v(decision)=0 v(xcomp.outb)={vdd}
.save v(ibias) v(lvl) v(held) v(clk) v(clk_comp) v(decision) v(done)

.control
* Each run opens a new plot, so the state kept across runs is held in shell variables. A run
* that stops before its end, or a measure that fails, counts every decision that rests on it as
* wrong.
let vhalf = vsupply/2
set vhalf = "$&vhalf"
set period = 156.25e-9
set tstop = 625e-9
set failed = 0

* SETTLED LEVELS
* With the comparator idle, the level on C_L 2 ns before and 40 ns after each opening of the
* share switch; the held side is then placed relative to the settled level.
tran 1n $tstop 0 1n uic
let tend = 0
if length(time) gt 0
  let tend = time[length(time) - 1]
end
let failed = $failed + (tend lt $tstop*0.999)
let step = 0
let j = 1
while j le 3
  let topen = -1
  let vbefore = -1
  let vsettled = -1
  let tfrom = (j + 0.5)*$period - 20e-9
  meas tran topen when v(clk)=$vhalf fall=1 from=$&tfrom
  let tbefore = topen - 2e-9
  let tsettled = topen + 40e-9
  meas tran vbefore find v(lvl) at=$&tbefore
  meas tran vsettled find v(lvl) at=$&tsettled
  let failed = failed + (topen lt 0 or vbefore lt 0 or vsettled lt 0)
  alterparam level$&j = $&vsettled
  let step = max(step, abs(vsettled - vbefore))
  let j = j + 1
end
set failed = "$&failed"
let step_uv = step*1e6
set step_uv = "$&step_uv"
let nbias0 = -1
meas tran nbias0 find v(ibias) at=600e-9
let failed = failed + (nbias0 lt 0)
alterparam nbias0 = $&nbias0
set failed = "$&failed"
alterparam armed = 1

* TRIP LEVELS
* Seven halvings of an 8 mV window at each level with the two clocks aligned, to 62 uV
set window = 4e-3
set low1 = -$window
set high1 = $window
set low2 = -$window
set high2 = $window
set low3 = -$window
set high3 = $window
set tworst = 0
let k = 0
while k lt 7
  let middle = ($low1 + $high1)/2
  alterparam delta1 = $&middle
  let middle = ($low2 + $high2)/2
  alterparam delta2 = $&middle
  let middle = ($low3 + $high3)/2
  alterparam delta3 = $&middle
  set k = "$&k"
  reset
  tran 1n $tstop 0 1n uic
  let tend = 0
  if length(time) gt 0
    let tend = time[length(time) - 1]
  end
  let failed = $failed + (tend lt $tstop*0.999)
  let tworst = $tworst
  let upper = vector(3)
  let j = 1
  while j le 3
    let tfrom = (j + 0.5)*$period - 20e-9
    let tread = (j + 0.5)*$period + 60e-9
    let tck = -1
    let tdn = -1
    let vout = -1
    meas tran tck when v(clk_comp)=$vhalf fall=1 from=$&tfrom
    meas tran tdn when v(done)=$vhalf rise=1 from=$&tfrom to=$&tread
    meas tran vout find v(decision) at=$&tread
    let failed = failed + (tck lt 0 or tdn lt tck or vout lt 0)
    let tworst = max(tworst, tdn - tck)
    let upper[j - 1] = vout gt $vhalf
    let j = j + 1
  end
  let middle = ($low1 + $high1)/2
  if upper[0]
    set high1 = "$&middle"
  else
    set low1 = "$&middle"
  end
  let middle = ($low2 + $high2)/2
  if upper[1]
    set high2 = "$&middle"
  else
    set low2 = "$&middle"
  end
  let middle = ($low3 + $high3)/2
  if upper[2]
    set high3 = "$&middle"
  else
    set low3 = "$&middle"
  end
  set failed = "$&failed"
  set tworst = "$&tworst"
  let k = $k + 1
end

* A trip level at the edge of the window was not bracketed
let edge = abs($low1 + $window) lt 1e-9 or abs($high1 - $window) lt 1e-9
let edge = edge or abs($low2 + $window) lt 1e-9 or abs($high2 - $window) lt 1e-9
let edge = edge or abs($low3 + $window) lt 1e-9 or abs($high3 - $window) lt 1e-9
set edge = "$&edge"

* SHIFTED FIRINGS
* With the comparator's clock 2 ns early and 2 ns late, the held side 0.25 LSB either side of
* the trip level found with aligned clocks must give the same decision as there
set wrong = 0
foreach shift -2e-9 2e-9
  foreach sign 1 -1
    let od = $sign*overdrive
    let delta = ($low1 + $high1)/2 + od
    alterparam delta1 = $&delta
    let delta = ($low2 + $high2)/2 + od
    alterparam delta2 = $&delta
    let delta = ($low3 + $high3)/2 + od
    alterparam delta3 = $&delta
    alterparam shift = $shift
    reset
    tran 1n $tstop 0 1n uic
    let tend = 0
    if length(time) gt 0
      let tend = time[length(time) - 1]
    end
    let complete = tend ge $tstop*0.999
    let failed = $failed + (1 - complete)
    let wrong = $wrong
    let j = 1
    while j le 3
      let tread = (j + 0.5)*$period + 60e-9
      let vout = -1
      meas tran vout find v(decision) at=$&tread
      if complete and vout ge 0
        let wrong = wrong + ($sign*(vout - $vhalf) lt 0)
      else
        let wrong = wrong + 1
      end
      let j = j + 1
    end
    set failed = "$&failed"
    set wrong = "$&wrong"
  end
end

* RESULTS
* A failed run or an unbracketed trip level leaves every decision in doubt
let wrong = $wrong
if $failed gt 0 or $edge gt 0
  let wrong = 12
end
let trip = 0
let trip = max(trip, abs($low1 + $high1)/2)
let trip = max(trip, abs($low2 + $high2)/2)
let trip = max(trip, abs($low3 + $high3)/2)
let trip_uv = trip*1e6
let tworst_ns = $tworst*1e9
echo "share_step_uv = $step_uv"
echo "share_trip_uv = $&trip_uv"
echo "share_failed_runs = $failed"
echo "share_wrong_decisions = $&wrong"
if $failed eq 0
  echo "share_tdec_ns = $&tworst_ns"
end
.endc
.end
