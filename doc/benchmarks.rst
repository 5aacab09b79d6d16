Bench run times
===============

The sign-off is run by ``.ci/run``. It draws the core, runs the unit tests,
then ``signoff run signoff/core.toml`` and ``signoff run signoff/wrachop.toml``.

Run of commit 0ed71f2
---------------------

The fresh-clone run of ``.ci/run`` on commit 0ed71f2, with an empty HOME and
nothing else on the machine but a few seconds of layout extraction, took
38.8 minutes of wall time on 8 cores and 274.6 CPU-minutes (the shell's
``times`` for all its children, 272.8 user and 1.8 system), and both
configurations ended in SIGNOFF PASS. The minutes of each run are read from
its run folder (first to last file, each run holding one core):

================  =====  ==================  ==============
Bench             Runs   Minutes a run       Minutes, all
================  =====  ==================  ==============
channel           3      30.0 to 35.0        96.7
overload          3      17.1 to 19.3        53.7
offset            24     2.0 to 4.3          60.1
gain              3      6.2 to 6.8          19.6
flow              1      15.0 (OpenROAD      15.0
                         on one core)
flash_mismatch    24     0.36 to 0.83        12.1
sndr              8      0.66 to 1.11        6.9
switches          4      0.65 to 0.83        2.9
loop1             5      0.07 to 0.14        0.5
noise, loop2,     13     under 0.2 each      0.7
startup, logic
faults            15     2.7 in all (sndr    about 8
                         8 runs, startup
                         6, logic 1)
================  =====  ==================  ==============

The flow, whose logic has not changed, took 15.0 minutes against 15.9 in the
run of commit 57edacf and 14.0 in that of commit f5efafd, so the machine ran
at about the speed of those runs, and the run misses the plan's 35 minutes
and 250 CPU-minutes: ``signoff/pending`` keeps the cost goal. The loop1
bench holds the extracted core, the plate and the switchbox, and takes 4 to
8 seconds a run.

A second fresh-clone run, on commit 2a8e0a1 (which changes only documents
after commit ad4fdfb), gave the same values in both configurations and took
28.8 minutes and 201.9 CPU-minutes, with the flow in 12.1 minutes and the
channel runs in 22.1 to 25.9: the machine's speed, not the design, moves
these figures by a third from run to run.

A third fresh-clone run, on commit a19f03c (the core's NPC strips over the
gate contacts, which leave the extracted netlist unchanged, and documents),
took 29.4 minutes and 196.8 CPU-minutes (the shell's ``times``, 194.7 user
and 2.1 system), and both configurations ended in SIGNOFF PASS with the
phase margins, noise, offset and SNDR of the run of commit 0ed71f2. Its flow
took 11.2 minutes, its channel runs 20.6 to 25.7, overload 9.9 to 12.4,
offset 1.6 to 3.4 (46.7 in all), gain 4.2 to 4.4 and the flash mismatch
runs 10.1 in all; the unit tests took 31 seconds. The faster flow against
15.0 minutes shows a faster machine, not a cheaper sign-off.

Run of commit 6990f70
---------------------

The circuits of the margins (the resized comparators, the rescaled loop, the
resized switches and drivers, ota1's input sinks) and the flash mismatch
bench were first run through ``.ci/run`` in a fresh clone of commit 6990f70
while an outside-CI run of the overload bench with mismatch (``make
overload-mismatch``, ten simulations at first, four later) shared the eight
cores for the first 25 minutes, at a load of up to 13. That run took 71.1
minutes of wall time and 436 CPU-minutes, and ended in SIGNOFF FAIL only
because the flow's command reached its 30-minute time-out (it had taken 14
to 16 minutes in the runs below); every other row was met. Its runs took
about twice their earlier minutes: channel 54.7 to 63.0 minutes, overload
35.4 to 40.9, offset 4.3 to 10.4 (131 in all, one run taking a second pass),
gain 9.6 to 10.7, flash mismatch 0.5 to 1.0 (17.7 in all for its 24 runs),
sndr 1.0 to 1.5 and switches 0.8 to 0.9. On eight logical cores shared by
up to 18 processes each run also spends more CPU time, so neither its wall
time nor its CPU-minutes measures the design's cost. 

