Comparator offset at three input levels
.include ../circuits/comparator.spice
.include ../circuits/termination.spice

.param span = 18m
.csparam vsupply = {vdd}

* SUPPLIES
Vdd vdd 0 {vdd}
Vaux aux 0 {vdd}

* BIAS
I1 aux ibias {ibias}
R1 aux ibias 10meg
Vterm tsrc 0 0.5
Rterm tsrc tin 1k
Xterm tin ibias nbias aux 0 termination

* CLOCK AND ENABLE
* The 20 ns edges carry extra corners between 40% and 60% so that the solver steps
* finely while the inverter switches; without them the kit MOS models stop with
* 'timestep too small' or flip the SR latch at a clock edge.
Vclk clkp 0 pwl(0 0 10n 0 68.125n 0 76.125n {0.4*vdd} 77.125n {0.45*vdd} 78.125n {0.5*vdd}
+ 79.125n {0.55*vdd} 80.125n {0.6*vdd} 88.125n {vdd} 146.25n {vdd} 154.25n {0.6*vdd}
+ 155.25n {0.55*vdd} 156.25n {0.5*vdd} 157.25n {0.45*vdd} 158.25n {0.4*vdd} 166.25n 0) r=10n
Xclk clk clkp aux 0 sg13g2_inv_1
Ven enp 0 pwl(0 0 15n 0 16n {vdd})
Xen en enp aux 0 sg13g2_buf_1

* PACING
* Breakpoints 0.4 ns apart from 0.8 ns before to 2 ns after the middle of each clock edge,
* where the clock inverter switches, so that no step spans the switching of the clocked gates.
* Without them a few samples stopped with 'timestep too small' at a clock edge.
Vpace_early pace_early 0 pulse(0 1 77.325n 0.4n 0.4n 0.4n 78.125n)
Rpace_early pace_early 0 1k
Vpace_late pace_late 0 pulse(0 1 78.925n 0.4n 0.4n 0.4n 78.125n)
Rpace_late pace_late 0 1k
* The latch fires about 7 ns after the falling edge of clk: breakpoints every 0.3 ns from 4.8 to
* 11.7 ns after it. Without them 16 of 80 samples stopped with 'timestep too small' at the firing,
* and with breakpoints 0.6 ns apart ff_hot sample 4 still stopped there once the comparator took its
* bias from the termination's diode; with these it finished.
Vpace_fire1 pace_fire1 0 pulse(0 1 82.925n 0.6n 0.6n 0.6n 156.25n)
Rpace_fire1 pace_fire1 0 1k
Vpace_fire2 pace_fire2 0 pulse(0 1 85.325n 0.6n 0.6n 0.6n 156.25n)
Rpace_fire2 pace_fire2 0 1k
Vpace_fire3 pace_fire3 0 pulse(0 1 87.725n 0.6n 0.6n 0.6n 156.25n)
Rpace_fire3 pace_fire3 0 1k
Vpace_fire4 pace_fire4 0 pulse(0 1 83.225n 0.6n 0.6n 0.6n 156.25n)
Rpace_fire4 pace_fire4 0 1k
Vpace_fire5 pace_fire5 0 pulse(0 1 85.625n 0.6n 0.6n 0.6n 156.25n)
Rpace_fire5 pace_fire5 0 1k
Vpace_fire6 pace_fire6 0 pulse(0 1 88.025n 0.6n 0.6n 0.6n 156.25n)
Rpace_fire6 pace_fire6 0 1k

