Channel design
==============

The channel converts the Hall voltage of a spinning-current plate into a
16-bit code at 10 kS/s. The plate and its switchbox feed an input chopper,
the chopper feeds a second-order continuous-time sigma-delta modulator with a
3-bit flash quantizer, and logic demodulates and decimates the quantizer
output. Nothing analog follows the chopper, so the offset and 1/f noise of
both integrators stay at DC and are removed by the sine-weighted demodulator.

Timing
------

The clock is 10.24 MHz (T = 97.65625 ns). A switchbox step lasts 256 clocks
and the chopper reverses at every step, so the Hall signal reaches the
modulator as a 20 kHz square wave while the plate offset sits at DC. Four
steps make one spin and one output code. Reset sets the count 32 clocks
before the end of phase 3, so the first spin starts after a lead-in of 32
clocks in phase 3.

=================================  ==========================================
Edge                               Action
=================================  ==========================================
rising edge n                      comparators sample the quantizer input,
                                   the phase counter advances to count n
falling edge n + 1/2               retime flip-flops launch the word decided
                                   at n into the DAC, switchbox and chopper
                                   move to the phase of count n
=================================  ==========================================

The demodulation weight at step position m = 0 multiplies the word whose DAC
pulse starts at the switch edge, which is the word decided at the rising edge
where the count enters the step. The demodulator sees that word one clock
later, so it applies the weight of the previous count.

Signal scale
------------

All DAC, input and threshold figures refer to the plate contacts unless the
quantizer input is named. The strip and R_total at tt are those of the
channel bench's scale deck in the sign-off run of commit ea12f2d, and v_u at
tt is that of the same deck with the sense and chopper switches at w = 20
(commit 8e528f0).

=====================================  =====================================
Quantity                               Value
=====================================  =====================================
resistor strip                         res_high_po, w = 0.35 um,
                                       l = 81.9 um, 82.45 kOhm at tt and 27 C
R_in                                   9 strips in parallel, 9.16 kOhm
DAC element resistor R_e               7 strips in series, 577 kOhm
R_total                                2 R_in + R_plate + 2 (Ron,switchbox +
                                       Ron,chopper), about 20.5 kOhm at tt
DAC unit v_u                           0.25 V x R_total / R_e, 8.878 mV
                                       at tt
DAC level                              (2n - 7) v_u for n elements high
quantizer thresholds                   (j - 4) x 8 mV differential at the
                                       quantizer input, j = 1 to 7
=====================================  =====================================

A thermometer bit T_i that is high subtracts v_u from the input. Its P-side
resistor is then switched to VREFN and its N-side resistor to VREFP.

The decimator turns the 42-bit sinc3 sum S into the code as

    CODE = S x V_U_UV x 10^6 / (15000 x 82824 x 2^6 x LOOP_GAIN_PPM)

with the two parameters of rtl/wrachop_logic.sv below. A chopped input of
x v_u gives demodulated levels whose sine-weighted sum over a spin is
82824 x (four steps of 20706), and the sinc3 multiplies the mean of a clock
by 1024^3, so S = 82824 x 2^20 x. With LOOP_GAIN_PPM at 10^6 the code is
therefore 16384 x v_u / 15 mV, and V_U_UV carries v_u at tt. The ideal loop
reads a chopped input about 0.21% high (Model), and LOOP_GAIN_PPM divides
that out, so that the ideal loop reads full scale as exactly
16384 x emf / 15 mV. The RTL computes the scale as MULTIPLIER / 2^SHIFT, with
MULTIPLIER between 2^16 and 2^17, by a long division that stays within 64
bits.

=====================  ==========  ==========================================
Parameter              Value       Source
=====================  ==========  ==========================================
V_U_UV                 8878        v_u at tt from the channel bench's scale
                                   deck, in uV
LOOP_GAIN_PPM          1002107     the ideal loop's gain at +-15 mV, in ppm
=====================  ==========  ==========================================

Both are constants of the design, the same at every corner, and neither is a
trim. ``make output-scale`` (wrachop/output_scale.py) runs the model's ideal
loop of wrachop/model.py (ideal_parameters, with every DAC element at
V_U_UV) at +15 mV and -15 mV for 16 codes each after the sinc3 has filled,
on a copy of the RTL whose loop gain is 1, and writes both parameters into
rtl/wrachop_logic.sv, rtl/decimator.sv and bench/replay_tb.sv. It takes
V_U_UV as an input, by default the RTL's own, since v_u at tt needs ngspice:
``make output-scale V_U_UV=8900`` takes a new v_u from the channel bench at
tt. The command must be run again whenever ideal_parameters changes (new
coefficients or loop delay) or v_u at tt moves, and tests/test_output_scale.py
fails while the RTL carries a value that the command would not write.

