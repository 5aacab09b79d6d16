Datasheet
=========

The channel converts the Hall voltage of a spinning-current plate biased at
200 uA into a 16-bit code at 10 kS/s. Full scale is +-15 mV at the plate
contacts, which gives +-16384 at the typical corner. The core (chopper,
R_in, ota1, C1 and the DAC) is drawn, and every figure marked extracted comes
from a bench that simulates its extracted netlist together with the other
blocks as schematics with estimated wire loads. Figures marked schematic
come from the blocks' schematics alone. Figures marked model come from the
real-number model of the modulator, whose parameters are taken from block
simulations of the extracted core and the schematic blocks at the run's
corner and mismatch sample. Each figure names the run that made it.

Ports
-----

========================  =========  ==============================================
Port                      Direction  Description
========================  =========  ==============================================
VDDA, VSSA                supply     analog, 1.62 to 1.98 V
VDDD, VSSD                supply     logic, 1.62 to 1.98 V
VREFP, VREFN              input      DAC reference, 0.5 V and 0 V
HBIAS                     input      plate bias current, 200 uA
H0 to H3                  inout      plate contacts
CLK                       input      10.24 MHz clock, 50% duty
RST_N                     input      asynchronous reset of the logic, active low
CODE[15:0]                output     two's complement code at 10 kS/s, saturating
                                     at +-32767
VALID                     output     one-clock strobe of each code
OVR                       output     the code is saturated
THERM[6:0]                output     retimed thermometer code of the quantizer
DEMOD_SQUARE              input      square-wave demodulation when high, applied
                                     at a spin boundary
========================  =========  ==============================================

VALID stays low for three output periods after reset is released or the
demodulation mode changes, while the sinc3 filter refills. After reset the
first VALID is set at the 3,107th rising clock edge after RST_N is released
(a lead-in of 32 clocks, three spins and three clocks of pipeline).

Operating conditions
--------------------

======================  ==========================================
Quantity                Value
======================  ==========================================
VDDA, VDDD              1.62 to 1.98 V
temperature             -40 to 125 C
clock                   10.24 MHz
VREFP, VREFN            0.5 V, 0 V
plate bias              200 uA
======================  ==========================================

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - reading error at full scale (% FS)
     - 0.5 at tt, 1
     - 0.108
     - 0.472
     - 0.279
     - extracted
   * - model against transistors, code difference (%)
     - 1
     - 0.040
     - 0.311
     - 0.318
     - model, extracted
   * - VDDA current (mA)
     - 1.1 at tt
     - 0.591
     - 0.418
     - 0.891
     - extracted
   * - SNDR at -1 dBFS, worst of 4 samples at -40 C and 125 C (dB)
     - at least 62
     -
     - 67.97
     -
     - model
   * - residual offset, worst of 8 samples (uV)
     - 20
     - 0.513
     - 0.615
     - 0.408
     - extracted
   * - gain error (%)
     - 0.5
     - 0.066
     - 0.194
     - 0.288
     - extracted
   * - input noise at 20 kHz and 125 C (nV/rtHz)
     - 40
     - 29.6
     - 30.9
     - 28.1
     - extracted
   * - integrator headroom in overload (mV)
     - at least 200
     - 783
     - 707
     - 859
     - extracted
   * - quantizer codes in overload
     - 1 to 6
     - 1 to 6
     - 1 to 6
     - 1 to 6
     - extracted
   * - first integrator phase margin (deg)
     - 60
     - 78.2
     - 79.2
     - 76.2
     - extracted
   * - first integrator CMFB phase margin (deg)
     - 45
     - 61.0
     - 60.8
     - 57.6
     - extracted
   * - first integrator CMFB phase margin at 1.62 V, -40 C and 125 C (deg,
       own row)
     - 45
     -
     -
     - 53.6, 53.9
     - extracted
   * - second integrator phase margin (deg)
     - 60
     - 94.1
     - 103.1
     - 84.1
     - schematic
   * - second integrator CMFB phase margin (deg)
     - 45
     - 77.7
     - 80.2
     - 74.6
     - schematic
   * - bias settling after a 1 us supply ramp (us)
     - 10
     - 2.38
     - 2.92
     - 1.91
     - schematic
   * - failed checks of the logic testbench
     - 0
     - 0
     -
     -
     - RTL with the model's ideal loop
   * - unknown output bits after reset
     - 0
     - 0
     -
     -
     - RTL
   * - worst setup slack, slow and fast Liberty (ns)
     - at least 0
     - 2.751
     -
     -
     - routed logic
   * - worst hold slack, slow and fast Liberty (ns)
     - at least 0
     - 0.141
     -
     -
     - routed logic
   * - routing and antenna violations
     - 0
     - 0
     -
     -
     - routed logic