A second run, of commit ce12338 (documents and the flow's time-out after
6990f70), started on a machine with nothing else running and had not ended
when this was written: after 31 minutes its channel runs had reached 545 to
628 of their 1,056 clocks, about half the speed of the run of commit
15eed29, and its flow finished in about 28 minutes. To tell the machine from
the circuits, the gain bench at tt of commit 2971346 and that of commit
ce12338 were run side by side on the same machine while that run went on:
699 s and 742 s of CPU (828 s and 931 s of wall time), against 5.2 to 5.9
minutes for the same bench of commit 2971346 in the run of commit 15eed29.
The front end's new devices (wider switches, ota1's input sinks, the
drivers' low-Vt stage) cost about 6%, and the machine ran about twice as
slow as in that run. The flow's time-out in ``signoff/wrachop.toml`` was
raised from 30 to 60 minutes for such a machine. The cost of the whole
sign-off with the new circuits on a machine of the earlier speed is not
measured yet, and ``signoff/pending`` keeps the cost goal open.

Earlier runs
------------

Its run in a fresh clone of commit 57edacf, with an empty HOME and nothing
else on the machine, took 43.3 minutes of wall time and 292 CPU-minutes on 8
cores (user and system time of the whole run, from ``/usr/bin/time``), of
which ``signoff run signoff/wrachop.toml`` took 38.3 minutes to its last run
and 3.9 minutes more for its faults. Both configurations ended in SIGNOFF
PASS. The run of commit f5efafd, before the front-end benches were changed,
took 52.1 minutes and 349 CPU-minutes, the run of commit ea12f2d 45.9 minutes
and 316 CPU-minutes, and the first cut 101 minutes and 607 CPU-minutes. A
second run, of commit 0ab06cd, which changes only documents and the list of
open items after 57edacf, gave the same figures and took 40.9 minutes and
274 CPU-minutes (channel runs 31.8 to 35.0 minutes, overload 17.7 to 20.5,
offset 2.2 to 3.1, gain 5.5 to 6.0). A third run, of commit 15eed29, whose
front-end benches integrate each clock's charge through numpy with the same
figures, took 36.6 minutes and 232 CPU-minutes (channel runs 25.1 to 29.3
minutes, overload 14.9 to 17.0, offset 1.5 to 3.1, gain 5.2 to 5.9, faults
3.4). CI is stopped at 120 minutes, and the plan's budget is 250 CPU-minutes
and 35 minutes on 8 cores. The third run meets the CPU budget and misses the
wall time by 1.6 minutes, and the first two miss both (see Machine speed
below).

signoff runs as many simulations at once as there are cores, and every
bench runs one simulator at a time, so each run below shared the machine
with seven others for most of its time. Times are wall-clock minutes of
each run of commit 57edacf, from the first to the last file in its run
folder, and a run's CPU-minutes equal its minutes, since each holds one
core.

================  =====  ==================  ==============  ============  ==========
Bench             Runs   Minutes a run       Minutes, all    Run f5efafd   Plan alone
================  =====  ==================  ==============  ============  ==========
channel           3      34.7 to 38.1        109             about 91      18 a run
overload          3      21.6 to 24.5        70              about 51      4.5 a sign
offset            24     2.0 to 3.6,         62              about 144     2 a run
                         median 2.6
gain              3      5.4 to 5.6          16.5            about 30      2.5 a field
flow              1      15.9 (OpenROAD      15.9            14.0          14
                         on one core)
sndr              8      0.7 to 1.0          6.7             about 6
switches          4      0.5 to 0.7          2.4             about 3
noise, loop1,     16     under 0.2 each      under 1         about 1
loop2, startup,
logic
core.toml         1      1.3 (DRC 16 s,      1.3             1
                         LVS 7 s, ratio
                         16 s, fault 18 s)
faults            15     3.9 in all (sndr    about 8         about 10
                         8 runs, startup
                         6, logic 1)
================  =====  ==================  ==============  ============  ==========

The offset and gain runs, which were half of the sign-off, now take 79
minutes in place of 174. Each front-end run is one transient of the lead-in
and one spin, where it was two or three, because the reading no longer
depends on the code that drives the DAC (doc/design.rst, Front-end benches;
doc/failures.rst, Offset bench accuracy). Device bypass in the offset runs
takes another 15% from each of them (114 s against 134 s for the same spin
at tt in the read-back run), and moves the offset by at most 0.026 uV. The
gain runs keep full device evaluation.

Machine speed
-------------

