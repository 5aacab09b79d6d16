Design review
=============

The plan was reviewed before any circuit was designed, by reading and
arithmetic against the specification and the locked rows. A second review
of the plan added two cases (R-1 and R-2), and a review of the revised plan
(resistor strips, simulation cost, layout, model, logic flow and planted
faults) added DR-9 to DR-12. Each row gives the failing case, its severity,
the fix and what covers it in this project.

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
