# wrachop

wrachop is a direct-to-digital Hall current-sense channel for a SKY130
power-management chip. A spinning-current Hall plate feeds an input chopper
and a chopped second-order continuous-time sigma-delta modulator with a
3-bit flash quantizer. The modulator's output is demodulated with a sine
weight and decimated by a sinc3 filter in logic only, so no analog
demodulator crosses the integrating capacitors, and the channel delivers a
16-bit code at 10 kS/s.

```
 H0..H3          SP,SN          CP,CN           V1              V2        THERM[6:0]
 plate ──► switchbox ──► chopper ──► R_in ─► integ1 ─► integ2 + sum ─► flash ─► retime ─┬─► demodulator ─► decimator ─► CODE, VALID, OVR
 (bench)      ▲             ▲                  ▲  (ota1, C1)              ▲             │
              │             │                  └───────── dac ◄───────────┼─────────────┤
              │             │                                 direct path └─────────────┘
        phase divider and switch drivers ◄── CLK                     ladder, bias
```

Every analog block is a hand-written SPICE subcircuit on the sky130A PDK in
`ip/`, the logic is SystemVerilog in `rtl/`, and the benches are in `bench/`.
doc/design.rst describes the loop, the timing and the ports of every block.

## Results

Figures from the whole sign-off run of `.ci/run` in a fresh clone of commit
ea12f2d (`signoff run signoff/core.toml`, which ended in SIGNOFF PASS, then
`signoff run signoff/wrachop.toml`, which ended in SIGNOFF OPEN with every
failed item in `signoff/pending`). The core (chopper, R_in, ota1, C1 and the
DAC) is drawn by `layout/core.py`, and every bench that holds it simulates
its extracted netlist, while the other blocks are schematics with estimated
wire loads. signoff labels these rows "met on the schematic" because their
benches also hold schematic blocks. The netlists of that run's benches hold
the extracted core (134 transistors and 1652 capacitors), as read from their
run folders. The noise bench fails unless it finds the extracted core's
strips, and since commit 2cf4b1b the channel, overload, offset and gain
benches fail the same way. The real-number model is not built yet, so no
figure comes from it. The offset figures are the largest of the eight
mismatch samples a corner.

| Figure | Limit | tt | ss_cold | ff_hot | Core | Bench |
|---|---|---|---|---|---|---|
| reading error at full scale (% FS) | 0.5 at tt, 1 | 0.485 | 0.623 | 0.181 | extracted | channel |
| residual offset, one spin, worst of 8 mismatch samples (uV) | 20 | 4.87 | 5.73 | 5.80 | extracted | offset |
| gain error (%) | 0.5 | 0.274 | 0.339 | 0.048 | extracted | gain |
| input noise at 20 kHz, 125 C (nV/rtHz, estimate from .noise) | 40 | 28.3 | 29.8 | 26.7 | extracted | noise |
| integrator headroom in overload (mV) | at least 200 | 787 | 703 | 864 | extracted | overload |
| quantizer codes in overload | 1 to 6 | 1 to 6 | 1 to 6 | 1 to 6 | extracted | overload |
| quantizer input from the threshold of full code in overload (mV) | | 6.7 | 6.9 | 5.2 | extracted | overload |
| VDDA current (mA) | 1.1 at tt | 0.575 | 0.409 | 0.864 | extracted | channel |
| first integrator phase margin (deg) | 60 | 78.3 | 79.0 | 76.7 | schematic | loop1 |
| first integrator CMFB phase margin (deg) | 45 | 58.1 | 58.8 | 52.9 | schematic | loop1 |
| second integrator phase margin (deg) | 60 | 94.0 | 103.1 | 84.0 | schematic | loop2 |
| second integrator CMFB phase margin (deg) | 45 | 77.7 | 80.2 | 74.6 | schematic | loop2 |
| bias settling after a 1 us ramp (us) | 10 | 2.38 | 2.92 | 1.91 | schematic | startup |
| live words whose weight is not that of their count (own row) | 0 | 0 | 0 | 0 | extracted | channel |
| sense switch on-resistance (Ohm, own row; 95.9 at ss, 125 C) | 100 | 54.4 | 57.8 | 64.5 | schematic | switches |
| R_in against R_e, worst element and side (% of 1/63, core.toml) | 0.1 | 0.0000 | 0.0000 | 0.0027 | extracted | ratio |

The ota1 DC gain is 87.5 dB at tt, 86.8 dB at ss_cold and 85.9 dB at ff_hot
(ota1 bench on the schematic, in the crossed-corner run on commit 2cf4b1b). The reading error at tt is
0.27% of front-end gain error and 0.19% from the loop's own tracking at the
chop reversals (doc/failures.rst), so the goal of 0.25% at tt is not reached.
The 5 uV stretch target for the offset is missed by two of the 24 samples.
With four mismatch samples a corner, run once outside CI, one sample at tt
reached quantizer code 7 in overload, because a comparator's offset took
most of the 5 to 7 mV of margin to full code; the overload rows, judged
without mismatch, are met.
The SNDR row, the model's agreement with the transistors, the logic bench
and the logic's flow are not built yet, and they stand in `signoff/pending`
with the two planted faults that belong to them. doc/datasheet.rst gives the
channel's figures in full, with the crossed corners, and doc/benchmarks.rst
the run times.

## Use

The project needs `signoff`, the sign-off command installed on this machine,
together with ngspice, Icarus Verilog, Magic, Netgen, KLayout and the sky130A
PDK under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed
off; SIGNOFF OPEN means that every item that failed is listed in
`signoff/pending`. The layout script runs under `$PYTHON_EXE`, which must have
the klayout module (`python3` when it is unset).

Set up Python and run the whole channel at the typical corner, which draws
the core, extracts it and prints the code read at a full-scale field against
the code expected for it. It takes about half an hour on one core (27 to 32
minutes a corner in the CI run, with every core busy):

    python3 -m pip install pytest numpy klayout && make channel

Run the tests, which are the unit tests followed by `signoff run` on
`signoff/core.toml` and on `signoff/wrachop.toml`. They took 46 minutes on 8
cores in the CI run above, and 316 CPU-minutes, so a machine of two cores
needs about two and a half hours:

    make check

Each bench runs alone at one corner with `make BENCH CORNER=ss_cold`, for
example `make overload CORNER=ff_hot`. `make layout` draws the core into
`build/layout/core.gds` and `make layout-png` its picture. Runs kept outside
CI for the datasheet are `make crossings` (each block's short bench at the
crossed corners, about 25 minutes), `make overload-mismatch` (overload with
four mismatch samples a corner) and `make datasheet`. `make record-codes`
records the codes that drive the front-end benches again.