Loop filter
-----------

Let e be the input minus the DAC level in units of v_u, and let y be the
quantizer input in units of 4 mV, so that the thresholds sit at even values of
y. The loop filter is

    y = A * integral(e) + B * double_integral(e) - D * v

with time in clock periods and v the DAC level. The target noise transfer
function is (1 - z^-1)^2 / (1 - 1.3375 z^-1 + 0.49 z^-2), with a peak gain of
1.41. The loop delay d runs from the sampling edge to the middle of the DAC's
charge. It is T/2 from the retiming, plus the delay of the DAC resistor
chains, plus the delay that the quantizer sum node and the comparators'
preamplifiers add ahead of the decision. For an NRZ pulse held from d to
1 + d, the sampled response of the three paths times (1 - z^-1)^2 is matched
to the target at z^-1 to z^-3:

    A (1 - d) + B (1 - d)^2 / 2 + D = 0.6625
    A (2d - 1) + B (1.5 - d - (1 - d)^2) - 2D = -0.51
    -A d + B d^2 / 2 + D = 0

The design takes 0.8 of this exact match for each integrator, so A is scaled
by 0.8 and B by 0.64, while D stays. ``wrachop/loopfilter.py`` solves the
match and runs the behavioural loop, with ``tests/test_loopfilter.py``
checking its pulse response against the target.

The loop was first matched at 0.6 T (A = 0.542, B = 0.0976, D = 0.379). The
comparators were then resized for their offset (Quantizer), which added
about 11 ns ahead of the decision, and the loop was rescaled once for the
delay measured at the corners:

==========================  ========  ========  ========  =================
Loop delay (block           tt        ss_cold   ff_hot    ss, 1.62 V,
simulations)                                              125 C
==========================  ========  ========  ========  =================
before the resize (T)       0.687     0.713     0.666     0.729
after the resize (T)        0.799     0.841     0.765     0.865
==========================  ========  ========  ========  =================

The delays are T/2 + dac_delay + sample_delay of ``wrachop/blocks.py`` on the
schematic flash and integ2 with the extracted core (scratch runs of
commits fc05ba6 and f587975). The coefficients are now matched at 0.82 T,
which gives A = 0.570, B = 0.0976 and D = 0.534. With the first coefficients
the behavioural loop's worst quantizer input over the spread below reached
5.99 at these delays, against the threshold of code 7 at 6. With the new
ones the quantizer input stays inside codes 1 to 6 for a chopped input of
+-15 mV on +-12.1 mV of plate offset when A moves by -25% to +30%, B by the
square of that, D by +-25% and the loop delay lies between 0.74 T and 0.9 T.
The worst quantizer input found is 5.37. The folded quantization noise after
sine demodulation and sinc3 decimation is 78 to 80 dB below a -1 dBFS tone.

The coefficients map onto the circuit as follows, with K1 = 2T / (R_total C1)
and K2 = T / (R2 C2), so that A = g1 K1 v_u / 4 mV and B = g2 K1 K2 v_u / 4 mV.
The weights are read by the AC run of the second integrator with the flash's
inputs, and C1 includes the extracted core's wiring, so K1 is 2.41 and not
the 2.5 that C1 alone gives.

=====================================  =====================================
Element                                Value
=====================================  =====================================
first integrator, K1 = 2.41 at tt      C1 = 3.78 pF on each side, 3.95 pF
                                       with the extracted wiring
second integrator, K2 = 0.197 at tt    R2 = 160 kOhm, C2 = 3.05 pF
V1 to quantizer input, g1              0.107 differential
V2 to quantizer input, g2              0.093 differential
direct path                            -4.27 mV differential at the
                                       quantizer input at the next sample
                                       for each bit that goes high, at
                                       VDDA = 1.8 V
=====================================  =====================================

At tt the block simulations read A = 0.570, B = 0.0976, D = 0.534 and a
delay of 0.799 T. Over the corners A runs from 0.439 (ss at 125 C) to 0.683
(ff_hot), B from 0.057 to 0.142 and D from 0.480 to 0.586, since the direct
path's step follows VDDA (scratch runs of commit f587975).

