ota2 open-loop gain with its integrator load
.include ../ip/bias.spice
.include ../ip/ota2.spice
.param vdd=1.8

* supplies and bias; ota2 has its own supply so its current can be read
vdd2 vdd2 0 {vdd}
vdd vdda 0 {vdd}
xbias vdda 0 ib1 ib2 iblad vcm bias
vmid mid 0 {vdd/2}

* receivers of the other bias outputs
xd1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=16 ad=11.6 as=11.6 pd=80.58 ps=80.58
xlad iblad iblad 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* inputs at mid-supply, where ota1 holds v1; a servo holds the outputs centred at dc
esv sv 0 on2 op2 1
rsv sv srv 1e9
csv srv 0 1
vac acs srv dc 0 ac 1
einp inp mid acs 0 0.5
einn inn mid acs 0 -0.5

xota vdd2 0 inp inn op2 on2 vcm ib2 ota2

* c2 into copies of the virtual-ground networks, r2 back to v1 at mid-supply
xc2p op2 xn sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
xc2n on2 xp sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
xr2p xp mid 0 sky130_fd_pr__res_high_po w=0.35 l=159.85
xr2n xn mid 0 sky130_fd_pr__res_high_po w=0.35 l=159.85
cwop op2 0 30f
cwon on2 0 30f

* sum network into the quantizer input with v1 and the direct path at mid-supply
xr3p op2 qp 0 sky130_fd_pr__res_high_po w=0.35 l=114.83
xr3n on2 qn 0 sky130_fd_pr__res_high_po w=0.35 l=114.83
xr1p mid qp 0 sky130_fd_pr__res_high_po w=0.35 l=103.29
xr1n mid qn 0 sky130_fd_pr__res_high_po w=0.35 l=103.29
xrq qp qn 0 sky130_fd_pr__res_high_po w=0.35 l=24.91
xrdp qp mid 0 sky130_fd_pr__res_high_po w=0.35 l=250.3
xrdn qn mid 0 sky130_fd_pr__res_high_po w=0.35 l=250.3
xgp 0 qp 0 0 sky130_fd_pr__nfet_01v8 w=6 l=3.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgn 0 qn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=3.3 ad=1.74 as=1.74 pd=12.58 ps=12.58

.control
save all
op

* operating point check
let v2dc = v(op2) - v(on2)
let v2cm = (v(op2) + v(on2))/2 - v(vcm)
let d1cm = (v(xota.d1p) + v(xota.d1n))/2
print v2dc v2cm d1cm
if abs(v2dc) gt 0.01 or abs(v2cm) gt 0.05 or d1cm lt 0.6 or d1cm gt 1.8
  echo "Error: ota2 is off its operating point"
  quit
end

ac dec 20 1 1g
let gain = v(op2) - v(on2)
let gain_db = db(gain)
let gain_ph = 180/pi*cph(gain)
meas ac dc_gain_db find gain_db at=1
meas ac gbw when gain_db=0
meas ac gbw_phase find gain_ph when gain_db=0
let gbw_mhz = gbw/1e6
let pm_deg = 180 + gbw_phase
print dc_gain_db gbw_mhz pm_deg

* supply current, taken from a transient
tran 10n 2u
meas tran idd avg i(vdd2) from=1u to=2u
let idd_ua = -idd*1e6
print idd_ua
.endc
.end