Every figure of this table comes from the sign-off run of ``.ci/run`` in a
fresh clone of commit 0ed71f2, in which both configurations ended in SIGNOFF
PASS. The first integrator's rows are read on the drawn core in its
integrator (First integrator, below). The bias settles by the end of a 1 ms
ramp at every corner (0 us). The stretch targets of 5 uV of offset and
65 dB of SNDR are met by every sample. The logic and flow rows are judged
once, since no corner of the channel bears on them.

Channel
-------

Reading error at full scale is the distance between CODE and the code that
v_u at the corner predicts for the plate's Hall voltage, in percent of 16384
(channel bench, whole channel on transistors with the logic in
co-simulation, core extracted, in the sign-off run of ``.ci/run`` on commit
0ed71f2).

========================  =======  ========  ========
Figure                    tt       ss_cold   ff_hot
========================  =======  ========  ========
CODE at +15 mV            16368    16636     15789
expected CODE             16350    16559     15835
reading error (% FS)      0.108    0.472     0.279
v_u (mV)                  8.878    8.767     9.163
VDDA current (mA)         0.591    0.418     0.891
V1 peak (mV)              165      144       190
V2 peak (mV)              211      195       244
========================  =======  ========  ========

The decimator divides out the ideal loop's gain for the chopped input
(LOOP_GAIN_PPM, doc/design.rst), so what remains is the front end's gain
error (below) and the part of the loop's tracking term that moves with the
corner's RC spread. Below full scale the same terms hold in proportion, and
the loop adds a pattern of a few codes that depends on the plate offset:
doc/failures.rst (Channel reading error) estimates 0.15% of the reading at
7.5 mV and up to 0.32% at 2 mV at tt, so the goal of 0.25% of the reading at
tt is met at full scale and at 7.5 mV and missed at 2 mV (signoff/pending).
The model's code moves 0.31% and 0.32% from the transistors' at ss_cold and
ff_hot (0.04% at tt), where the ideal loop's term is taken at tt.

Front end
---------

The front end (plate, switchbox, chopper and the extracted core) is driven by
codes recorded from the whole channel at tt (``make record-codes``). The
offset bench reads the input that entered the first integrator over one spin,
from the currents of the R_in strips and the mean virtual-ground difference
of each clock, weighted by the demodulator's weights. The gain bench reads
what the loop would read of the same clocks, with the DAC's charge taken from
its chains (doc/design.rst, Front-end benches).

==============================  ============  ============  ============
Figure                          tt            ss_cold       ff_hot
==============================  ============  ============  ============
residual offset, 8 samples      -0.513 to     -0.615 to     -0.408 to
(uV)                            -0.011        -0.016        +0.274
DAC term of the code, 8         -0.397 to     -0.452 to     -0.368 to
samples (uV, not in the row)    +0.676        +0.443        +0.790
V1 drift over the spin, 8       5.1 to 82     1.6 to 82     10 to 133
samples, magnitude (mV)
gain error (%)                  +0.066        +0.194        -0.288
==============================  ============  ============  ============