The quantizer sum node is passive. The second integrator block drives it
through a network with a Thevenin resistance of 10 kOhm on each side, and the
retiming block adds the direct path through 250 kOhm on each side. The first
integrator swings about 190 mV differential and the second about 230 mV at
the extremes of the input range.

Quantizer
---------

Each comparator is a static double-differential preamplifier (the signal pair
at QP and QN, the reference pair at two ladder taps, 4 uA in each tail from a
local bias) followed by a StrongARM latch and a NAND SR latch. The input
pairs were first placed inside the StrongARM, where the evaluation edge
pulled the 10 kOhm sum node down by 0.3 V and the thresholds came out 1.2 to
1.6 times too wide. The preamplifier keeps the kickback at QP and QN below
50 mV of common mode and 0.5 mV differential.

A comparator's threshold error has five terms: the signal and reference
pairs, the preamplifier's two 100 kOhm loads, the ratio of the two tails on
the outer thresholds, the StrongARM pair and the latch's PMOS pair. The
preamplifier's gain is 4.3 at tt (3.2 at ss and 125 C), so every term after
it counts about a quarter. The area therefore goes to the reference pairs,
whose gates sit on the static ladder taps (w = 32, l = 5, four times the
signal pair's area at the same W/L), and the signal pairs, whose gates load
the sum node, grow only twice (w = 16, l = 2.5). The loads are 100 kOhm at
four times the strip's area, the tails w = 16, l = 4, the StrongARM pair
w = 10, l = 1 and the latch w = 8, l = 1 (NMOS) and w = 8, l = 0.3 (PMOS).
Each threshold, with its ladder tap, is then within about 1 mV rms of its
ideal place under mismatch (flash mismatch bench, doc/datasheet.rst).

The larger signal pairs add about 0.68 pF to each side of the sum node
(1.48 pF in all, 14.2 ns at 9.6 kOhm) and the larger reference pairs and
StrongARM pair about 43 fF to each preamplifier output (70 fF, 7.0 ns at
100 kOhm), so the delay ahead of the decision grew from 10.4 ns to 21.2 ns at
tt and the loop was rescaled for it (Loop filter).

The ladder current is set by VREFP across 25 units of 5 kOhm, so the steps
follow the DAC scale. A follower holds the centre of the string at VCM, so
VCM carries no current from the ladder. The taps sit within 3 mV of VCM.

Sign conventions
----------------

A positive field gives V(SP) > V(SN) at the switchbox outputs in every phase.
With CHOP high the chopper passes SP to CP and SN to CN, and with CHOP low it
crosses them. A positive modulator input V(CP) - V(CN) makes V1 = V(V1P) -
V(V1N) rise, V1 makes V2 = V(V2P) - V(V2N) rise, and both raise
V(QP) - V(QN). Comparator j drives THERM[j-1] high when
V(QP) - V(QN) > (j - 4) x 8 mV.

Common mode
-----------

The sense contacts of the plate sit near 0.2 V, so the virtual grounds of the
first integrator sit near 0.2 V and every switch in the switchbox, chopper and
DAC is an NMOS device with at least 1 V of gate drive at 1.62 V. VCM is
VDDA / 2 from the bias block. Both integrator outputs, the quantizer sum node
and the ladder taps sit at VCM.

Front-end benches
-----------------

The offset and gain benches hold the plate, switchbox, chopper and the
extracted core, with the DAC driven open loop by a code recorded from the
whole channel at tt (tests/cases). An operating-point search on the same
devices, with phase 0 held, finds the DC input that the DAC must cancel, and
the code's held mean and its chopped part are moved to that DC and to the
corner's field in units of the corner's v_u. One transient of the lead-in and
one spin follows.

The reading is the sine-weighted sum over the spin of the input that entered
the first integrator in each clock. The currents of the 18 R_in strips into
the virtual grounds are integrated over the clock, and the differential
charge q_in gives the input seen through R_total = 2 R_in + R_source as

    Vin = R_total q_in / 2T + Vd

where Vd is the clock's mean of V(VGP) - V(VGN). ota1 holds its virtual
grounds only to within its velocity error, a few millivolts while C1
charges, and Vd takes its share of every clock's current. Taken this way
the reading needs neither C1 nor ota1's gain, and it does not depend on the
code that drives the DAC, so one pass is enough. A second pass, with the
held mean of the code corrected, runs only where V1 drifts more than 150 mV
over the spin, and every run fails if V1 still drifts more or leaves 0.8 V.

The offset row takes this input reading. The DAC is outside the chopper, so
at zero field its code has the same statistics in both chopper states and
its mismatch adds no offset, only a term that one code carries and the next
spin's code does not repeat. The offset bench prints that term of its code
as ``dac_term_uv`` and leaves it out of the offset.

The gain bench takes what the loop would read of the same clocks, because
the gain depends on the DAC's elements and on the delay of its chains:

    D = sum of w (L v_u + R_total (q_in + q_dac) / 2T + (1 + 3.5 R_total / R_e) Vd) / sum of |w|

where q_dac is the DAC's charge, integrated from the last strip of each DAC
resistor, and the last term adds back Vd to the input and to the seven
element resistors R_e on each virtual ground. The gain is the difference of
the readings at +15 mV and -15 mV over the difference of the Hall EMFs.
Device bypass runs in the offset bench only, where it moves the reading by
less than 0.5 uV (``make readback``).

Model
-----

model/modulator_model.sv is a real-number model of the modulator that feeds
the unchanged logic. The plate and switchbox give the chopped Hall voltage
plus the plate offset, the first integrator is C1 around ota1 with its
finite gain and bandwidth and the conductance of R_total and the fourteen
DAC resistors on its virtual grounds, the second integrator leaks through
ota2's finite gain, and the quantizer input is the weighted sum of V1, V2
and the direct path. Seven comparators decide at the rising edge against
their own thresholds, THERM is retimed at the falling edge, and the DAC word,
with each element's own value, takes effect one loop delay after the rising
edge. Time advances in half clock periods, split at the DAC edge, and the
linear state is carried by the exponential of its matrix, so the integration
is exact for the piecewise-constant inputs. Input noise is a seeded normal
sequence with the density of the core's .noise plus the thermal noise of the
plate and switches.

The ideal loop (ideal_parameters in wrachop/model.py: the loop filter above,
ota1 and ota2 with gains and bandwidths far beyond the clock, every DAC
element at V_U_UV, 10 mV of plate offset and no noise) reads a chopped input
high. The feed-forward loop must move V2 by an amount proportional to the
input at every chop reversal, so V1 makes an excursion of the same sign
relative to the chop after every step edge, where the sine weight changes
fastest. The decimator divides by the loop's gain at full scale (Signal
scale). The rest is not a gain, since the loop reads small inputs higher
still.

