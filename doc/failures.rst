Design failures
===============

Each entry is a first attempt that did not work, with its cause and the fix
that replaced it.

Loop filter
-----------

The loop filter was first matched to the noise transfer function
(1 - z^-1)^2. In the behavioural loop a chopped input of +-15 mV on 12.1 mV of
plate offset drove the quantizer to codes 0 and 7 at every chop reversal,
because that NTF has a gain of 4 at half the clock rate. The NTF poles were
moved to 0.7 at +-0.3 rad (peak gain 1.41) and the coefficients scaled to 0.8
of the exact match, which keeps the quantizer within codes 1 to 6 over the
corner spread of the coefficients and costs about 2 dB of the 80 dB of
folded quantization noise.

The first match assumed a loop delay of exactly T/2. With the delay of the
DAC resistor chains added, a delay of 0.7 T put the worst quantizer input
at 6.1, past the threshold of code 7. The coefficients are now matched at
0.6 T, and the loop stays at 5.3 or below for delays from 0.5 T to 0.7 T.

The comparators resized for their offset added about 11 ns ahead of the
decision, and the loop delay became 0.77 T at ff_hot, 0.80 T at tt, 0.84 T
at ss_cold and 0.87 T at ss, 1.62 V and 125 C (block simulations, scratch
runs of commit fc05ba6). With the coefficients of 0.6 T the behavioural
loop's worst quantizer input over the coefficient spread reached 5.99 for
delays from 0.74 T to 0.9 T. The sum weights and the direct path were
rescaled once, for a match at 0.82 T (D from 0.379 to 0.534, A from 0.542
to 0.570), which brings the worst back to 5.37. The direct path's shunt in
the retime block went from 51.7 kOhm to 78.5 kOhm and the V1 and V2 sum
resistors down by 12% and 6%, with the sum's shunt raised to keep 10 kOhm
of Thevenin resistance, so the sum node's delay did not move.

Direct path
-----------

The direct path was planned as resistors from the retiming flip-flops into
the quantizer sum. The path needs only 3 mV at the quantizer input for a bit
that swings the whole supply, so a single resistor into a 10 kOhm node would
be 14 MOhm on each of fourteen bits. The retime block divides in two stages
instead (the bits into an intermediate node with a shunt, then 250 kOhm into
the sum), and no resistor is much above 1 MOhm.

Switch drivers
--------------

The first delay element of the drivers (100 kOhm of poly and 45 fF) gave a
sense gap of 3.9 ns at tt and 5.0 ns at the slow corner with typical
passives, which would pass 5 ns once the slow passive corner is added. The
resistor was shortened to 72 um, for 3.0 ns at tt and 3.9 ns at the slow
corner.

That gap still ran from 2.24 ns at ff_hot to 4.95 ns at ss_cold (switches
bench, schematic, commit 2971346), too wide a spread to hold 2.2 to 4.5 ns.
Most of the excess at ss_cold came after the RC node had crossed half the
supply. The stage that senses the node had a standard PMOS, and at ss, 1.62 V
and -40 C its threshold and the NMOS threshold nearly add up to the supply,
so both devices are almost off where the slow ramp crosses. A wider NMOS
against a 0.42 um PMOS, to hold the switching point near the NMOS threshold,
was tried in a test deck of the delay path alone and not kept: the weak
PMOS then pulled up too slowly at ss_cold, and the longest gap was still
2.0 times the shortest. A low-Vt PMOS in that stage and an 87 um resistor
give 2.48 to 4.24 ns over the three corners and the crossings (switches
bench, schematic, commit 8e528f0).

The sense and chopper switches read 95.9 Ohm at ss, 1.62 V and 125 C with
w = 16 (commit 2971346). They are w = 20 now, for 76.6 Ohm there (commit
8e528f0), both figures from the switches bench on the schematic.

Channel simulation
------------------

The first run of the whole channel advanced 13 clocks a minute, so one
lead-in step and one spin would have taken 100 minutes. ngspice cuts trtol
to 1 when XSPICE devices are present, which the logic's bridges are, and the
run took 4,200 time points a microsecond. The option xtrtol = 7 restores the
usual truncation tolerance for the analog part and halves the time points.