These figures come from the sign-off run of ``.ci/run`` on commit 0ed71f2.
Every run took one pass but sample 1 at ff_hot, whose first pass drifted by
156 mV and which took a second. The largest offset, 0.615 uV at ss_cold,
meets the 20 uV row and the 5 uV stretch target. The gain error is given
with its sign (the row takes its magnitude): ota1 now sinks the DAC's
common-mode current at its inputs, which follows the bias current and so
moves the error from +0.25% at tt and +0.31% at ss_cold (commit 57edacf)
towards the hot end. The recorded codes that drive these benches come from
the whole channel at tt before the loop was rescaled, which the reading
does not depend on. The offsets of 4.9 to 5.8 uV that
the runs before commit 707ea10 reported were errors of the bench itself
(doc/failures.rst, Offset bench accuracy).

Known inputs were read back through the same benches with ``make readback``
(bench/readback.toml), run once outside CI on the extracted core at commit
707ea10, with its drift limit then at 150 mV as now. In each mismatch sample
a known 20 uV of Hall EMF at zero field was read against the zero-field run
of the same sample, and the same zero-field spin was run again without
device bypass. The gain was read again with both fields 0.3% larger.

=======================================  ==============  ==============  ==============
Figure                                   tt              ss_cold         ff_hot
=======================================  ==============  ==============  ==============
known 20 uV read back, error, 8          +0.023 to       +0.019 to       -0.030 to
samples (uV)                             +0.157          +0.166          +0.119
offset moved by device bypass, 8         0.018           0.014           0.026
samples, largest (uV)
V1 drift over the spin, 8 samples (mV)   -50 to +84      -26 to +75      -20 to +134
gain with fields 0.3% larger, change     0.0013          0.0004          0.0014
(%)
=======================================  ==============  ==============  ==============

Every read-back holds within 0.17 uV against the 0.5 uV that the offset
budget gives the bench, at up to 134 mV of drift, and every run took one pass.
The gain reading holds within 0.0014% against 0.02%. The offset bench also
prints the DAC's term of its one code (``dac_term_uv``, -1.5 to +0.5 uV in
these runs), which the offset leaves out, because the loop's code at zero
field has the same statistics in both chopper states and does not repeat
that term from spin to spin.

Core layout
-----------

.. image:: core_layout.png

The drawn core is 413 um by 297 um (122,782 um2), of which ota1 takes
238 um by 160 um. In ``signoff run signoff/core.toml`` of the sign-off run
of commit 0ed71f2 it has no DRC error in the kit's KLayout deck
(sky130A_mr.drc) or in Magic's full rules, its LVS matches uniquely (114
devices after merging, 60 nets, 26 ports), and its extracted netlist carries
3,710 fF of wiring. R_in against the DAC element resistor, read from the
labelled inner nets, is within 0.00005% of 1/63 at tt, 0.00001% at ss_cold
and 0.0035% at ff_hot, against 0.1%. With the strips of one R_in drawn
0.5 um short it reads 0.61%.

Neither deck holds the kit's rule licon.15, that NPC encloses each poly
contact by 0.1 um, which ``tests/test_npc.py`` checks on the drawn core. The
core of commit b179cdb meets it, with the NPC strip over each row of gate
contacts 0.05 um longer at each end than on commit 0ed71f2. In ``signoff run
signoff/core.toml`` on b179cdb (SIGNOFF PASS) its extracted netlist is byte
for byte that of the drawing before the change (commit 13aa895, the geometry
of 0ed71f2), so every extracted figure of the 0ed71f2 run holds for it.

First integrator
----------------

.. image:: ota1_bode.png

The plot is made by ``make plots`` from the ota1 bench at three corners on
the schematic (commit ad4fdfb).

The open-loop gain of ota1 with its integrator load (ota1 bench, schematic,
``make plots`` on commit ad4fdfb):

========================  =======  ========  ========
Figure                    tt       ss_cold   ff_hot
========================  =======  ========  ========
DC gain (dB)              87.2     86.5      85.7
GBW (MHz)                 29.4     22.2      39.1
phase margin (deg)        66.8     67.1      65.3
supply current (uA)       285      191       438
========================  =======  ========  ========

