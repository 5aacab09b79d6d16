.subckt core VDDA VSSA VREFP VREFN SP SN CHD CHX T0 T1 T2 T3 T4 T5 T6 TB0 TB1 TB2 TB3 TB4 TB5 TB6 V1P V1N VCM IBIAS

xchop VSSA SP SN CP CN CHD CHX chopper
xrinp CP VGP VSSA core_rin
xrinn CN VGN VSSA core_rin
xota VDDA VSSA VGP VGN V1P V1N VCM IBIAS ota1
xdac VSSA VREFP VREFN VGP VGN T0 T1 T2 T3 T4 T5 T6 TB0 TB1 TB2 TB3 TB4 TB5 TB6 dac

* c1, 3.78 pF a side for K1 = 2T / (R_total C1) = 2.5; top plate on the
* virtual ground so the bottom-plate parasitic hangs on the ota output
xc1p0 VGP V1N sky130_fd_pr__cap_mim_m3_1 w=30.6 l=30.6
xc1p1 VGP V1N sky130_fd_pr__cap_mim_m3_1 w=30.6 l=30.6
xc1n0 VGN V1P sky130_fd_pr__cap_mim_m3_1 w=30.6 l=30.6
xc1n1 VGN V1P sky130_fd_pr__cap_mim_m3_1 w=30.6 l=30.6
.ends core

* r_in: nine strips in parallel, one ninth of a strip; the same strip as the dac, so heads cancel in the ratio
.subckt core_rin A B VSSA
xs0 A B VSSA sky130_fd_pr__res_high_po w=0.35 l=81.9
xs1 A B VSSA sky130_fd_pr__res_high_po w=0.35 l=81.9
xs2 A B VSSA sky130_fd_pr__res_high_po w=0.35 l=81.9
xs3 A B VSSA sky130_fd_pr__res_high_po w=0.35 l=81.9
xs4 A B VSSA sky130_fd_pr__res_high_po w=0.35 l=81.9
xs5 A B VSSA sky130_fd_pr__res_high_po w=0.35 l=81.9
xs6 A B VSSA sky130_fd_pr__res_high_po w=0.35 l=81.9
xs7 A B VSSA sky130_fd_pr__res_high_po w=0.35 l=81.9
xs8 A B VSSA sky130_fd_pr__res_high_po w=0.35 l=81.9
.ends core_rin
