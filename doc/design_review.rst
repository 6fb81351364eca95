Design review
=============

The plan was reviewed twice before and during the first transistor cut. Every finding below
names the run or test that covers it. Figures come from schematic transistor runs at tt unless
marked otherwise, and the run that made each is named in the README.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DAC sized as if the pair were linear: near class B a 1 dB drive error moves a device's
       fundamental 14 to 20 %, so a 0.8 % step rails the search
     - serious
     - DAC sized in base volts, +-35 mV end to end, 1.1 mV a step through 2 kohm base resistors
     - ``dac`` bench, row dac_range (2.23 dB at tt)
   * - Settling in one half clock: bias node, detector RC and two preamps leave 10 % of a step
     - serious
     - StrongARM fires on the rising edge, ``valid`` clocks the SAR, auto-zero after the code
       change, amplification in clk low; about 19 ns of settling
     - ``whole`` bench (search from reset to ``done``), ``comparator`` bench timing
   * - Rejection at band edges and capacitor corners
     - serious
     - series LC trap at fin on the tank, capacitive tap into the buffer, output high-pass
     - ``whole`` at 10.5 and 12.5 GHz at every corner (rows rejection, improvement), pending
   * - 2f feedthrough through an imbalanced LO
     - serious
     - ring driven by a limiting HBT pair, gate bias from a replica switch; the detector bench
       prints the residual offset in steps beside its rows
     - ``detector`` bench, figure feedthrough_steps (-3.0 steps at tt, 11.5 GHz), row sign
   * - Start-up unmeasurable on a working near-class-B pair
     - serious
     - supply ramp without drive, then -3 dBm on and the pair's mean current read over 50 ns
     - ``startup`` bench, rows startup_current and startup_time
   * - Strobe and auto-zero on one edge
     - serious
     - non-overlapping phases, auto-zero only after ``valid`` and ended before the inputs reconnect
     - ``comparator`` bench, row comparator_offset
   * - Conversion gain at the corners
     - serious
     - buffer at 4 mA with a 1:4 tap, target near -3 dB at tt mid-band
     - ``whole`` at both band edges, row gain
   * - CPU time of the whole runs
     - serious
     - first run timed (6.4 s a simulated ns on a loaded machine), timeline cut to 140 ns,
       ``minutes`` set from it
     - run times in the CI log
   * - Buffer overdriven by the tank swing
     - minor
     - capacitive tap near 1:4 from the tank
     - ``whole``, row collector_peak, figure hd3_rejection_db
   * - Comparator offset budget
     - minor
     - two preamps with output offset storage, dummies on the switches
     - ``comparator`` bench
   * - Supply current of driven devices
     - minor
     - budget taken with drive on
     - ``whole``, row supply_current (7.5 mA at tt)
   * - DAC DNL from one wide device a bit
     - minor
     - bit k is one device of 2^k unit fingers (``ng``)
     - ``dac`` bench; mismatch runs of ``whole``
   * - Search out of range for the sign bench
     - minor
     - best code for +1 dB near mid+12 to mid+14; the bench fails when best +-4 leaves 0..63
     - ``sign`` bench
   * - Rejection and improvement never measured with the extracted core and the wiring between
       its cells
     - serious
     - not built yet: the core is not drawn. The rule is kept for the layout: the pair, DAC and
       detector are drawn and extracted as one wired core, and ``whole`` runs on that netlist
     - pending (rows rejection and improvement on the extracted core)
   * - Search-error budget does not give 45 dB: in-phase leftover of 3 steps on a 3.5 %
       quadrature floor
     - serious
     - the step is 1.1 mV of base voltage; the model is not built yet, and its rule will be the
       in-phase leftover at most 4 % of a device's fundamental and 45 dB at its worst final code
     - pending (model rows search and search_clocks)
   * - Random noise missing from the search: about one step rms
     - serious
     - comparator noise estimated with .noise (an estimate, ngspice devices are silent in
       transient); the model is to take three sigma of it
     - ``comparator_noise`` deck; model rows pending
   * - Only +1 dB with +2 deg of balun error is tested; +1 dB with -2 deg is also allowed
     - serious
     - the balun model takes either sign and its test checks all four; the short core run with
       -2 deg and ``whole`` on the worse case are not run yet
     - ``tests/test_balun.py``; pending (balun phase sign)