The extracted ota1 gives 87.1, 86.5 and 85.4 dB, 27.9, 21.2 and 37.2 MHz,
66.4, 66.8 and 64.7 degrees and 287, 192 and 441 uA at tt, ss_cold and
ff_hot (``make ota1-drawn`` on commit ad4fdfb: the same bench with ota1
extracted from its drawing in the core, run once outside CI). Its GBW is 5% lower, mostly
because the extraction adds about 105 fF of met4 over met3 in parallel with
each Miller capacitor.

The loops of the first integrator are read on the drawn core in its
integrator: the extracted core (ota1, C1, R_in, the DAC and their wiring),
the plate and switchbox in phase 0 at its input, and V1 loaded by the
second integrator and the quantizer sum (loop1 bench, Tian's double
injection across each C1 for the differential loop and across ota1's 10k
common-mode gate resistor for the common-mode loop, in the sign-off run of
commit 0ed71f2, the columns at 1.62 V from the row
``integrator1_cm_phase_margin_low_supply``):

===============================  ======  ========  ======  ============  ============
Figure                           tt      ss_cold   ff_hot  ff, 1.62 V,   ff, 1.62 V,
                                                           -40 C         125 C
===============================  ======  ========  ======  ============  ============
differential margin (deg)        78.2    79.2      76.2    74.2          76.5
differential crossover (MHz)     16.6    13.0      21.0    19.6          19.9
common-mode margin (deg)         61.0    60.8      57.6    53.6          53.9
common-mode crossover (MHz)      4.23    3.02      5.51    4.94          5.17
common-mode gain, 10 Hz (dB)     83.9    81.5      82.9    82.6          82.4
===============================  ======  ========  ======  ============  ============

The common-mode loop's second pole is the ncm node, the gates of the
common-mode load devices m4 and of their diode, which are kept at 16 um2
each. The loop keeps its least phase at fast transistors and the low
supply, which a row of the project's own holds at both ends of the
temperature range. The differential loop is opened across C1, so the
replica that scales the injection holds C1's two MIM devices and the 173 fF
of wiring that the extraction finds across each half of it.

Input noise at 20 kHz and 125 C, in the worse chopper state (noise bench on
the extracted core, an estimate from .noise, since ngspice has no periodic
noise analysis, in the sign-off run of commit 0ed71f2): 29.6 nV/rtHz at tt,
30.9 at ss_cold and 28.1 at ff_hot. The plate and switchbox are a noiseless
source of their own resistance ahead of the core (2559 Ohm at tt), whose
extracted chopper makes its own noise. Each of the 102 strips of R_in and of
the six connected DAC elements adds noise in each chopper state.

Switches
--------

On-resistance at the signal level and the drivers' gaps (switches bench,
schematic, ``signoff sim`` of the switches bench at each corner and
``signoff sim bench/crossings.toml switches`` on commit 8e528f0, whose
drivers, switchbox and chopper are those of the later commits). The worst
case is ss transistors at 1.62 V and 125 C, which the project's own rows
hold. The sense and chopper switches are w = 20, and the drivers' delay
senses its RC node with a low-Vt PMOS, so the gap spreads only as far as the
passive corners move it.

=========================  =====  =======  ======  ===================
Figure                     tt     ss_cold  ff_hot  ss, 1.62 V, 125 C
=========================  =====  =======  ======  ===================
sense switch (Ohm)         43.5   46.2     51.6    76.6
chopper switch (Ohm)       43.5   46.2     51.6    76.6
bias-in switch (Ohm)       35.9   43.8     41.1    83.7
bias-out switch (Ohm)      47.4   46.4     57.9    73.1
sense spread (Ohm)         0.35   0.59     0.33    1.23
sense gap (ns)             3.27   4.24     2.70    4.21
largest gate edge (ns)     0.23   0.30     0.21    0.28
=========================  =====  =======  ======  ===================

