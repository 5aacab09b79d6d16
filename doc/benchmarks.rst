Bench run times
===============

The sign-off is run by ``.ci/run``. It draws the core, runs the unit tests,
then ``signoff run signoff/core.toml`` and ``signoff run signoff/wrachop.toml``.
Its run in a fresh clone of commit ea12f2d, with an empty HOME and nothing
else on the machine, took 45.9 minutes of wall time and 316 CPU-minutes on 8
cores. The first cut took 101 minutes and 607 CPU-minutes. signoff runs as
many simulations at once as there are cores, and every bench runs one
ngspice at a time, so each run below shared the machine with seven others
for most of its time. Times are wall-clock minutes of each run, from the
first to the last file in its run folder.

================  =====  ====================  ==================  ==========
Bench             Runs   Minutes a run          CPU-minutes, all    Plan alone
================  =====  ====================  ==================  ==========
channel           3      27.0 to 32.0           about 87            18 a run
overload          3      16.6 to 19.1           about 52            6 a sign
offset            24     4.0 to 8.6, median     about 146           4 a run
                         6.1
gain              3      9.0 to 9.4             about 27            4 a field
switches          4      0.7 to 0.9             about 3
noise, loop1,     15     under 0.2 each         about 1
loop2, startup
core.toml         1      1.0 (DRC 16 s, LVS     1
                         6 s, ratio 16 s,
                         fault 17 s)
bias fault        6      under 0.1 each         under 1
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

Still to fit
------------

The model's sndr runs, the logic bench and the flow, and the two faults
that belong to them are not built yet. The plan gives them about 60
CPU-minutes, which would bring the sign-off to about 375 CPU-minutes and,
at the same packing, to about 55 minutes on 8 cores, inside the 60 minutes
planned but above the aim of 45. On a machine of two cores the sign-off
would take about two and a half hours and miss the 120 minutes of CI.
