.subckt integ2 VDDA VSSA V1P V1N V2P V2N QP QN VCM IBIAS

xota VDDA VSSA gp gn V2P V2N VCM IBIAS ota2

* r2 = 160k and c2 = 3.05 pF, K2 = T / (R2 C2) = 0.2
xr2p V1P gp VSSA sky130_fd_pr__res_high_po w=0.35 l=159.85
xr2n V1N gn VSSA sky130_fd_pr__res_high_po w=0.35 l=159.85
xc2p gp V2N sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
xc2n gn V2P sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9

* quantizer sum
* weights for a loop delay of 0.82 T with the direct path on each side: 0.107 from v1 and
* 0.093 from v2 as measured with the flash's inputs at tt, 10k thevenin
xr1p V1P QP VSSA sky130_fd_pr__res_high_po w=0.35 l=90.81
xr1n V1N QN VSSA sky130_fd_pr__res_high_po w=0.35 l=90.81
xr3p V2P QP VSSA sky130_fd_pr__res_high_po w=0.35 l=107.44
xr3n V2N QN VSSA sky130_fd_pr__res_high_po w=0.35 l=107.44
* differential shunt, 26.3k
xrq QP QN VSSA sky130_fd_pr__res_high_po w=0.35 l=25.51

* estimated wire loads
cwgp gp VSSA 20f
cwgn gn VSSA 20f
cw2p V2P VSSA 30f
cw2n V2N VSSA 30f
cwqp QP VSSA 20f
cwqn QN VSSA 20f
.ends integ2
