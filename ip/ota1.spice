.subckt ota1 VDDA VSSA INP INN OUTP OUTN VCM IBIAS

* bias
* 10 uA diode; l=16 as in the stage-one loads it feeds
xmb0 IBIAS IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=40 l=16 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 5 uA into each pmos reference
xmb1 pbl IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmb2 pbh IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58
* tail reference, lvt for a low vdsat at the tail
xmpl pbl pbl VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* output stage reference, regular vt for output resistance
xmph pbh pbh VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 5 uA at 5 uA/um sets the cascode gate about 0.15 V above the cascode's own vgs
xmpc ncas pbh VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcb ncas ncas VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input sinks
* 0.4 uA a side at tt, 1/20 of the diode: the dac's references sit about 40 mV above the virtual
* grounds, and the common-mode current this draws would leave through the plate, where half of it
* adds to the bias current and so to the hall emf (0.22% at tt); drains at the virtual grounds
xms1 INP IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms2 INN IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input stage
* 60 uA at 0.25 uA/um; keeps 0.2 V across the tail at ss, -40 C and 1.62 V
xm5 tail pbl VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=240 l=2 ad=69.6 as=69.6 pd=480.58 ps=480.58
* regular vt so the pair stays saturated with its gates near 0.2 V; 480 um2 for offset and
* flicker noise; wells on the common source
xm1p d1p INP tail tail sky130_fd_pr__pfet_01v8 w=240 l=2 ad=69.6 as=69.6 pd=480.58 ps=480.58
xm1n d1n INN tail tail sky130_fd_pr__pfet_01v8 w=240 l=2 ad=69.6 as=69.6 pd=480.58 ps=480.58
* 22 uA fixed share of the load; long and wide to hold its flicker noise below the pair's
xm3p d1p IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=88 l=16 ad=25.52 as=25.52 pd=176.58 ps=176.58
xm3n d1n IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=88 l=16 ad=25.52 as=25.52 pd=176.58 ps=176.58
* about 8 uA set by the common-mode loop, range 0 to 20 uA; w/l=1 keeps it saturated at ff, 125 C.
* 16 um2, not larger: the gates on ncm set the common-mode loop's second pole
xm4p d1p ncm VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4n d1n ncm VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output stage
* 100 uA at 0.5 uA/um for gm against the 63k load
xm6p s6p d1p VSSA VSSA sky130_fd_pr__nfet_01v8 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58
xm6n s6n d1n VSSA VSSA sky130_fd_pr__nfet_01v8 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58
* cascode, so the load alone sets the output resistance; 0.5 uA/um for headroom
xm8p OUTP ncas s6p VSSA sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58
xm8n OUTN ncas s6n VSSA sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58
* 100 uA, 20 times the reference
xm7p OUTP pbh VDDA VDDA sky130_fd_pr__pfet_01v8 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58
xm7n OUTN pbh VDDA VDDA sky130_fd_pr__pfet_01v8 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58

* miller compensation
* 0.74k puts the zero just above the second pole
xrzp d1p zp VSSA sky130_fd_pr__res_high_po w=1.41 l=2
xrzn d1n zn VSSA sky130_fd_pr__res_high_po w=1.41 l=2
* 2.47 pF for about 30 MHz gbw at tt
xccp zp OUTP sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xccn zn OUTN sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* common-mode sense
* 500k a side loads the 63k output by about 10%
xrsp OUTP cms VSSA sky130_fd_pr__res_high_po w=0.35 l=501.6
xrsn OUTN cms VSSA sky130_fd_pr__res_high_po w=0.35 l=501.6
* 0.1 pF a side carries the sense past the resistor pole
xcsp OUTP cms sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcsn OUTN cms sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* 10k gate resistor; the loop testbench injects across it to open the common-mode loop
xrg cms cmg VSSA sky130_fd_pr__res_high_po w=0.35 l=9.1

* common-mode amplifier
* 10 uA tail
xmct ctail IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=40 l=16 ad=11.6 as=11.6 pd=80.58 ps=80.58
* weak inversion keeps the tail saturated with vcm at 0.81 V
xmc1 dc1 cmg ctail VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmc2 dc2 VCM ctail VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 5 uA diode loads
xmd1 dc1 dc1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmd2 dc2 dc2 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* twice the pair current into the diode that m4 copies
xmm ncm dc2 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnd ncm ncm VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ota1
