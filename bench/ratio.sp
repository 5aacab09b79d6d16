core ratio of r_in to the dac element resistor at dc, read at the labelled inner nets
.include ../ip/core.spice
.include ../ip/chopper.spice
.include ../ip/dac.spice
.include ../ip/ota1.spice
.param vdd=1.8

* supply, and ota1 unbiased, since its input sinks would draw current from the virtual
* grounds that passes R_in but not the dac
vdd vdda 0 {vdd}
vcm vcm 0 0.81
ibias vdda ibias 0

* chopper held straight with both plate nodes at ground
vsp sp 0 0
vsn sn 0 0
vchd chd 0 {vdd}
vchx chx 0 0
vrp vrefp 0 0.5
vrn vrefn 0 0

* every element open until the control block turns one switch on
vhigh high 0 {vdd}
et0 t0 0 high 0 0
et1 t1 0 high 0 0
et2 t2 0 high 0 0
et3 t3 0 high 0 0
et4 t4 0 high 0 0
et5 t5 0 high 0 0
et6 t6 0 high 0 0
etb0 tb0 0 high 0 0
etb1 tb1 0 high 0 0
etb2 tb2 0 high 0 0
etb3 tb3 0 high 0 0
etb4 tb4 0 high 0 0
etb5 tb5 0 high 0 0
etb6 tb6 0 high 0 0

xcore vdda 0 vrefp vrefn sp sn chd chx t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6
+ v1p v1n vcm ibias core

.control
set runs = ( )

* One side at a time, its A node on VREFP: TB ties AP to VREFP, T ties AN to VREFP. The
* open elements then rest near 0 V, where their switches and junctions leak least; with an
* open element at 0.5 V its leakage moves the ratio by 0.17% at ff_hot.
alter etb0 gain = 1
op
let drop = v(xcore.vgp) - v(xcore.cp)
let ratio = drop / (v(xcore.xdac.xe0.ap) - v(xcore.vgp))
set runs = ( $runs $curplot )
alter etb0 gain = 0

alter et0 gain = 1
op
let drop = v(xcore.vgn) - v(xcore.cn)
let ratio = drop / (v(xcore.xdac.xe0.an) - v(xcore.vgn))
set runs = ( $runs $curplot )
alter et0 gain = 0

alter etb1 gain = 1
op
let drop = v(xcore.vgp) - v(xcore.cp)
let ratio = drop / (v(xcore.xdac.xe1.ap) - v(xcore.vgp))
set runs = ( $runs $curplot )
alter etb1 gain = 0

alter et1 gain = 1
op
let drop = v(xcore.vgn) - v(xcore.cn)
let ratio = drop / (v(xcore.xdac.xe1.an) - v(xcore.vgn))
set runs = ( $runs $curplot )
alter et1 gain = 0

alter etb2 gain = 1
op
let drop = v(xcore.vgp) - v(xcore.cp)
let ratio = drop / (v(xcore.xdac.xe2.ap) - v(xcore.vgp))
set runs = ( $runs $curplot )
alter etb2 gain = 0

alter et2 gain = 1
op
let drop = v(xcore.vgn) - v(xcore.cn)
let ratio = drop / (v(xcore.xdac.xe2.an) - v(xcore.vgn))
set runs = ( $runs $curplot )
alter et2 gain = 0

alter etb3 gain = 1
op
let drop = v(xcore.vgp) - v(xcore.cp)
let ratio = drop / (v(xcore.xdac.xe3.ap) - v(xcore.vgp))
set runs = ( $runs $curplot )
alter etb3 gain = 0

alter et3 gain = 1
op
let drop = v(xcore.vgn) - v(xcore.cn)
let ratio = drop / (v(xcore.xdac.xe3.an) - v(xcore.vgn))
set runs = ( $runs $curplot )
alter et3 gain = 0

alter etb4 gain = 1
op
let drop = v(xcore.vgp) - v(xcore.cp)
let ratio = drop / (v(xcore.xdac.xe4.ap) - v(xcore.vgp))
set runs = ( $runs $curplot )
alter etb4 gain = 0

alter et4 gain = 1
op
let drop = v(xcore.vgn) - v(xcore.cn)
let ratio = drop / (v(xcore.xdac.xe4.an) - v(xcore.vgn))
set runs = ( $runs $curplot )
alter et4 gain = 0

alter etb5 gain = 1
op
let drop = v(xcore.vgp) - v(xcore.cp)
let ratio = drop / (v(xcore.xdac.xe5.ap) - v(xcore.vgp))
set runs = ( $runs $curplot )
alter etb5 gain = 0

alter et5 gain = 1
op
let drop = v(xcore.vgn) - v(xcore.cn)
let ratio = drop / (v(xcore.xdac.xe5.an) - v(xcore.vgn))
set runs = ( $runs $curplot )
alter et5 gain = 0

alter etb6 gain = 1
op
let drop = v(xcore.vgp) - v(xcore.cp)
let ratio = drop / (v(xcore.xdac.xe6.ap) - v(xcore.vgp))
set runs = ( $runs $curplot )
alter etb6 gain = 0

alter et6 gain = 1
op
let drop = v(xcore.vgn) - v(xcore.cn)
let ratio = drop / (v(xcore.xdac.xe6.an) - v(xcore.vgn))
set runs = ( $runs $curplot )
alter et6 gain = 0

* a side that carries no current, or the wrong way, is a broken measure
set worst = 0
set failures = 0
foreach run $runs
  setplot $run
  let error = abs(ratio * 63 - 1) * 100
  echo $run ratio $&ratio error $&error
  if drop < 1e-3
    set failures = "$failures + 1"
  end
  if error > $worst
    set worst = "$&error"
  end
end

let failed = $failures
if failed > 0
  echo ratio measures failed: $&failed
else
  echo "error_pct = $worst"
end
quit
.endc
.end