The first operating point of the whole channel put HBIAS at 122 V, because
the logic's bridge outputs only take their reset values after the operating
point, so every switchbox switch is open while it is solved and the 200 uA
bias has no path. The run then began with a collapse of that voltage. The
benches now give HBIAS and the contacts initial conditions near their phase-3
values.

First integrator
----------------

The common-mode loop of ota1 first controlled a 5 uA share of the stage-one
load through strongly inverted devices, and it ran out of range when the
tail current moved with the corner, so the outputs stuck at a rail at
ss_cold and ff_hot. The loop now controls about 8 uA of a 0 to 20 uA range
through moderately inverted mirrors, and the tail has L = 2.

A zero-nulling resistor of 2.95 kOhm put the compensation zero too low, and
the feed-forward through Cc flattened the open-loop gain near 0 dB from 20 to
200 MHz. A 0.74 kOhm resistor replaced it.

The DC gain of ota1 was 79.8 dB at ff_hot, because its common-mode load
device (W/L = 1/8) sat in triode. A W/L = 1 device and an NMOS cascode in the
output stage give 85.9 dB there.

With loads of L = 8 the first stage added as much flicker noise as the input
pair, for 18.4 nV/rtHz at 20 kHz and 125 C. Loads of L = 16 give 17.2.

The loop bench held the schematic ota1 with estimated wire loads, although
ota1 is drawn in the core, and read 52.4 degrees of common-mode margin at
ff_hot. On the drawn core in its integrator (commit 4054825) the loop kept
49.8, 50.6 and 44.7 degrees at tt, ss_cold and ff_hot, and 41.5 and 41.0 at ff
and 1.62 V at -40 and 125 C. The loop's second pole is the ncm node, where the
diode and both m4 devices (36 um2 each) sat at about 3.5 times the crossover,
so the schematic had little phase to spare. Removing every wiring capacitance
of the common-mode nets from the extracted netlist gave back 7.6 degrees at
ff_hot, spread over the sense node, dc1, dc2, ctail and ncm (scratch runs of
the loop bench, as are the two attempts below). The layout script ran the met3
column of every net that crossed more than one track channel along the left
edge of ota1, so these nets ran the width of the cell twice, and its
alphabetical track order laid dc1 beside dc2 and d1p. Columns over their own
devices, alone, gave 48.1 degrees at ff_hot and 44.4 at ff, 1.62 V and 125 C.
m4 and the diode at w = 3, l = 3 gave 61.6 degrees at ff_hot but raised the
input noise at 20 kHz and 125 C from 29.0 to 30.3 nV/rtHz at tt, since m4's
flicker noise grows as its area falls. At w = 4, l = 4 with the new columns
the loop keeps 57.6 degrees at ff_hot and 53.6 at ff, 1.62 V and -40 C, for
29.6 nV/rtHz (sign-off run of commit 0ed71f2).

The loop bench opens the differential loop by a floating injection across
each C1, scaled by a replica of the branch. The replica first held the two
MIM devices alone, while the extraction also puts 172 and 175 fF of met4
over met3 across each half of C1, so it had 4.5% too little admittance and
read the differential margin 2.7 degrees high at ff_hot (78.9 on commit
3e05fad against 76.2). The replica now holds 173 fF beside the MIM devices
(commit 0ed71f2).

Second integrator and bias
--------------------------

With its common-mode loop opened for measurement, ota2's common mode ran
away through C2 at ss_cold (the phase rose 250 degrees before crossover),
because its tail had only 0.19 V across it. An L = 8 tail at 0.5 uA/um and a
wider pair fixed it. The differential margin of ota2 was 57 degrees at
ff_hot, raised to 84 degrees with a 4.4 kOhm zero resistor and 2.34 pF of Cc.

A start-up pull-up of pfet_01v8 at w = 0.42 and l = 20 failed the BSIM4
model check (Pclm < 0) at the slow corner. It is l = 15 now.

