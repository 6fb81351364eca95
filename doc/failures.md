# Design failures

Each entry is a failure met while designing, with its cause and fix. Figures are from schematic
transistor runs at tt unless said otherwise.

## DAC code moved nothing
- Failed: the core's fundamental and detector output were the same to four digits at codes 32, 40, 44 and 48.
- Cause: the DAC's reference diode was drawn on an inner node, not on the `idac` port that the bias cell feeds, so every unit source had zero gate voltage.
- Fix: the diode and the unit gates sit on `idac`. The code then moved the detector output by 0.09 mV a step.

## Reference start-up left on
- Failed: the beta multiplier gave 19 uA instead of 10 uA, and the start-up inverter's output sat at 0.41 V.
- Cause: the inverter's long PMOS pull-up was too strong against its minimum NMOS, so the start-up device kept injecting current.
- Fix: pull-up L from 8 um to 20 um, pull-down W from 1 um to 4 um, then rref trimmed to 8.3 kohm (rppd 1u x 32u) for 10.2 uA.

## Detector gain below 0.1 mV a step
- Failed: 0.089 mV a step at tt with Rs of 10 ohm.
- Cause: a DAC step moves about 16 uA of residual fundamental, so 10 ohm gives only 0.16 mV at the sense node, and the ring passes 2/pi of it.
- Fix: Rs raised to about 15 ohm (rsil 4u x 8u). Conversion gain fell by about 1 dB.

## Search ended six steps below the best code
- Failed: the first whole run at tt ended at code 40, where the best code from the output phasors is 44 to 46. Rejection was 57.4 dB, but calibration gained only 5.4 dB over mid-scale, under the 6 dB row.
- Cause: the limiter's 500 ohm loads and the ring's gates lag the drive by about 28 deg against the residual's amplitude axis, so the 2 deg quadrature residual, which no code removes, leaks into the decision.
- Fix: the limiter bases are biased through 650 ohm instead of 10 kohm, which with the 45 fF coupling capacitors gives about 25 deg of lead. The phase error fell to 6.9 deg and the gain rose to 0.128 mV a step.

## Reset from time zero not seen by the search logic
- Failed: under d_cosim the SAR's code stayed unknown until the first clock edge while rst_n was low from time zero.
- Cause: the co-simulation sets every input before any Verilog process waits, so a level at time zero makes no edge.
- Fix: the co-simulation shell delays rst_n by 1 ps, which turns the level into an edge. The synthesised RTL is unchanged.

## Second transient kills the search logic
- Failed: a second `tran` in one ngspice run left the SAR at code 0, with only a warning about mismatched input counts.
- Cause: the Icarus co-simulation cannot restart.
- Fix: every deck that contains `wacod_top` runs one transient. The whole bench prints the final code, so a dead SAR shows.