* INPUTS
* Each level holds inp 18 mV below inn for two clocks, then ramps it 1.5 mV a clock. With 12 mV and
* 1 mV a clock, 3 of 80 samples had an offset beyond the ramp at some level and printed no value.
Vinp psrc 0 pwl(0 {0.05-span} 468.75n {0.05-span} 4218.75n {0.05+span} 4375n {0.05+span}
+ 4385n {0.3-span} 4687.5n {0.3-span} 8437.5n {0.3+span} 8593.75n {0.3+span}
+ 8603.75n {0.59-span} 8906.25n {0.59-span} 12656.25n {0.59+span})
Rinp psrc inp 10k
XCP inp 0 cap_cmim w=17.72u l=17.72u
Vinn nsrc 0 pwl(0 0.05 4375n 0.05 4385n 0.3 8593.75n 0.3 8603.75n 0.59)
Rinn nsrc inn 10k
XCN inn 0 cap_cmim w=30.5u l=30.5u

* DEVICE UNDER TEST
Xdut inp inn clk en out done ibias vdd 0 comparator

* NEXT STAGE
Xout outl out aux 0 sg13g2_buf_1
Xdone donel done aux 0 sg13g2_buf_1

* START
* The run starts from zero volts (uic), as the comparator bench does, whose operating point
* failed at ss_cold once the comparator had its delay chain. The bias diode and the termination's
* gate filter start at the diode's level, which a short first run measures.
.param nbias0 = 0.5
.ic v(ibias)={nbias0} v(nbias)={nbias0} v(xterm.f1)={nbias0} v(xterm.f2)={nbias0} v(xterm.f3)={nbias0}
.ic v(xterm.f4)={nbias0} v(xterm.f5)={nbias0} v(xterm.f6)={nbias0} v(xterm.f7)={nbias0}
.ic v(xterm.f8)={nbias0} v(xterm.f9)={nbias0} v(xterm.xc1.1)={nbias0}
.ic v(out)=0 v(xdut.outb)={vdd}
.options method=gear reltol=1e-4
.save v(ibias) v(out) v(inp) v(inn)

.control
tran 1n 200n uic
meas tran nbias0 find v(ibias) at=190e-9
alterparam nbias0 = $&nbias0
reset

tran 1n 12812.5n 0 10n uic

let period = 156.25e-9
let vhalf = vsupply/2
let complete = time[length(time) - 1] gt 12.81e-6
* Each level's 26 firings start one clock before its ramp. The first firing after a 0.25 or
* 0.29 V jump of the common mode came too soon at ss_cold: the input stage had not settled and
* the stale 1 voided the level.
compose start values 1 29 56
let bits = vector(26)
let found = vector(3)
let offsets = vector(3)
let level = 0
while level lt 3

* FIRINGS OF ONE LEVEL
  let j = 0
  while j lt 26
    let tread = (start[level] + j + 0.5)*period + 70e-9
    meas tran vread find v(out) at=$&tread
    let bits[j] = vread gt vhalf
    let j = j + 1
  end

* TRIP POINT
* The first firing with out = 1 and the one before it bracket the trip point, and
* their mean is taken. Any 1 before that firing or 0 after it voids the level.
  let first = -1
  let monotonic = 1
  let j = 0
  while j lt 26
    if bits[j] eq 1 and first lt 0
      let first = j
    end
    if bits[j] eq 0 and first ge 0
      let monotonic = 0
    end
    let j = j + 1
  end
  if complete and monotonic and first gt 0
    let t1 = (start[level] + first + 0.5)*period - 1e-9
    let t0 = t1 - period
    meas tran p1 find v(inp) at=$&t1
    meas tran n1 find v(inn) at=$&t1
    meas tran p0 find v(inp) at=$&t0
    meas tran n0 find v(inn) at=$&t0
    let offset = 500*(p1 - n1 + p0 - n0)
    let found[level] = 1
    let offsets[level] = offset
    if level eq 0
      echo "offset_005_mv = $&offset"
    end
    if level eq 1
      echo "offset_030_mv = $&offset"
    end
    if level eq 2
      echo "offset_059_mv = $&offset"
    end
  end
  let level = level + 1
end

* COMMON-MODE SHIFT
if found[0] and found[2]
  let shift = offsets[2] - offsets[0]
  echo "offset_shift_mv = $&shift"
end
.endc
.end