Returning bench loads to the bias block's VCM gave the first integrator a
second operating point with both outputs near 0 V and VCM at 0.3 V, since
VCM is a divider of 2 x 600 kOhm. Bench loads now return to a mid-supply
source of their own.

Quantizer
---------

With the NAND SR latch straight on the StrongARM outputs the comparator kept
its previous decision at +-100 uV, because the latch loads the two outputs
differently in each state. Two inverters a side now isolate it.

The ladder's first error amplifier (L = 1 um) left the set node 2 to 10 mV
off VREFP, for a step error of +4% at ff_hot. Lengths of 4 and 8 um and
longer mirrors bring it to -0.6% to +1.7% at the corners.

With the input pairs inside the StrongARM, the evaluation edge pulled QP and
QN down by 0.3 V and the reset edge pushed them up by up to 0.9 V. In the
whole modulator this gave wrong thermometer codes with bubbles in most
clocks, because the references recovered through the ladder and VCM while
the sum node recovered through integ2. A current-limited tail (17 ns
decisions), clocked dummies (0.4 V of overshoot), an RC-slowed tail and
series resistors on the reference gates did not fix it. A static
preamplifier in front of a small StrongARM did.

Tying the ladder string's centre straight to VCM would have put 40 to 70 nA
of mirror mismatch into the 300 kOhm VCM node. A follower now holds the
centre.

