.subckt dac VSSA VREFP VREFN VGP VGN T0 T1 T2 T3 T4 T5 T6 TB0 TB1 TB2 TB3 TB4 TB5 TB6
xe0 VSSA VREFP VREFN VGP VGN T0 TB0 dac_element
xe1 VSSA VREFP VREFN VGP VGN T1 TB1 dac_element
xe2 VSSA VREFP VREFN VGP VGN T2 TB2 dac_element
xe3 VSSA VREFP VREFN VGP VGN T3 TB3 dac_element
xe4 VSSA VREFP VREFN VGP VGN T4 TB4 dac_element
xe5 VSSA VREFP VREFN VGP VGN T5 TB5 dac_element
xe6 VSSA VREFP VREFN VGP VGN T6 TB6 dac_element
.ends dac

* 220 ohm at ss, -40 C on the VREFP side, 0.035% of the element; four equal
* switches so ron is the same in both states
.subckt dac_element VSSA VREFP VREFN VGP VGN T TB
xpn AP T VREFN VSSA sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpp AP TB VREFP VSSA sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnp AN T VREFP VSSA sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnn AN TB VREFN VSSA sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrp AP VGP VSSA dac_resistor
xrn AN VGN VSSA dac_resistor
.ends dac_element

* seven strips in series, each its own instance so the chain delay and strip mismatch show
.subckt dac_resistor A B VSSA
xs0 A s1 VSSA sky130_fd_pr__res_high_po w=0.35 l=81.9
xs1 s1 s2 VSSA sky130_fd_pr__res_high_po w=0.35 l=81.9
xs2 s2 s3 VSSA sky130_fd_pr__res_high_po w=0.35 l=81.9
xs3 s3 s4 VSSA sky130_fd_pr__res_high_po w=0.35 l=81.9
xs4 s4 s5 VSSA sky130_fd_pr__res_high_po w=0.35 l=81.9
xs5 s5 s6 VSSA sky130_fd_pr__res_high_po w=0.35 l=81.9
xs6 s6 B VSSA sky130_fd_pr__res_high_po w=0.35 l=81.9
.ends dac_resistor