Over the other crossings of bench/crossings.toml (ff at 1.62 V and 125 C, ff
at 1.98 V and -40 C, tt with high and with low passives) the sense gap runs
from 2.48 to 4.18 ns and no switch exceeds 66.0 Ohm, so every switch row
keeps at least 10% of margin: the longest gap is 4.24 ns against 5 ns, the
shortest 2.48 ns against 2 ns, and the largest on-resistance 83.7 Ohm (the
bias-in switch at ss, 1.62 V, 125 C) against 100 Ohm. Before the resize the
sense and chopper switches read 95.9 Ohm there and the longest gap was
4.95 ns at ss_cold (commit ea12f2d).

Quantizer
---------

Each threshold of the flash, with its ladder taps, is measured on the whole
clocked comparator under mismatch by the flash mismatch bench
(``bench/flash_mismatch.sp``, schematic): every comparator gets its own input
through 10 kOhm a side, and a servo in the testbench steps that input by a
halving step after each decision until it limit-cycles about the threshold,
which is read as the mean of the sampled input over the last six edges. The
error is taken against the ideal place (j - 4) x 8 mV. A known 1 mV in
series with one input reads back within 0.1 uV. Eight samples at each corner
(bench runs of commit cb54f46, the comparator of the sign-off run), in mV:

==========  =============  =============  =============
Comparator  tt             ss_cold        ff_hot
            rms / worst    rms / worst    rms / worst
==========  =============  =============  =============
1           0.65 / 1.02    0.52 / 0.99    1.06 / 1.68
2           1.10 / 1.73    1.22 / 1.93    1.00 / 1.73
3           1.12 / 1.58    1.10 / 1.61    1.24 / 1.92
4           0.76 / 1.57    0.74 / 1.43    0.96 / 1.90
5           0.60 / 1.15    0.56 / 0.99    0.87 / 1.79
6           0.80 / 1.92    0.83 / 2.02    0.88 / 1.71
7           0.79 / 1.27    0.97 / 1.58    0.67 / 0.88
all         0.92 / 1.92    0.90 / 2.02    1.03 / 1.92
==========  =============  =============  =============

With the comparator of commit 2971346 the same bench read 1.93 mV rms at tt
(worst 3.85 mV) and 1.59 mV at ss_cold, and at ff_hot three of eight samples
held a threshold beyond its 8 mV range. The row ``flash_threshold_error``
holds the worst error to 3 mV at every corner in CI (sign-off run below).
The preamplifier tails keep at least 76 mV above saturation at ss_cold,
kickback included (15 mV before).

Decision time of one comparator from the rising clock to its latch output at
10 uV of overdrive, the slower sign (comparator bench, schematic), and the
flash's supply current, on commit cb54f46:

========================  =======  ========  ========
Figure                    tt       ss_cold   ff_hot
========================  =======  ========  ========
decision at 10 uV (ns)    2.82     15.3      1.62
flash current (uA)        118      97        152
========================  =======  ========  ========

The thresholds without mismatch (quantizer bench at tt) are -23.97, -16.05,
-8.12, -0.19, 7.98, 15.91 and 23.84 mV. The larger reference pairs carry more
of each partner comparator's decision into the shared taps, so the outer
thresholds sit about 0.2 mV nearer zero than before. The resize adds about
0.68 pF to each side of the quantizer sum node and 43 fF to each
preamplifier output, and the loop delay rose from 0.69 T to 0.80 T at tt, for
which the loop was rescaled (doc/design.rst, Loop filter).

Overload
--------

At +15 mV with 10 mV of plate offset, and at -15 mV with the offset
reversed, over the extreme step entered from the opposite chop state
(overload bench, core extracted, in the sign-off run of commit 0ed71f2):

==============================  ===========  ===========  ===========
Figure                          tt           ss_cold      ff_hot
==============================  ===========  ===========  ===========
headroom from either rail (mV)  783          707          859
quantizer codes                 1 to 6       1 to 6       1 to 6
margin to full code (mV)        6.83         7.50         5.00
==============================  ===========  ===========  ===========

The margin is the closest the quantizer input came, just before a rising
clock edge, to the threshold of code 7 or of code 0.

