Design review
=============

The plan was reviewed before any circuit was designed, by reading and
arithmetic against the specification and the locked rows. A second review
of the plan added two cases (R-1 and R-2), and a review of the revised plan
(resistor strips, simulation cost, layout, model, logic flow and planted
faults) added DR-9 to DR-12. A review of the plan's work beyond the
specification (margins, cost on two cores, plate bias, power-down and more
drawn cells) added DR-13 to DR-17 and the minor findings below the table,
and reviews of the signed-off netlists and of the supply domains added
DR-18 to DR-24.
Each row gives the failing case, its severity, the fix and what covers it in
this project, or says plainly that the part it concerns is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The front-end benches drive the DAC open loop from a recorded code.
       A DC mismatch between the code and the input (plate offset at another
       corner, ota1 offset) ramps V1, and through the finite gain of ota1 the
       sine-weighted ramp reads as 20 to 50 uV of false offset.
     - serious
     - An operating-point search on the same devices finds the DC the DAC
       must cancel, and the code's held mean and chopped part are moved to
       it and to the field of the corner. The bench reads the input where it
       enters the first integrator, from the currents of the R_in strips and
       the mean virtual-ground difference of each clock, so neither ota1's
       gain nor the code's balance enters the reading. A second pass, which
       corrects the held mean only, runs where V1 drifts more than 150 mV
       over the spin, and the bench fails if V1 still drifts more or leaves
       0.8 V.
     - ``bench/frontend.py`` prints ``*_v1_drift_mv`` and ``*_passes``;
       ``make readback`` reads a known 20 uV back against the zero-field run
       of each sample at every corner; ``tests/test_frontend.py`` checks the
       readings and the corrector's mean
   * - DR-2
     - The open integrator has no DC operating point in a noise run, so ota1
       sits at a rail.
     - serious
     - One DAC element is opened (both of its switches off) and three of the
       others are high, so the DAC adds no current. A bisection sets the
       input DC so that V1 is centred, and the run fails outside +-20 mV.
     - ``bench/noise.py`` prints ``v1_dc_mv_*``; ``tests/test_frontend.py``
       checks the bisection
   * - DR-3
     - The code scale cannot come from a shift, the code wraps above 22 mV,
       square mode has the wrong gain and the sinc3 was never filled.
     - serious
     - Constant multiply after the sinc3, saturation at +-32767 with OVR,
       square weight 81, DEMOD_SQUARE synchronised and applied at a spin
       boundary, VALID low for three output periods. The channel bench
       replays the lead-in and three copies of the spin.
     - ``tests/test_logic.py`` (scale, over-range, mode change, reset);
       channel bench
   * - DR-4
     - v_u contains the plate resistance, which does not track the kit's
       resistors, so a fixed scale misreads at the corners.
     - serious
     - Every row that compares a reading with the field takes v_u at its own
       corner.
     - ``wrachop/scale.py``; channel and gain benches at every corner
   * - DR-5
     - The 30 mV chop step drives the quantizer to full code.
     - serious
     - v_u near 9 mV, and a loop filter whose peak NTF gain is 1.41, scaled
       so that the behavioural loop stays inside codes 1 to 6 over the
       corner spread of the coefficients. The overload bench enters the
       extreme step from the opposite chop state, for each offset sign.
     - ``bench/overload.py``; channel bench prints ``v1_peak_mv`` and
       ``v2_peak_mv``
   * - DR-6
     - A comparator decision time that moves with the input leaks unshaped
       error, and the DAC chain delay is hidden by a lumped resistor.
     - serious
     - Retiming on the falling edge, a direct path into the quantizer sum,
       the comparator resolves 10 uV within 40 ns at ss_cold, and every DAC
       resistor is simulated as its chain of seven strips.
     - ``bench/comparator.sp`` (decision time at ss_cold); ``ip/dac.spice``
   * - DR-7
     - Random mismatch of a single-unit R_in moves the gain by 0.84%.
     - serious
     - One res_high_po strip (0.35 um by 81.9 um) for every resistor: R_in is
       nine strips in parallel and each DAC resistor seven in series, all 116
       in one two-dimensional common-centroid array with dummies.
     - ``ip/core.spice``, ``ip/dac.spice``, ``layout/core.py``; gain bench on
       the extracted core
   * - DR-8
     - A ladder fed from the constant-gm bias moves threefold over corners.
     - minor
     - The ladder current is set by VREFP across a res_high_po resistor.
     - ``bench/comparator.sp`` prints ``ladder_step_mv``
   * - R-1
     - The demodulation weight is not tied to the switch edges. One clock of
       slip raises the weight at the switching transient from 1 to 4 and
       costs square mode 1.6% of gain, and no row would notice.
     - serious
     - The weight at m = 0 multiplies the word whose DAC pulse starts at the
       switch edge, so the demodulator applies the weight of the previous
       count. The live logic logs each word with the weight it applied, the
       channel bench replays those words and fails if the replay's weights
       differ, and the front-end benches fail unless the live weights equal
       the recorded ones.
     - ``tests/test_logic.py`` (a slip of one clock either way fails); the
       project's own row ``weight_slips`` (live words whose weight is not that
       of their count, at most 0, from the channel bench at every corner);
       front-end benches
   * - R-2
     - A reading compared with v_u taken from block simulation hides an error
       in the ratio it should check: R_in built from 9 units instead of 8
       moves the code by 10% while every row stays near zero.
     - serious
     - v_u for the conversion and gain rows holds R_in / R_e at the design
       value of 1/63. Only the strip, the plate and the switch resistance come
       from the corner. The drawn ratio is held by its own row on the
       extracted core (DR-10).
     - ``wrachop/scale.py``; channel and gain benches
   * - R-3
     - The first integrator's loop bench held the schematic ota1; on the
       drawn core the common-mode loop kept 44.7 degrees at ff_hot.
     - minor
     - Smaller m4 and ncm diode, inner nets routed over their devices.
     - loop1 on the drawn core; ``integrator1_cm_phase_margin_low_supply``
   * - DR-9
     - A circuit fault meant to move the model drops a strip from a DAC
       resistor in the netlist alone, but every bench simulates the extracted
       DAC, which still has seven strips, and elements 0 and 6 hold still in
       the SNDR input range.
     - serious
     - The fault changes the P-side resistor of element 3 in ``ip/dac.spice``
       and ``layout/core.py`` together, and its build draws and extracts the
       core again.
     - the planted fault ``tests/faults/dac_element3_six_strips.patch``
       (build ``make layout``), caught by the row ``sndr`` (51.8 dB in the
       worst run against 62); ``wrachop/blocks.py`` reads every DAC element
       from the extracted core
   * - DR-10
     - The ratio of R_in to the DAC element resistor cannot be read at the
       core's ports, which carry 0.4% to 0.6% of switch resistance, and a
       bench that probes unlabelled inner nets fails under a layout fault.
     - serious
     - CP, CN, VGP, VGN and the AP and AN node of every element are labelled
       in the top cell, and ``bench/ratio.sp`` reads the ratio from their
       voltages with one element connected at a time.
     - ``signoff/core.toml`` row ``ratio`` at every corner, clean and under
       the planted fault ``tests/faults/short_rin_strips.patch``
   * - DR-11
     - The channel run cannot meet its first budget, fault runs were
       undercounted, and the longest runs started last.
     - serious
     - Channel budget 18 minutes alone, total about 290 CPU-minutes, CI within
       60 minutes; the locked rows begin with the channel's. The strips, a
       32-clock lead-in and overload signs of equal length cut the runs.
     - ``doc/benchmarks.rst``, from the whole CI run
   * - DR-12
     - A strip of nine units' body has one head pair, so v_u rises about 1%,
       and the DAC draws about 1.1 uA of common-mode current through the
       plate contacts, up to 3 uV of offset across the 5 Ohm allowed between
       sense switches.
     - minor
     - v_u, C1 and the decimator scale follow the strip (8.897 mV at tt);
       the offset budget carries the 3 uV.
     - ``tests/test_scale.py``; offset bench at every corner with mismatch
   * - DR-13
     - Power-down left VDDA branches on: the start-up device conducts once
       pg is pulled up and n1 down, each comparator keeps its 1.2 MOhm string
       and two 4 uA tails, the ladder's set branch holds its gate charge, a
       running CLK and a held DAC word draw current, and at ff_hot the
       kit's leakage alone is about 1.5 to 2 uA.
     - serious
     - EN level-shifted into VDDA, a series switch in the start-up branch,
       comparator strings opened, every mirror gate pulled to its rail, CLK
       gated, DAC switches opened; 1 uA at tt and 5 uA at ff_hot.
     - not built yet
   * - DR-14
     - Four times the area in both preamplifier pairs adds 1.6 to 3.0 pF at
       the quantizer sum node and takes the loop delay to 0.8 to 0.95 T.
     - serious
     - The area goes to the reference pairs, the signal pairs grow at most
       twice, the sum node's capacitance is budgeted, and the loop is
       rescaled once for the delay measured.
     - the project's own row ``flash_threshold_error`` (``bench/flash_mismatch.sp``,
       8 samples at every corner, each whole comparator with its ladder
       taps, at most 3 mV); the loop delay at every corner and at ss,
       1.62 V, 125 C in doc/design.rst (Loop filter), from the model's block
       simulations; ``wrachop/loopfilter.py`` with
       ``tests/test_loopfilter.py``; the overload rows and
       ``make overload-mismatch``; the integrator phase-margin rows
   * - DR-15
     - A plate current set by VREFP across a strip follows the strip's
       process spread, so the code per unit field moves by +13% and -10%
       and at ff_hot the plate carries about 229 uA, which eats half of the
       margin to full code.
     - serious
     - The current is centred to stay at or below 200 uA at every corner,
       its spread is printed, benches on plate_bias scale the Hall voltage
       to the current measured, and the overload bench keeps HBIAS at
       200 uA.
     - not built yet
   * - DR-16
     - The cost budget mixed minutes alone and minutes under load, and came
       to about 288 CPU-minutes on 8 busy cores and 113 minutes on 2 before
       the new parts were counted.
     - serious
     - The budget is kept in minutes alone, 178 in all with every new part
       (250 CPU-minutes on 8 busy cores, about 95 minutes on 2). A bench
       never reads another bench's results.
     - ``doc/benchmarks.rst``, from the whole CI run
   * - DR-17
     - The planned rows of the flash and integ2 cells could not be failed by
       a layout slip that LVS passes, because LVS holds each resistor's
       length to 1%.
     - serious
     - Each cell's row is a ratio read at labelled inner nets (each ladder
       segment against the mean of its half, the sum's V1 weight against its
       V2 weight, within 0.2%), and the flash's layout fault draws five units
       of one segment 0.8% short.
     - not built yet
   * - DR-18
     - The comparator's offset budget counted only its two pairs, while the
       preamplifier's gain is about 4, so its two single-strip loads, the
       ratio of its tails on the outer thresholds and the StrongARM pair add
       about 0.84, 0.57 and 0.6 mV; the tails kept only 33 to 40 mV above
       saturation at ss_cold.
     - serious
     - Every term is budgeted with the measured gain: loads at four times
       the strip's area, tails of w = 16, l = 4 with their mirror scaled,
       the pairs resized as DR-14 says, and the comments corrected.
     - ``flash_threshold_error`` at every corner; the flash mismatch bench
       prints each tail's saturation margin (76 mV at ss_cold, was 15 mV)
   * - DR-19
     - PH0 to PH3, CHOP and CLK enter VDDA gates at VDDD level and THERM
       leaves at VDDA level with no level shifter, and no bench runs the
       two supplies apart.
     - serious
     - A level shifter at every crossing, run at crossed supplies.
     - not built yet
   * - DR-20
     - The four-term budget does not close at 1 mV, because the StrongARM
       pair stays at 0.6 mV and the latch's minimum-length PMOS pair is a
       fifth term; closing it loads the preamplifier outputs, which the
       sum node's delay budget left out.
     - serious
     - The preamplifier outputs join the sum node in one delay budget, the
       spread comes from a mismatch run of the whole clocked comparator,
       and the loop is rescaled for the delay measured. The latch was widened
       (w = 8, PMOS l = 0.3), since at ff_hot its own mismatch set most of
       the spread.
     - ``flash_threshold_error`` (about 1 mV rms at every corner); the loop
       delay in doc/design.rst
   * - DR-21
     - EN's level shifter holds no state while VDDD is absent, so the analog
       side can wake with no clock.
     - serious
     - A long-channel inverter on VDDA sensing VDDD pulls the shifted EN and
       BIAS_EXT low.
     - not built yet
   * - DR-22
     - With VDDA absent, a fixed THERM word is decimated into a valid zero.
     - serious
     - A ready bit from VDDA joins EN in holding the logic in reset.
     - not built yet
   * - DR-23
     - A shifter that rises later than it falls widens the sense gap past
       5 ns at ss and -40 C.
     - serious
     - The shifter's output is taken through one inverter, and its rise-fall
       difference is printed beside the gap rows.
     - not built yet; the longest sense gap is now 4.24 ns at ss_cold
       (switches bench), which leaves 0.76 ns for the shifters
   * - DR-24
     - The VDDD-side crossing figure could not fail for a missing THERM
       shifter.
     - serious
     - Every shifted signal's levels are rows at the crossed supplies.
     - not built yet

Minor findings of the same review:

* Two channels would draw about 1138 uA at tt against 1.1 mA, so each
  channel must shed 20 uA first. The second channel is not built yet.
* The loop term of the output scale moves with the RC spread (0.21, 0.28 and
  0.13% at tt, ss_cold and ff_hot), so a constant taken at tt leaves up to
  0.08% at the other corners, and it is computed again after a rescale.
  ``make output-scale`` computes the loop term from the model's ideal loop
  with the rescaled coefficients, and ``tests/test_output_scale.py`` fails
  while the RTL carries another value; the channel bench reads the error at
  every corner.
* CODE and OVR keep their values in power-down, EN crosses from VDDD through
  a level shifter and releases the reset through a synchroniser, plate_bias
  gets stability and start-up figures, and with BIAS_EXT high in power-down
  the bias-in switches open. None of these is built yet.
* Device bypass in the front end must move the offset by less than 0.5 uV.
  ``make readback`` shows at most 0.026 uV, and only the offset bench uses it.