=================  ==================  ==================================
Input (mV)         ideal loop's gain   reading after the output scale (%)
=================  ==================  ==================================
+-15               1.001890            0.000
+-7.5              1.002277            +0.039
+-2                1.003965            +0.207
=================  ==================  ==================================

These figures are the mean of 16 codes at each sign after the sinc3 has
filled (model, Icarus, commit b809921). A seeded noise of 30 nV/rtHz
changes them by less than 0.001%. ota1's DC gain and bandwidth at tt (87.5 dB
from the ota1 bench, and 28 MHz with the extracted core's wiring) move the
gain at full scale by -0.001% and +0.024%, so the loop built on transistors
reads a little more than the ideal one.

wrachop/blocks.py measures every parameter at the run's corner and mismatch
sample. The plate, switchbox and extracted core are balanced at DC by a slow
servo on V1, which gives each DAC element as half the change of the
balancing EMF, R_e and the plate offset; AC readings of the same deck give
R_total in each phase, C1 with its wiring and ota1's gain and bandwidth in
place. AC of the second integrator with the flash and retime blocks gives
K2, ota2's leak and the two sum weights, and the phase of the sum node and
the comparator preamplifier gives their delay. Each comparator's
preamplifier is balanced with its latch in reset for the thresholds. A
transient of the retime block into the sum node and the extracted DAC gives
the direct path and the DAC's charge-equivalent delay. The comparators'
thresholds come from their preamplifiers alone, so the model leaves out the
latch's share of each comparator's offset, which the flash mismatch bench
measures on the whole comparator. At tt and 27 C the block simulations give
A = 0.570, B = 0.0976, D = 0.534 and a loop delay of 0.799 T (Loop filter).

Core layout
-----------

