.subckt chopper VSSA SP SN CP CN CHD CHX

* 0.2 V signal level: 46 ohm at ss, -40 C and 77 ohm at ss, 125 C; four equal devices so
* both sides inject alike
xd0 SP CHD CP VSSA sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xd1 SN CHD CN VSSA sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xx0 SP CHX CN VSSA sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xx1 SN CHX CP VSSA sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends chopper
