Comparator decision time, kickback and power at 0.25 LSB
.include ../circuits/comparator.spice
.include ../circuits/termination.spice

.param od = {0.25*vref/1024}
.param armed = 0
.param c0 = 0 c1 = 0 c2 = 0 c3 = 0 c4 = 0 c5 = 0
.csparam vsupply = {vdd}

* SUPPLIES
* The bias branch, drivers and input switches sit on their own supply so that
* VDD carries the comparator alone.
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
Ven enp 0 pulse(0 {vdd*armed} 483.75n 1n 1n 155.25n 625n)
Xen en enp aux 0 sg13g2_buf_1

* HELD INPUT
* inp floats on the CDS capacitors in series plus C_T; inn on C_L
Vinp psrc 0 pwl(0 {0.05+od*armed-c0} 781.25n {0.05+od*armed-c0} 791.25n {0.05-od*armed-c1}
+ 1406.25n {0.05-od*armed-c1} 1416.25n {0.3+od*armed-c2} 2031.25n {0.3+od*armed-c2} 2041.25n {0.3-od*armed-c3}
+ 2656.25n {0.3-od*armed-c3} 2666.25n {0.59+od*armed-c4} 3281.25n {0.59+od*armed-c4} 3291.25n {0.59-od*armed-c5})
Rinp psrc pdrv 1k
Vinn nsrc 0 pwl(0 0.05 1406.25n 0.05 1416.25n 0.3 2656.25n 0.3 2666.25n 0.59)
Rinn nsrc ndrv 1k

* NMOS switches with a gate boosted 0.6 V above VDD, as a bootstrapped switch would be,
* so that they settle at 0.59 V at ss_cold. The inn switch is three times wider to
* match the ratio of the held capacitances.
Vsw swg 0 pulse({vdd+0.6} 0 362.5n 30n 30n 315.625n 625n)
Rsw swg sw 1k
XSP pdrv sw inp 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSN ndrv sw inn 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

XCS inp joined cap_cmim w=23.04u l=23.04u
XCP joined 0 cap_cmim w=23.04u l=23.04u
XCT inp 0 cap_cmim w=6.97u l=6.97u
XCL inn 0 cap_cmim w=30.5u l=30.5u
* The joined plates have no DC path in the channel; 1 Tohm gives the operating point one.
Rjoined joined 0 1e12

* DEVICE UNDER TEST
Xdut inp inn clk en out done ibias vdd 0 comparator

* NEXT STAGE
Xout outl out aux 0 sg13g2_buf_1
Xdone donel done aux 0 sg13g2_buf_1

* START
* Runs start from zero volts (uic), with the bias diode and the termination's gate filter at the
* diode's level, which a short first run measures. The operating point of the comparator with its
* delay chain failed at ss_cold ('timestep too small'). The start needs a 1 ns first step: with 10 ns
* it failed at its first time point at tt and ff_hot. The largest step stays 10 ns.
.param nbias0 = 0.5
.ic v(ibias)={nbias0} v(nbias)={nbias0} v(xterm.f1)={nbias0} v(xterm.f2)={nbias0} v(xterm.f3)={nbias0}
.ic v(xterm.f4)={nbias0} v(xterm.f5)={nbias0} v(xterm.f6)={nbias0} v(xterm.f7)={nbias0}
.ic v(xterm.f8)={nbias0} v(xterm.f9)={nbias0} v(xterm.xc1.1)={nbias0}
.ic v(out)=0 v(xdut.outb)={vdd}
.options method=gear reltol=1e-4
.save v(ibias) v(clk) v(en) v(done) v(out) v(inp) v(inn) i(vdd)

.control
let period = 156.25e-9
let vhalf = vsupply/2

* BIAS RUN
tran 1n 200n uic
meas tran nbias0 find v(ibias) at=190e-9
alterparam nbias0 = $&nbias0
reset

* INJECTION RUN
* The switches leave slightly different charge on the two inputs. A first run with
* no overdrive and no firing measures that difference at each firing instant, and
* the second run subtracts it from the inp source.
tran 1n 3906.25n 0 10n uic
let i = 0
while i lt 6
  let tbefore = (4*i + 3.5)*period - 2e-9
  meas tran pb find v(inp) at=$&tbefore
  meas tran nb find v(inn) at=$&tbefore
  let offset = pb - nb
  alterparam c$&i = $&offset
  let i = i + 1
end
alterparam armed = 1
reset

* FIRING RUN
tran 1n 3906.25n 0 10n uic
let complete = time[length(time) - 1] gt 3.9e-6
let tdec = vector(6)
let wrong = 0
let kickp = 0
let kickn = 0
let odmin = 1
let i = 0
while i lt 6
  let sign = 1 - 2*(i - 2*floor(i/2))
  let tfire = (4*i + 3.5)*period
  let tfrom = tfire - 20e-9
  let tbefore = tfire - 2e-9
  let tafter = tfire + period - 3e-9
  let tread = tfire + 70e-9
  let tck = -1
  let tdn = -1
  meas tran tck when v(clk)=$&vhalf fall=1 from=$&tfrom
  meas tran tdn when v(done)=$&vhalf rise=1 from=$&tfrom to=$&tread
  meas tran pb find v(inp) at=$&tbefore
  meas tran pa find v(inp) at=$&tafter
  meas tran nb find v(inn) at=$&tbefore
  meas tran na find v(inn) at=$&tafter
  meas tran vout find v(out) at=$&tread
  if tck gt 0 and tdn gt tck
    let tdec[i] = tdn - tck
    if sign*(vout - vhalf) lt 0
      let wrong = wrong + 1
    end
  else
    let tdec[i] = -1
    let wrong = wrong + 1
  end
  let kickp = max(kickp, abs(pa - pb))
  let kickn = max(kickn, abs(na - nb))
  let odmin = min(odmin, sign*(pb - nb))
  let i = i + 1
end

* IDLE CLOCKS
* done must stay low in every clock where en is low
let spurious = 0
let k = 0
while k lt 25
  if k - 4*floor(k/4) ne 3
    let tmid = (k + 0.75)*period
    meas tran dmid find v(done) at=$&tmid
    if dmid gt vhalf
      let spurious = spurious + 1
    end
  end
  let k = k + 1
end

* POWER
meas tran iavg avg i(vdd) from=156.25e-9 to=3906.25e-9

let t005 = max(tdec[0], tdec[1])*1e9
let t030 = max(tdec[2], tdec[3])*1e9
let t059 = max(tdec[4], tdec[5])*1e9
let kinp = kickp*1e6
let kinn = kickn*1e6
let odmin_uv = odmin*1e6
let power = -vsupply*iavg*1e6
if complete
  if min(tdec[0], tdec[1]) gt 0
    echo "tdec_005_ns = $&t005"
  end
  if min(tdec[2], tdec[3]) gt 0
    echo "tdec_030_ns = $&t030"
  end
  if min(tdec[4], tdec[5]) gt 0
    echo "tdec_059_ns = $&t059"
  end
  echo "wrong_decisions = $&wrong"
  echo "spurious_fires = $&spurious"
  echo "kick_inp_uv = $&kinp"
  echo "kick_inn_uv = $&kinn"
  echo "overdrive_min_uv = $&odmin_uv"
  echo "comparator_uw = $&power"
end
.endc
.end
