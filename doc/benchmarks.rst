Bench run times
===============

The sign-off is run by ``.ci/run``. It draws the core, runs the unit tests,
then ``signoff run signoff/core.toml`` and ``signoff run signoff/wrachop.toml``.
Its run in a fresh clone of commit f5efafd, with an empty HOME and nothing
else on the machine, took 52.1 minutes of wall time and 349 CPU-minutes on 8
cores, of which ``signoff run signoff/wrachop.toml`` took 48.2 minutes to its
last run and 3.1 minutes more for its faults. The run of commit 4e60162, with
the same circuits and figures, took 55.3 minutes and 367 CPU-minutes. The
run of commit ea12f2d, before the model, the logic bench and the flow, took
45.9 minutes and 316 CPU-minutes, and the first cut 101 minutes and 607
CPU-minutes. CI is stopped at 120 minutes, and the plan's budget is 60.
signoff runs as many simulations at once as there are cores, and every
bench runs one simulator at a time, so each run below shared the machine
with seven others for most of its time. Times are wall-clock minutes of
each run of commit f5efafd, from the first to the last file in its run
folder.

================  =====  ====================  ==================  ==========
Bench             Runs   Minutes a run          CPU-minutes, all    Plan alone
================  =====  ====================  ==================  ==========
channel           3      28.9 to 32.0           about 91            18 a run
overload          3      15.9 to 18.8           about 51            6 a sign
offset            24     4.0 to 8.2, median     about 144           4 a run
                         5.9
gain              3      9.9 to 10.2            about 30            4 a field
flow              1      14.0 (OpenROAD on      about 14            15
                         one core)
sndr              8      0.6 to 0.8             about 6             2 a run
logic             1      0.1                    under 1             2
switches          4      0.6 to 0.7             about 3
noise, loop1,     15     under 0.2 each         about 1
loop2, startup
core.toml         1      under 1 (DRC 12 s,     1
                         LVS 4 s, ratio 10 s,
                         fault 13 s)
faults            15     3.1 in all (sndr 8     about 10            26
                         runs, startup 6,
                         logic 1)
================  =====  ====================  ==================  ==========

The channel runs start first and set the floor of the wall time, and the
offset runs fill the cores around them. With every core busy a run was about
1.4 times slower than alone (80.7 s against 57.6 s for the same 64 clocks of
the modulator), so the channel comes to about 21 minutes alone against its
budget of 18, the offset to about 4.4 against 4 and the overload to about 6
a sign against 6. The channel and the offset still miss their budgets by
about 15% and 10%.

What cut the time
-----------------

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
* The gain bench runs its two fields in turn, so no bench starts two
  ngspice at once.
* ota1 drawn with fingers of 20 um and 50 um in place of 10 um. The
  extracted core holds 134 transistors in place of 267.

The profile of a whole-modulator run (ngspice's rusage, 64 clocks from
reset at tt) shows about 74 time points a clock at 4.4 Newton iterations
each, with 70% of the time spent loading the devices. The following was
tried and not kept:

* Device bypass (``.options bypass=1``) cut the load time by 18% and a run by
  13%, but it changed the quantizer's decisions near a threshold within 64
  clocks, and the benches meet their budgets without it.
* Gear integration and a tighter charge tolerance took 49% and 78% more
  time points.
* Dropping the 1302 coupling capacitors under 1 fF from the extracted core
  saved nothing.

The model, the logic and the flow
---------------------------------

Each sndr run spends about 30 s in the block simulations of its parameters
(the front-end balance 8 s, the noise 10 to 12 s, the flash thresholds, the
sum node and the retime block about 5 s each), about 15 s compiling the
model and the logic in Verilator and 4 s on the 4096 codes. The channel
runs the same block simulations and four codes of the model in Icarus after
its transistor run. The flow runs OpenROAD on one core, so it keeps one core
from the simulations for 14 minutes. With two cores it took 8 minutes alone
and gave the same layout, and it was left on one so that it counts as one
run of the sign-off. The sign-off now needs 52 to 55 minutes on 8 cores, inside the 60 planned
and above the aim of 45. On a machine of two cores it would take about
three hours and miss the 120 minutes of CI.
