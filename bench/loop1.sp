first integrator loop gain on the drawn core, tian's method across c1 and across the common-mode gate resistor
.include hall_plate.spice
.include ../ip/bias.spice
.include ../ip/switchbox.spice
.include ../ip/core.spice
.include ../ip/chopper.spice
.include ../ip/dac.spice
.include ../ip/ota1.spice
.include ../ip/ota2.spice
.include ../ip/integ2.spice
.param vdd=1.8

* supplies and bias
vdd vdda 0 {vdd}
xbias vdda 0 ib1 ib2 iblad vcm bias
vmid mid 0 {vdd/2}

* receivers of the other bias outputs
xlad iblad iblad 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* dac references through 10 ohm with 100 pF
vrp vrefp_s 0 0.5
rrp vrefp_s vrefp 10
crp vrefp 0 100p
vrn vrefn_s 0 0
rrn vrefn_s vrefn 10
crn vrefn 0 100p

* plate bias, 200 uA with 1 Mohm output resistance
ihb 0 hb 200u
rhb hb 0 1meg
vhb hb hbias 0

* plate in phase 0 through the switchbox; a servo emf in series with the sense contact holds
* both integrators centred at dc and is still in the ac runs
xplate h0 hp1 h2 h3 0 hall_plate vhall=0 osign=1
esrv h1 hp1 srv 0 1
esv sv 0 v2n v2p 10
rsv sv srv 1e9
csv srv 0 1
xsb 0 hbias h0 h1 h2 h3 sp sn vdda 0 0 0 0 0 vdda 0 0 vdda 0 0 0 0 0 vdda switchbox
cwsp sp 0 50f
cwsn sn 0 50f

* drawn core, chopper direct, dac at code 4: four elements subtract, three add
xcore vdda 0 vrefp vrefn sp sn vdda 0 vdda vdda vdda vdda 0 0 0 0 0 0 0 vdda vdda vdda v1p v1n vcm ib1 core

* second integrator and quantizer input
xint vdda 0 v1p v1n v2p v2n qp qn vcm ib2 integ2
xrdp qp mid 0 sky130_fd_pr__res_high_po w=0.35 l=250.3
xrdn qn mid 0 sky130_fd_pr__res_high_po w=0.35 l=250.3
xgp 0 qp 0 0 sky130_fd_pr__nfet_01v8 w=6 l=3.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgn 0 qn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=3.3 ad=1.74 as=1.74 pd=12.58 ps=12.58

* differential probe: floating injection across each c1, shunt injection at each virtual ground
ifp xcore.vgp v1n dc 0 ac 0
ifn xcore.vgn v1p dc 0 ac 0
iip 0 xcore.vgp dc 0 ac 0
iin 0 xcore.vgn dc 0 ac 0

* common-mode probe: floating injection across ota1's 10k gate resistor
ifl xcore.xota.cmg xcore.xota.cms dc 0 ac 0
icm 0 xcore.xota.cmg dc 0 ac 0

* replicas of c1 and of the gate resistor, to scale the floating injections; the met4 over
* met3 that the extraction finds across each half of c1 (172 and 175 fF) is part of that branch
vc1 rc1 0 dc 0 ac 1
xc1a rc1 0 sky130_fd_pr__cap_mim_m3_1 w=30.6 l=30.6
xc1b rc1 0 sky130_fd_pr__cap_mim_m3_1 w=30.6 l=30.6
cc1w rc1 0 173f
vrg rg1 0 1
xrg rg1 0 0 sky130_fd_pr__res_high_po w=0.35 l=9.1

.control
save all
op

* operating point check
let v1dc = v(v1p) - v(v1n)
let v1cm = (v(v1p) + v(v1n))/2 - v(vcm)
let v2dc = v(v2p) - v(v2n)
let v2cm = (v(v2p) + v(v2n))/2 - v(vcm)
let d1cm = (v(xcore.xota.d1p) + v(xcore.xota.d1n))/2
let servo_mv = 1000*v(srv)
let rgate = 1/abs(i(vrg))
let inj = 1/rgate
set injval = "$&inj"
print v1dc v1cm v2dc v2cm d1cm servo_mv rgate
if abs(v1dc) gt 0.02 or abs(v1cm) gt 0.05 or abs(v2dc) gt 0.05 or abs(v2cm) gt 0.05 or d1cm lt 0.3 or d1cm gt 1.0
  echo "Error: first integrator is off its operating point"
  quit