The comparator was first sized for 2 mV of offset from its two input pairs
alone, with a preamplifier gain of 6 assumed. Measured on the whole clocked
comparator with its ladder taps (flash_mismatch bench of commit 9ad5560 on
the comparator of commit 2971346, schematic, eight samples), the threshold
spread was 1.93 mV rms at tt and 1.59 mV at ss_cold, with single thresholds
up to 3.9 mV from their ideal places, and at ff_hot three of eight samples
held a threshold beyond the bench's servo range of 8 mV. The preamplifier
gain is 3.9 at tt, and the loads, the ratio of the two tails, the StrongARM
pair and the latch add to the pairs. The tails also kept as little as 15 mV
above saturation at ss_cold under the kickback (76 mV after the resize).
Commit fc05ba6 moved the area to the reference pair (160 um2 at the signal
pair's W/L), the loads (four times the strip area at 100 kOhm) and the tails
(w = 16, l = 4), doubled the signal pair and widened the StrongARM pair. The
larger gates add about 0.7 pF to each side of the quantizer sum node and
about 43 fF to each preamplifier output, so the loop delay of the model's
block simulations rises from 0.69 T to 0.80 T at tt and from 0.73 T to 0.86
T at ss and 125 C. The larger reference pairs also couple more of each
partner's decision into the shared taps, so without mismatch the outer
thresholds sit 0.47 mV (2%) nearer zero at tt, against 0.22 mV before.

That first resize kept the latch at w = 4 with its PMOS at minimum length.
It reached about 1.1 mV rms at tt but 2.6 mV at ff_hot (worst 6.0 mV), where
the input pair integrates only briefly before the latch regenerates, so the
latch's own mismatch dominates. In trial runs of that commit with the latch
changed (four samples at ff_hot, outside the commits), w = 8 with the PMOS
at l = 0.5 gave 1.12 mV at ff_hot but took 27.9 ns to decide 10 uV at
ss_cold, and l = 0.3 gave 1.19 mV and 15.3 ns. Commit cb54f46 takes l = 0.3,
for 0.92 mV rms at tt, 0.90 mV at ss_cold and 1.03 mV at ff_hot, with a
worst error of 2.02 mV against the 3 mV row (same bench, schematic, eight
samples).

The flash_mismatch bench first servoed all seven comparators at once.
Comparators j and 8 - j share both their ladder taps, and each one's
decision kicks the taps that the other reads, so in mismatch sample 3 at tt
a 1 mV source in series with comparator 3 read back as 1.12 mV and moved
comparator 5 by 0.25 mV. The bench now servoes comparators 1 to 4 while 5 to
7 are held low, and 5 to 7 while 1 to 3 are held high, as the flash decides
near each threshold. The same source then read back within 0.1 uV at tt,
without mismatch and in sample 3, with -1 mV in comparator 6 at the same
time, and moved no other comparator by more than 20 uV, one step of the
servo (bench of commit 9ad5560 on commit cb54f46, scratch runs).

Logic
-----

Icarus 13 takes `$isunknown` of a known vector as true, so the reset check
flagged every clock. The check now reduces the vector with XOR and compares
with X.

ngspice sets RST_N low before the logic's registers wait for an edge, so the
logic stayed unreset and PH read 0 V until the first falling clock. The
co-simulation wrapper now ORs RST_N with a 1 ps power-on pulse.

ngspice lowers the case of a path in `sim_args`, and with capitals the run
hung instead of failing. The hook checks the file and reaches it through a
lower-case link in the run folder.

A test with random words could not tell a decimation one word early or late.
A chopped staircase from -7 to +7 now moves the output by more than 20 codes
a word, so such a slip fails.

Front-end benches
-----------------

The first recorded codes began with twenty words of full code, because the
whole channel started with its integrators out of balance. Driven by them,
the open front end left V1 at -1.1 V for the whole run. The modulator benches
now start both integrators and their virtual grounds balanced, and the codes
were recorded again.

A least-squares slope of V1 over the spin read the step-by-step pattern of
the chopped front end as drift, and its correction left up to 9 mV. The
drift is now the change between the ends of two steps of the same phase, one
spin apart, each averaged over 32 words, so a pattern that repeats every
spin cancels.

With mismatch the second pass still drifted 200 to 360 mV. The search for
the DC input ran on a deck with other devices than the transient, so
ngspice drew a different mismatch sample for it. Every deck of one sample
now holds the same devices in the same order and differs only in its
sources.

At ff_hot the open front end swung V1 by 300 mV in a sawtooth, because the
code recorded at tt carries the field as a chopped level of 15 mV / v_u at
tt, which is 3% off at ff_hot. The code's held mean and its chopped part
are now both moved to the corner before the first pass, and each pass
corrects both.

With eight mismatch samples a corner, two of the 24 offset runs still
drifted after three passes (12.3 mV at ff_hot, sample 7), and at ff_hot most
samples needed the third pass, whose drift barely moved from the second
(-28.8, -26.3 mV). What is left after the first pass is about half an
element-word over the spin (one element more on one word moves V1 by about
53 mV at ff_hot), and the second-order corrector, whose output has only
three levels, does not add such a small shift: it idles in +1, -1 pairs,
about a hundred over the run, with no net element. Each pair adds two DAC
transitions, and their charge lowered V1 by about 0.18 mV a pair, a drift of
its own. The passes after the first now use a first-order corrector, which
adds a small shift as lone elements, and the fraction of an element-word it
cannot resolve goes on one word of the spin's last 32-word window, where it
moves that window's mean by the fraction of the window that follows it.
Run so at ff_hot, the second pass still left 14 to 26 mV where the first had
left 60 to 122 mV: a lone element moved V1 by about 80% of its charge in the
balance, since its two transitions take part of it. A third pass now takes
the drift per element-word from the two passes before it.

The sign-off goal on the live weights named a figure that no row used, and
a goal sees only the figures of rows, so the run failed with no figure. The
check is now a row of the project's own configuration, ``weight_slips``.

Offset bench accuracy
---------------------

A known input of 20 uV, added to the zero-field case and read back against
the zero-field run of the same mismatch sample, came back 0.1 to 5.5 uV off
in four samples at tt (trial runs of the bench of commit 567f357 outside CI,
second pass), where the offset budget gives the bench 0.5 uV. The reading took the input of each clock as the DAC level plus the
rise of V' = V1 + V(VGP) - V(VGN) over K1, and two terms of it followed
whatever the code left on C1. First, ota1 holds its virtual grounds only to
within its velocity error, and V(VGP) - V(VGN) is -4.5 to +2.2 mV at the
sampling instants while C1 charges at the DAC's levels. That voltage takes
its share of every clock's current, from the input and, by 3.5 R_total / R_e,
from the DAC, and the reading did not add it back. Second, C1 came from the
scale deck's two MIM capacitors (3.78 pF), while the extracted core adds
0.17 pF of wiring from each virtual ground to the opposite output, so K1 was
4.5% high. Both terms vanish only while the code balances the input in
every step. The passes after the first corrected the chopped part of the
code from 32-word window means of a V1 that wanders by +-250 mV with the
code's quantization noise, so they put several microvolts of chopped
imbalance into the code, and the two terms moved the reading by up to 7 uV
between passes. In the offset bench of the same commit at tt, sample 5 read
-0.21, -7.36 and +0.20 uV in its three passes, and sample 6, with 1 mV of
drift left, read -4.87 uV.

Adding back the virtual-ground share cut that movement to about 1.5 uV, and a
fit of the rest pointed at a coefficient 30% larger, which the missing
wiring capacitance explains. The bench now reads the input where it enters
the integrator: the currents of the R_in strips, integrated over each clock
and seen through R_total, plus the clock's mean virtual-ground difference.
This needs neither C1 nor ota1's gain. In two passes with different codes the
same sample read -0.137 and -0.141 uV, and in ``make readback`` a known
20 uV read back within 0.17 uV in all 24 samples of the three corners, at up
to 134 mV of drift. The gain bench reads the DAC's charge from the last
strip of each DAC resistor the same way. Only one pass is run, and a second,
which corrects the held mean of the code and never its chopped part, only
where V1 drifts more than 150 mV.

Resistor strips
---------------

With R_in and the DAC resistors built from the 81.9 um strip, R_in fell from
10.02 kOhm (one unit) to 9.16 kOhm (nine strips in parallel) and K1 rose by
8%, which would have moved the loop filter away from its match. C1 went from
29.4 um to 30.6 um squares (3.78 pF a side), which keeps K1 at 2.5. The strip
carries no voltage coefficient in the kit's model (82.449 kOhm at 10 mV,
40 mV and 1 V), so the scale deck may measure it at 1 V.

