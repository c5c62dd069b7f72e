DAC capacitance on the drawn core: C_L with its comparator and C_R against the level, trim code 32
.include ../circuits/sar_core.spice
.include ../circuits/termination.spice

* rshunt (1 TOhm from every node to ground) lets the operating points converge at ss_cold; it adds
* no imaginary part to the admittances that give the capacitances
.options rshunt=1e12

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Ibias vdd ibias {ibias}
Rbias vdd ibias 10meg
Vterm term_src 0 0.5
Rterm term_src term 10k
Xterm term ibias nbias vdd 0 termination

* HOLD STATE
* The retiming flip-flops take no clock edge here, so their state at the operating point is set by
* leakage. With the clock high the charge and clear gates, which take the inverted clock, are off
* whatever they hold. The share switch may be on, but C_R and C_L are driven together, so it carries
* no current.
Vclk clk 0 {vdd}
Vlow low 0 0
Vtrim5 trim5 0 {vdd}

* DRAWN CORE
* The comparator's other input sits at the level, as at a decision near balance. C_R and C_L are
* driven together, so the off share switch between them carries no current.
Xcore held lvl vref clk low low low low low decision done trim5 low low low low low ibias vdd 0 sar_core
Vl lvl 0 dc 0.3 ac 1
Vr xcore.xdac.rtop 0 dc 0.3 ac 1
Vheld held 0 dc 0.3

.control
let w = 2*pi*1e6
let cl_low = 1e9
let cl_high = 0
let ratio_low = 10
let ratio_high = 0
foreach mv 0 50 100 150 200 250 300 350 400 450 500 550 600
  let v = $mv/1000
  alter vl dc = v
  alter vr dc = v
  alter vheld dc = v
  ac lin 1 1meg 1meg
  let cl = -imag(i(vl))/w
  let cr = -imag(i(vr))/w
  let ratio = cl/cr
  let cl_ff = 1e15*cl
  let cr_ff = 1e15*cr
  let ratio_v = ratio
  echo "cl_$mv = $&cl_ff"
  echo "cr_$mv = $&cr_ff"
  echo "ratio_$mv = $&ratio_v"
  if cl_ff < cl_low
    let cl_low = cl_ff
  end
  if cl_ff > cl_high
    let cl_high = cl_ff
  end
  if ratio_v < ratio_low
    let ratio_low = ratio_v
  end
  if ratio_v > ratio_high
    let ratio_high = ratio_v
  end
end
let cl_swing_ff = cl_high - cl_low
let ratio_swing_pct = 100*(ratio_high - ratio_low)
* A share between V_R and V_L moves by (V_L - V_R)/4 per unit of ratio, and the trim removes only the
* mean ratio, so half the ratio's swing over the range, times VREF/4 (256 LSB), bounds a share's error
let share_error_lsb = (ratio_high - ratio_low)/2*256
echo "cl_swing_ff = $&cl_swing_ff"
echo "ratio_swing_pct = $&ratio_swing_pct"
echo "share_error_lsb = $&share_error_lsb"
.endc
.end
