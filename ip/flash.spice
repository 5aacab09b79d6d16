.subckt flash VDDA VSSA CLK QP QN VREFP VCM IBIAS D0 D1 D2 D3 D4 D5 D6

xclock VDDA VSSA CLK ck flash_clock

xladder VDDA VSSA VREFP VCM IBIAS l0 l1 l2 l3 l4 l5 l6 ladder

* comparator j compares QP - QN with L(j-1) - L(7-j)
xcmp1 VDDA VSSA ck QP QN l0 l6 D0 dn0 comparator
xcmp2 VDDA VSSA ck QP QN l1 l5 D1 dn1 comparator
xcmp3 VDDA VSSA ck QP QN l2 l4 D2 dn2 comparator
xcmp4 VDDA VSSA ck QP QN l3 l3 D3 dn3 comparator
xcmp5 VDDA VSSA ck QP QN l4 l2 D4 dn4 comparator
xcmp6 VDDA VSSA ck QP QN l5 l1 D5 dn5 comparator
xcmp7 VDDA VSSA ck QP QN l6 l0 D6 dn6 comparator

* wire loads
cwck ck VSSA 50f
cwqp QP VSSA 20f
cwqn QN VSSA 20f
cwl0 l0 VSSA 10f
cwl1 l1 VSSA 10f
cwl2 l2 VSSA 10f
cwl3 l3 VSSA 10f
cwl4 l4 VSSA 10f
cwl5 l5 VSSA 10f
cwl6 l6 VSSA 10f

.ends flash

.subckt flash_clock VDDA VSSA CLK CK

* second stage for seven comparators and the wire, about 150 fF, 0.3 ns
xck1n ckb CLK VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xck1p ckb CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xck2n CK ckb VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xck2p CK ckb VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends flash_clock