Core layout
-----------

The planted layout fault first drew the strips of one R_in 1 um shorter.
LVS caught it, since it holds the merged resistor length to 1% although
resistor bodies are said not to be compared, so the fault could not show the
error that only a simulation of the extracted netlist finds. It now draws them
0.5 um shorter (0.6% of R_in), which LVS passes and the ratio row fails at
every corner.

The ratio bench first held the plate nodes at 0.5 V. The A node of every open
DAC element then sat near 0.49 V and leaked about 0.2 nA through its chain at
ff_hot, which moved the ratio by 0.17%. The bench now drives the measured
side's A node from VREFP with SP and SN at 0 V, so the open elements rest near
0 V, and ff_hot reads 0.003%.

ota1 was first drawn with fingers of w = 10 um. Twenty such fingers of a pfet
at l = 2 um draw 100.3 uA where the schematic's single w = 200 um device
draws 94.9 uA, because the kit's model carries narrow-width effects per
finger, so the extracted ota1 drew 11 uA more than its schematic. The
extracted core also held 267 transistors against 59 in its schematic, and a
trial on a copy of its netlist with the parallel fingers merged ran 64 clocks
of the whole modulator 16% faster under the same load, while dropping the
1302 coupling capacitors under 1 fF saved nothing. ota1 is now drawn with
fingers of 20 um (input pair and tail) and 50 um (output stage), with tap
columns beside the long fingers for the latch-up rule. The extracted core
holds 134 transistors, and the extracted ota1 draws 286.9 uA against 285.0 uA
in its schematic at tt.

The NPC strip over each transistor's row of gate contacts first ran only
between the outer edges of the outer poly heads. A head's contacts start at
least 0.05 um inside its poly, so in the drawing of commit 13aa895 the outer
contact of 24 rows was enclosed by 0.065 to 0.095 um against the 0.1 um of
the kit's rule licon.15, which neither the KLayout deck nor Magic's rules in
the sign-off report. The strip now runs
0.05 um past the outer heads, which leaves the extracted netlist unchanged,
and ``tests/test_npc.py`` checks the rule on the drawn core.

Crossed corners
---------------