## Whole run too slow
- Failed: the first whole run took 6.4 s of CPU a simulated ns on a loaded machine, 17 min for 160 ns.
- Cause: about 120 PSP transistors are evaluated at every 1 ps step, and the comparator's edges cut the step further.
- Fix: reset is released at 14 ns and the run ends at 140 ns. The tolerance stays at reltol 1e-4, because the fundamental is read 60 dB below the second harmonic. Reset has since moved to 2 ns, before the first clock edge (entry 'First decision read the preamps' start-up state'), and the tolerance to 1e-3 (README, section Run times).

## Command benches saw one cell
- Failed: the sign and dac benches stopped with an unknown subcircuit.
- Cause: a command bench gets in its netlist only the cells that its `cell` key lists.
- Fix: both list all six leaf cells.

## Fundamental remixed by the buffer
- Failed: with a wider tank and a 1:3 tap, the output fundamental hardly moved with the code (1.6 dB from mid-scale to the best code), although the tank's own fundamental fell by 12 dB.
- Cause: the buffer's second-order products of 2f and 3f (and of 2f and fin) land on fin, and with 45 mV at its base they were larger than the pair's calibrated residual.
- Fix: 3 ohm of emitter degeneration (with eight times that in the replica), a tap near 1:4 and 6 mA in the buffer. Calibration then gained 7.5 dB at tt, 11.5 GHz, and conversion gain is -1.9 dB there.

## Gain at the band edges
- Failed: with a 0.12 nH tank coil and the trap, conversion gain at tt fell from -5.2 dB at 11.5 GHz to -11.9 dB at 10.5 GHz.
- Cause: the trap branch adds reactance slope to the tank, so its loaded Q was near 8 with a large capacitor.
- Fix: a 0.3 nH tank coil with a smaller MIM and about 350 ohm across the tank. Gain at tt is -7.3, -1.9 and -6.0 dB at 10.5, 11.5 and 12.5 GHz.

## Whole run at the fast corner timed out
- Failed: the first sign-off run stopped the whole run at fast, 12.5 GHz after 40 minutes.
- Cause: ten whole runs and the other benches shared eight cores with other simulations, and the fast corner takes more steps.
- Fix: the whole bench's time-out is 60 minutes. At tt it takes about 6 s of CPU a simulated ns (14 min for the 140 ns run on a loaded machine).

## DAC range outside the sweep at fast
- Failed: the dac bench stopped at fast because the in-phase residual did not change sign between -3 and +3 dB of input imbalance.
- Cause: the end codes null more than 3 dB at the fast corner.
- Fix: the sweep runs from -5 to +5 dB.

## Operating point failed at slow
- Failed: the whole run at slow, 12.5 GHz stopped with "Transient op failed, timestep too small" once the comparator's final version was in.
- Cause: the comparator's NAND SR latch and valid gate are loops, and its offset storage nodes float while clk is low, so the operating point has no unique solution at -40 C.
- Fix: the whole bench sets the latches to their clk-low state with `.nodeset` and the storage nodes to vcm with `.ic`, as the comparator bench does. The operating point at slow then converges directly.

## Operating point failed at slow in the command benches (open)
- Failed: in the sign-off run of commit 249c47a the dac bench's run at slow (code 63, -5 dB) and the detector bench at slow, 12.5 GHz stopped with "Transient op failed".
- Cause: the same latch loops and floating storage nodes as in the whole bench; these benches have no node sets yet.
- Fix: not made yet. The rows dac_range and detector_phase carry it in `signoff/pending`.

## Search goes the wrong way at fast (open)
- Failed: at fast the search ended at code 21 at both band edges, so rejection fell to 27.2 dB and calibration lost 6.4 dB.
- Cause: the sign bench at fast made 3 wrong decisions with the detector's output on the right side by 0.90 mV, so the comparator itself decides wrongly at the fast corner. Its timing there is not analysed yet.
- Fix: not made yet. The rows rejection, improvement and sign carry it in `signoff/pending`.

## Flat reference stayed off at slow
- Failed: in the startup bench at slow the new flat reference (delta-Vbe over rsil) read 2.5 uV across its resistor after the ramp, so the comparator had no tail current.
- Cause: its start-up sensed the diode's Vbe. At -40 C the leakage of the wide PMOS mirror lifts an unbiased npn13G2 diode above the sense device's threshold at nanoamps, so the start-up let go before the cell ran.
- Fix: each delta-Vbe cell's start-up senses a small copy of its own current against a weak pull-down and feeds the diode until that copy appears. Both cells start at tt, slow and fast, and since the startup bench judges every branch (entry below) its runs at tt, slow and fast show each of them within 5 % of its final value by the end of the supply ramp.

## Comparator reference off by 25 % through its mirror
- Failed: the flat cell ran at 52 uA, so a fifth of it should reach the comparator, but the comparator's diode took 12.7 uA at tt.
- Cause: the NMOS mirror into the comparator had L = 1 um with 0.3 V more drain voltage on the sink than on its diode.
- Fix: both mirror devices at L = 4 um, and the cell's rsil lengthened to 87 um for 10 uA at tt.

## Startup bench never saw its drive
- Failed: with reltol 1e-3 the startup bench read 0.24 mA of pair current at tt, as if no drive had been applied.
- Cause: the run's 10 ns maximum step is exactly 115 periods of 11.5 GHz, so the simulator sampled the sine at its zeros and never shortened its step.
- Fix: a PWL corner at drive-on gives the solver a breakpoint there. The pair current is then 1.74 mA at tt and 1.84 mA at slow.

## Core runs lost the harness
- Failed: every core deck written by `tools/core_runs.py` stopped with "Cannot read environmental variable ROOT" once the decks shared `bench/harness.sp`.
- Cause: the harness names its includes by `$ROOT`, which signoff sets for its own decks but which a bench's own ngspice call did not have.
- Fix: `core_runs.run` passes ROOT to ngspice.

## Detector ring starved
- Failed: after the drive turned on, the detector output settled with a time constant of 35 ns at tt, 10.5 GHz and over 100 ns at slow, 12.5 GHz, so the bench read 0.048 mV a step at slow where the sense node moved 0.20 mV.
- Cause: the ring's gates idled at a 2 uA replica near threshold and the limiter lifted them only 0.12 V.
- Fix: a 20 uA replica, a 1.5 mA limiter with 0.63 V of swing over 450 ohm rppd loads, and 10 um switches. The gates reach 0.3 V past threshold at tt and 0.18 V at slow, and the output settles within 19 ns of a code change at every corner and band edge.

## Detector phase parted at slow
- Failed: -16.3 deg at slow, 12.5 GHz against +10.7 deg at tt, 12.5 GHz.
- Cause: the limiter's lead network and its lag are both group delays, and they drift apart over the corners.
- Fix: an input network with almost no delay, and two rppd and MIM sections that delay the residual between the sense node and the ring by the limiter's own delay. The bench reads 0.5 to 4.9 deg over the corners and band edges.

## Detector turn-on step arrived differentially
- Failed: 21.6 mV across the ring inputs at turn-on at slow, 5.8 mV still at 24 ns.
- Cause: the second coupling capacitor went to vss, so the sense node's DC step reached one ring input only.
- Fix: the second capacitor takes a 1.3 ns low-passed copy of the sense node.

## Detector output drifted after turn-on
- Failed: the output moved 0.8 step after the drive turned on, with the code held.
- Cause: the gates' mean level shifts when the drive starts and recovered through 19 kohm and 300 fF, which moved the ring's feedthrough offset.
- Fix: 5 kohm gate resistors.

## Detector settling doubled by the comparator's input
- Failed: at slow the output took 22.3 ns to settle after a code change, over the 19 ns available.
- Cause: the comparator's wide stage-1 input pair adds its capacitance to the filter's, behind the filter resistor.
- Fix: the filter resistor is gone and the ring's switches set the source resistance. Slow settles in 11.3 to 18.9 ns.

## Comparator tails did not follow their reference
- Failed: I times R of the stage-1 load moved +20 % at fast, where the reference moved +22 %, and left the stage-1 pair 113 mV of headroom.
- Cause: the L = 0.26 um tail mirror ran its outputs at another drain voltage than its diode.
- Fix: the tail mirror at L = 1 um.

## Comparator amplify phase not settled
- Failed: with a 1120u/0.5u stage-1 pair, stage 1 reached 73 % of its final output by the decision.
- Cause: the pair's gate and Miller capacitance loaded the detector's output.
- Fix: a 640u/0.26u pair with cross-coupled neutralisation capacitors.

## Larger latch pair raised the offset
- Failed: a 32 um2 latch pair with integration capacitors matched better alone (1.7 against 3.7 mV) but raised the offset referred to the input to about 40 uV and left 6 to 8 trials undecided at slow.
- Cause: kickback. The latch's tail node jumps about 0.58 V when it fires, and the larger pair dumps more channel charge onto the floating lp and ln.
- Fix: the smaller latch pair kept, behind a 0.73 pF stage-2 storage capacitor that divides that charge down.

## Comparator noise deck read the wrong gain
- Failed: the .noise deck read a gain of 46 instead of 72, and did not converge at slow.
- Cause: at the operating point, gate leakage pulled the floating stage-2 inputs 354 mV off vcm.
- Fix: 10 Mohm from those nodes to vcm in the deck, which act only below 20 kHz.

## Pair's bases left open in the drawing
- Failed: LVS reported "port b1 lacks 1 npn13g2 base".
- Cause: a Metal1 extension of the npn13G2 base bar across the device's p+ ring left the base unconnected in Magic's netlist.
- Fix: Via1 on the base bar and a Metal2 route out, 0.25 um below the emitter plate.

## Drawing rules met on the first layout
- Via arrays at 0.41 um pitch failed V1.b1 to V4.b1, because arrays over 3 by 3 need 0.29 um between cuts. The pitch is 0.48 um.
- Extra rsil contact bars at 0.34 um pitch failed CntB.b. The pitch is 0.44 um.
- The damping rppd 0.27 um from the npn's pSD failed pSD.b and EXTB.c. It moved 1 um out.
- DAC rows without a substrate tap failed LU.b, and the PMOS column with one ntap failed LU.a. Each row has 3 ptaps, and an ntap sits every other row.
- The detector's first ring switch had its nearest substrate tie 19.7 um from the right edge of its active and 21 um from the left, past the 20 um of LU.b. The kit's deck flags only an N+ shape that no widened tie touches at all, so it passed; LU.b holds for every part of the shape. A tap now sits 2 um left of the first switch.
- A 0.46 x 0.3 um Metal2 pad failed M2.d, and 5 to 30 nm steps between pads and wires failed M2.b to M4.b. Upper pads are at least 0.4 x 0.4 um with widths matched to their wires.

## Schematic blocks beside the drawn core
- Failed: with bias, comparator and buffer listed as cells with `layout = ""` in `signoff/wacod_rfcore.toml`, the detector row was "not measured".
- Fix: that configuration carries them through `[spice] include`.

## Detector resistors shorter than the kit draws
- Failed: LVS of the drawn core reported xrlt, xrd1 and xrd2 as rppd 0.5 um long in the layout against 0.4 and 0.45 um in the schematic.
- Cause: rule Rppd.e sets a shortest SalBlock of 0.5 um, and the rppd PCell silently draws 0.5 um for anything shorter.
- Fix: the three resistors are 0.5 um long and wider for the same ohms (w=2.3u and w=4.28u), in the schematic and the drawing.

## Detector phase on the first drawing
- Failed: detector_phase read 6.3 to 15.7 deg on the extracted core, four of six runs over 10 deg.
- Cause: the filter capacitors sat between the ring and the gate capacitors, so the gate tracks were about 140 um long, about 40 fF a gate node, which delayed the limiter's drive.
- Fix: the ring sits beside the gate capacitors and the filter capacitors at the far end; the gate nodes carry 22 to 24 fF and the phase reads 0.7 to 6.0 deg.

## Uneven coupling in the first extraction
- Failed: g_p to det_n was 6.7 fF against 0.4 fF for g_n to det_p, and g_p to g_n 14.5 fF.
- Cause: long neighbouring Metal3 tracks.
- Fix: vss shield tracks between the pairs.

## TopMetal1 notch at a large MIM
- Failed: TM1.a at the 20 um MIM.
- Cause: the top plate's tab started left of the plate, whose TopMetal1 begins 0.55 um in.
- Fix: the tab starts 0.6 um inside every plate.

## Extracted detector gain under its row
- Failed: on the extracted core the detector gives 0.090 and 0.082 mV a step at tt, 10.5 and 12.5 GHz, under the 0.1 mV row, where the schematic gives 0.112 and 0.108 mV.
- Cause: the gain is the sense node's step times the part of it that reaches the ring's inputs times the ring's own conversion (about 0.6). The wiring (10 to 20 fF on each delay node, 24 fF on each ring input) made the 47 ohm, 70 fF delay sections lossier, so 0.53 to 0.57 of the residual reached the ring instead of 0.63 to 0.66, and the 10u switches loaded the ring's inputs with about 0.3 kohm. Read from the extracted netlist's capacitance by net and from schematic runs with those capacitances added (tt, 12.5 GHz: 0.090 mV, against 0.093 mV extracted).
- Attempts, each a schematic run with the extracted wiring added, tt, 12.5 GHz: delay sections at 24 ohm and 150 fF, 0.090 mV (0.093 mV on a drawn and extracted core: more reached the ring's inputs, but the heavier load took 7 % off the sense node's step); limiter input capacitors at 150 fF, 0.091 mV; gate capacitors at 400 fF, 0.091 mV; limiter loads at 400 ohm, 0.090 mV (the limiter's swing is not what limits); ring switches at 6u, 0.102 mV, and with 120 fF delay capacitors, 0.110 mV; 4u switches with 100 fF, 0.123 mV but 18.9 ns of settling and 6.6 deg of phase.
- Fix: 6u ring switches and delay sections of 24 ohm and 120 fF, with the ring's input resistors moved beside the switches so that rin_p and rin_n stay short. On the extracted core the detector gives 0.121 and 0.113 mV a step at tt and its phase is 1.3 to 4.7 deg (`signoff/wacod_rfcore.toml`, run of the working tree before commit; the README names the committed run). The price is settling: 18.9 to 19.0 ns at tt and 20.8 to 21.4 ns at slow and fast on the extracted core, over the 19 ns after a code change that the detector is meant to settle within (18.4 ns at tt before); not mended yet.

## Calibrated floor under 51 dB at the band's corners
- Failed: with the route inductance in the harness, short core runs gave 46.2 dB at the best code and -10.9 dB of conversion gain at slow, 12.5 GHz.
- Cause: the one Q 8 trap moves with the MIM, so at slow, 12.5 GHz and at fast, 10.5 GHz it sits about 13 % off fin, and the 0.3 pF output coupling into 0.6 nH took under 2 dB more off fin than off 2fin.
- Fix: trap retuned near 11.7 GHz, tank coil 0.23 nH, a 0.17 pF output coupling with a 0.54 nH load coil, and the buffer tap a series MIM into 25 ohm. `make balun-sign` then gives 51.6 to 58.9 dB and -8.2 to -3.0 dB at every corner and band edge.

## Buffer current spread with the corner
- Failed: fed from the beta multiplier, the buffer ran at 4.6 mA at slow and 10 mA at fast.
- Cause: its replica's PMOS followed the beta multiplier, and at slow it sits in triode because vbuf is near 1.03 V.
- Fix: the replica is fed from the flat reference. Fast runs near 6.6 mA; slow stays near 4.6 mA for want of headroom.

## Improvement under its row on the extracted core
- Failed: with `signoff/wacod.toml` simulating the extracted core, improvement was 5.99 dB at tt, 10.5 GHz, 2.66 dB at slow, 10.5 GHz and 4.70 dB at fast, 12.5 GHz, under 6 dB (`make signoff` of 23 December 2026 on the sources of the commit that moved the benches to the extracted core). The schematic core gave at least 6.36 dB (sign-off run of 17a697c).
- Cause 1, the drawing: the core loaded rf_n more than rf_p. An AC run of the extracted core at tt, code 32, read the balun at the core's pins as 0.85 dB and 3.8 deg against 0.99 dB and 2.2 deg on the schematic core, and removing the extracted capacitors net by net found the sources: b2's route to the DAC was about 37 um longer than b1's (6.3 fF to vss against 3.8 fF), and the limiter's base lb2 carried 2 fF more to vss and 1.2 fF more to idet than lb1. The extra 1.6 deg of quadrature raised the floor at the best code.
- Cause 2, the pair: short core runs of the extracted core at slow, 10.5 GHz (floor bench, codes 24 to 60) split the floor at the best code. With the balun at +1 dB and +2 deg it is 9.9 steps, at 0 deg 5.0 steps, at -2 deg under 0.1 step, and with no balun error 0.3 step. With +1 dB and 0 deg the sense node nulls to 0.7 (schematic core) and 1.4 steps (extracted) where the output keeps 4.3 and 5.0 steps. The output thus carries a quadrature part that the emitter never sees: the base current that the drive's common-mode part (from the 1 dB error) makes through the devices' capacitances. No bias code removes it, it adds to the balun's own quadrature at +2 deg and cancels it at -2 deg, and it left the floor only 5.0 dB above mid-scale at slow, 10.5 GHz.
- Attempt 1, a symmetric drawing: the DAC's isolation resistors sit beside the pair as mirror images, so that the bases carry only short, equal stubs; the limiter's bases share one track span and their feeds are mirror images; wider gaps keep lo_p and idet off the input capacitors. The pins read 0.99 dB and 2.5 deg (AC, tt). Whole runs on that drawing gave 8.80 dB at tt, 10.5 GHz, 7.15 dB at fast, 12.5 GHz and 4.90 dB at slow, 10.5 GHz, where the floor bench put the best code's floor at 57.5 dB and mid-scale at 52.3 dB.
- Attempt 2, the pair's idle current, in short core runs at slow, 10.5 GHz with +2 deg. On the schematic core the bound (floor over mid-scale) is 6.3 dB; twice the idle gave 5.3 dB, half the idle 7.7 dB, and an Nx=1 pair 9.2 dB but -8.3 dB of conversion gain against -3.8 dB. On the extracted core half the idle raised the bound from 5.0 to 6.2 dB. At every corner and band edge it raised the floor by 0.7 to 1.2 dB and lowered the gain by 0.8 to 1.7 dB (worst -9.08 dB at slow, 12.5 GHz).
- Attempt 3, a base phase offset: 6 and 10 fF more on b1 took the floor at +2 deg from 9.9 to 8.3 and 7.2 steps, but moved the best code 3 and 6 codes up, off the DAC's centre, and gave the -2 deg case 1.8 and 3.1 steps. A larger coupling capacitor on one side (1.2 and 1.44 pF) moved the amplitude at the bases but not the floor.
- Fix: attempt 1 with half the idle current (80 uA into the replica). Whole runs at slow on the sources of commit bcfee20 gave 6.27 dB at 10.5 GHz (57.99 dB from 51.73 dB at mid-scale, code 49) and 11.27 dB at 12.5 GHz, with -9.11 dB of conversion gain there. The margin at slow, 10.5 GHz stays thin, because the floor there is the common-mode base current's quadrature, which a bias trim cannot reach.
- Cost, not mended: with the drawing and the halved idle current together the sign bench's noise estimate rose from 59.6, 61.6 and 84.3 uV rms to 75.1, 71.9 and 100.1 uV rms at tt, slow and fast, and its margin at slow fell from 2.73 to 2.01 steps against 3.07 steps of noise at 3 sigma (`.ci/run` of commit 91ea329). Which change raised it has not been split; it stays in `signoff/pending` (search_noise).

## Shared track spans lagged the detector's drive
- Failed: with every pair of detector nets (limiter bases, LO, gates, ring inputs, filter nodes) on one shared track span, detector_phase read 9.3 and 8.4 deg at tt, 10.5 and 12.5 GHz on the extracted core, against 3.4 to 4.0 deg with only the limiter's bases on a shared span.
- Cause: the shared spans added 4.4 fF to each LO net and 1.8 to 4.4 fF to each gate, which lag the limiter's drive, and 2.4 and 6.9 fF to the ring's inputs.
- Fix: only the limiter's bases share a span. At slow, 12.5 GHz the phase reads 1.5 deg (6.2 deg with every span shared), and at tt 3.4 to 4.0 deg.

## DAC range under its row on the extracted core
- Failed: dac_range was 1.45 dB at slow on the extracted core, under 1.5 dB (1.63 dB on the schematic core). The end codes nulled -1.45 and +1.77 dB of input imbalance, 0.16 dB off centre.
- Cause: the unequal loading of rf_p and rf_n in the drawing (see the improvement entry above), which shifted the amplitude at the core's pins by 0.14 dB.
- Fix: the symmetric drawing. The dac bench at slow gives -1.576 and +1.627 dB (range 1.576 dB), and -1.555 and +1.611 dB (1.555 dB) with the halved idle current.

## Planted DAC fault caught nothing on the extracted core
- Failed: the fault that crossed bit 5's steering gates left dac_range at 1.555 dB, the same as without it.
- Cause: the patch changed `circuit/wacod_dac.sp`, but every bench now simulates the drawn DAC's extraction, so the patched schematic was never simulated.
- Fix: the patch crosses the drains of bit 5's steering pair in `layout/wacod_rfcore.py`, and the fault redraws the core. The dac bench at slow then gives -0.06 dB.

## Start-up row could not fail
- Failed: `startup_time` read 0.0 ns at every corner, and it would have read 0 ns for a reference that never started.
- Cause: the bench compared each reference only with its own value 0.49 us after the ramp, over a window shorter than the row's 1000 ns, so a dead reference read 0 against 0. The PTAT and flat cells were printed but judged by nothing.
- Fix: a 1.49 us window before the drive comes on, every branch (beta multiplier, PTAT cell, flat cell) held against half of its typical value, and 2490 ns (the window plus 1000 ns) for a branch that is dead or still outside 5 % in the window's last 50 ns. The clean design reads 0 ns at tt, slow and fast. With the flat cell's start-up device removed (`tests/faults/flat_startup_missing.patch`) the flat cell stays off at slow (4.6 uV, 2490 ns) and starts on leakage 1417 ns after the ramp at tt, so the row fails at both. At fast it still starts within the ramp (startup bench runs on the working tree before the commit that planted the fault).

## comp not settled before valid
- Failed: comp crossed mid-rail only 0.096 ns (fast, comp falling) to 0.29 ns (slow) before valid (comparator bench, schematic), while the SAR's next-state logic and flip-flop setup take 0.25 to 0.9 ns in the kit's slow standard-cell library. Icarus has no setup time, so every co-simulation passed.
- Cause: valid came only one gate after the SR latch's output.
- Fix: an rppd and MIM delay between two inverters in valid's own branch, with the phases still taken from the undelayed vb. rppd was chosen over rhigh because a rhigh delay at fast was 0.35 of its value at slow and an rppd one 0.56. The lead is 0.70, 0.91 and 1.39 ns at fast, tt and slow, and valid comes 1.63, 2.02 and 3.17 ns after clk (comparator bench on the working tree before the commit that delayed valid), so the code changes 0.60, 0.79 and 1.19 ns later than before, out of the detector's settling time.

## A forced first decision spoiled the comparator's gain figures
- Failed: to see comp move both ways, a 10 mV input before the first strobe was tried. divider1 then read 3.4 instead of 1.0 at tt.
- Cause: about 2.5 % of the 100 mV stage-1 swing stayed in the stage-1 storage through the auto-zero. A DC input does not force the first decision either, because the operating point already holds it and the storage nodes start equal.
- Fix: the opposite direction comes from a third decision on the opposite input, after the gain figures have been read.

## Stale lead of comp over valid
- Failed: with the rising direction missing, the comparator bench printed a lead of 1 ns.
- Cause: `vector(2)` holds 0 and 1, so the unset entry kept its initial value.
- Fix: the vectors start at zero, and a direction that did not occur prints no figure, so the row fails on a missing figure.

## First decision read the preamps' start-up state
- Failed: in the whole circuit at tt, 11.5 GHz, with the clock starting at the reset release and the comparator's storage nodes powered up 0.15 V apart, one sign ended on code 31 instead of 45 (51.8 dB, improvement -0.4 dB). A 0.4 ns reset released at 44.45 ns also ended on code 31.
- Cause: the SAR decided bit 5 at the first `valid` after the release, which comes before the preamps' first auto-zero, or, after a short reset, on a detector that still shows the previous code. The whole bench hid it by running the clock during reset.
- Fix: a flop armed at the first `valid` after the release, so that this `valid` only auto-zeroes on mid-scale and bits 5 to 0 follow at the second to seventh. The whole bench releases reset at 2 ns, before the first edge. The SAR's Icarus test has the three cases (`wrong_first`, `short_reset`, `clock_start`), which the former SAR fails in every search, and `make reset-runs` ends on code 45 in 7 clocks in all three whole-circuit cases (`doc/reset_runs.md`).

## Sign-off run over its 45 minutes
- Failed: the clean-clone `.ci/run` of commit bc34e91 took 45 min 13 s on 8 cores and 339 CPU-minutes, with SIGNOFF OPEN and SIGNOFF PASS.
- Cause: the run is CPU-bound (339 CPU-minutes is 42.4 minutes on 8 cores at best). signoff dispatched eight runs at a time in row order, so the two fast whole runs started only when the first eight ended (16.5 minutes later) and the start-up runs came last, alone for about four minutes, before the faults' reruns. Each whole run also kept every vector of the extracted core, 1.6 GB a run.
- Attempt: the whole bench saves only the nodes that it measures (75 MB a run, 2 % less CPU in a run at tt), and the whole-circuit configuration ran with two slots more than the cores, so that all ten whole runs started at once, with the command benches running four core decks at a time. The clean-clone `.ci/run` of commit 26fee30 then took 52 min 19 s and 388 CPU-minutes and failed: with 16 to 18 simulations on 8 cores every run slowed, the whole runs took 22 to 25 minutes, and all six detector runs of `signoff/wacod_rfcore.toml` and four of `signoff/wacod.toml` passed their 10 minute limit, so detector_phase and detector_gain gave no value.
- Fix: signoff's own eight slots and two core decks at a time again, as in the run of bc34e91; the whole bench keeps saving only its measured nodes. The CPU total is not cut, so the sign-off stays near its 45 minutes.
- Fix, later: the `.ci/run` of commit 8e4839d still took 47 min 25 s with the drawn core's phase deck and 4 ns dac and sign runs. Its timeline showed the start-up runs last among the spec rows and the planted start-up fault rerunning its corners two at a time. The start-up bench now reads 20 ns of drive and saves only its probes (105 s a run alone, from 213 s), and the model bench runs its comparator deck beside its core runs. The `.ci/run` of commit d69a224 took 43 min 54 s and 325 CPU-minutes.
- Failed on the way: with only the measured nodes saved, the whole bench's `meas ... when v(done)={vdd/2}` found nothing, because `vdd` in a control expression is the node's vector, which was no longer saved. The bench stopped on the failed measure, as it should, and `v(vdd)` is now saved with the rest.

## Model bench over its CPU share
- Failed: the first model bench took 1556 CPU-seconds at tt (26 CPU-minutes, 14 minutes of wall time), against about 10 CPU-minutes a corner. Its 48 ns step run alone took 723 s.
- Cause: the core decks had no `save` line, so the step run, which stores from 0 ns, kept every node of the extracted core at every step. Each single-bit run lasted 10 ns, although the core's RF settles within 3 ns (code 32 at tt read 52.45 dB over 2 to 3 ns and 52.34 dB over 20 to 21 ns).
- Fix: core decks save only the nodes that they probe, the single-bit, reversed-balun and stepped-temperature runs last 4 ns and are read over 3 to 4 ns, and the code step comes at 20 ns in a 44 ns run. The bench took 454 CPU-seconds at tt with the same final code (45) and agreement 0.49 dB.
- Failed on the way: the whole circuit's mid-scale run cut to 6 ns and read over 4 to 6 ns gave 50.43 dB instead of 51.93 dB (agreement 1.99 dB), so it still runs 10 ns and is read over 8 to 10 ns, as the whole bench's own mid-scale window is settled by then.

## Search five codes off at slow
- Failed: the model's search at slow (ss, 1.08 V, -40 C) ends on code 46 against a best code of 51, 5 codes off against the 4 allowed (3 without the noise term). Its rejection there is 55.1 dB, so the 45 dB row at the worst final code is met. tt and fast end 4 and 3 codes off.
- Cause: the detector gives 0.073 mV a step at slow, against 0.106 at tt, because the PTAT DAC unit is smallest when cold. The comparator offset row's 0.1 mV is then 1.37 steps, the detector's feedthrough -1.08 steps and 3 sigma of the decision noise (72 uV rms, a .noise estimate) 2.96 steps, which add to 5.4 steps.
- Attempt 1, the DAC's diode fed from the flat cell instead of the PTAT cell (`xmpd` from `ftg`, 10.6 uA at tt): the unit is 8.8 uA at slow against 7.3 uA, and 12.9 uA at fast against 15.1 uA (operating point of the bias cell and the DAC). The model bench at slow on the working tree of attempt 1 gives 0.175 mV a step at the sense node and 0.086 mV at the detector, with a feedthrough of -0.79 steps, and its search ends 4 codes from its best code of 48 (3 without the noise term), with 55.3 dB at the worst code. The same bench gives 4 (2) codes at tt and 3 (2) at fast. The dac bench gives 1.87 dB of range at slow and 2.56 dB at fast, and the sign bench at fast makes no wrong decision, with 3.26 steps of margin.
- Attempt 2, the comparator's input switches at 36 um instead of 12 um: at slow the 12 um switches are 0.46 kohm, and their channel noise was most of the preamps' own noise. The comparator_noise bench at slow on the working tree of attempt 2 puts the preamps' own part at 40.5 uV against 54.3 uV, and the model bench at slow reads 62.1 uV at the decision and ends 4 codes off (3 without the noise term). The comparator bench over 30 samples at tt gives 0.110 mV of offset at 3 sigma, over the 0.1 mV row (0.099 mV before), so the switches stay at 12 um.
- Attempt 3, the DAC's diode fed 16.3 uA from the flat cell less 5.6 uA of PTAT current through an NMOS mirror: the unit is 9.5 uA at slow and 11.9 uA at fast. The model bench at slow on the working tree of attempt 3 gives 0.091 mV a step at the detector and still ends 4 codes off (3 without the noise term), and at fast it ends 4 codes off against 3 for attempt 1. dac_range at fast is 2.36 dB.
- Fix: attempt 1. Whole runs at slow and fast on its working tree (`signoff sim signoff/wacod.toml whole`) meet every row at both band edges: improvement 6.60 dB at slow, 10.5 GHz (6.27 dB before), rejection 50.09 dB and gain -9.30 dB at slow, 12.5 GHz (49.96 and -9.11 dB before), and a collector peak of 1.423 V at fast, 12.5 GHz (1.417 V before). The search has no code to spare at slow.

## Model's whole run lost its search logic in a clean clone
- Failed: in the clean-clone `.ci/run` of commit af121dd, model_agreement read 10.25 dB at tt (whole circuit at mid-scale 42.17 dB against the model's 52.42 dB), though the same bench gave 0.49 dB in the working tree, and the planted bus fault could catch nothing.
- Cause: the bench wrote the SAR's path into the d_cosim card, and ngspice lower-cases the strings of a `.model` card, so `/tmp/ci.oEwg/...` became a file that does not exist. Icarus did not load, ngspice went on with the code lines undriven, and the run reported no error.
- Fix: the compiled SAR is copied beside the deck and named by a relative, lower-case path, as signoff does for the whole bench, and every core run now fails on a co-simulation that did not load (tests in `tests/test_benches.py`). In a copy of the tree under a mixed-case path the bench gave 0.49 dB again.

## README command test found gain-sweep without its logic
- Failed: the clean-clone `.ci/run` of commit 2add557 stopped in the tests, because the make dry run of `make gain-sweep` from an empty `build/` did not build `build/logic/wacod_sar.vvp`, which the whole bench that the sweep runs co-simulates.
- Cause: the target named the layout but not the logic among its prerequisites.
- Fix: `gain-sweep` depends on `logic` too (commit 3d7839f).

## Drawn core's detector runs timed out
- Failed: the clean-clone `.ci/run` of commit e2ad0b9 ended with SIGNOFF FAIL for `signoff/wacod_rfcore.toml`, because its detector run at slow, 10.5 GHz had not finished after its 10 minutes. In the run of 3d7839f the same six runs had taken 8.6 to 9.8 minutes.
- Cause: the drawn core's configuration ran the full 50 ns detector bench, the same deck that `signoff/wacod.toml` runs, and it runs beside the ten whole runs, so sixteen simulations shared eight cores for its first ten minutes.
- Fix: its only row is the drive phase, so its detector bench is now `bench/detector_phase.sp`, two fixed-code runs of 6 ns read over 4 to 6 ns. On the extracted core it gives 3.32 and 2.73 deg at tt, 2.53 and 1.32 deg at slow and 4.14 and 3.94 deg at fast (10.5 and 12.5 GHz, `signoff sim signoff/wacod_rfcore.toml detector` on the working tree before commit), within 0.3 deg of the 50 ns deck's 3.44, 2.89, 2.29, 1.20, 4.37 and 4.22 deg in the run of 3d7839f. A run takes 80 to 90 s.

## Comparator offset at fast many times its row
- Failed: under the sign-off's 30 mismatch seeds at fast (ff, 1.32 V, 105 C), the comparator bench with its search widened to +-4.096 mV gave offsets of -2.76 to +2.93 mV, two samples beyond the search, and 22 of 30 samples decided +-0.1 mV at the detector output wrongly (`signoff sim signoff/wacod.toml comparator --corner fast --samples 30` on commit ff19926 with the widened bench). The former search spanned +-0.256 mV and clipped such offsets to its ends, and the row ran its samples at tt only.
- Cause 1, the reference: the pbias current that sets both tails ran 10.5 to 14.4 uA over the samples at fast (6.5 % sigma). With the flat cell's own devices matched it spread 1.3 %, so the spread is the kit's 10 % sigma of emitter area for every npn13G2 instance, which moves the delta-Vbe of one Nx=1 against one Nx=8. The stage-1 load drop followed, and the headroom of the stage-1 pair ran from 60 to 265 mV (145 mV nominal). Under 150 mV the pair runs in triode: the total gain ran from 0.53 to 46.
- Cause 2, the latch: with only the latch's devices mismatched, its offset referred to its own input is about 1.7 mV sigma at tt but about 6 mV at fast, where its PMOS input pair, clamped at 0.375 of the supply, starts its decision far above threshold and integrates for a short time.
- Attempt 1, preamp headroom: stage 1 loads rhigh (2 kohm), whose drop falls when hot and at bcs, where the pair's source sits lowest; stage 2 is clamped through transmission gates to x2cm, a replica level that holds its source about 0.2 V under vdd; the comparator's feed takes half its current from the PTAT cell, whose delta-Vbe error is independent of the flat cell's; the vcm divider is four times wider. Over the 30 samples the worst stage-1 headroom is 193 mV and the worst total gain 38 at ff, 1.08 V, 105 C (37 mV and 0.11 before), and 47 at fast (0.53 before). The offset at 3 sigma was 0.07, 0.05, 0.20 and 0.21 mV at tt, slow, fast and ff, 1.08 V, 105 C, and with the latch's devices matched within 0.035 mV at all four. The latch's own offset was left.
- Attempt 2, latch pairs split into separate devices: the kit draws one length error (2 nm sigma) and one width error per device instance, whatever its width or fingers, so a pair of one or two instances keeps a length mismatch that no width removes. The input pair is 16 devices of 4u/0.5u a side, the PMOS cross pair 4 of 2u/0.26u and the NMOS cross pair 8 of 1u/0.5u. The latch alone, at its input, gives 1.36 mV sigma at ff, 1.08 V, 105 C against 3.05 mV (30 seeds). Doubling every latch area gave 1.9 mV at fast, from more kickback, and a latch common mode raised towards vdd - 0.55 V gave 1.2 mV but decided far more slowly. The larger input pair takes the divider into the latch from 0.95 to 0.87, and the nominal total gain is 75, 71, 48 and 37 at tt, slow, fast and ff, 1.08 V, 105 C. The offset at 3 sigma is 0.054, 0.088, 0.129 and 0.158 mV there, with one wrong decision at +-0.1 mV at ff, 1.08 V, 105 C and none at tt, slow and fast; comp_lead is 0.912, 1.394 and 0.696 ns at tt, slow and fast, and valid now follows clk by 3.62 ns at slow (3.17 ns before).
- Attempt 3, stage 2's neutralizing MIMs raised from 8.7 um to 10.7 um with 0.94 pF of storage into the latch: the positive feedback lifts the total gain to 148, 97, 88 and 60, and fast, tt and ff, 1.08 V, 105 C met the row (0.069, 0.031 and 0.098 mV). Slow failed at 0.187 mV with 4 wrong decisions: stage 1's output drifts by 1.0 to 1.3 mV after its clamp opens, and the slower stage 2 carries it to the latch (-22.7 mV at the latch input of sample 18 against -6.6 mV with 8.7 um). Not kept.
- Status: attempts 1 and 2 are in the design. The row stays unmet at fast and at ff, 1.08 V, 105 C (`signoff/pending`); the comparator_decisions row is met at tt, slow and fast. Figures are schematic, from the comparator bench with the sign-off's 30 seeds.


## Calibration gained under 6 dB at mid-band
- Failed: at tt, 11.5 GHz the best code (44) left the output's fundamental 58.50 dB under 2 fin against 52.62 dB at mid-scale, 5.88 dB of improvement, and at ff, 1.32 V, -40 C (bcs passives), 12.5 GHz it gave 5.50 dB (fixed-code core runs on the extracted core at reltol 1e-4). The floor bench at its new tolerance (trap, 0.5 ps, reltol 1e-4) on the working tree after commit f85807a read 5.92 dB at tt, 11.5 GHz (`signoff sim signoff/wacod.toml floor --corner tt --at fin=11.5e9`). At reltol 1e-3 the floor moved by up to 0.8 dB with the step and method, and the improvement row was judged at the band edges only, so the miss had not shown.
- Cause: the output's fundamental at the best code was not the pair's quadrature residual alone. Short core runs at tt, 11.5 GHz on codes 24 to 60 fit the fundamental at bc as G times the tank's plus a constant, 210 uV against 170 uV from the tank at code 44, so from mid-scale to code 44 the tank's fundamental fell 12 dB and bc's only 6 dB. The constant is made in the buffer, where the 2 fin and 3 fin at its base mix down onto fin: the buffer alone, driven at its tap with 90.6 mV of 2 fin, put 88 uV of fin on the output for 0.9 mV of 3 fin at the tank and none without it. The trap takes the tank's fin down most near mid-band, so there this product set the floor.
- Attempt 1, a 40 ohm base resistor (25 ohm before): the tap's high-pass corner moved down and gain rose 1.8 dB at tt, 11.5 GHz, but the improvement fell from 6.17 to 5.48 dB (fixed-code runs at reltol 1e-4, codes 24, 32, 36, 48 and 60), since the base carries more 2 fin and 3 fin.
- Attempt 2, 40 and 60 ohm base resistors with 5 and 6 ohm emitter resistors: 6.0 to 6.25 dB at tt, 11.5 GHz with 1.0 to 2.1 dB more gain.
- Attempt 3, emitter degeneration alone with the tap MIM enlarged: the buffer's own feedback takes down the 3 fin at its base-emitter junction. 5 ohm with an 11.6 um tap gave 7.70 dB and a gain of -4.76 dB at tt, 11.5 GHz; 6 ohm gave 8.37 dB and -5.22 dB (fixed-code runs, gear, 1 ps, reltol 1e-4).
- Attempt 4, 5 ohm with a 13 um tap: the floor bench gave 8.31 dB at tt, 11.5 GHz, but `make crossings` on its working tree put the collector peak at ff, 1.32 V, -40 C, 10.5 GHz at 1.548 V against 1.468 V before, since the larger tap pulls the tank's tuning down towards 21 GHz. With the 10.3 um tap of before the peak there was 1.452 V, but the improvement was 6.72 dB at tt, 11.5 GHz and 6.09 dB at ff, 1.32 V, -40 C, 12.5 GHz, with a peak of 1.497 V.
- Fix: 5 ohm of emitter degeneration (40 ohm in the replica) and an 11 um tap MIM. The floor bench gives 7.10 dB at tt, 11.5 GHz (mid-scale 51.75 dB, best code 44 at 58.86 dB, gain -4.44 dB), and at ff, 1.32 V, -40 C 6.54 dB at 12.5 GHz with collector peaks of 1.495 V at 12.5 GHz and 1.480 V at 10.5 GHz (crossing floor runs on the working tree before commit). The crossings with the mend are in `doc/crossings.md`.

## Search rejection row ran the model with no input frequency
- Failed: the clean-clone `.ci/run` of commit 574ab08 ended with an error in the spec check: the project row search_rejection ran the model bench at tt, slow and fast with no input frequency, and the bench, which reads fin from the row since commit f85807a, exited with "SIGNOFF_FIN is not set".
- Cause: the locked model rows gained both band edges, and the project's own row kept none.
- Fix: search_rejection runs at 10.5 and 12.5 GHz like the locked model rows, so it shares their runs. In that CI run those runs gave a worst final code at 46.94 dB at slow, 12.5 GHz and 49.15 to 57.12 dB elsewhere.

## Sign-off run past CI's 120 minutes on slower cores
- Failed: the clean-clone `.ci/run` of commit 53c3d0f took 118 min 3 s and 765 CPU-minutes, and that of commit bd4f9ca, with the same circuits and benches, 134 min 5 s and 902 CPU-minutes on 8 cores, where the run of commit 9d0fc8a had taken 52 min 59 s and about 367. In both, detector runs passed their 10 minutes and the sign command its 20, so detector_phase, detector_gain and sign gave no value.
- Cause: these cores run a whole run in 30.6 CPU-minutes (1837 s at tt, 11.5 GHz, beside five to nine other runs on 8 cores) against 12.9 on those of the README's run times, 2.4 times as long. Each RF deck's step was held to tran's 1 ps, at which every transistor's evaluation is repeated about three times a step (a 40 s profile of one whole run found about 70 % of its time in the PSP model's code and the maths library). The floor bench came last among the spec rows with two of its five runs at a time, alone on the machine for 14 minutes, and the comparator's threshold search ran every trial at 20 ps.
- Attempt: gear with trtol 7 and steps up to 2 or 4 ps. At 4 ps a whole run at tt took 43 % of the time but read the gain 4.1 dB and the mid-scale rejection 8.6 dB low; at 2 ps it ended on a timestep too small at 27.6 ns, at an HBT of the detector. The trapezoidal rule with trtol 7 ended there too at 2 ps, and at 3 ps ran in 38 % of the time with figures within 0.33 dB. Gear at 2 ps with trtol 1 saved 10 % and moved the mid-scale rejection by 0.93 dB. None kept.
- Fix: the RF decks use the trapezoidal rule, trtol 1 and steps of at most 2 ps, with the whole bench's windows cut by time and resampled by the post script; the figures and CPU times against gear at 1 ps are in the README (Run times). The comparator's search trials step up to 100 ps (about 40 % less time; 19 of the 90 mismatch samples moved by one or two steps of the search, 3.1 uV each), the floor bench runs its five decks at once, and the benches' time-outs allow for cores 2.4 times slower. The clean-clone `.ci/run` of commit e8e3cfd then took 80 min 14 s and 602 CPU-minutes on the same slower cores, with SIGNOFF OPEN (the comparator offset row at fast, listed) and SIGNOFF PASS; it is still over the 45 minutes and 220 CPU-minutes aimed at.
