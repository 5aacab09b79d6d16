switchbox, chopper and their drivers: on-resistance at the signal levels, sense gap and gate edges

.include hall_plate.spice

* supplies
vdda vdda 0 {vdd}
vlogic vddd 0 {vddd}

* phase divider outputs: logic levels with 0.2 ns edges through 1k, from phase 3 into
* phases 0, 1, 2, 3 and 0 again at 50 ns and then every 200 ns; the dc values hold a
* static phase for the resistance runs
vph0 ph0_s 0 dc {vddd} pwl(0 0 50n 0 50.2n {vddd} 250n {vddd} 250.2n 0 850n 0 850.2n {vddd})
vph1 ph1_s 0 dc 0 pwl(0 0 250n 0 250.2n {vddd} 450n {vddd} 450.2n 0)
vph2 ph2_s 0 dc 0 pwl(0 0 450n 0 450.2n {vddd} 650n {vddd} 650.2n 0)
vph3 ph3_s 0 dc 0 pwl(0 {vddd} 50n {vddd} 50.2n 0 650n 0 650.2n {vddd} 850n {vddd} 850.2n 0)
vchop chop_s 0 dc {vddd} pwl(0 0 50n 0 50.2n {vddd} 250n {vddd} 250.2n 0 450n 0 450.2n {vddd}
+ 650n {vddd} 650.2n 0 850n 0 850.2n {vddd})
rph0 ph0_s ph0 1k
rph1 ph1_s ph1 1k
rph2 ph2_s ph2 1k
rph3 ph3_s ph3 1k
rchop chop_s chop 1k

xdrv vdda 0 ph0 ph1 ph2 ph3 chop bi0 bi1 bi2 bi3 bo0 bo1 bo2 bo3 sp0 sp1 sp2 sp3 sn0 sn1 sn2 sn3 chd chx drivers

* estimated wire loads of the gate lines
cwbi0 bi0 0 20f
cwbi1 bi1 0 20f
cwbi2 bi2 0 20f
cwbi3 bi3 0 20f
cwbo0 bo0 0 20f
cwbo1 bo1 0 20f
cwbo2 bo2 0 20f
cwbo3 bo3 0 20f
cwsp0 sp0 0 20f
cwsp1 sp1 0 20f
cwsp2 sp2 0 20f
cwsp3 sp3 0 20f
cwsn0 sn0 0 20f
cwsn1 sn1 0 20f
cwsn2 sn2 0 20f
cwsn3 sn3 0 20f
cwchd chd 0 20f
cwchx chx 0 20f

* plate bias, 200 uA with 1 Mohm output resistance
ihb 0 hb 200u
rhb hb 0 1meg
vhb hb hbias 0

* plate, an ammeter at each contact
xplate hp0 hp1 hp2 hp3 0 hall_plate vhall=0 osign=1
vh0 hp0 h0 0
vh1 hp1 h1 0
vh2 hp2 h2 0
vh3 hp3 h3 0

xsb 0 hbias h0 h1 h2 h3 sp sn bi0 bi1 bi2 bi3 bo0 bo1 bo2 bo3 sp0 sp1 sp2 sp3 sn0 sn1 sn2 sn3 switchbox
cwsp sp 0 50f
cwsn sn 0 50f

vsp sp chsp 0
vsn sn chsn 0
xchop 0 chsp chsn cp cn chd chx chopper

* r_in into the virtual grounds, nine strips side by side as one wide strip, and the dac's
* common-mode path: seven elements of seven strips in parallel are one strip to the 0.25 V
* reference common mode
xrinp cp vgp 0 sky130_fd_pr__res_high_po w=3.15 l=81.9
xrinn cn vgn 0 sky130_fd_pr__res_high_po w=3.15 l=81.9
xdcp vgp vrcm 0 sky130_fd_pr__res_high_po w=0.35 l=81.9
xdcn vgn vrcm 0 sky130_fd_pr__res_high_po w=0.35 l=81.9
vrcm vrcm 0 dc 0.25 ac 0

