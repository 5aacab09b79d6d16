.subckt comparator VDDA VSSA CLK INP INN REFP REFN OUTP OUTN

* the input pairs sit in a static preamplifier ahead of the strongarm. placed in the strongarm
* itself, their kickback moved QP and QN by 0.3 V to 0.9 V each edge and, with the integ2 network,
* scaled the thresholds by 1.2 to 1.6.

* local bias, 1 uA
* 1.2M from VDDA, so the preamplifier drop follows VDDA - vgs and its gain holds at the corners
xbr0 VDDA nr1 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xbr1 nr1 nr2 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xbr2 nr2 nr3 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xbr3 nr3 nr4 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xbr4 nr4 nr5 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xbr5 nr5 nr6 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xbr6 nr6 nr7 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xbr7 nr7 nr8 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xbr8 nr8 nr9 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xbr9 nr9 nr10 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xbr10 nr10 nr11 VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xbr11 nr11 nb VSSA sky130_fd_pr__res_high_po w=0.35 l=99.65
xbd nb nb VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* preamplifier tails, 4 uA each
* current sources, so that each pair keeps its transconductance whatever its common mode.
* their ratio scales the outer thresholds, so w=16 l=4 holds it to about 0.2 mV there, and the
* long channel keeps them clear of saturation under the kickback at ss_cold.
xts ts nb VSSA VSSA sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtr tr nb VSSA VSSA sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* signal pair
* 40 um2, about 0.8 mV. seven of these load the 9.6k quantizer sum node, which then holds about
* 1.5 pF a side (14 ns at tt against 7.6 ns with 20 um2), so the area that the threshold needs
* goes to the reference pair and the loads instead.
xsp pa INP ts VSSA sky130_fd_pr__nfet_01v8 w=16 l=2.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsn pb INN ts VSSA sky130_fd_pr__nfet_01v8 w=16 l=2.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* reference pair
* the signal pair's w/l, so that the two transconductances match, at four times its area
* (about 0.4 mV) on the static ladder taps
xrp pb REFP tr VSSA sky130_fd_pr__nfet_01v8 w=32 l=5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrn pa REFN tr VSSA sky130_fd_pr__nfet_01v8 w=32 l=5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* loads
* 100k at four times the area of the 0.35 um strip, about 0.4 mV. the preamplifier gain is
* 4.3 at tt (3.2 at ss and 125 C, 4.5 at ss_cold), and its output, about 70 fF with the
* strongarm gates and the pairs' drains, settles in 7 ns.
xla VDDA pa VSSA sky130_fd_pr__res_high_po w=0.69 l=211.4
xlb VDDA pb VSSA sky130_fd_pr__res_high_po w=0.69 l=211.4

* strongarm
* w=10 l=1 adds about 0.35 mV after the preamplifier gain
xt t CLK VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xip dn pb t VSSA sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xin dp pa t VSSA sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* latch
* at ff_hot the input pair integrates only briefly before the latch takes over, so the latch's
* own mismatch set about 2.3 mV of the threshold there with w=4 devices and the pmos at minimum
* length. w=8 with l=0.3 on the pmos brings it near 0.5 mV and still decides 10 uV in 15 ns at
* ss_cold, where l=0.5 took 28 ns.
xln xn xp dn VSSA sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlp xp xn dp VSSA sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xun xn xp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xup xp xn VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reset
* minimum size, 49 ns to reset
xrdn dn CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdp dp CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrxn xn CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrxp xp CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* two inverters isolate xn and xp from the sr latch. loaded by the latch directly, the
* side that must flip the held state sees more capacitance, which gave over 0.1 mV of hysteresis.
xbn1 bn xn VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbn2 bn xn VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp1 bp xp VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbp2 bp xp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn1 sn bn VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsn2 sn bn VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrn1 rn bp VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrn2 rn bp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nand sr latch
* minimum size, it drives one flip-flop input
xs1n s1 sn VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n OUTP OUTN s1 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1p OUTP sn VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2p OUTP OUTN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1n r1 rn VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2n OUTN OUTP r1 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1p OUTN rn VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2p OUTN OUTP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends comparator
