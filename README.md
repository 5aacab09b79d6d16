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

Figures from the sign-off run of `.ci/run` in a fresh clone of commit 0ed71f2
with an empty HOME, in which `signoff run signoff/core.toml` and `signoff run
signoff/wrachop.toml` both ended in SIGNOFF PASS (doc/benchmarks.rst).
The core (chopper, R_in, ota1, C1 and the DAC) is drawn by `layout/core.py`,
and every bench that holds it simulates its extracted netlist, while the other
blocks are schematics with estimated wire loads. signoff labels these rows
"met on the schematic" because their benches also hold schematic blocks, so
the benches check for the extracted core themselves. The SNDR comes from the
real-number model of the modulator (`model/`), whose parameters are taken from
block simulations of the extracted core and the schematic blocks at each run's
corner and mismatch sample. The offset, SNDR and flash figures are the worst
of their mismatch samples.

| Figure | Limit | tt | ss_cold | ff_hot | Source | Bench |
|---|---|---|---|---|---|---|
| reading error at full scale (% FS) | 0.5 at tt, 1 | 0.108 | 0.472 | 0.279 | extracted | channel |
| model against transistors at +15 mV, code difference (%) | 1 | 0.040 | 0.311 | 0.318 | model, extracted | channel |
| SNDR at -1 dBFS in 5 kHz, worst of 4 samples at -40 C and 125 C (dB) | at least 62 | | 67.97 | | model | sndr |
| residual offset, one spin, worst of 8 mismatch samples (uV) | 20 | 0.513 | 0.615 | 0.408 | extracted | offset |
| gain error (%) | 0.5 | 0.066 | 0.194 | 0.288 | extracted | gain |
| input noise at 20 kHz, 125 C (nV/rtHz, estimate from .noise) | 40 | 29.6 | 30.9 | 28.1 | extracted | noise |
| integrator headroom in overload (mV) | at least 200 | 783 | 707 | 859 | extracted | overload |
| quantizer codes in overload | 1 to 6 | 1 to 6 | 1 to 6 | 1 to 6 | extracted | overload |
| quantizer input from the threshold of full code in overload (mV) | | 6.83 | 7.50 | 5.00 | extracted | overload |
| VDDA current (mA) | 1.1 at tt | 0.591 | 0.418 | 0.891 | extracted | channel |
| first integrator phase margin (deg) | 60 | 78.2 | 79.2 | 76.2 | extracted | loop1 |
| first integrator CMFB phase margin (deg) | 45 | 61.0 | 60.8 | 57.6 | extracted | loop1 |
| first integrator CMFB phase margin at 1.62 V, -40 C and 125 C (deg, own row) | 45 | | | 53.6, 53.9 | extracted | loop1 |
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

The decimator's scale divides out the ideal loop's own gain for the chopped
input, and ota1 sinks the DAC's common-mode current at its inputs, so the
reading error at tt is 0.108% of full scale (doc/failures.rst, Channel
reading error). The offset bench reads the input where it enters the first
integrator, and known inputs read back through it within 0.17 uV at every
corner (`make readback` on commit 707ea10, doc/datasheet.rst), so the 5 uV
stretch target is met by all 24 samples. Each comparator threshold, with its
ladder taps, lies within about 1 mV rms of its ideal place under mismatch on
the whole clocked comparator, and the 65 dB SNDR stretch target is met by
every sample at both temperatures. With four mismatch samples a corner, run
once outside CI on commit ad4fdfb (`make overload-mismatch`), no sample
reached code 0 or 7 in overload, with at least 4.82 mV of margin to full
code. Every switch row keeps at least 10% of margin. The first integrator's loops are read on the
drawn core in its integrator (extracted ota1, C1, R_in, DAC and wiring,
with the plate and switchbox at its input). Its common-mode loop keeps 57.6
degrees at ff_hot, 53.6 at ff and 1.62 V (a row of the project's own), and
52.3 at tt with low passives and 1.62 V, the lowest crossing found outside
CI (doc/datasheet.rst, Crossed corners). The three planted faults of
`signoff/wrachop.toml` (the bias start-up gate, DAC element 3 drawn with six
strips, the decimator's hold-off of 2) and the one of `signoff/core.toml`
(one R_in's strips drawn short) are each caught by their row. Neither DRC
deck of the sign-off holds the kit's rule that NPC encloses each poly contact
by 0.1 um (licon.15), so `tests/test_npc.py` checks it on the drawn core, and
finds an NPC strip planted short of the gate contacts.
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
about half an hour on one core (30 to 35 minutes a corner in the CI run,
with every core busy):

    python3 -m pip install pytest numpy klayout && make channel

Run the tests, which are the unit tests followed by `signoff run` on
`signoff/core.toml` and on `signoff/wrachop.toml`. The whole CI run above
took 38.8 minutes on 8 cores and 274.6 CPU-minutes, on a machine that ran
the unchanged logic flow in 15.0 minutes against 15.9 in the run of commit
57edacf (43.3 minutes, 292 CPU-minutes), against a budget of 35 minutes and
250 CPU-minutes. A machine of two cores needs about 98 minutes by the
estimate in doc/benchmarks.rst:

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
