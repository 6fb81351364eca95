Design review
=============

The plan was reviewed twice, once before design and once during the first transistor cut. Every
finding below names the run or test that covers it. Figures are schematic transistor figures from
the sign-off run named in the README (``.ci/run`` of commit 249c47a), at tt unless a corner is
named; the balun phase comparison is a short core run of its own.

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
     - ``dac`` bench, row dac_range (2.34 dB at tt, 3.50 dB at fast; the slow run stops, pending)
   * - Settling in one half clock: bias node, detector RC and two preamps leave 10 % of a step
     - serious
     - StrongARM fires on the rising edge, ``valid`` clocks the SAR, auto-zero after the code
       change, amplification in clk low; about 19 ns of settling
     - ``whole`` bench (search from reset to ``done``), ``comparator`` bench timing
   * - Rejection at band edges and capacitor corners
     - serious
     - series LC trap at fin on the tank, capacitive tap into the buffer, output high-pass
     - ``whole`` at 10.5 and 12.5 GHz at every corner (rows rejection, improvement); 51.3 and
       51.6 dB at tt, 44.2 dB at slow and 12.5 GHz; at fast the search goes the wrong way (27.2
       dB), pending
   * - 2f feedthrough through an imbalanced LO
     - serious
     - ring driven by a limiting HBT pair, gate bias from a replica switch; the detector bench
       prints the residual offset in steps beside its rows
     - ``detector`` bench, figure feedthrough_steps (-2.9 and -3.5 steps at tt, 10.5 and 12.5
       GHz), row sign (none wrong at tt, pending at slow and fast)
   * - Start-up unmeasurable on a working near-class-B pair
     - serious
     - supply ramp without drive, then -3 dBm on and the pair's mean current read over 50 ns
     - ``startup`` bench, rows startup_current and startup_time
   * - Strobe and auto-zero on one edge
     - serious
     - non-overlapping phases, auto-zero only after ``valid`` and ended before the inputs reconnect
     - ``comparator`` bench, row comparator_offset (0.19 mV at 3 sigma, pending)
   * - Conversion gain at the corners
     - serious
     - wider tank (0.3 nH coil, 350 ohm across it), buffer at 6 mA with a 1:4 tap
     - ``whole`` at both band edges, row gain (-1.9 dB at tt, 11.5 GHz; -9.3 dB worst, at
       fast and 10.5 GHz)
   * - CPU time of the whole runs
     - serious
     - first run timed (about 6 s of CPU a simulated ns on a loaded machine), timeline cut to
       140 ns, ``minutes`` set from it (60 for ``whole``)
     - run times in the CI log
   * - Buffer overdriven by the tank swing
     - minor
     - capacitive tap near 1:4 from the tank
     - ``whole``, row collector_peak (1.44 V worst, fast), figure hd3_rejection_db; the buffer's
       remixing of 2f and 3f onto fin is in ``doc/failures.md``
   * - Comparator offset budget
     - minor
     - two preamps with output offset storage, dummies on the switches
     - ``comparator`` bench
   * - Supply current of driven devices
     - minor
     - budget taken with drive on
     - ``whole``, row supply_current (9.7 mA at tt)
   * - DAC DNL from one wide device a bit
     - minor
     - bit k is one device of 2^k unit fingers (``ng``)
     - ``dac`` bench; mismatch runs of ``whole``
   * - Search out of range for the sign bench
     - minor
     - best code for +1 dB near mid+9 to mid+15; the bench fails when best +-4 leaves 0..63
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
     - the balun model takes either sign and its test checks all four. A short core run at tt,
       11.5 GHz left 177 uV of output fundamental at the best code with +2 deg and 48 uV with
       -2 deg, so the default +2 deg is the worse sign there and ``whole`` runs it. The other
       corners and band edges are not compared yet
     - ``tests/test_balun.py``; pending (balun phase sign at the corners)
