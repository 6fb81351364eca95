Design review
=============

The plan was reviewed before design, during the first transistor cut, and again once the core
was drawn. Every finding below names the run or test that covers it. Unless a row names another
run, its figures come from the sign-off run named in the README, on the extracted RF core with the
schematic bias, comparator and buffer; the comparator's rows are schematic figures of the bias and
comparator alone. Figures are at tt unless a corner is named.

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
     - ``dac`` bench, row dac_range (2.23 dB at tt, 1.55 dB at slow, 2.97 dB at fast)
   * - Settling in one half clock: bias node, detector RC and two preamps leave 10 % of a step
     - serious
     - StrongARM fires on the rising edge, ``valid`` clocks the SAR, auto-zero after the code
       change, amplification in clk low; about 19 ns of settling
     - ``whole`` bench (search from reset to ``done``), ``comparator`` bench timing
   * - Rejection at band edges and capacitor corners
     - serious
     - series LC trap at fin on the tank, capacitive tap into the buffer, output high-pass
     - ``whole`` at 10.5 and 12.5 GHz at every corner (rows rejection, improvement); 50.09 to
       58.18 dB, the least at slow and 12.5 GHz
   * - 2f feedthrough through an imbalanced LO
     - serious
     - ring driven by a limiting HBT pair, gate bias from a replica switch; the detector bench
       prints the residual offset in steps beside its rows
     - ``detector`` bench, figure feedthrough_steps (-0.67 and -0.62 steps at tt, 10.5 and 12.5
       GHz, -1.28 to -1.20 at slow), row sign (none wrong at any corner)
   * - Start-up unmeasurable on a working near-class-B pair
     - serious
     - supply ramp without drive, then -3 dBm on and the pair's mean current read over 20 ns
     - ``startup`` bench, rows startup_current and startup_time
   * - Strobe and auto-zero on one edge
     - serious
     - non-overlapping phases, auto-zero only after ``valid`` and ended before the inputs reconnect
     - ``comparator`` bench, row comparator_offset (0.0988 mV at 3 sigma)
   * - Conversion gain at the corners
     - serious
     - wider tank (0.3 nH coil, 350 ohm across it), buffer at 6 mA with a 1:4 tap
     - ``whole`` at both band edges, row gain (-3.82 dB at tt, 11.5 GHz; -9.30 dB worst, at
       slow and 12.5 GHz)
   * - CPU time of the whole runs
     - serious
     - first run timed (about 6 s of CPU a simulated ns on a loaded machine), timeline cut to
       140 ns, ``minutes`` set from it (60 for ``whole``)
     - run times in the CI log
   * - Buffer overdriven by the tank swing
     - minor
     - capacitive tap near 1:4 from the tank
     - ``whole``, row collector_peak (1.423 V worst, fast), figure hd3_rejection_db; the buffer's
       remixing of 2f and 3f onto fin is in ``doc/failures.md``
   * - Comparator offset budget
     - minor
     - two preamps with output offset storage, dummies on the switches
     - ``comparator`` bench
   * - Supply current of driven devices
     - minor
     - budget taken with drive on
     - ``whole``, row supply_current (10.48 mA at tt)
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
     - the pair, DAC and detector are drawn and extracted as one wired core
       (``layout/wacod_rfcore.py``), and every bench of ``signoff/wacod.toml``, ``whole``
       included, simulates that netlist beside the schematic bias, comparator and buffer
     - ``whole`` on the extracted core, rows rejection and improvement at every corner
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
       -2 deg, so the default +2 deg is the worse sign there and ``whole`` runs it. ``make
       balun-sign`` on commit 53f66c8 compared both signs at tt, slow and fast at both band
       edges: +2 deg left the larger residual at the best code in all six (179 to 239 uV against
       11 to 221 uV), so +2 deg stays the sign that ``whole`` runs
     - ``tests/test_balun.py``; ``make balun-sign``

Corners and mismatch
--------------------

