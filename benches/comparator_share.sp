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
* rshunt (1 TOhm from every node to ground) lets the operating point converge at ss_cold
.options method=gear reltol=1e-4 rshunt=1e12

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
* Breakpoints 0.4 ns apart from 1.2 ns before to 1.6 ns after each crossing of either clock
* inverter (10 ns into each source edge), so that no step spans the DAC's clocked logic, and on
* to 3.6 ns after the comparator's, where the latch and SR latch switch.
Vpace_early pace_early 0 pulse(0 1 12.8n 0.4n 0.4n 0.4n {tclk/2})
Rpace_early pace_early 0 1k
Vpace_late pace_late 0 pulse(0 1 14.4n 0.4n 0.4n 0.4n {tclk/2})
Rpace_late pace_late 0 1k
Vpace_comp_early pace_comp_early 0 pulse(0 1 {12.8n+shift} 0.4n 0.4n 0.4n {tclk/2})
Rpace_comp_early pace_comp_early 0 1k
Vpace_comp_late pace_comp_late 0 pulse(0 1 {14.4n+shift} 0.4n 0.4n 0.4n {tclk/2})
Rpace_comp_late pace_comp_late 0 1k
Vpace_comp_tail pace_comp_tail 0 pulse(0 1 {16.4n+shift} 0.4n 0.4n 0.4n {tclk/2})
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
Vcomp_en comp_en_src 0 {vdd*armed}
Xb5 comp_en comp_en_src vdd 0 sg13g2_buf_1
Vtrim5 trim5 0 {vdd}
Vtrim_lo trim_lo 0 0

* DAC AND COMPARATOR
Xdac vref lvl clk bit charge share clear dac_en done vdd trim_lo trim_lo trim_lo trim_lo trim_lo vdd 0 dac
Xcomp held lvl clk_comp comp_en decision done nbias vdd 0 comparator
Cwire lvl 0 4f
Xnext decision_load decision vdd 0 sg13g2_buf_1

* HELD INPUT
* Each level is applied on the held side, delta from C_L's settled level, before the share that
* builds it
Vheld held_src 0 pwl(0 {level1+delta1} {2*tclk} {level1+delta1} {2*tclk+10n} {level2+delta2}
+ {3*tclk} {level2+delta2} {3*tclk+10n} {level3+delta3})
Rheld held_src held 1k
Cheld held 0 1p

.ic v(decision)=0 v(xcomp.outb)={vdd}
.save v(lvl) v(held) v(clk) v(clk_comp) v(decision) v(done)

.control
* Each run opens a new plot, so the state kept across runs is held in shell variables.
let vhalf = vsupply/2
set vhalf = "$&vhalf"
set period = 156.25e-9

* SETTLED LEVELS
* With the comparator idle, the level on C_L 2 ns before and 40 ns after each opening of the
* share switch; the held side is then placed relative to the settled level.
tran 1n 625n
let step = 0
let tfrom = 1.5*$period - 20e-9
meas tran topen when v(clk)=$vhalf fall=1 from=$&tfrom
let tbefore = topen - 2e-9
let tsettled = topen + 40e-9
meas tran vbefore find v(lvl) at=$&tbefore
meas tran vsettled find v(lvl) at=$&tsettled
alterparam level1 = $&vsettled
let step = max(step, abs(vsettled - vbefore))
let tfrom = 2.5*$period - 20e-9
meas tran topen when v(clk)=$vhalf fall=1 from=$&tfrom
let tbefore = topen - 2e-9
let tsettled = topen + 40e-9
meas tran vbefore find v(lvl) at=$&tbefore
meas tran vsettled find v(lvl) at=$&tsettled
alterparam level2 = $&vsettled
let step = max(step, abs(vsettled - vbefore))
let tfrom = 3.5*$period - 20e-9
meas tran topen when v(clk)=$vhalf fall=1 from=$&tfrom
let tbefore = topen - 2e-9
let tsettled = topen + 40e-9
meas tran vbefore find v(lvl) at=$&tbefore
meas tran vsettled find v(lvl) at=$&tsettled
alterparam level3 = $&vsettled
let step = max(step, abs(vsettled - vbefore))
let step_uv = step*1e6
set step_uv = "$&step_uv"
alterparam armed = 1

