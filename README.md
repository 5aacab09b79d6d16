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

Figures from the sign-off run of `.ci/run` in a fresh clone of commit
6990f70 with an empty HOME (`signoff run signoff/core.toml`, which ended in
SIGNOFF PASS, then `signoff run signoff/wrachop.toml`). Every row of
`signoff/wrachop.toml` was met in that run but the three rows of the logic
flow, whose command was stopped at its 30-minute time-out while up to ten
other simulations of an outside-CI run shared the eight cores, so the run
ended in SIGNOFF FAIL. The flow's figures below are from the next run of
`.ci/run`, on commit ce12338 with the same circuits and logic, in which the
flow took about 28 minutes; that run had not ended when these figures were
written (doc/benchmarks.rst). The core (chopper, R_in, ota1, C1 and the DAC) is drawn by `layout/core.py`, and every bench
that holds it simulates its extracted netlist, while the other blocks are
schematics with estimated wire loads. signoff labels these rows "met on the
schematic" because their benches also hold schematic blocks, so the benches
check for the extracted core themselves. The SNDR comes from the real-number
model of the modulator (`model/`), whose parameters are taken from block
simulations of the extracted core and the schematic blocks at each run's
corner and mismatch sample. The offset, SNDR and flash figures are the worst
of their mismatch samples.

| Figure | Limit | tt | ss_cold | ff_hot | Source | Bench |
|---|---|---|---|---|---|---|
| reading error at full scale (% FS) | 0.5 at tt, 1 | 0.108 | 0.465 | 0.279 | extracted | channel |
| model against transistors at +15 mV, code difference (%) | 1 | 0.037 | 0.304 | 0.310 | model, extracted | channel |
| SNDR at -1 dBFS in 5 kHz, worst of 4 samples at -40 C and 125 C (dB) | at least 62 | | 67.87 | | model | sndr |
| residual offset, one spin, worst of 8 mismatch samples (uV) | 20 | 0.240 | 0.390 | 0.279 | extracted | offset |
| gain error (%) | 0.5 | 0.066 | 0.194 | 0.288 | extracted | gain |
| input noise at 20 kHz, 125 C (nV/rtHz, estimate from .noise) | 40 | 29.0 | 30.5 | 27.4 | extracted | noise |
| integrator headroom in overload (mV) | at least 200 | 785 | 703 | 860 | extracted | overload |
| quantizer codes in overload | 1 to 6 | 1 to 6 | 1 to 6 | 1 to 6 | extracted | overload |
| quantizer input from the threshold of full code in overload (mV) | | 7.17 | 7.22 | 4.97 | extracted | overload |
| VDDA current (mA) | 1.1 at tt | 0.591 | 0.418 | 0.891 | extracted | channel |
| first integrator phase margin (deg) | 60 | 78.4 | 79.1 | 76.9 | schematic | loop1 |
| first integrator CMFB phase margin (deg) | 45 | 57.9 | 58.9 | 52.4 | schematic | loop1 |
| second integrator phase margin (deg) | 60 | 94.1 | 103.1 | 84.1 | schematic | loop2 |
| second integrator CMFB phase margin (deg) | 45 | 77.7 | 80.2 | 74.6 | schematic | loop2 |
| bias settling after a 1 us ramp (us) | 10 | 2.38 | 2.92 | 1.91 | schematic | startup |
| failed checks of the logic testbench | 0 | 0 | | | RTL, ideal model loop | logic |
| unknown output bits after reset | 0 | 0 | | | RTL | logic |
| worst setup slack, slow and fast Liberty, 5% derate (ns) | at least 0 | 2.751 | | | routed logic | flow |
| worst hold slack, slow and fast Liberty, 5% derate (ns) | at least 0 | 0.141 | | | routed logic | flow |
| routing and antenna violations | 0 | 0 | | | routed logic | flow |
| live words whose weight is not that of their count (own row) | 0 | 0 | 0 | 0 | extracted | channel |
| flash threshold against its ideal place, worst of 8 mismatch samples (mV, own row) | 3 | 1.92 | 2.02 | 1.92 | schematic | flash_mismatch |
| sense switch on-resistance (Ohm, own row; 76.6 at ss, 125 C) | 100 | 43.5 | 46.2 | 51.6 | schematic | switches |
| longest sense gap (ns, own row) | 5 | 3.27 | 4.24 | 2.71 | schematic | switches |
| R_in against R_e, worst element and side (% of 1/63, core.toml) | 0.1 | 0.0001 | 0.0000 | 0.0035 | extracted | ratio |

