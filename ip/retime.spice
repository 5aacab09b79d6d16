.subckt retime VDDA VSSA CLK D0 D1 D2 D3 D4 D5 D6 QP QN T0 T1 T2 T3 T4 T5 T6 TB0 TB1 TB2 TB3 TB4 TB5 TB6

* clock buffer, about 150 fF of transmission gates on cp and cb
xcbn cb CLK VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbp cb CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpn cp cb VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpp cp cb VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bit 0, master open while CLK is high, slave while it is low
* minimum gates, keepers at w=0.42
xm0in D0 cp m0a VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm0ip D0 cb m0a VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm0an m0b m0a VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm0ap m0b m0a VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm0fn m0f m0b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm0fp m0f m0b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm0kn m0f cb m0a VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm0kp m0f cp m0a VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs0in m0b cb s0a VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs0ip m0b cp s0a VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs0an s0b s0a VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs0ap s0b s0a VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0fn s0f s0b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0fp s0f s0b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0kn s0f cp s0a VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs0kp s0f cb s0a VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* drivers for 30 fF of dac gates and 20 fF of THERM, under 0.5 ns edges
xt0n T0 s0a VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt0p T0 s0a VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb0n TB0 s0b VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtb0p TB0 s0b VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 1
xm1in D1 cp m1a VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1ip D1 cb m1a VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1an m1b m1a VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1ap m1b m1a VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1fn m1f m1b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1fp m1f m1b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1kn m1f cb m1a VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1kp m1f cp m1a VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1in m1b cb s1a VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1ip m1b cp s1a VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1an s1b s1a VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1ap s1b s1a VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1fn s1f s1b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1fp s1f s1b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1kn s1f cp s1a VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1kp s1f cb s1a VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt1n T1 s1a VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1p T1 s1a VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb1n TB1 s1b VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtb1p TB1 s1b VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 2
xm2in D2 cp m2a VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2ip D2 cb m2a VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2an m2b m2a VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2ap m2b m2a VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2fn m2f m2b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2fp m2f m2b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2kn m2f cb m2a VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2kp m2f cp m2a VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2in m2b cb s2a VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2ip m2b cp s2a VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2an s2b s2a VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2ap s2b s2a VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2fn s2f s2b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2fp s2f s2b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2kn s2f cp s2a VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2kp s2f cb s2a VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt2n T2 s2a VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2p T2 s2a VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb2n TB2 s2b VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtb2p TB2 s2b VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 3
xm3in D3 cp m3a VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm3ip D3 cb m3a VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm3an m3b m3a VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm3ap m3b m3a VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3fn m3f m3b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3fp m3f m3b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3kn m3f cb m3a VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm3kp m3f cp m3a VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3in m3b cb s3a VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3ip m3b cp s3a VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3an s3b s3a VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3ap s3b s3a VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3fn s3f s3b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3fp s3f s3b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3kn s3f cp s3a VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3kp s3f cb s3a VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt3n T3 s3a VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3p T3 s3a VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb3n TB3 s3b VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtb3p TB3 s3b VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 4
xm4in D4 cp m4a VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm4ip D4 cb m4a VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm4an m4b m4a VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm4ap m4b m4a VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4fn m4f m4b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4fp m4f m4b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4kn m4f cb m4a VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm4kp m4f cp m4a VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs4in m4b cb s4a VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs4ip m4b cp s4a VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs4an s4b s4a VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs4ap s4b s4a VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4fn s4f s4b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4fp s4f s4b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4kn s4f cp s4a VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs4kp s4f cb s4a VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt4n T4 s4a VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt4p T4 s4a VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb4n TB4 s4b VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtb4p TB4 s4b VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 5
xm5in D5 cp m5a VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm5ip D5 cb m5a VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm5an m5b m5a VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm5ap m5b m5a VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5fn m5f m5b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm5fp m5f m5b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm5kn m5f cb m5a VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm5kp m5f cp m5a VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs5in m5b cb s5a VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs5ip m5b cp s5a VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs5an s5b s5a VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs5ap s5b s5a VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5fn s5f s5b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs5fp s5f s5b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs5kn s5f cp s5a VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs5kp s5f cb s5a VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt5n T5 s5a VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt5p T5 s5a VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb5n TB5 s5b VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtb5p TB5 s5b VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 6
xm6in D6 cp m6a VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm6ip D6 cb m6a VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm6an m6b m6a VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm6ap m6b m6a VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6fn m6f m6b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm6fp m6f m6b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm6kn m6f cb m6a VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm6kp m6f cp m6a VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs6in m6b cb s6a VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs6ip m6b cp s6a VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs6an s6b s6a VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs6ap s6b s6a VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs6fn s6f s6b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs6fp s6f s6b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs6kn s6f cp s6a VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs6kp s6f cb s6a VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt6n T6 s6a VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt6p T6 s6a VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb6n TB6 s6b VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtb6p TB6 s6b VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* direct path
* each bit reaches np (TB) and nn (T) through 1M, built of ten 100k units so that its delay shows.
* 78.5k from np to nn makes the differential source 61.6k, so one bit moves np - nn by 98 mV,
* and 228k into the 10k at QP and QN turns that into -4.27 mV at the next sample at tt and 1.8 V.
* the common mode of np and nn is VDDA/2 in every code, so no dc current flows into QP and QN.
xrp0_0 TB0 bp0_1 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp0_1 bp0_1 bp0_2 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp0_2 bp0_2 bp0_3 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp0_3 bp0_3 bp0_4 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp0_4 bp0_4 bp0_5 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp0_5 bp0_5 bp0_6 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp0_6 bp0_6 bp0_7 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp0_7 bp0_7 bp0_8 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp0_8 bp0_8 bp0_9 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp0_9 bp0_9 np VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn0_0 T0 bn0_1 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn0_1 bn0_1 bn0_2 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn0_2 bn0_2 bn0_3 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn0_3 bn0_3 bn0_4 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn0_4 bn0_4 bn0_5 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn0_5 bn0_5 bn0_6 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn0_6 bn0_6 bn0_7 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn0_7 bn0_7 bn0_8 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn0_8 bn0_8 bn0_9 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn0_9 bn0_9 nn VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp1_0 TB1 bp1_1 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp1_1 bp1_1 bp1_2 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp1_2 bp1_2 bp1_3 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp1_3 bp1_3 bp1_4 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp1_4 bp1_4 bp1_5 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp1_5 bp1_5 bp1_6 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp1_6 bp1_6 bp1_7 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp1_7 bp1_7 bp1_8 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp1_8 bp1_8 bp1_9 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp1_9 bp1_9 np VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn1_0 T1 bn1_1 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn1_1 bn1_1 bn1_2 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn1_2 bn1_2 bn1_3 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn1_3 bn1_3 bn1_4 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn1_4 bn1_4 bn1_5 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn1_5 bn1_5 bn1_6 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn1_6 bn1_6 bn1_7 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn1_7 bn1_7 bn1_8 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn1_8 bn1_8 bn1_9 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn1_9 bn1_9 nn VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp2_0 TB2 bp2_1 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp2_1 bp2_1 bp2_2 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp2_2 bp2_2 bp2_3 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp2_3 bp2_3 bp2_4 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp2_4 bp2_4 bp2_5 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp2_5 bp2_5 bp2_6 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp2_6 bp2_6 bp2_7 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp2_7 bp2_7 bp2_8 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp2_8 bp2_8 bp2_9 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp2_9 bp2_9 np VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn2_0 T2 bn2_1 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn2_1 bn2_1 bn2_2 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn2_2 bn2_2 bn2_3 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn2_3 bn2_3 bn2_4 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn2_4 bn2_4 bn2_5 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn2_5 bn2_5 bn2_6 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn2_6 bn2_6 bn2_7 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn2_7 bn2_7 bn2_8 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn2_8 bn2_8 bn2_9 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn2_9 bn2_9 nn VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp3_0 TB3 bp3_1 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp3_1 bp3_1 bp3_2 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp3_2 bp3_2 bp3_3 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp3_3 bp3_3 bp3_4 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp3_4 bp3_4 bp3_5 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp3_5 bp3_5 bp3_6 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp3_6 bp3_6 bp3_7 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp3_7 bp3_7 bp3_8 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp3_8 bp3_8 bp3_9 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp3_9 bp3_9 np VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn3_0 T3 bn3_1 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn3_1 bn3_1 bn3_2 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn3_2 bn3_2 bn3_3 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn3_3 bn3_3 bn3_4 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn3_4 bn3_4 bn3_5 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn3_5 bn3_5 bn3_6 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn3_6 bn3_6 bn3_7 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn3_7 bn3_7 bn3_8 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn3_8 bn3_8 bn3_9 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn3_9 bn3_9 nn VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp4_0 TB4 bp4_1 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp4_1 bp4_1 bp4_2 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp4_2 bp4_2 bp4_3 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp4_3 bp4_3 bp4_4 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp4_4 bp4_4 bp4_5 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp4_5 bp4_5 bp4_6 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp4_6 bp4_6 bp4_7 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp4_7 bp4_7 bp4_8 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp4_8 bp4_8 bp4_9 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp4_9 bp4_9 np VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn4_0 T4 bn4_1 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn4_1 bn4_1 bn4_2 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn4_2 bn4_2 bn4_3 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn4_3 bn4_3 bn4_4 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn4_4 bn4_4 bn4_5 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn4_5 bn4_5 bn4_6 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn4_6 bn4_6 bn4_7 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn4_7 bn4_7 bn4_8 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn4_8 bn4_8 bn4_9 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn4_9 bn4_9 nn VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp5_0 TB5 bp5_1 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp5_1 bp5_1 bp5_2 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp5_2 bp5_2 bp5_3 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp5_3 bp5_3 bp5_4 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp5_4 bp5_4 bp5_5 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp5_5 bp5_5 bp5_6 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp5_6 bp5_6 bp5_7 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp5_7 bp5_7 bp5_8 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp5_8 bp5_8 bp5_9 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp5_9 bp5_9 np VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn5_0 T5 bn5_1 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn5_1 bn5_1 bn5_2 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn5_2 bn5_2 bn5_3 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn5_3 bn5_3 bn5_4 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn5_4 bn5_4 bn5_5 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn5_5 bn5_5 bn5_6 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn5_6 bn5_6 bn5_7 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn5_7 bn5_7 bn5_8 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn5_8 bn5_8 bn5_9 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn5_9 bn5_9 nn VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp6_0 TB6 bp6_1 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp6_1 bp6_1 bp6_2 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp6_2 bp6_2 bp6_3 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp6_3 bp6_3 bp6_4 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp6_4 bp6_4 bp6_5 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp6_5 bp6_5 bp6_6 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp6_6 bp6_6 bp6_7 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp6_7 bp6_7 bp6_8 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp6_8 bp6_8 bp6_9 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrp6_9 bp6_9 np VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn6_0 T6 bn6_1 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn6_1 bn6_1 bn6_2 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn6_2 bn6_2 bn6_3 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn6_3 bn6_3 bn6_4 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn6_4 bn6_4 bn6_5 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn6_5 bn6_5 bn6_6 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn6_6 bn6_6 bn6_7 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn6_7 bn6_7 bn6_8 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn6_8 bn6_8 bn6_9 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xrn6_9 bn6_9 nn VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65

* shunt and output resistors, 250k differential seen from QP and QN
xrx np nn VSSA sky130_fd_pr__res_high_po w=0.35 l=77.89
xrsp np QP VSSA sky130_fd_pr__res_high_po w=0.35 l=228.5
xrsn nn QN VSSA sky130_fd_pr__res_high_po w=0.35 l=228.5

.ends retime