.control
save v(vdda) v(vddd) v(hbias) v(h0) v(h1) v(h2) v(h3) v(sp) v(sn) v(chsp) v(chsn) v(cp) v(cn)
+ v(bi0) v(bi1) v(bi2) v(bi3) v(bo0) v(bo1) v(bo2) v(bo3) v(sp0) v(sp1) v(sp2) v(sp3)
+ v(sn0) v(sn1) v(sn2) v(sn3) v(chd) v(chx) i(vhb) i(vh0) i(vh1) i(vh2) i(vh3) i(vsp) i(vsn)
let q = 0
let a = 0
let c = 0
let e = 0
let logic = 0
let supply = 0
let ron_bi = vector(4)
let ron_bo = vector(4)
let ron_sp = vector(4)
let ron_sn = vector(4)
let ron_ch = vector(4)
let ron_cx = vector(4)
let level_sense = vector(4)
let level_bias = vector(4)

op
let logic = v(vddd)
let supply = v(vdda)
set logicv = "$&logic"

* on-resistance in each static phase. the bias switches are read as drop over the 200 uA they
* carry, since a small-signal ratio reads about twice that where the plate lifts the source with
* the current. the sense switches and the chopper carry almost none and are read from a 1 hz run.
let q = 0
while q < 4
  let a = q + 1
  if a > 3
    let a = a - 4
  end
  let c = q + 2
  if c > 3
    let c = c - 4
  end
  let e = q + 3
  if e > 3
    let e = e - 4
  end
  alter vph0 dc = 0
  alter vph1 dc = 0
  alter vph2 dc = 0
  alter vph3 dc = 0
  alter vph$&q dc = $logicv
  if q = 0 | q = 2
    alter vchop dc = $logicv
  else
    alter vchop dc = 0
  end

  op
  let gates = v(bi$&q) + v(bo$&c) + v(sp$&a) + v(sn$&e)
  if abs(gates - 4*supply) > 0.01
    echo "error: switch gates of phase $&q not at VDDA"
  end
  let level_sense[q] = (v(h$&a) + v(h$&e))/2
  let level_bias[q] = v(h$&q)
  let ron_bi[q] = (v(hbias) - v(h$&q))/i(vhb)
  let ron_bo[q] = v(h$&c)/i(vh$&c)

  alter vrcm ac = 1
  ac lin 1 1 1
  let ron_sp[q] = real((v(h$&a) - v(sp))/i(vsp))
  let ron_sn[q] = real((v(h$&e) - v(sn))/i(vsn))
  if q = 0 | q = 2
    let ron_ch[q] = real((v(chsp) - v(cp))/i(vsp))
    let ron_cx[q] = real((v(chsn) - v(cn))/i(vsn))
  else
    let ron_ch[q] = real((v(chsp) - v(cn))/i(vsp))
    let ron_cx[q] = real((v(chsn) - v(cp))/i(vsn))
  end
  let q = q + 1
end
alter vrcm ac = 0

* figures of the resistance runs
let sense = vector(8)
let sense[0] = ron_sp[0]
let sense[1] = ron_sp[1]
let sense[2] = ron_sp[2]
let sense[3] = ron_sp[3]
let sense[4] = ron_sn[0]
let sense[5] = ron_sn[1]
let sense[6] = ron_sn[2]
let sense[7] = ron_sn[3]
let chopper = vector(8)
let chopper[0] = ron_ch[0]
let chopper[1] = ron_ch[1]
let chopper[2] = ron_ch[2]
let chopper[3] = ron_ch[3]
let chopper[4] = ron_cx[0]
let chopper[5] = ron_cx[1]
let chopper[6] = ron_cx[2]
let chopper[7] = ron_cx[3]
if vecmin(sense) < 1 | vecmin(chopper) < 1 | vecmin(ron_bi) < 1 | vecmin(ron_bo) < 1
  echo "error: an on-resistance below 1 ohm, the switch current was not measured"
end
if vecmax(sense) > 1e4 | vecmax(chopper) > 1e4 | vecmax(ron_bi) > 1e4 | vecmax(ron_bo) > 1e4
  echo "error: an on-resistance above 10 kohm, a switch is not on"