The switchbox was sized at ss_cold, but slow transistors at 125 C and 1.62 V
conduct less. The plate's temperature coefficient lifts the bias contact from
0.39 V to 0.51 V there while the mobility falls, and the bias-in switch read
107 Ohm against its budget of 100 Ohm (55.5 Ohm at ss_cold). It is now
w = 30 um (84 Ohm there) and the bias-out switch w = 16 um (73 Ohm), and the
crossing is held by rows of the project's own configuration at ss_cold with
the temperature at 125 C. The sense and chopper switches read 96 Ohm there,
within their budget.

Overload bench
--------------

The margin to full code was first measured with par() of the two outer ladder
taps inside a .meas. ngspice makes a hidden source for par(), and with a
.save list its vector is not kept, so the measure failed after the whole run.
The two taps are now averaged by measures of their own.

Overload with mismatch
----------------------

The overload bench keeps the quantizer input 5.2 to 6.9 mV inside the
threshold of full code at the three corners without mismatch. Run once with
four mismatch samples at tt (``make overload-mismatch``), sample 3 reached
code 7 on one word. The word was decided with 18.8 mV at the quantizer input,
5.2 mV below the threshold of 24 mV, so comparator 7 with its ladder taps was
about 5 mV off in that sample. The margin of 5 to 7 mV is only about 2.5
times the planned comparator offset sigma of 2 mV, and no bench measures the
comparator's offset under mismatch yet. Larger input pairs in the comparator
preamplifier, or a smaller quantizer swing at the chop reversal, would restore
the margin. Neither is built yet, and the overload rows are judged without
mismatch, as the specification gives them.

Channel reading error
---------------------

The channel read +0.44% of full scale at tt, where the front-end gain error
was 0.24%. A run at +15 mV and one at -15 mV at tt on the schematic with the
strips (outside CI) read +0.46% and -0.45%, so the error is gain and not
offset. Splitting the code over the spin with V' = V1 + V(VGP) - V(VGN)
logged at every clock gave three parts at +15 mV: the demodulated levels
(what the code reads) 15038 uV, the charge balance on C1 15009 uV, and the
Hall EMF 14968 uV. The charge balance is 0.27% above the EMF, which is the
front end's own gain error. The remaining 0.19% is the loop's tracking term,
the sum of the sine weights times the clock-by-clock change of V' over K1
(-29 uV at +15 mV and +28 uV at -15 mV). The feed-forward loop must move V2
by an amount proportional to the input at every chop reversal, so V1 makes an
excursion of the same sign relative to the chop after every step edge, where
the sine weight changes fastest. The term is a property of the loop and not a
circuit error. Feeding the chopped input forward into the quantizer sum, so
that V2 carries no chopped signal, would remove it. The decimator divides by
the ideal loop's gain at full scale instead (doc/design.rst, Signal scale),
which took 0.189% off the reading at every corner with the loop of commit
ff9b34f and takes 0.211% with the loop rescaled at 0.82 T.

The front end's own part was traced with the gain bench at tt on the
extracted core of commit 2971346, where it reads 0.2525%. Each variant made
one part ideal in a scratch copy of the bench and its netlist under build/
(not committed). The input reading of the bench (``input_gain``) sees the
input charge through R_total alone, so the parts on the input side show in it
and the DAC's parts in the ratio of the two readings.

=========================  ==================================  =========  =========
Part                       Variant                             Gain       Part (%)
                                                               error (%)
=========================  ==================================  =========  =========
none                       the bench as signed off             0.2525
DAC common-mode current    VREFP and VREFN 36 mV lower, so     0.0593     0.220
through the plate          their common mode sits at the
                           virtual grounds
DAC switch on-resistance   DAC switches ten times as wide      0.2430     0.011
DAC chains' delay          DAC strips without their            0.2515     0.001
                           capacitance, chain wiring
                           capacitance removed
R_total of the expected    input reading of the common-mode               -0.001
code against the front     variant, less the current left
end's                      there
ota1's finite gain         none: the bench adds the                       0
                           virtual-ground difference back
rest, not traced                                                          0.021
=========================  ==================================  =========  =========

