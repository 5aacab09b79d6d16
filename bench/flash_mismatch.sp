flash thresholds under mismatch, each comparator held on its threshold by a servo

.include ../ip/comparator.spice
.include ../ip/ladder.spice
.include ../ip/flash.spice

* supplies and references
vflash vdda 0 {vdd}
vbias vdd_b 0 {vdd}
vrefsrc refs 0 0.5
rref refs vrefp 10
cref vrefp 0 100p
* VCM as the bias block makes it, 600k to each rail with 1 pF
vcmsrc cms 0 {vdd/2}
rcm cms vcm 300k
ccm vcm 0 1p
ibias vdd_b ibias 10u

* clock, 0.3 ns edges through 50 ohm, rising at 10 ns + k T
vclk clks 0 pulse(0 {vdd} 9.85n 0.3n 0.3n 48.528n 97.65625n)
rclk clks clk 50

* the flash's clock buffer, ladder and comparators with its wire loads, each comparator on
* an input of its own so that all seven settle on their thresholds in one run
xclock vdda 0 clk ck flash_clock
xladder vdda 0 vrefp vcm ibias l0 l1 l2 l3 l4 l5 l6 ladder
xcmp1 vdda 0 ck qp1 qn1 l0 l6 d0 dn0 comparator
xcmp2 vdda 0 ck qp2 qn2 l1 l5 d1 dn1 comparator
xcmp3 vdda 0 ck qp3 qn3 l2 l4 d2 dn2 comparator
xcmp4 vdda 0 ck qp4 qn4 l3 l3 d3 dn3 comparator
xcmp5 vdda 0 ck qp5 qn5 l4 l2 d4 dn4 comparator
xcmp6 vdda 0 ck qp6 qn6 l5 l1 d5 dn5 comparator
xcmp7 vdda 0 ck qp7 qn7 l6 l0 d6 dn6 comparator
cwck ck 0 50f
cwl0 l0 0 10f
cwl1 l1 0 10f
cwl2 l2 0 10f
cwl3 l3 0 10f
cwl4 l4 0 10f
cwl5 l5 0 10f
cwl6 l6 0 10f

* servo: after each decision the input steps down if D is high and up if it is low. the
* step halves from 4 mV over eight clocks and then stays at 20 uV, so the input limit-cycles
* about the threshold. the window lies 12 to 30 ns after the rising edge, once the latch has
* decided, and the input settles long before the next edge.
vgate gate 0 pulse(0 1 22n 2n 2n 14n 97.65625n)
vstep step 0 pwl(0 4m 112.656n 4m 112.756n 2m 210.312n 2m 210.412n 1m 307.969n 1m 308.069n 0.5m
+ 405.625n 0.5m 405.725n 0.25m 503.281n 0.25m 503.381n 0.125m 600.938n 0.125m 601.038n 0.0625m
+ 698.594n 0.0625m 698.694n 0.03125m 796.250n 0.03125m 796.350n 0.02m 1382.188n 0.02m 1382.287n 4m
+ 1479.844n 4m 1479.944n 2m 1577.500n 2m 1577.600n 1m 1675.156n 1m 1675.256n 0.5m 1772.812n 0.5m
+ 1772.912n 0.25m 1870.469n 0.25m 1870.569n 0.125m 1968.125n 0.125m 1968.225n 0.0625m 2065.781n 0.0625m
+ 2065.881n 0.03125m 2163.438n 0.03125m 2163.537n 0.02m)
vcmi cmi 0 {vdd/2}