The reading error at tt fell from 0.485% to 0.108% of full scale. The
decimator's scale now divides out the ideal loop's own gain for the chopped
input (0.21%), and ota1 sinks the DAC's common-mode current at its inputs,
which had flowed back through the plate and added to the bias current in the
Hall EMF (0.22%, doc/failures.rst). The offset bench reads the input where it
enters the first integrator, and known inputs read back through it within
0.17 uV at every corner (`make readback`, doc/datasheet.rst), so the 5 uV
stretch target is met by all 24 samples. The comparators were resized so
that each threshold, with its ladder taps, lies within about 1 mV rms of its
ideal place under mismatch on the whole clocked comparator (1.9 mV before),
and the loop was rescaled for the longer loop delay that this costs
(doc/design.rst). The 65 dB SNDR stretch target is now met by every sample
at both temperatures, and with four mismatch samples a corner, run once
outside CI (`make overload-mismatch`), no sample reaches code 0 or 7 in
overload, with at least 4.98 mV of margin to full code. The sense and
chopper switches and the drivers' delay were resized, so every switch row
keeps at least 10% of margin. The three planted faults of
`signoff/wrachop.toml` (the bias start-up gate, DAC element 3 drawn with six
strips, the decimator's hold-off of 2) and the one of `signoff/core.toml`
(one R_in's strips drawn short) are each caught by their row.
doc/datasheet.rst gives the channel's figures in full, with the crossed
corners and the plots, and doc/benchmarks.rst the run times.

## Use

The project needs `signoff`, the sign-off command installed on this machine,
together with ngspice, Icarus Verilog, Verilator, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen, KLayout and the
sky130A PDK under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS
is signed off; SIGNOFF OPEN means that every item that failed is listed in
`signoff/pending`. The layout script runs under `$PYTHON_EXE`, which must have
the klayout module (`python3` when it is unset).

Set up Python and run the whole channel at the typical corner, which draws
the core, extracts it, prints the code read at a full-scale field against
the code expected for it, and runs the model on the same input. It takes
about half an hour on one core (35 to 38 minutes a corner in the CI run,
with every core busy):

    python3 -m pip install pytest numpy klayout && make channel

Run the tests, which are the unit tests followed by `signoff run` on
`signoff/core.toml` and on `signoff/wrachop.toml`. The whole CI run above
took 43.3 minutes on 8 cores and 292 CPU-minutes, on a machine that ran the
unchanged benches 1.24 times slower than the run of commit f5efafd (52.1
minutes, 349 CPU-minutes). Later runs of the same circuits took 40.9 minutes
and 274 CPU-minutes (commit 0ab06cd) and 36.6 minutes and 232 CPU-minutes
(commit 15eed29), against a budget of 35 minutes and 250 CPU-minutes. A machine of two cores needs about 105 minutes
by the estimate in doc/benchmarks.rst:

    make check

Each bench runs alone at one corner with `make BENCH CORNER=ss_cold`, for
example `make overload CORNER=ff_hot` or `make sndr CORNER=ss_cold` (the
model's eight runs at both temperatures, about a minute each). `make logic`
runs the logic's testbench and reset test, and `make flow` the logic through
OpenROAD into `build/flow` (about 13 minutes on one core). `make layout`
draws the core into `build/layout/core.gds` and `make layout-png` its
picture. Runs kept outside CI for the datasheet are `make plots` (ota1's
open-loop gain and the model's spectrum and transfer, which needs
matplotlib), `make crossings` (each block's short bench at the crossed
corners, about 25 minutes), `make overload-mismatch` (overload with four
mismatch samples a corner), `make readback` (known inputs read back through
the offset and gain benches at every corner, about half an hour) and
`make datasheet`. `make record-codes` records
the codes that drive the front-end benches again.
