Trim steps on the drawn core: C_L against C_R at every trim code, and the change from each code to the next
.include ../circuits/sar_core.spice
.include ../circuits/termination.spice

.param tclk=156.25n
.param tw={4*tclk}
.param t0={2*tw}
.param held_level=0.45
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

* CLOCK
Vclk clk_src 0 pulse({vdd} 0 0 20n 20n {tclk/2-20n} {tclk})
Xclk clk clk_src vdd 0 sg13g2_inv_1

* PACING
.include core_pacing.cir

* CONTROLS
* A window of four clocks for each code. Clock 0 clears C_L, and C_R takes VREF in the low halves of
* clocks 0 to 2 and shares it with C_L in the high halves of clocks 1 to 3, so C_L steps up three
* times from zero. The controls are retimed on the falling edge, so each one set in clock j acts in
* the low half of j and the high half of j + 1.
Vclear clear_src 0 pulse(0 {vdd} 2n 0.1n 0.1n {tclk} {tw})
Vcharge charge_src 0 pulse(0 {vdd} 2n 0.1n 0.1n {3*tclk} {tw})
Vshare share_src 0 pulse(0 {vdd} 2n 0.1n 0.1n {3*tclk} {tw})
Xb1 clear clear_src vdd 0 sg13g2_buf_1
Xb2 charge charge_src vdd 0 sg13g2_buf_1
Xb3 share share_src vdd 0 sg13g2_buf_1
Xb4 bit vdd vdd 0 sg13g2_buf_1
Ven en 0 0

* TRIM PINS
* The code is the window's number less two: two windows at code 0 charge every node from zero
Vt0 t0_src 0 pulse(0 {vdd} {t0+1*tw+1n} 1n 1n {1*tw-1n} {2*tw})
Vt1 t1_src 0 pulse(0 {vdd} {t0+2*tw+1n} 1n 1n {2*tw-1n} {4*tw})
Vt2 t2_src 0 pulse(0 {vdd} {t0+4*tw+1n} 1n 1n {4*tw-1n} {8*tw})
Vt3 t3_src 0 pulse(0 {vdd} {t0+8*tw+1n} 1n 1n {8*tw-1n} {16*tw})
Vt4 t4_src 0 pulse(0 {vdd} {t0+16*tw+1n} 1n 1n {16*tw-1n} {32*tw})
Vt5 t5_src 0 pulse(0 {vdd} {t0+32*tw+1n} 1n 1n {32*tw-1n} {64*tw})
Rt0 t0_src trim0 1k
Rt1 t1_src trim1 1k
Rt2 t2_src trim2 1k
Rt3 t3_src trim3 1k
Rt4 t4_src trim4 1k
Rt5 t5_src trim5 1k

* DRAWN CORE
Xcore held out vref clk bit charge share clear en decision done trim5 trim4 trim3 trim2 trim1 trim0 ibias vdd 0 sar_core
Vheld held 0 {held_level}

.save v(out)
.control
tran 1n 41.26u 0 10n uic

* C_L after each of the three shares of a window. With the share's kick k, each level is
* V(n+1) = a VR + (1 - a) V(n) + k, where a = C_R / (C_R + C_L), so the ratio of successive
* differences is 1 - a, free of k and of C_R's level, and C_L / C_R = (1 - a) / a.
let tc = 156.25e-9
let tw = 4*tc
let t0 = 2*tw
let ratio = vector(64)
let code = 0
let measured = 0
while code < 64
  let t1 = t0 + code*tw + 1.5*tc - 1e-9
  let t2 = t1 + tc
  let t3 = t2 + tc
  let v1 = -1
  let v2 = -1
  let v3 = -1
  meas tran v1 find v(out) at=$&t1
  meas tran v2 find v(out) at=$&t2
  meas tran v3 find v(out) at=$&t3
  if (v1 gt 0) and (v2 gt v1) and (v3 gt v2)
    let r = (v3 - v2)/(v2 - v1)
    let ratio[code] = r/(1 - r)
    let measured = measured + 1
  end
  let code = code + 1
end

* Steps between adjacent codes in % of C_R
let largest = -100
let smallest = 100
let nonpositive = 0
let code = 1
while code < 64
  let step = 100*(ratio[code] - ratio[code - 1])
  if step gt largest
    let largest = step
  end
  if step lt smallest
    let smallest = step
  end
  if step le 0
    let nonpositive = nonpositive + 1
  end
  let code = code + 1
end
let mean_step = 100*(ratio[63] - ratio[0])/63

* Only a run in which every code was measured prints figures
if measured eq 64
  let ratio_0 = 100*(ratio[0] - 1)
  let ratio_63 = 100*(ratio[63] - 1)
  echo "step_max_pct = $&largest"
  echo "step_min_pct = $&smallest"
  echo "nonpositive_steps = $&nonpositive"
  echo "step_mean_pct = $&mean_step"
  echo "error_code0_pct = $&ratio_0"
  echo "error_code63_pct = $&ratio_63"
  let code = 0
  while code < 64
    let value = 100*(ratio[code] - 1)
    echo "code $&code ratio error $&value %"
    let code = code + 1
  end
else
  echo "trim_steps: $&measured of 64 codes measured"
end
.endc
.end