end
let sense_ron_ohm = vecmax(sense)
let sense_ron_spread_ohm = vecmax(sense) - vecmin(sense)
let bias_in_ron_ohm = vecmax(ron_bi)
let bias_out_ron_ohm = vecmax(ron_bo)
let chopper_ron_ohm = vecmax(chopper)
let chopper_ron_spread_ohm = vecmax(chopper) - vecmin(chopper)
let sense_level_mv = mean(level_sense)*1e3
let bias_level_mv = mean(level_bias)*1e3
print ron_bi ron_bo ron_sp ron_sn ron_ch ron_cx
echo "sense_level_mv = $&sense_level_mv"
echo "bias_level_mv = $&bias_level_mv"
echo "sense_ron_ohm = $&sense_ron_ohm"
echo "sense_ron_spread_ohm = $&sense_ron_spread_ohm"
echo "bias_in_ron_ohm = $&bias_in_ron_ohm"
echo "bias_out_ron_ohm = $&bias_out_ron_ohm"
echo "chopper_ron_ohm = $&chopper_ron_ohm"
echo "chopper_ron_spread_ohm = $&chopper_ron_spread_ohm"

* the five phase changes of the pwl sources; gaps and overlaps at half the supply, edges
* from 10 to 90%
option noinit
tran 0.02n 1050n
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
let gap_sense = vector(10)
let gap_chop = vector(5)
let overlap_bias = vector(10)
let edges = vector(50)
let nedge = 0
let k = 0
while k < 5
  let t0 = 49e-9 + k*200e-9
  let q = k
  if q > 3
    let q = q - 4
  end
  let a = q + 1
  if a > 3
    let a = a - 4
  end
  let c = q + 2
  if c > 3
    let c = c - 4
  end
  let e = q + 3
  if e > 3
    let e = e - 4
  end

  * the gates that turn off and on in this change: sense and chopper pairs must not overlap,
  * bias pairs must
  foreach pair 0 1 2 3 4
    if $pair = 0
      set off = "sp$&q"
      set on = "sp$&a"
    end
    if $pair = 1
      set off = "sn$&c"
      set on = "sn$&e"
    end
    if $pair = 2
      set off = "bi$&e"
      set on = "bi$&q"
    end
    if $pair = 3
      set off = "bo$&a"
      set on = "bo$&c"
    end
    if $pair = 4
      if q = 0 | q = 2
        set off = "chx"
        set on = "chd"
      else
        set off = "chd"
        set on = "chx"
      end
    end
    let toff = -1
    let ton = -1
    let f10 = -1
    let f90 = -1
    let r10 = -1
    let r90 = -1
    meas tran toff when v($off)=$&half fall=1 from=$&t0 > /dev/null
    meas tran ton when v($on)=$&half rise=1 from=$&t0 > /dev/null
    meas tran f90 when v($off)=$&high fall=1 from=$&t0 > /dev/null
    meas tran f10 when v($off)=$&low fall=1 from=$&t0 > /dev/null
    meas tran r10 when v($on)=$&low rise=1 from=$&t0 > /dev/null
    meas tran r90 when v($on)=$&high rise=1 from=$&t0 > /dev/null
    if toff < 0 | ton < 0 | f10 < 0 | f90 < 0 | r10 < 0 | r90 < 0
      echo "error: an edge of $off or $on was not found after change $&k"
    end
    let edges[nedge] = f10 - f90
    let edges[nedge + 1] = r90 - r10
    let nedge = nedge + 2
    if $pair < 2
      let gap_sense[2*k + $pair] = ton - toff
    end
    if $pair = 2 | $pair = 3
      let overlap_bias[2*k + $pair - 2] = toff - ton
    end
    if $pair = 4
      let gap_chop[k] = ton - toff
    end
  end
  let k = k + 1
end

let sense_gap_min_ns = vecmin(gap_sense)*1e9
let sense_gap_max_ns = vecmax(gap_sense)*1e9
let chopper_gap_min_ns = vecmin(gap_chop)*1e9
let chopper_gap_max_ns = vecmax(gap_chop)*1e9
let bias_overlap_min_ns = vecmin(overlap_bias)*1e9
let edge_max_ns = vecmax(edges)*1e9
if bias_overlap_min_ns <= 0
  echo "error: the bias path breaks before it makes"
end
echo "sense_gap_min_ns = $&sense_gap_min_ns"
echo "sense_gap_max_ns = $&sense_gap_max_ns"
echo "chopper_gap_min_ns = $&chopper_gap_min_ns"
echo "chopper_gap_max_ns = $&chopper_gap_max_ns"
echo "bias_overlap_min_ns = $&bias_overlap_min_ns"
echo "edge_max_ns = $&edge_max_ns"
quit
.endc

.end