With four mismatch samples a corner (``make overload-mismatch``, run once
outside CI on commit ad4fdfb), each figure is the range over the samples of
the worse sign:

==============================  ===========  ===========  ===========
Figure                          tt           ss_cold      ff_hot
==============================  ===========  ===========  ===========
headroom from either rail (mV)  778 to 792   697 to 702   855 to 863
quantizer codes                 1 to 6       1 to 6       1 to 6
margin to full code (mV)        5.44 to      6.05 to      4.82 to
                                7.02         8.22         6.85
==============================  ===========  ===========  ===========

No sample reached code 0 or code 7. The margin is taken against the ladder
taps, and each comparator's own offset (about 1 mV rms, Quantizer) comes on
top of it, so the smallest margin, 4.82 mV at ff_hot, is about 4.7 times
the comparators' spread there (1.03 mV rms). With the comparators of commit 2971346 one of
the four samples at tt reached code 7 and one at ff_hot came within 0.4 mV
of full code (commits 2cf4b1b and 466598d). The runs without mismatch in
the same command read 6.83, 7.50 and 5.00 mV of margin, as in the sign-off
run.

SNDR and the model
------------------

The SNDR row is judged on the real-number model of the modulator
(model/modulator_model.sv) feeding the unchanged demodulator and decimator
RTL, 4096 codes in Verilator with a -1 dBFS tone (13.37 mV peak at the
plate) on FFT bin 409 (998.5 Hz) over the plate offset. SNDR is taken over 0
to 5 kHz without the DC bin. Every model parameter comes from a block
simulation at the run's corner and mismatch sample on the extracted core
(sndr bench, in the sign-off run of ``.ci/run`` on commit 0ed71f2):

=======================  ========================  ========================
Figure                   ss_cold, -40 C            ss_cold, 125 C
=======================  ========================  ========================
SNDR, samples 1 to 4     73.35, 73.55, 74.38,      72.11, 71.91, 72.52,
(dB)                     67.97                     68.74
=======================  ========================  ========================

The row (62 dB) and the stretch target of 65 dB are met in every sample.
Sample 4 remains the lowest at both temperatures: the model takes each
comparator's threshold from its preamplifier balanced with the latch in
reset, and there the middle comparator's threshold sits 2.5 mV off. With the
comparators of commit 2971346 it sat 4.7 mV off and the same sample read
64.45 and 64.76 dB.

The direct path's step follows VDDA, since the retime block's drivers swing
the whole supply into the quantizer sum. ``make supply-step``
(``bench/supply_step.py``, model) takes the block simulations at tt and runs
the model with the step and its zero scaled to 1.62 V and to 1.98 V: SNDR as
above, and the quantizer input's distance from the thresholds of full code at
+-15 mV on +-12.1 mV of plate offset (run on commit 04529e1, tt, no
mismatch):

===============================  ============  ============
Figure                           VDDA 1.62 V   VDDA 1.98 V
===============================  ============  ============
direct-path step (mV)            -3.84         -4.70
SNDR (dB)                        72.4          73.3
margin to full code (mV)         5.48          3.91
===============================  ============  ============

The step's 20% spread over the supply range moves SNDR by under 1 dB. At
1.98 V the larger step drives the quantizer input further after each chop
reversal, and the model's margin falls by 1.6 mV. The overload bench on
transistors at ff_hot (1.98 V) reads 5.00 mV of margin without mismatch in
the sign-off run of commit 0ed71f2, and at least 4.82 mV over four samples
(``make overload-mismatch`` on commit ad4fdfb).

.. image:: model_spectrum.png

.. image:: model_transfer.png

The spectrum and the code against the Hall voltage are the model's, with
the parameters of the first sample at ss_cold and 125 C (``make plots`` on
commit ad4fdfb, whose sndr runs give the same parameters and figures as
those of the sign-off run).
The error against the corner's own DAC unit is the loop's, about +0.2% of
reading from the first integrator's overshoot after each chop reversal,
which the sine weight counts more than the lag before it.

