first integrator loop gain, tian's method at the ota outputs and across the common-mode gate resistor
.include ../ip/bias.spice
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

* plate side: 1.2k source near 0.2 V, servo on v2 holds both integrators centred at dc
vpl pl 0 0.2
esp sps pl srv 0 0.5
esn sns pl srv 0 -0.5
rsp sps cp 1.2k
rsn sns cn 1.2k
esv sv 0 v2n v2p 10
rsv sv srv 1e9
csv srv 0 1

* r_in, nine 81.9 um strips side by side as one wide strip
xrinp cp vgp 0 sky130_fd_pr__res_high_po w=3.15 l=81.9
xrinn cn vgn 0 sky130_fd_pr__res_high_po w=3.15 l=81.9

* dac at code 4: four elements subtract, three add; seven strips as one
xdp0 vrefn vgp 0 sky130_fd_pr__res_high_po w=0.35 l=573.3
xdp1 vrefn vgp 0 sky130_fd_pr__res_high_po w=0.35 l=573.3
xdp2 vrefn vgp 0 sky130_fd_pr__res_high_po w=0.35 l=573.3
xdp3 vrefn vgp 0 sky130_fd_pr__res_high_po w=0.35 l=573.3
xdp4 vrefp vgp 0 sky130_fd_pr__res_high_po w=0.35 l=573.3
xdp5 vrefp vgp 0 sky130_fd_pr__res_high_po w=0.35 l=573.3
xdp6 vrefp vgp 0 sky130_fd_pr__res_high_po w=0.35 l=573.3
xdn0 vrefp vgn 0 sky130_fd_pr__res_high_po w=0.35 l=573.3
xdn1 vrefp vgn 0 sky130_fd_pr__res_high_po w=0.35 l=573.3
xdn2 vrefp vgn 0 sky130_fd_pr__res_high_po w=0.35 l=573.3
xdn3 vrefp vgn 0 sky130_fd_pr__res_high_po w=0.35 l=573.3
xdn4 vrefn vgn 0 sky130_fd_pr__res_high_po w=0.35 l=573.3
xdn5 vrefn vgn 0 sky130_fd_pr__res_high_po w=0.35 l=573.3
xdn6 vrefn vgn 0 sky130_fd_pr__res_high_po w=0.35 l=573.3

* first integrator, probe in series with each ota output
xota vdda 0 vgp vgn op1 on1 vcm ib1 ota1
vxp op1 v1p dc 0 ac 0
vxn on1 v1n dc 0 ac 0
ixp 0 op1 dc 0 ac 0
ixn 0 on1 dc 0 ac 0
xc1p vgp v1n sky130_fd_pr__cap_mim_m3_1 w=43.3 l=43.3
xc1n vgn v1p sky130_fd_pr__cap_mim_m3_1 w=43.3 l=43.3
cwgp vgp 0 20f
cwgn vgn 0 20f
cwop v1p 0 30f
cwon v1n 0 30f

* common-mode probe: floating injection across the ota's 10k gate resistor
ifl xota.cmg xota.cms dc 0 ac 0
icm 0 xota.cmg dc 0 ac 0

* replica of the gate resistor, to scale the floating injection
vrg rg1 0 1
xrg rg1 0 0 sky130_fd_pr__res_high_po w=0.35 l=9.1

* second integrator and quantizer input
xint vdda 0 v1p v1n v2p v2n qp qn vcm ib2 integ2
xrdp qp mid 0 sky130_fd_pr__res_high_po w=0.35 l=250.3
xrdn qn mid 0 sky130_fd_pr__res_high_po w=0.35 l=250.3
xgp 0 qp 0 0 sky130_fd_pr__nfet_01v8 w=6 l=3.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgn 0 qn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=3.3 ad=1.74 as=1.74 pd=12.58 ps=12.58

.control
save all
op

* operating point check
let v1dc = v(v1p) - v(v1n)
let v1cm = (v(v1p) + v(v1n))/2 - v(vcm)
let v2dc = v(v2p) - v(v2n)
let v2cm = (v(v2p) + v(v2n))/2 - v(vcm)
let d1cm = (v(xota.d1p) + v(xota.d1n))/2
let rgate = 1/abs(i(vrg))
let inj = 1/rgate
set injval = "$&inj"
print v1dc v1cm v2dc v2cm d1cm rgate
if abs(v1dc) gt 0.02 or abs(v1cm) gt 0.05 or abs(v2dc) gt 0.05 or abs(v2cm) gt 0.05 or d1cm lt 0.3 or d1cm gt 1.0
  echo "Error: first integrator is off its operating point"
  quit
end

* differential loop, voltage then current injection
alter @vxp[acmag] = 1
alter @vxn[acmag] = 1
alter @vxn[acphase] = 180
ac dec 40 10 1g
alter @vxp[acmag] = 0
alter @vxn[acmag] = 0
alter @ixp[acmag] = 1
alter @ixn[acmag] = 1
alter @ixn[acphase] = 180
ac dec 40 10 1g
alter @ixp[acmag] = 0
alter @ixn[acmag] = 0

* common-mode loop, floating then shunt injection at the gate resistor
alter @ifl[acmag] = $injval
ac dec 40 10 1g
alter @ifl[acmag] = 0
alter @icm[acmag] = 1
ac dec 40 10 1g

* tian: t = -1/(1 - 1/(2 (i1 v2 - v1 i2) + v1 + i2)); a phase that rises on the way to the crossover
* means the opened circuit has right-half-plane poles, where the margin says nothing
setplot ac2
let dv1 = (ac1.v(op1) - ac1.v(on1))/2
let di1 = (ac1.i(vxp) - ac1.i(vxn))/2
let dv2 = (v(op1) - v(on1))/2
let di2 = (i(vxp) - i(vxn))/2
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
let cv1 = ac3.v(xota.cmg) + 1
let ci1 = (ac3.v(xota.cms) - ac3.v(xota.cmg) - 1)*op1.inj
let cv2 = v(xota.cmg)
let ci2 = (v(xota.cms) - v(xota.cmg))*op1.inj + 1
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