The sign-off run of commit ef29a3e met the rows at tt and missed them at the corners. Its causes,
found by block runs and short core runs at fixed codes, and the five faults that a review of the
revised plan found, are below with the run that now covers each. Figures in the last column come
from the sign-off run named in the README unless the row names another run, and those in the middle
column from the runs named in ``doc/failures.md``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The search ends at code 42 or 43 at every corner while the best code moves from 41 to 48;
       at slow, 12.5 GHz it ended six codes low (44.25 dB where the best code gives 50.3 dB)
     - serious
     - each block gets a reference that tracks its own figure (below), the detector is driven
       and phased anew, the comparator decides right at fast
     - ``whole`` at every corner and band edge (rows rejection, improvement); ``sign`` prints
       the best code and the output fundamental per code (out_step_uv)
   * - Detector ring starved: gates near threshold, output time constant 35 ns at tt and over
       100 ns at slow, gain read before it settled
     - serious
     - 20 uA replica, 1.5 mA limiter with 0.63 V of swing; 6 um switches (10 um until the
       drawn core showed too little gain), which lighten the ring's load on the residual
     - ``detector`` bench, settle_ns and mv_per_step read 22 ns after the code change: on the
       extracted core settle_ns is 19.3 to 19.4 ns at tt and 20.8 to 21.4 ns at slow and fast,
       over the 19 ns aimed at (pending detector_settling)
   * - Detector phase parts at slow: -16.3 deg at slow, 12.5 GHz
     - serious
     - the residual is delayed by two rppd and MIM sections that track the limiter's loads
     - ``detector`` bench, row detector_phase at every corner and band edge
   * - Detector offset at slow: the drive's turn-on step reached one ring input only
     - serious
     - the second coupling capacitor takes a low-passed copy of the sense node
     - ``sign`` bench margin at slow
   * - Comparator collapses at fast: the bias gave it 1.9 times its current and the preamp
       outputs rose to their tails
     - serious
     - comparator tails from a flat reference (delta-Vbe over rsil) through an L = 1 um mirror,
       so I times R of the rppd loads moves about 15 % over the corners; the bench takes its bias
       from ``wacod_bias`` and its inputs at vcm behind the detector's impedance
     - ``comparator`` bench at tt, slow and fast (wrong_decisions, headroom1_mv)
   * - Comparator offset 0.187 mV at 3 sigma, preamp gain 61
     - serious
     - larger stage-1 pair with neutralisation, storage 0.79 and 0.73 pF, dividers 1.00 and
       0.94 at tt, gain near 80
     - row comparator_offset; ``make comparator-split`` splits it by part
   * - One reference for every block moved 2.3 times over the corners
     - serious
     - three references: the beta multiplier for the pair replica, a PTAT cell (delta-Vbe over
       rppd) for the limiter, a flat cell (delta-Vbe over rsil) for the DAC unit, the comparator
       and the buffer replica, each with its own start-up; the DAC unit moved from the PTAT to
       the flat cell so that the search ends within 4 codes at slow
     - ``startup`` bench prints each reference and takes the slowest settling
   * - RF floor leaves no room for search error (47.8 dB at fast, 10.5 GHz)
     - serious
     - coils retuned for the route inductance, trap near 11.7 GHz, high-pass tap into the
       buffer and a 0.17 pF output coupling; at least 51 dB at the best code at every corner
       and band edge in short core runs (``make balun-sign`` on commit 53f66c8: 51.6 to 58.9 dB,
       gain -8.2 to -3.0 dB)
     - ``make balun-sign`` (floor_db, gain_db, collector_peak_v); rows rejection and gain
   * - Route inductance missing from the benches
     - serious
     - ``bench/harness.sp`` holds the drive, balun, coils, 30 pH (tank, load) and 25 pH (trap)
       of route and the load for every deck and core run
     - every bench
   * - Operating points failed at slow in the command benches
     - minor
     - the comparator carries its own start-up state inside its subcircuit
     - ``dac`` and ``detector`` at slow
   * - CPU: 60 minutes for the sign-off run
     - serious
     - reltol 1e-3 (compared with 1e-4 in the README, section Run times), fewer comparator trials
     - run times in the CI log
   * - Noise missing from the search budget (82 uV rms)
     - serious
     - filter at 2.8 pF a side; the sign bench prints the detector and preamp noise in steps
       beside its margin. Not met on the extracted core: 75.1, 71.9 and 100.1 uV rms at tt,
       slow and fast; at slow 3 sigma is 2.56 steps against a margin of 2.97 steps
     - ``sign`` bench (noise_uv, noise_3sigma_steps, margin_steps); pending
   * - Comparator gain target unbuildable with two resistively loaded stages
     - serious
     - dividers raised with larger storage capacitors and neutralisation; gain about 80 at tt
       and 21 at fast
     - ``comparator`` bench prints both stages' gain and divider
   * - Detector phase read at the wrong node
     - serious
     - the bench reads the gate drive against the residual's change at the ring's inputs
     - ``detector`` bench; ``make detector-check`` reverses the balun's phase error
   * - Sense-path ohms that a capacitance-only extraction never sees
     - serious
     - via and contact arrays counted by hand beside the resistor (0.44 ohm, 2.7 % of Rs)
     - ``make sense-ohms``: 0.604 ohm in series on the drawn core (0.393 on the emitter side,
       0.212 to ground), 3.7 % of the drawn 16.2 ohm
   * - CPU counted on whole runs alone
     - serious
     - the plan's CPU table; faults aimed at the dac bench and the layout's DRC
     - run times in the CI log
   * - The drawn core loaded rf_n more than rf_p (the pins read 0.85 dB and 3.8 deg against
       0.99 dB and 2.2 deg on the schematic core), so improvement fell to 2.66 dB at slow,
       10.5 GHz and dac_range to 1.45 dB
     - serious
     - the DAC's isolation resistors beside the pair as mirror images; one track span and
       mirrored feeds for the limiter's bases
     - ``detector`` bench (balun_amp_db, balun_phase_deg at the core's pins); rows improvement
       and dac_range
   * - The common-mode base current reaches the output but not the sense resistor, so no code
       removes its quadrature: with +2 deg of balun error the floor at slow, 10.5 GHz sat only
       5.0 dB above mid-scale
     - serious
     - the pair's idle current halved, which raised the floor 0.7 to 1.2 dB and cost 0.8 to
       1.7 dB of gain; the margin at slow, 10.5 GHz stays thin (``doc/failures.md``)
     - ``whole`` at every corner and band edge (row improvement); ``make balun-sign``

Drawn core
----------

After the core was drawn and every bench moved to its extraction, the netlists, benches and notes
were read again with the sign-off figures of commit 67d4128, and each finding was confirmed by a
run before it was fixed. Figures are from the runs named in each row: the comparator figures are
schematic, the whole-circuit and start-up figures are from the extracted RF core with the
schematic bias, comparator and buffer.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The start-up row cannot fail: the bench read each reference's final value at 10.49 us and
       its excursions from 10.0 to 10.49 us only, so its figure was at most 490 ns against a
       1000 ns row, and a dead reference read 0 ns. Only the beta multiplier was judged, through
       the pair current
     - serious
     - a 1.49 us window before the drive comes on; the beta multiplier, PTAT and flat cells each
       held against half of their typical value, and 2490 ns for a branch that is dead or still
       outside 5 % at the window's end
     - row startup_time (0 ns at tt, slow and fast, commit 038be03); planted fault
       ``tests/faults/flat_startup_missing.patch`` (2490 ns at slow, 1417 ns at tt)
   * - A decision before the first auto-zero: the SAR decided bit 5 at the first ``valid`` after
       the release. With the clock starting at the release and the storage nodes 0.15 V apart
       one sign ended on code 31 (51.8 dB); a 0.4 ns reset released just before an edge did too
     - serious
     - the release is taken at a ``valid`` edge by one flop that arms the search, so the first
       ``valid`` only auto-zeroes on mid-scale and bits 5 to 0 follow at the second to seventh;
       the whole bench releases reset at 2 ns, before its first edge
     - ``tests/test_sar.py`` (``wrong_first``, ``short_reset``, ``clock_start`` over every
       target, with an unsynchronised release as a fault); ``make reset-runs``: code 45 in 7
       clocks in all three cases (``doc/reset_runs.md``)
   * - ``comp`` one gate ahead of ``valid``: 96 ps at fast (comp falling) to 291 ps at slow,
       against 0.25 to 0.9 ns of next-state logic and setup in the slow standard-cell library,
       which Icarus does not model
     - serious
     - an rppd and MIM delay in ``valid``'s own branch; the lead is 0.70, 0.91 and 1.39 ns at
       fast, tt and slow, and the code changes 0.60 to 1.19 ns later, out of the detector's
       settling time
     - row comp_lead at every corner (comparator bench, both directions, commit fc21ab8); the
       flow bench's setup slack once built (pending)
   * - ``make whole``, the README's first command, stopped on a fresh clone because it did not
       build the layout that the configuration simulates; so did ``make crossings``
     - minor
     - the GDS is a file target that every simulating make target depends on
     - ``tests/test_readme_commands.py`` (dry run of each getting-started command from a tree
       with no build folder)
   * - Margins within one draw: improvement 6.27 dB at slow, 10.5 GHz, dac_range 1.5545 dB at
       slow, comparator offset 0.0995 mV at 3 sigma of 30 samples
     - minor
     - none in this round. The improvement is bounded by the quadrature of the common-mode base
       current, which no bias code reaches, and the model is to carry the measured offset and
       noise. With the DAC unit from the flat reference improvement at slow, 10.5 GHz is
       6.60 dB and dac_range 1.87 dB
     - rows improvement, dac_range and comparator_offset; the model's search_rejection row
       (55.1 dB at slow) and its search row, missed at slow (pending)
   * - CPU: 46 minutes for commit 67d4128, and the start-up fault adds three runs
     - serious
     - the drawn core's configuration runs beside the whole-circuit one instead of after it, at
       reltol 1e-3 (its detector deck read the same phases within 0.06 deg at 1e-3 and 1e-4)
     - run times in the CI log and the README (the .ci/run that the README names took 48 min 0 s, over its 45 minutes)
   * - Checked and not a fault: the mid-scale window at 10 to 14 ns is settled (52.37 dB over 8
       to 12 ns and 52.33 dB over 56 to 60 ns at code 32, tt, 11.5 GHz, short core runs)
     - none
     - the whole bench now prints the lowest and highest code seen in that window
     - ``whole`` (midscale_code_min, midscale_code_max)
   * - No document bounded the release of rst_n after power-up, and the start-up figures did not
       name their ramp
     - minor
     - rst_n held low for 1 us after vdd is in range with the drive on; the 10 us ramp named
     - datasheet pin table and start-up row, README, ``doc/reset_runs.md``
   * - Calibration gained 5.9 dB at tt, 11.5 GHz and 5.5 dB at ff, 1.32 V, -40 C: the buffer
       mixes 2 fin with 3 fin onto fin above the floor
     - minor
     - 5 ohm emitter degeneration and an 11 um tap MIM
     - ``improvement_centre`` (floor bench), ``make crossings``
   * - Comparator offset 0.63 mV at 3 sigma at fast: stage-1 headroom lost under mismatch,
       large latch offset
     - serious
     - rhigh stage-1 loads, stage 2 at a replica level, split latch pairs; fast 0.129 mV, pending
     - ``comparator`` bench, comparator_offset, comparator_decisions
   * - The comparator offset row was said to be unrun under mismatch at ff_passives_wcs; it fails
       there too
     - serious
     - none in this round; the row stays listed as unmet
     - ``signoff/pending`` (comparator_offset, crossings), ``doc/crossings.md`` (Misses)