Model parameters from the block simulations of the extracted core and the
schematic blocks, at ss_cold (same run, range over the four samples):

==========================  ==================  ==================
Parameter                   -40 C               125 C
==========================  ==================  ==================
R_total (kOhm)              21.64 to 21.67      24.15 to 24.18
C1 with wiring (pF)         4.414 to 4.415      4.415 to 4.416
ota1 DC gain                17,161 to 18,796    15,391 to 16,367
ota1 GBW (MHz)              20.7 to 21.9        21.1 to 21.7
DAC elements (mV)           8.742 to 8.785      8.930 to 8.974
input noise (nV/rtHz)       23.2 to 23.3        31.9 to 32.0
plate offset (mV)           9.33                12.19
direct-path step (mV)       -3.79 to -3.87      -3.78 to -3.86
loop delay (ns)             82.0 to 82.1        84.3 to 84.5
==========================  ==================  ==================

The loop delay is T/2, the delay of the retimed DAC step that carries the
same charge as the element's current, and the delay of the sum node and the
comparator preamplifier. The input noise adds the thermal noise of the plate
and the switches to that of the extracted core. With the P-side resistor of
DAC element 3 drawn with six strips, that element reads 8.1 to 8.4% large
and the SNDR falls to 52.6 dB in the worst run (same run), so the row fails.

Each block simulation of wrachop/blocks.py is a deck of its own, and ngspice
draws the mismatch of each device as it expands the deck, in netlist order,
from the seed of the sample. A block therefore takes the same draw in two
decks only where the same devices come before it in both. The bias comes
first in every deck, and integ2 and the retime block follow it in the same
order in the sum and retime decks, so each of these is one draw in a sample.
The extracted core is drawn three times: the front-end deck gives R_total,
C1, R_e, the DAC elements and ota1's gain and bandwidth, the retime deck the
DAC delay and the direct path, and the noise deck the input noise. The flash
is drawn twice, once for the delay of the sum node and preamplifiers and once
for the thresholds, and the switchbox once for each phase in the source deck
and again in the front-end deck. The plate is a bench model without
mismatch. Every parameter is therefore a valid draw of its own block, but the
parameters of one sample are not one chip: its DAC delay and noise belong to
other cores than its DAC elements, and its preamplifier delay to another
flash than its thresholds. These move little with mismatch (over the four
samples at ss_cold and -40 C of the run above, the loop delay spans 82.0 to
82.1 ns and the noise 23.2 to 23.3 nV/rtHz), and the DAC elements and thresholds, which
set the SNDR, each come from a single deck. Drawing every deck from one
netlist was tried once on the thresholds deck of sample 1 at ss_cold and
-40 C, outside the sign-off, where the added blocks took its 15 operating
points from 4.2 s to 30.9 s. That would bring the sndr bench close to its
budget of 2 minutes a run, so the decks were left as they are.

The channel bench runs the model on its own input, +15 mV with the plate
offset of its corner, and compares the model's mean code with the
transistor CODE (model_gain_match, at most 1%, channel bench of the sign-off
run of commit 0ed71f2, as in the Results table):

========================  =======  ========  ========
Figure                    tt       ss_cold   ff_hot
========================  =======  ========  ========
transistor CODE           16368    16636     15789
model CODE                16361.5  16584.3   15839.3
difference (%)            0.040    0.311     0.318
========================  =======  ========  ========

Logic
-----

The logic (phase divider, demodulator, decimator) is checked by a
self-checking Icarus testbench around the model's ideal loop, and by a reset
test that counts unknown output bits (logic bench, same run). The testbench
makes 29 checks: full scale of each sign, over-range of each sign with OVR
and saturation and the return from it, both demodulation modes and their
gain match, a mode change at a spin boundary with VALID low for three
periods, and a reset in the middle of a spin, after which the first VALID
must come at exactly the 3,107th clock. Codes must lie within 41 codes
(0.25% of full scale) of the ideal, since the decimator divides out the
ideal loop's gain, and within 82 where a code spans an input step, which
takes up to 52 codes from +15 to -15 mV (logic bench of the sign-off run of
commit 0ed71f2).