* comparators j and 8 - j share both their ladder taps, and each one's decision kicks the
* taps that the other reads. in the flash the partner decides the same way every clock, so
* comparators 1 to 4 are servoed first (edges 0 to 13) with 5 to 7 held low, and 5 to 7 then
* (edges 14 to 27) with 1 to 3 held high, each held input at its partner's threshold.
* comparator 4 reads l3 alone and is servoed throughout.
vfirst first 0 pwl(0 1 1319.531n 1 1320.531n 0)
vsecond second 0 pwl(0 0 1319.531n 0 1320.531n 1)
von on 0 1
.subckt servo D CM INP INN GATE STEP ACTIVE nominal=0 held=0
bstep 0 s i = v(GATE) * v(ACTIVE) * v(STEP) * (v(D) > v(CM) ? -1 : 1) / 16n
cs s 0 1
rs s 0 1t
bp p 0 v = v(CM) + (v(ACTIVE) * ({nominal} + v(s)) + (1 - v(ACTIVE)) * {held}) / 2
bn n 0 v = v(CM) - (v(ACTIVE) * ({nominal} + v(s)) + (1 - v(ACTIVE)) * {held}) / 2
* the quantizer sum node's source resistance and wire
rp p INP 10k
rn n INN 10k
cwp INP 0 20f
cwn INN 0 20f
.ends servo
xs1 d0 cmi qp1 qn1 gate step first servo nominal=-24m held=24m
xs2 d1 cmi qp2 qn2 gate step first servo nominal=-16m held=16m
xs3 d2 cmi qp3 qn3 gate step first servo nominal=-8m held=8m
xs4 d3 cmi qp4 qn4 gate step on servo nominal=0 held=0
xs5 d4 cmi qp5 qn5 gate step second servo nominal=8m held=-8m
xs6 d5 cmi qp6 qn6 gate step second servo nominal=16m held=-16m
xs7 d6 cmi qp7 qn7 gate step second servo nominal=24m held=-24m

.control
save v(clk) v(vdda) i(vflash) v(xladder.s) v(l0) v(l1) v(l2) v(l3) v(l4) v(l5) v(l6)
save v(qp1) v(qn1) v(qp2) v(qn2) v(qp3) v(qn3) v(qp4) v(qn4) v(qp5) v(qn5) v(qp6) v(qn6) v(qp7) v(qn7)
save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
save v(xcmp1.ts) v(xcmp2.ts) v(xcmp3.ts) v(xcmp4.ts) v(xcmp5.ts) v(xcmp6.ts) v(xcmp7.ts)
save v(xcmp1.tr) v(xcmp2.tr) v(xcmp3.tr) v(xcmp4.tr) v(xcmp5.tr) v(xcmp6.tr) v(xcmp7.tr)
save @m.xcmp1.xts.msky130_fd_pr__nfet_01v8[vdsat] @m.xcmp1.xtr.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcmp2.xts.msky130_fd_pr__nfet_01v8[vdsat] @m.xcmp2.xtr.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcmp3.xts.msky130_fd_pr__nfet_01v8[vdsat] @m.xcmp3.xtr.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcmp4.xts.msky130_fd_pr__nfet_01v8[vdsat] @m.xcmp4.xtr.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcmp5.xts.msky130_fd_pr__nfet_01v8[vdsat] @m.xcmp5.xtr.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcmp6.xts.msky130_fd_pr__nfet_01v8[vdsat] @m.xcmp6.xtr.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcmp7.xts.msky130_fd_pr__nfet_01v8[vdsat] @m.xcmp7.xtr.msky130_fd_pr__nfet_01v8[vdsat]
tran 0.5n 2671.719n
let period = 97.65625e-9
let supply = v(vdda)[0]
let half = supply/2
let sense = v(xladder.s)[0]
if abs(sense - 0.5) > 0.02
  echo "error: ladder current source off its operating point, s = $&sense V"
end

