.subckt switchbox VSSA HBIAS H0 H1 H2 H3 SP SN BI0 BI1 BI2 BI3 BO0 BO1 BO2 BO3 SP0 SP1 SP2 SP3 SN0 SN1 SN2 SN3

* bias in, source at 0.39 V cold and 0.5 V hot: 84 ohm at ss, 125 C and 1.62 V
xbi0 HBIAS BI0 H0 VSSA sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xbi1 HBIAS BI1 H1 VSSA sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xbi2 HBIAS BI2 H2 VSSA sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xbi3 HBIAS BI3 H3 VSSA sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58

* bias out to ground, full gate drive: 73 ohm at ss, 125 C
xbo0 H0 BO0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbo1 H1 BO1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbo2 H2 BO2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbo3 H3 BO3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* sense at 0.2 V cold and 0.26 V hot: 46 ohm at ss, -40 C and 77 ohm at ss, 125 C;
* equal sizes so ron tracks between phases
xsp0 H0 SP0 SP VSSA sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsp1 H1 SP1 SP VSSA sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsp2 H2 SP2 SP VSSA sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsp3 H3 SP3 SP VSSA sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsn0 H0 SN0 SN VSSA sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsn1 H1 SN1 SN VSSA sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsn2 H2 SN2 SN VSSA sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsn3 H3 SN3 SN VSSA sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends switchbox
