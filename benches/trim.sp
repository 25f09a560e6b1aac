* zandla trim bench: DACs, mux and comparator working together

* supply and bias, with VGB's decoupling
.include spice/zandla.spice
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Xbias iref vgb vgb vgbs vgbs dsink vdd 0 bias
Xdec vgb vdd 0 decap

* clock and comparator enable
* The comparator is enabled in the second cycle of each bit only.
Vclk clk_source 0 pulse({vdd} 0 10n 0.1n 0.1n 9.9n 20n)
Rclk clk_source clk 50
Ven en 0 pulse(0 {vdd} 20.1n 0.1n 0.1n 19.9n 40n)

* codes, sel and swap
* They change just after a rising clock edge, one bit every 40 ns. As in TERM_CAL, the DAC
* that is not selected holds its last code.
Vgcode0 gcode0 0 pwl(0 0 160.2n 0 160.3n {vdd} 200.2n {vdd} 200.3n 0 240.2n 0 240.3n {vdd} 480.2n {vdd} 480.3n 0)
Vgcode1 gcode1 0 pwl(0 0)
Vgcode2 gcode2 0 pwl(0 0)
Vgcode3 gcode3 0 pwl(0 0 120.2n 0 120.3n {vdd})
Vgcode4 gcode4 0 pwl(0 {vdd} 120.2n {vdd} 120.3n 0)
Vgcode5 gcode5 0 pwl(0 {vdd} 80.2n {vdd} 80.3n 0 120.2n 0 120.3n {vdd} 480.2n {vdd} 480.3n 0 520.2n 0 520.3n {vdd})
Vdcode0 dcode0 0 pwl(0 0 280.2n 0 280.3n {vdd} 320.2n {vdd} 320.3n 0 360.2n 0 360.3n {vdd} 440.2n {vdd} 440.3n 0)
Vdcode1 dcode1 0 pwl(0 0 320.2n 0 320.3n {vdd} 360.2n {vdd} 360.3n 0 440.2n 0 440.3n {vdd})
Vdcode2 dcode2 0 pwl(0 0 280.2n 0 280.3n {vdd})
Vdcode3 dcode3 0 pwl(0 0)
Vdcode4 dcode4 0 pwl(0 {vdd})
Vdcode5 dcode5 0 pwl(0 {vdd} 280.2n {vdd} 280.3n 0 360.2n 0 360.3n {vdd} 400.2n {vdd} 400.3n 0)
Vsel sel 0 pwl(0 0 280.2n 0 280.3n {vdd} 480.2n {vdd} 480.3n 0 560.2n 0 560.3n {vdd} 600.2n {vdd} 600.3n 0)
Vswap swap 0 pwl(0 0 200.2n 0 200.3n {vdd} 280.2n {vdd} 280.3n 0 400.2n 0 400.3n {vdd} 480.2n {vdd} 480.3n 0 600.2n 0 600.3n {vdd})

* DACs as in zandla, the termination gates as load
Vhig vgbs vgbs_feed 0
XRoffg vgbs_feed vlog 0 rppd w=9e-6 l={dac_gate_offset}
Xdacg gcode0 gcode1 gcode2 gcode3 gcode4 gcode5 outg 0 vlog vdd 0 dac6n
Vhid vdd vdd_feed 0
XRoffd vdd_feed vhid 0 rppd w=9e-6 l={dac_drain_offset}
Xdacd dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 outd vhid dsink vdd 0 dac6
Cloadg outg 0 1p
Cloadd outd 0 1p

* replica models
* Each forces its current (125 uA gate, 250 uA drain) through a resistance set by
* the code. The gate replica crosses 200 ohm at code 40.3 and the drain replica at
* code 21.5, so codes 40, 41, 21 and 22 put 0.3 to 0.7 mV across the comparator.
Bgcode kg 0 V = (v(gcode0) > {vdd}/2) + 2*(v(gcode1) > {vdd}/2) + 4*(v(gcode2) > {vdd}/2)
+ + 8*(v(gcode3) > {vdd}/2) + 16*(v(gcode4) > {vdd}/2) + 32*(v(gcode5) > {vdd}/2)
Bdcode kd 0 V = (v(dcode0) > {vdd}/2) + 2*(v(dcode1) > {vdd}/2) + 4*(v(dcode2) > {vdd}/2)
+ + 8*(v(dcode3) > {vdd}/2) + 16*(v(dcode4) > {vdd}/2) + 32*(v(dcode5) > {vdd}/2)
Brr rr 0 V=v(vgb)-0.0125
Brg rg rr I = v(rg, rr)/(200 - 8*(v(kg) - 40.3))
Irg 0 rg 125u
Brefg refg 0 V=v(vgb)+0.0125
Vrt rt vdd 0.015
Brd rt rd I = v(rt, rd)/(200 + 2.4*(v(kd) - 21.5))
Ird rd 0 250u
Vrefd refd vdd -0.035

Xmux rg refg rd refd sel swap inp inn vdd 0 cal_mux
Xcmp inp inn clk en outp outn vdd 0 cmp_sa
Coutp outp 0 5f
Coutn outn 0 5f

.option method=gear reltol=1e-4

.control
set num_threads=1
save outg outd vlog vhid dsink inp inn outp outn vgb vdd i(Vhig) i(Vhid)
tran 0.02n 660n 0 0.1n