* threshold of each comparator: the mean sampled input over the last six edges of its
* phase, where the input must limit-cycle about it
let count = 6
let worst = 0
let j = 1
while j <= 7
  let ideal = (j - 4)*8e-3
  let last = 13
  if j > 4
    let last = 27
  end
  let first = last - count + 1
  let low = j - 1
  let high = 7 - j
  let diff = v(qp$&j) - v(qn$&j)
  let taps = v(l$&low) - v(l$&high)
  let sum = 0
  let tapsum = 0
  let ups = 0
  let k = first
  while k <= last
    let tk = 10e-9 + k*period
    let td = tk + 20e-9
    let xk = 10
    let rk = 10
    let dk = -10
    meas tran xk find diff at=$&tk > /dev/null
    meas tran rk find taps at=$&tk > /dev/null
    meas tran dk find v(d$&low) at=$&td > /dev/null
    if xk > 5 | rk > 5 | dk < -5
      echo "error: comparator $&j not measured at edge $&k"
    end
    let sum = sum + xk
    let tapsum = tapsum + rk
    if dk > half
      let ups = ups + 1
    end
    let k = k + 1
  end
  if ups = 0 | ups = count
    echo "error: comparator $&j did not settle on its threshold ($&ups high decisions of $&count)"
  end
  let threshold = sum/count
  let error_mv = (threshold - ideal)*1e3
  let offset_mv = (threshold - tapsum/count)*1e3
  echo "threshold_error_mv_$&j = $&error_mv"
  echo "offset_mv_$&j = $&offset_mv"
  if abs(error_mv) > worst
    let worst = abs(error_mv)
  end
  let j = j + 1
end
echo "worst_error_mv = $&worst"

* saturation margin of each preamplifier tail (s signal, r reference), with the clock low
* before the last edge, and the smallest over the whole run, kickback included
let ts1 = v(xcmp1.ts) - @m.xcmp1.xts.msky130_fd_pr__nfet_01v8[vdsat]
let tr1 = v(xcmp1.tr) - @m.xcmp1.xtr.msky130_fd_pr__nfet_01v8[vdsat]
let ts2 = v(xcmp2.ts) - @m.xcmp2.xts.msky130_fd_pr__nfet_01v8[vdsat]
let tr2 = v(xcmp2.tr) - @m.xcmp2.xtr.msky130_fd_pr__nfet_01v8[vdsat]
let ts3 = v(xcmp3.ts) - @m.xcmp3.xts.msky130_fd_pr__nfet_01v8[vdsat]
let tr3 = v(xcmp3.tr) - @m.xcmp3.xtr.msky130_fd_pr__nfet_01v8[vdsat]
let ts4 = v(xcmp4.ts) - @m.xcmp4.xts.msky130_fd_pr__nfet_01v8[vdsat]
let tr4 = v(xcmp4.tr) - @m.xcmp4.xtr.msky130_fd_pr__nfet_01v8[vdsat]
let ts5 = v(xcmp5.ts) - @m.xcmp5.xts.msky130_fd_pr__nfet_01v8[vdsat]
let tr5 = v(xcmp5.tr) - @m.xcmp5.xtr.msky130_fd_pr__nfet_01v8[vdsat]
let ts6 = v(xcmp6.ts) - @m.xcmp6.xts.msky130_fd_pr__nfet_01v8[vdsat]
let tr6 = v(xcmp6.tr) - @m.xcmp6.xtr.msky130_fd_pr__nfet_01v8[vdsat]
let ts7 = v(xcmp7.ts) - @m.xcmp7.xts.msky130_fd_pr__nfet_01v8[vdsat]
let tr7 = v(xcmp7.tr) - @m.xcmp7.xtr.msky130_fd_pr__nfet_01v8[vdsat]
let tquiet = 10e-9 + 27*period - 2e-9
let lowest = 10
foreach tail ts1 tr1 ts2 tr2 ts3 tr3 ts4 tr4 ts5 tr5 ts6 tr6 ts7 tr7
  let quiet = 10
  meas tran quiet find $tail at=$&tquiet > /dev/null
  if quiet > 5
    echo "error: $tail not measured"
  end
  let quiet_mv = quiet*1e3
  echo "tail_margin_mv_$tail = $&quiet_mv"
  if vecmin($tail) < lowest
    let lowest = vecmin($tail)
  end
end
let tail_margin_min_mv = lowest*1e3
echo "tail_margin_min_mv = $&tail_margin_min_mv"

* supply current over the last four clocks
let t1 = 10e-9 + 23*period
let t2 = 10e-9 + 27*period
let iflash = 1
meas tran iflash avg i(vflash) from=$&t1 to=$&t2 > /dev/null
if iflash > 0
  echo "error: flash supply current not measured"
end
let flash_idd_ua = -iflash*1e6
echo "flash_idd_ua = $&flash_idd_ua"
.endc

.end