The common-mode variant left 4.4 mV between the references' common mode and
the virtual grounds, because these fell to 0.2096 V once the current
stopped, and that share (0.027%) is added back to its part. The part on the
DAC's side of the readings is 0.032% in all (1.002525 / 1.002204), of which
the switches and the chains' delay explain 0.012%. The model gives ota1's
share in the closed loop (doc/design.rst, Model): its DC gain of 23,700 moves
the reading by -0.001% and its 28 MHz of GBW by +0.024%.

The DAC's references have a common mode of 0.25 V, above the virtual grounds
(0.214 V at tt), so its fourteen element resistors draw
14 (0.25 V - V_G) / R_e of common-mode current whatever the code. ota1 takes
no DC, so the current flows back through R_in, the chopper and the switchbox
into both sense contacts, and leaves the plate through the grounded bias
contact. Half of it then runs along the bias direction and adds to the bias
current in the Hall EMF (the bench plate takes the EMF from the currents at
both bias contacts), which raises the EMF by I_cm / (2 I_bias). Operating
points of the front end in phase 0 (extracted core) give 0.872 uA into the
sense contacts at tt (0.218%), 1.082 uA at ss_cold (0.271%) and -0.125 uA at
ff_hot (-0.031%), where the plate's resistance has risen and the virtual
grounds sit at 0.255 V. With the other parts, about 0.03% at each corner,
these are the gain bench's 0.2525, 0.3126 and 0.0001%.

ota1 now sinks current from each virtual ground through a mirror of its
10 uA bias diode at 1/20 of its width (xms1 and xms2, w = 2 l = 16 lvt),
0.41 uA a side at tt, so the plate carries 0.15 uA. The sinks follow the
bias current, which is lowest at ss_cold (0.26 uA a side) and highest at
ff_hot (0.66 uA), while the DAC's current falls as the plate's common mode
rises with temperature, so the correction moves about 0.3% of the error from
-40 C to 125 C. A resistor from each virtual ground to VREFN
would have done the same with a steeper slope (about -0.34% at ff_hot) and
ten more strips in the array.

=========================================  ========  ========  ========
Figure                                     tt        ss_cold   ff_hot
=========================================  ========  ========  ========
gain (%), before (commit 57edacf)          +0.2525   +0.3126   +0.0001
gain (%), with the sinks                   +0.0691   +0.1929   -0.2883
first integrator phase margin (deg)        78.4      79.1      76.9
first integrator CMFB phase margin (deg)   57.9      58.9      52.4
=========================================  ========  ========  ========

The gains with the sinks are from the gain bench on the extracted core
(``signoff sim signoff/wrachop.toml gain``, one corner a run) and the phase
margins from the loop1 bench (schematic), both on commit da15af9; the gain
is given with its sign, where the row takes its magnitude. The noise at
ss_cold and 125 C rises from 29.8 (sign-off run of commit 57edacf) to
30.5 nV/rtHz (noise bench, extracted core, commit da15af9), since each sink
adds its current's noise at a virtual ground. The sinks' mismatch adds a DC
current after the chopper, which the demodulator rejects: the offset bench
at tt reads 0.016 to 0.235 uV over its 8 mismatch samples (0.197 uV before).
The offset and noise were run at one corner each, not at all three.

With the sinks biased, the core's ratio bench read R_in against R_e 3.4 to
5.3% off, because the sinks draw current from the virtual grounds that
passes R_in but not the DAC. The ratio bench now leaves ota1 unbiased, and
reads 0.0001, 0.0000 and 0.0036% at tt, ss_cold and ff_hot.

The reading error expected from both changes, in percent of the reading,
adds the front end's gain above to the loop's term. The loop's term at
15 mV is the channel's reading on transistors less the gain bench's, both
from the sign-off run of commit 57edacf (+0.230, +0.302 and +0.189%), after
the output scale's 0.189%. Below full scale it adds the ideal loop's reading
at 7.5 and 2 mV over that at 15 mV (model at tt, 16 to 48 codes a sign,
commit da15af9), which depends on the plate offset: +0.039 to +0.045% at
7.5 mV and -0.044 to +0.209% at 2 mV for offsets of 5 to 12 mV. At 2 mV the
loop's term is 1 to 5 codes, a pattern of the loop that the sine weight does
not average away, and not a gain.