The same decks ran much slower in this run than in earlier ones. The
channel's transistor run at tt took 2061 s of ngspice time here, against
1385 s of CPU for the whole channel bench, the same deck included, two hours
earlier on the same machine, also with every core busy. A 64-clock deck of
the whole modulator has taken from 67 s to 105 s of CPU from one run to the
next. The benches whose decks did not change (channel, overload, flow and
sndr) took 201 minutes in the run of commit 57edacf, 178 in that of commit
0ab06cd and 150 in that of commit 15eed29, against about 162 in the run of
commit f5efafd, 1.24, 1.10 and 0.93 times as long. Scaled by those factors, the two runs would have taken
about 235 and 249 CPU-minutes and 35 and 37 minutes. That is an estimate,
and the first two measured runs miss the budget. The wall time is set by the three
channel runs, which start first and take 32 to 38 minutes with every core
busy, so the 35 minutes cannot be met while they take as long.
signoff/pending keeps the miss.

Two cores
---------

On two cores the runs share the machine with one other and are about as fast
as alone, which the earlier runs put at 1.4 times faster than with every
core busy (80.7 s against 57.6 s for the same 64 clocks of the modulator).
The 292 CPU-minutes of the run of commit 57edacf are therefore about 210
minutes alone, and two cores need about 105 minutes (about 98 by the second
run's 274, and about 85 at the speed of the run of commit f5efafd). The
run of commit 0ed71f2, 274.6 CPU-minutes, gives about 98 minutes on two
cores. That estimate was made by that arithmetic, not by a run on two
cores. A CI stopped at 120 minutes on two cores leaves little room.

What the whole-modulator runs spend
-----------------------------------

The channel and overload runs are now 61% of the sign-off. A 64-clock copy
of the overload deck with ngspice's accounting gives 4,467 accepted and 391
rejected time points (about 70 a clock) at 4.4 Newton iterations each, with
71% of the time in loading the 697 transistors (flash 269, retime 144, core
134, drivers 102), 12% in factoring the matrix of 4,765 equations and 4% in
the truncation check. Every rejection comes from the truncation error. The
co-simulation of the logic takes 0.2% of the CPU, and the channel's Python
after its transient 1.5% (the model's block simulations 19 s). The following
was tried and not kept:

* A longest step of 20 ns in place of 5 ns between the clock edges, where
  the truncation error alone holds the step near 11 ns. It took 13 to 14%
  of the time points from both benches, about 10% of the CPU, and left
  every figure at tt within what a 4 ns step also moves, but at ff_hot it
  changed 59 quantizer decisions of the overload run, moving the headroom by
  +2.0 and -3.4 mV and one margin to full code by -0.2 mV, where steps of
  4 and 4.5 ns reproduced every decision of the 5 ns run.
* Device bypass (``.options bypass=1``) in the whole modulator cut a run by
  13%, but it changed the quantizer's decisions near a threshold within 64
  clocks.
* Gear integration and a tighter charge tolerance took 49% and 78% more
  time points.
* Dropping the 1302 coupling capacitors under 1 fF from the extracted core
  saved nothing.

What is left to take from these two benches lies in the circuits, in fewer
transistors evaluated at every iteration (the flash and the retime block),
not in the benches.

Earlier cuts
------------

* The resistor strips. R_in and the DAC resistors went from about 1,100
  units of 10 kOhm to 116 strips, and the DAC chains from 868 inner nodes to
  84. A front-end pass of 1,280 clocks on the schematic fell to 39 s on one
  core, from about five minutes in the first cut's run.
* A lead-in of 32 clocks after reset in place of a whole step of 256, which
  takes 17.5% of the clocks from every whole-channel run.
* Overload signs of equal length. The negative plate offset is run with the
  field of the same sign, so its extreme step is also the first step of the
  spin, entered from the opposite chop state. Each sign runs 292 clocks in
  place of 516 and 772, and the two run in turn on one core.
* ota1 drawn with fingers of 20 um and 50 um in place of 10 um. The
  extracted core holds 134 transistors in place of 267.

The model, the logic and the flow
---------------------------------

Each sndr run spends about 30 s in the block simulations of its parameters
(the front-end balance 8 s, the noise 10 to 12 s, the flash thresholds, the
sum node and the retime block about 5 s each), about 15 s compiling the
model and the logic in Verilator and 4 s on the 4096 codes. The channel
runs the same block simulations and four codes of the model in Icarus after
its transistor run. The flow runs OpenROAD on one core, so it keeps one core
from the simulations for 16 minutes.
