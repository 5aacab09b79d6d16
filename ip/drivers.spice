.subckt drivers VDDA VSSA PH0 PH1 PH2 PH3 CHOP BI0 BI1 BI2 BI3 BO0 BO1 BO2 BO3 SP0 SP1 SP2 SP3 SN0 SN1 SN2 SN3 CHD CHX

* phase 0: bias make-before-break, sense break-before-make
xd0 VDDA VSSA PH0 dl0 drivers_delay
xo0 VDDA VSSA PH0 dl0 mbb0 drivers_nor2
xa0 VDDA VSSA PH0 dl0 bbm0 drivers_nand2
xbi0 VDDA VSSA mbb0 BI0 drivers_buffer
xbo0 VDDA VSSA mbb0 BO2 drivers_buffer
xsp0 VDDA VSSA bbm0 SP1 drivers_buffer
xsn0 VDDA VSSA bbm0 SN3 drivers_buffer

* phase 1: bias make-before-break, sense break-before-make
xd1 VDDA VSSA PH1 dl1 drivers_delay
xo1 VDDA VSSA PH1 dl1 mbb1 drivers_nor2
xa1 VDDA VSSA PH1 dl1 bbm1 drivers_nand2
xbi1 VDDA VSSA mbb1 BI1 drivers_buffer
xbo1 VDDA VSSA mbb1 BO3 drivers_buffer
xsp1 VDDA VSSA bbm1 SP2 drivers_buffer
xsn1 VDDA VSSA bbm1 SN0 drivers_buffer

* phase 2: bias make-before-break, sense break-before-make
xd2 VDDA VSSA PH2 dl2 drivers_delay
xo2 VDDA VSSA PH2 dl2 mbb2 drivers_nor2
xa2 VDDA VSSA PH2 dl2 bbm2 drivers_nand2
xbi2 VDDA VSSA mbb2 BI2 drivers_buffer
xbo2 VDDA VSSA mbb2 BO0 drivers_buffer
xsp2 VDDA VSSA bbm2 SP3 drivers_buffer
xsn2 VDDA VSSA bbm2 SN1 drivers_buffer

* phase 3: bias make-before-break, sense break-before-make
xd3 VDDA VSSA PH3 dl3 drivers_delay
xo3 VDDA VSSA PH3 dl3 mbb3 drivers_nor2
xa3 VDDA VSSA PH3 dl3 bbm3 drivers_nand2
xbi3 VDDA VSSA mbb3 BI3 drivers_buffer
xbo3 VDDA VSSA mbb3 BO1 drivers_buffer
xsp3 VDDA VSSA bbm3 SP0 drivers_buffer
xsn3 VDDA VSSA bbm3 SN2 drivers_buffer

* chopper, break-before-make on both sides
xci VDDA VSSA CHOP chopb drivers_inverter
xcd VDDA VSSA CHOP chopd drivers_delay
xcbd VDDA VSSA chopb chopbd drivers_delay
xca VDDA VSSA CHOP chopd chdn drivers_nand2
xcba VDDA VSSA chopb chopbd chxn drivers_nand2
xchd VDDA VSSA chdn CHD drivers_buffer
xchx VDDA VSSA chxn CHX drivers_buffer
.ends drivers

* inverting output stage: 0.3 ns edges into a switch gate and its wire, up to about 75 fF
.subckt drivers_buffer VDDA VSSA A Y
xp Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn Y A VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends drivers_buffer

.subckt drivers_inverter VDDA VSSA A Y
xp Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn Y A VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends drivers_inverter

.subckt drivers_nand2 VDDA VSSA A B Y
xpa Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb Y B VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna Y A m VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb m B VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends drivers_nand2

.subckt drivers_nor2 VDDA VSSA A B Y
xpa m A VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb Y B m VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna Y A VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb Y B VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends drivers_nor2

* poly and mim set the gap, so it spreads about as the passive corners do: about 3.3 ns
* at tt, 2.5 to 4.2 ns over corners and crossings
.subckt drivers_delay VDDA VSSA A Y
xp1 ab A VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 ab A VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr ab rc VSSA sky130_fd_pr__res_high_po w=0.35 l=87
xc rc VSSA sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6

* low-vt pmos: with a standard one both devices are nearly off where rc crosses at ss_cold,
* and the slow ramp there added over 1 ns to the gap
xp2 Y rc VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 Y rc VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends drivers_delay