The core (chopper, both R_in, ota1, C1 and the DAC) is drawn by
``layout/core.py`` in 413 um by 297 um (``make layout``, ``make layout-png``
for doc/core_layout.png). The 116 strips of R_in and the DAC lie in one array
of 240 strips, two live columns of 58 rows with a dummy column on each side
and a dummy row at top and bottom, all strips of one orientation. Every
resistor takes point-symmetric pairs of rows, and its odd strip lies in the
eight middle rows, so each centroid is within half a row of the array's
centre. The series joins of the DAC chains and the buses run in met1 to met3
beside and under the array. C1 is four MIM capacitors in one column in the
order P N N P, top plates on VGP and VGN. The chopper is one row of four equal
devices and the DAC switches one row of 28. ota1 has its input pair as a
cross-quad in one n-well with dummies at the ends, and its loads and mirrors
interdigitated with equal orientation, in fingers of 20 um (pair and tail)
and 50 um (output stage). Its devices stand in rows of islands between
channels of met2 tracks. Its pins and supplies have met3 columns on its left
edge, a net that ends on a capacitor (the sense node and the Miller nodes)
has its column between the islands and the capacitors, and every other net
one over its own devices, so that no inner node runs the width of the cell.
Every port and the inner nets CP, CN, VGP, VGN and
the AP and AN node of each DAC element are labelled in the top cell.

The extracted core (``signoff extract signoff/core.toml core``) adds about
170 fF of met4 over met3 across each half of C1
(4.5% of C1, which lowers K1 by the same share), about 390 fF on each virtual
ground and 510 fF on each integrator output.

Ports of the blocks
-------------------

Supplies are VDDA and VSSA for every analog block. Bias currents are 10 uA,
sourced by the bias block from VDDA into a diode-connected NMOS device to VSSA
inside the receiving block.

===========  ================================================================
Block        Ports, in order
===========  ================================================================
switchbox    VSSA HBIAS H0 H1 H2 H3 SP SN BI0 BI1 BI2 BI3 BO0 BO1 BO2 BO3
             SP0 SP1 SP2 SP3 SN0 SN1 SN2 SN3
drivers      VDDA VSSA PH0 PH1 PH2 PH3 CHOP BI0 BI1 BI2 BI3 BO0 BO1 BO2 BO3
             SP0 SP1 SP2 SP3 SN0 SN1 SN2 SN3 CHD CHX
chopper      VSSA SP SN CP CN CHD CHX
ota1         VDDA VSSA INP INN OUTP OUTN VCM IBIAS
dac          VSSA VREFP VREFN VGP VGN T0 T1 T2 T3 T4 T5 T6 TB0 TB1 TB2 TB3
             TB4 TB5 TB6
core         VDDA VSSA VREFP VREFN SP SN CHD CHX T0 T1 T2 T3 T4 T5 T6 TB0 TB1
             TB2 TB3 TB4 TB5 TB6 V1P V1N VCM IBIAS
ota2         VDDA VSSA INP INN OUTP OUTN VCM IBIAS
integ2       VDDA VSSA V1P V1N V2P V2N QP QN VCM IBIAS
comparator   VDDA VSSA CLK INP INN REFP REFN OUTP OUTN
ladder       VDDA VSSA VREFP VCM IBIAS L0 L1 L2 L3 L4 L5 L6
flash        VDDA VSSA CLK QP QN VREFP VCM IBIAS D0 D1 D2 D3 D4 D5 D6
retime       VDDA VSSA CLK D0 D1 D2 D3 D4 D5 D6 QP QN T0 T1 T2 T3 T4 T5 T6
             TB0 TB1 TB2 TB3 TB4 TB5 TB6
bias         VDDA VSSA IBOTA1 IBOTA2 IBLAD VCM
modulator    VDDA VSSA VREFP VREFN HBIAS H0 H1 H2 H3 CLK PH0 PH1 PH2 PH3 CHOP
             THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6
===========  ================================================================

In the switchbox, BIc connects contact c to HBIAS, BOc connects it to VSSA,
SPc connects it to SP and SNc connects it to SN. Phase p biases contact p to
contact p + 2 and senses p + 1 against p + 3. The ladder taps are
L_i = VCM + 4 (i - 3) mV, and comparator j takes REFP = L(j-1) and
REFN = L(7-j). D_i and T_i are the thermometer bits before and after
retiming, TB_i the complement of T_i.

Parent blocks (core, integ2, flash, modulator) hold only their own subcircuit.
A deck includes every file that it needs, leaf blocks first.