compose codes values 48 48 16 40 41 40 41 21 22 53 21 22 8 40 22 40
compose sels values 0 0 0 0 0 0 0 1 1 1 1 1 0 0 1 0
compose swaps values 0 0 0 0 0 1 1 0 0 0 1 1 0 0 0 1
let ok = 1
let dac_worst = 0
let mux_worst = 0
let errors = 0
let decide_worst = 0
let rises = 0
let falls = 0

* Each answer must hold from this long after the falling clock edge. flow/constraint.sdc gives cmp
* the same figure as its input delay on the falling edge, and a test holds the two equal.
let tdecide = 6.0n

* steady string ends, taken before the first checked bit
let vlog0 = 1e30
let vhid0 = 1e30
let vlod0 = 1e30
meas tran vlog0 find v(vlog) at=79n
meas tran vhid0 find v(vhid) at=79n
meas tran vlod0 find v(dsink) at=79n
let failed = (vlog0 gt 1e29) or (vhid0 gt 1e29) or (vlod0 gt 1e29)
if failed
  let ok = 0
end
let vgb0 = v(vgb)[0]
let vdd0 = v(vdd)[0]
let lsbg = vlog0/64
let lsbd = (vhid0 - vlod0)/64

let k = 2
while k < 16
  let code = codes[k]
  let tfire = 40n*k + 30n
  let tlate = tfire + tdecide
  let tnext = tfire + 10.5n
  let ag = 1e30
  let ad = 1e30
  let ap = 1e30
  let an = 1e30
  let qp = 1e30
  let qn = 1e30
  let rp = 1e30
  let rn = 1e30
  meas tran ag find v(outg) at=$&tfire
  meas tran ad find v(outd) at=$&tfire
  meas tran ap find v(inp) at=$&tfire
  meas tran an find v(inn) at=$&tfire
  meas tran qp find v(outp) at=$&tlate
  meas tran qn find v(outn) at=$&tlate
  meas tran rp find v(outp) at=$&tnext
  meas tran rn find v(outn) at=$&tnext
  let op = 1e30
  meas tran op find v(outp) at=$&tfire
  let failed = (ag gt 1e29) or (ad gt 1e29) or (ap gt 1e29) or (an gt 1e29)
  let failed = failed or (qp gt 1e29) or (qn gt 1e29) or (rp gt 1e29) or (rn gt 1e29) or (op gt 1e29)
  if failed
    let ok = 0
  end

  * DAC error from the ideal tap
  if sels[k]
    let error = abs(ad - vlod0 - code*lsbd)/lsbd
  else
    let error = abs(ag - vlog0 + code*lsbg)/lsbg
  end
  if error gt dac_worst
    let dac_worst = error
  end

  * settled comparator inputs from the replica models
  if sels[k]
    let replica = vdd0 + 0.015 - 250u*(200 + 2.4*(code - 21.5))
    let reference = vdd0 - 0.035
  else
    let replica = vgb0 - 0.0125 + 125u*(200 - 8*(code - 40.3))
    let reference = vgb0 + 0.0125
  end
  if swaps[k]
    let settledp = reference
    let settledn = replica
  else
    let settledp = replica
    let settledn = reference
  end
  let errp = abs(ap - settledp)*1e6
  let errn = abs(an - settledn)*1e6
  if errp gt mux_worst
    let mux_worst = errp
  end
  if errn gt mux_worst
    let mux_worst = errn
  end

  * answer held until the sampling edge and after it
  let expected = settledp gt settledn
  let wrong = ((qp gt vdd0/2) ne expected) or ((qn gt vdd0/2) eq expected)
  let wrong = wrong or ((rp gt vdd0/2) ne expected) or ((rn gt vdd0/2) eq expected)
  if wrong
    let errors = errors + 1
  end

  * decision time, from the falling clock edge until cmp is within 10% of VDD of its new answer
  * for good; an answer that repeats the last one leaves cmp still and has none
  let high = 0.9*vdd0
  let low = 0.1*vdd0
  let settled = 1e30
  if expected and (op lt high) and (rp gt high)
    meas tran settled when v(outp)=$&high rise=last from=$&tfire to=$&tnext
    let rises = rises + 1
  end
  if (not expected) and (op gt low) and (rp lt low)
    meas tran settled when v(outp)=$&low fall=last from=$&tfire to=$&tnext
    let falls = falls + 1
  end
  if settled lt 1e29
    let decide = (settled - tfire)*1e9
    if decide gt decide_worst
      let decide_worst = decide
    end
  end
  let k = k + 1
end

let ig = 1e30
let id = 1e30
meas tran ig avg i(Vhig) from=80n to=640n
meas tran id avg i(Vhid) from=80n to=640n
let failed = (abs(ig) gt 1e29) or (abs(id) gt 1e29)
if failed
  let ok = 0
end
let string_current = abs(ig)*1e6
if abs(id) gt abs(ig)
  let string_current = abs(id)*1e6
end

if ok
  echo "dac_settle_lsb = $&dac_worst"
  echo "mux_settle_uv = $&mux_worst"
  echo "cmp_errors = $&errors"
  echo "cmp_decision_ns = $&decide_worst"
  echo "cmp_rises = $&rises"
  echo "cmp_falls = $&falls"
  echo "string_ua = $&string_current"
  rusage totalcputime
else
  echo "trim bench: a measurement failed, no figures"
end
.endc

.end