end

* differential loop; the floating source gives vx = 1/(j w c1) per ampere
alter @ifp[acmag] = 1
alter @ifn[acmag] = 1
alter @ifn[acphase] = 180
ac dec 40 10 1g
alter @ifp[acmag] = 0
alter @ifn[acmag] = 0
alter @iip[acmag] = 1
alter @iin[acmag] = 1
alter @iin[acphase] = 180
ac dec 40 10 1g
alter @iip[acmag] = 0
alter @iin[acmag] = 0

* common-mode loop, floating then shunt injection at the gate resistor
alter @ifl[acmag] = $injval
ac dec 40 10 1g
alter @ifl[acmag] = 0
alter @icm[acmag] = 1
ac dec 40 10 1g

* tian: t = -1/(1 - 1/(2 (i1 v2 - v1 i2) + v1 + i2)) with run one scaled to vx = 1; a phase that
* rises on the way to the crossover means the opened circuit has right-half-plane poles, where
* the margin says nothing
setplot ac2
let yc = -ac1.i(vc1)
let vx = 1/yc
let dv1 = ((ac1.v(xcore.vgp) - ac1.v(xcore.vgn))/2 + vx)/vx
let di1 = ((ac1.v(v1n) - ac1.v(xcore.vgp) - ac1.v(v1p) + ac1.v(xcore.vgn))/2*yc - 1)/vx
let dv2 = (v(xcore.vgp) - v(xcore.vgn))/2
let di2 = (v(v1n) - v(xcore.vgp) - v(v1p) + v(xcore.vgn))/2*yc + 1
let tdm = -1/(1 - 1/(2*(di1*dv2 - dv1*di2) + dv1 + di2))
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
meas ac dm_ugf when tdm_db=0 fall=last
meas ac dm_phase find tdm_ph when tdm_db=0 fall=last
meas ac dm_lf_db find tdm_db at=1e4
let dm_lo = dm_ugf/300
set dm_lov = "$&dm_lo"
set dm_hiv = "$&dm_ugf"
meas ac dm_phase_lo find tdm_ph at=$dm_lov
meas ac dm_phase_max max tdm_ph from=$dm_lov to=$dm_hiv
let pm_deg = 180 + dm_phase
if dm_phase_max gt dm_phase_lo + 10
  echo "pm_deg = failed"
else
  print pm_deg dm_ugf dm_lf_db
end

setplot ac4
let cv1 = ac3.v(xcore.xota.cmg) + 1
let ci1 = (ac3.v(xcore.xota.cms) - ac3.v(xcore.xota.cmg) - 1)*op1.inj
let cv2 = v(xcore.xota.cmg)
let ci2 = (v(xcore.xota.cms) - v(xcore.xota.cmg))*op1.inj + 1
let tcm = -1/(1 - 1/(2*(ci1*cv2 - cv1*ci2) + cv1 + ci2))
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac cm_ugf when tcm_db=0 fall=last
meas ac cm_phase find tcm_ph when tcm_db=0 fall=last
meas ac cm_lf_db find tcm_db at=10
let cm_lo = cm_ugf/300
set cm_lov = "$&cm_lo"
set cm_hiv = "$&cm_ugf"
meas ac cm_phase_lo find tcm_ph at=$cm_lov
meas ac cm_phase_max max tcm_ph from=$cm_lov to=$cm_hiv
let cm_pm_deg = 180 + cm_phase
if cm_phase_max gt cm_phase_lo + 10
  echo "cm_pm_deg = failed"
else
  print cm_pm_deg cm_ugf cm_lf_db
end
.endc
.end
