ota1 open-loop gain with its integrator load
.include ../ip/bias.spice
.include ../ip/ota1.spice
.param vdd=1.8

* supplies and bias; ota1 has its own supply so its current can be read
vdd1 vdd1 0 {vdd}
vdd vdda 0 {vdd}
xbias vdda 0 ib1 ib2 iblad vcm bias
vmid mid 0 {vdd/2}

* receivers of the other bias outputs
xd2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xlad iblad iblad 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* dac references
vrp vrefp 0 0.5
vrn vrefn 0 0

* inputs near the plate common mode; a servo holds the outputs centred at dc
vicm icm 0 0.2
esv sv 0 on1 op1 1
rsv sv srv 1e9
csv srv 0 1
vac acs srv dc 0 ac 1
einp inp icm acs 0 0.5
einn inn icm acs 0 -0.5

xota vdd1 0 inp inn op1 on1 vcm ib1 ota1

* c1 into copies of the virtual-ground networks, which the ota does not drive here
xc1p op1 xn sky130_fd_pr__cap_mim_m3_1 w=43.3 l=43.3
xc1n on1 xp sky130_fd_pr__cap_mim_m3_1 w=43.3 l=43.3
xrinp xp xps 0 sky130_fd_pr__res_high_po w=3.15 l=81.9
xrinn xn xns 0 sky130_fd_pr__res_high_po w=3.15 l=81.9
rsp xps icm 1.2k
rsn xns icm 1.2k
xdp0 vrefn xp 0 sky130_fd_pr__res_high_po w=0.35 l=573.3
xdp1 vrefn xp 0 sky130_fd_pr__res_high_po w=0.35 l=573.3
xdp2 vrefn xp 0 sky130_fd_pr__res_high_po w=0.35 l=573.3
xdp3 vrefn xp 0 sky130_fd_pr__res_high_po w=0.35 l=573.3
xdp4 vrefp xp 0 sky130_fd_pr__res_high_po w=0.35 l=573.3
xdp5 vrefp xp 0 sky130_fd_pr__res_high_po w=0.35 l=573.3
xdp6 vrefp xp 0 sky130_fd_pr__res_high_po w=0.35 l=573.3
xdn0 vrefp xn 0 sky130_fd_pr__res_high_po w=0.35 l=573.3
xdn1 vrefp xn 0 sky130_fd_pr__res_high_po w=0.35 l=573.3
xdn2 vrefp xn 0 sky130_fd_pr__res_high_po w=0.35 l=573.3
xdn3 vrefp xn 0 sky130_fd_pr__res_high_po w=0.35 l=573.3
xdn4 vrefn xn 0 sky130_fd_pr__res_high_po w=0.35 l=573.3
xdn5 vrefn xn 0 sky130_fd_pr__res_high_po w=0.35 l=573.3
xdn6 vrefn xn 0 sky130_fd_pr__res_high_po w=0.35 l=573.3
cwop op1 0 30f
cwon on1 0 30f

* second integrator held at its operating point: r2 into its virtual ground, the sum network
* into the quantizer input with v2 at mid-supply; a free second integrator would follow v1 at low
* frequency and drive back into it through the sum network
xr2p op1 mid 0 sky130_fd_pr__res_high_po w=0.35 l=159.85
xr2n on1 mid 0 sky130_fd_pr__res_high_po w=0.35 l=159.85
xr1p op1 qp 0 sky130_fd_pr__res_high_po w=0.35 l=103.29
xr1n on1 qn 0 sky130_fd_pr__res_high_po w=0.35 l=103.29
xr3p mid qp 0 sky130_fd_pr__res_high_po w=0.35 l=114.83
xr3n mid qn 0 sky130_fd_pr__res_high_po w=0.35 l=114.83
xrq qp qn 0 sky130_fd_pr__res_high_po w=0.35 l=24.91
xrdp qp mid 0 sky130_fd_pr__res_high_po w=0.35 l=250.3
xrdn qn mid 0 sky130_fd_pr__res_high_po w=0.35 l=250.3
xgp 0 qp 0 0 sky130_fd_pr__nfet_01v8 w=6 l=3.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgn 0 qn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=3.3 ad=1.74 as=1.74 pd=12.58 ps=12.58

.control
save all
op

* operating point check
let v1dc = v(op1) - v(on1)
let v1cm = (v(op1) + v(on1))/2 - v(vcm)
let d1cm = (v(xota.d1p) + v(xota.d1n))/2
print v1dc v1cm d1cm
if abs(v1dc) > 0.01 | abs(v1cm) > 0.05 | d1cm < 0.3 | d1cm > 1.0
  echo "Error: ota1 is off its operating point"
  quit
end

ac dec 20 1 1g
let gain = v(op1) - v(on1)
let gain_db = db(gain)
let gain_ph = 180/pi*cph(gain)
meas ac dc_gain_db find gain_db at=1
meas ac gbw when gain_db=0
meas ac gbw_phase find gain_ph when gain_db=0
let gbw_mhz = gbw/1e6
let pm_deg = 180 + gbw_phase
print dc_gain_db gbw_mhz pm_deg

* the sweep for the datasheet's plot
wrdata ota1_bode.txt gain_db gain_ph

* supply current, taken from a transient
tran 10n 2u
meas tran idd avg i(vdd1) from=1u to=2u
let idd_ua = -idd*1e6
print idd_ua
.endc
.end