* TRIP LEVELS
* Six halvings of a 4 mV window at each level with the two clocks aligned, to 62 uV
set low1 = -2e-3
set high1 = 2e-3
set low2 = -2e-3
set high2 = 2e-3
set low3 = -2e-3
set high3 = 2e-3
set tworst = 0
let k = 0
while k lt 6
  let middle = ($low1 + $high1)/2
  alterparam delta1 = $&middle
  let middle = ($low2 + $high2)/2
  alterparam delta2 = $&middle
  let middle = ($low3 + $high3)/2
  alterparam delta3 = $&middle
  set k = "$&k"
  reset
  tran 1n 625n
  let tworst = $tworst
  let middle = ($low1 + $high1)/2
  let tfrom = 1.5*$period - 20e-9
  let tread = 1.5*$period + 60e-9
  meas tran tck when v(clk_comp)=$vhalf fall=1 from=$&tfrom
  meas tran tdn when v(done)=$vhalf rise=1 from=$&tfrom to=$&tread
  meas tran vout find v(decision) at=$&tread
  let tworst = max(tworst, tdn - tck)
  if vout gt $vhalf
    set high1 = "$&middle"
  else
    set low1 = "$&middle"
  end
  let middle = ($low2 + $high2)/2
  let tfrom = 2.5*$period - 20e-9
  let tread = 2.5*$period + 60e-9
  meas tran tck when v(clk_comp)=$vhalf fall=1 from=$&tfrom
  meas tran tdn when v(done)=$vhalf rise=1 from=$&tfrom to=$&tread
  meas tran vout find v(decision) at=$&tread
  let tworst = max(tworst, tdn - tck)
  if vout gt $vhalf
    set high2 = "$&middle"
  else
    set low2 = "$&middle"
  end
  let middle = ($low3 + $high3)/2
  let tfrom = 3.5*$period - 20e-9
  let tread = 3.5*$period + 60e-9
  meas tran tck when v(clk_comp)=$vhalf fall=1 from=$&tfrom
  meas tran tdn when v(done)=$vhalf rise=1 from=$&tfrom to=$&tread
  meas tran vout find v(decision) at=$&tread
  let tworst = max(tworst, tdn - tck)
  if vout gt $vhalf
    set high3 = "$&middle"
  else
    set low3 = "$&middle"
  end
  set tworst = "$&tworst"
  let k = $k + 1
end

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
    tran 1n 625n
    let wrong = $wrong
    let tread = 1.5*$period + 60e-9
    meas tran vout find v(decision) at=$&tread
    if $sign*(vout - $vhalf) lt 0
      let wrong = wrong + 1
    end
    let tread = 2.5*$period + 60e-9
    meas tran vout find v(decision) at=$&tread
    if $sign*(vout - $vhalf) lt 0
      let wrong = wrong + 1
    end
    let tread = 3.5*$period + 60e-9
    meas tran vout find v(decision) at=$&tread
    if $sign*(vout - $vhalf) lt 0
      let wrong = wrong + 1
    end
    set wrong = "$&wrong"
  end
end

let trip = 0
let trip = max(trip, abs($low1 + $high1)/2)
let trip = max(trip, abs($low2 + $high2)/2)
let trip = max(trip, abs($low3 + $high3)/2)
let trip_uv = trip*1e6
let tworst_ns = $tworst*1e9
echo "share_step_uv = $step_uv"
echo "share_trip_uv = $&trip_uv"
echo "share_wrong_decisions = $wrong"
echo "share_tdec_ns = $&tworst_ns"
.endc
.end