=================================  =======
Figure                             Value
=================================  =======
failed checks                      0
unknown output bits after reset    0
=================================  =======

With the decimator's hold-off counter reset to 2, VALID rises one period
early and the testbench reports two failed checks.

The logic goes through the kit's OpenROAD flow on sky130hd (flow bench of
the sign-off run of commit 0ed71f2) at 10.24 MHz with the slow (ss, 1.60 V,
-40 C) and fast (ff, 1.95 V, -40 C) Liberty corners and a 5% derate:

=================================  ==========
Figure                             Value
=================================  ==========
worst setup slack (ns)             2.751
worst hold slack (ns)              0.141
routing and antenna violations     0
instances before taps and fill     3,978
design area (um2)                  41,335
die area (um2)                     85,112
=================================  ==========

In the run of commit 57edacf the worst setup path was PH[3] at the slow corner against its output budget
of T/2 - 5 ns, and the worst hold path is between registers at the fast
corner. Synthesis uses Booth recoding for the constant multiply of the
output scale.

Crossed corners
---------------

Each block's short bench was run once outside CI at the crossings that the
three signed-off corners leave out (``make crossings``): ss_hot (ss, 1.62 V,
125 C, high passives), ff_hot_lowv (ff, 1.62 V, 125 C, low passives),
ff_cold_highv (ff, 1.98 V, -40 C, low passives), and tt transistors at 1.8 V
and 27 C with high (tt_rhigh) and low (tt_rlow) passives. Figures are from the
schematic but for loop1 (drawn core) and noise (extracted core). ota1,
loop1 and noise ran on commit ad4fdfb, loop2, ota2 and startup on
2cf4b1b, switches on 8e528f0, comparator and quantizer on e6a4399, so the
comparator row is that of the circuits before the comparators were resized.

==============================  =======  ===========  =============  ========  =======
Figure                          ss_hot   ff_hot_lowv  ff_cold_highv  tt_rhigh  tt_rlow
==============================  =======  ===========  =============  ========  =======
ota1 DC gain (dB)               85.6     85.4         87.9           86.9      87.6
ota1 GBW (MHz)                  22.3     36.8         42.1           22.5      40.2
loop1 phase margin (deg)        81.1     76.5         73.4           79.9      76.3
loop1 CMFB margin (deg)         61.3     53.9         59.0           64.1      57.0
loop2 phase margin (deg)        101.5    83.8         87.3           99.1      87.3
loop2 CMFB margin (deg)         78.5     72.2         75.3           79.7      75.1
ota2 DC gain (dB)               66.7     64.6         66.1           66.4      66.6
bias settling, 1 us ramp (us)   3.23     1.91         1.72           3.14      1.70
comparator, 10 uV (ns)          2.71     2.37         1.30           1.91      1.91
ladder step (mV)                8.03     8.06         8.08           8.05      8.04
noise at 125 C (nV/rtHz)        30.9     28.1         28.1           31.3      27.6
sense switch (Ohm)              76.6     66.0         22.3           43.5      43.5
bias-in switch (Ohm)            83.7     67.0         16.8           35.9      35.9
sense gap (ns)                  4.22     2.57         2.48           4.18      2.49
==============================  =======  ===========  =============  ========  =======

Every block works at every crossing. The bias-in switch first read 107 Ohm
at ss_hot against its budget of 100 Ohm and was widened, and the crossing is
now held by rows of the project's own configuration. The thinnest margins
are the bias-in switch at ss_hot (83.7 Ohm against 100) and the first
integrator's common-mode loop at tt with low passives, where the same
command also ran loop1 at 1.62 V (the project's own row) and read 52.3
degrees at -40 C and 52.7 at 125 C against 45. The noise row is taken at
125 C, so ss_hot and ff_cold_highv repeat ss_cold and ff_hot there.