==========  ================  ================  ================
Field (mV)  tt                ss_cold           ff_hot
==========  ================  ================  ================
15          +0.11             +0.31             -0.29
7.5         +0.15 to +0.16    +0.35             -0.25 to -0.24
2           +0.07 to +0.32    +0.26 to +0.52    -0.33 to -0.08
==========  ================  ================  ================

The goal (0.25% at tt, 0.5% at ss_cold and ff_hot) is met at 15 and 7.5 mV
and missed at 2 mV with a plate offset near 10 mV, by the loop's term. These
are estimates from the parts named. The channel bench at +15 mV and tt
(whole channel on transistors, extracted core, commit ff9b34f) reads CODE
16369 against the 16350.6 expected from v_u at tt, 0.112% of full scale
(0.485% before), and the model with its parameters from the block
simulations reads 16362.8, 0.038% from the transistors (0.219% before). The
channel bench was not run at ss_cold and ff_hot.

Simulator
---------

The first measure parser took only lines of the form `name = value`, but
ngspice prints a measure with its window after it. The first channel runs at
all three corners finished and printed nothing the bench could read. The
parser now allows the window, and a test covers both forms.

In batch mode ngspice ran each deck with a control block twice, once for the
block's own `run` and once more after it, which doubled the overload and
front-end runs. Those blocks now end with `quit`.

Model parameters
----------------

The loop delay was first taken as T/2 plus the time at which the DAC
element's current passes the middle of its step (6.9 ns at tt). The model's
DAC is an ideal step, and the current of a chain of seven strips has a slow
tail, so the step that carries the same charge comes 8.6 ns after the edge
at tt and 9.9 ns at ss_cold and -40 C. The block simulation now returns that
charge-equivalent delay.

Reading K1 from 2T / (R_total C1) alone put it about 15% above the loop's own
rate, because at a GBW of 28 MHz the first integrator's virtual ground does
not hold at the chop frequency's harmonics. The model carries ota1's finite
gain and bandwidth and the loading of the virtual grounds in the exponential
of its state matrix.

Icarus and Verilator first drew the same noise sequence but a tone that
differed in the last bit after some thousand clocks, because they rounded
the chain of products in the sine's argument differently. The argument is
now built one product at a time, and 40 codes with noise, a tone and
measured parameters come out equal in both.

Logic flow
----------

The output scale of the decimator was a 64-bit product. Narrowing it to 60
bits (the 42-bit sinc3 result by an 18-bit signed constant) saved no cells,
because Yosys already trimmed the constant operand (4,017 cells before,
4,085 after). Booth recoding of the multiply in synthesis (SYNTH_ARGS =
-booth) brought the logic to 3,744 cells. Yosys proved the narrowed
decimator equivalent to the 64-bit one for five scales, and a gate-level
simulation of the Booth netlist against the RTL over 60 segments of chopped
levels, mode changes and a reset gave no mismatch.

SNDR stretch
------------

The SNDR row of 62 dB is met in all eight mismatch samples, but one sample
in four reads 64.5 dB at -40 C and 64.8 dB at 125 C against the 65 dB
stretch target. In that sample the middle comparator trips at -4.7 mV and
its neighbour at -9.2 mV, so the flash steps are uneven by more than half a
step, and the SNDR is about 9 dB below that of the other samples. The same
comparator offsets take the margin to full code in overload (see Overload
with mismatch). A larger preamplifier pair in the comparator would serve
both and is not built.

The noise bench took the source resistance of the plate and switches from
the scale deck, which measures it after a schematic chopper, while its own
core holds the extracted chopper, so the chopper was counted twice: 144 Ohm
at tt and 128 Ohm at ff_hot (two switches in series, one a side) in about
20 kOhm of loop resistance. The noise bench now reads the plate and switchbox
alone (2588 Ohm at tt and 125 C, against 2731 Ohm before), and the density at
tt and 125 C fell from 28.302 to 28.283 nV/rtHz.
