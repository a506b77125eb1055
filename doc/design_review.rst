Design review
=============

The plan was broken against concrete cases before any design work. Each row below is a fault that held, with its fix. Rows R1 to R8 come from the first review of the plan, S1 and S2 from a second one. A row whose part is not built yet names the step that will cover it and stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The transimpedance stage inverts (Vout = VDD/2 - R1 I into iout). With b3 = 1 sourcing current, a target 3.3 steps above Vout loads b3 = 1, every count lowers Vout further, and the search ends at 1111 with 10.3 LSB error.
     - high
     - b3 = 1 selects the sign mirror, which sinks current from iout and raises Vout. The divider current is defined as the current sunk from iout.
     - The loop bench, where offset_lsb = 3.3 ends at 0100 with 0.71 LSB on the extracted SKY130 block at tt, and the loop-model tests with the inverting sense (``doc/loop.md``).
   * - R2
     - ``out`` comes from an SR latch that keeps the last decision, so a delay transient that starts with ``out`` already at the final rail measures nothing and voids the run.
     - medium
     - Each delay polarity is timed on the second of two decisions in one transient. The first decision has the opposite input, so ``out`` always leaves the other rail.
     - The offset bench (delay_ns) in every sign-off run, and a one-off run of each polarity with ``out`` started at each rail, recorded in ``doc/comparator.md``.
   * - R3
     - The -0 and +0 codes both carry only leakage, so their difference has no reliable sign and a result of -4e-7 LSB fails the monotonic rows.
     - high
     - min_step_lsb is taken over the 14 pairs whose ideal step is one LSB. The -0/+0 pair stays in dnl_lsb with an ideal step of 0.
     - The dac bench, which prints the -0/+0 step on its own (``zero_step_lsb``). monotonic_mc was met with 0.813 LSB at ss over 40 samples on the extracted SKY130 cell (``doc/dac.md``).
   * - R4
     - The trip-point search resolves 0.0122 mV, so a good comparator's ripple error is a few steps, which the sign-off command takes for a misprinted unit against a 2 mV limit.
     - medium
     - ripple_error_mv is listed under ``as_printed`` in the offset bench.
     - The offset bench entry of ``signoff/trim_sky130.toml``.
   * - R5
     - Halving one unit of the termination leg stays inside every row (DNL 0.18 LSB), so a half_2m_width fault planted there is caught by nothing.
     - medium
     - The fault halves the upper unit of the MSB's 2M leg (DNL 1.41 LSB).
     - Fault half_2m_width on both configurations, caught by dnl in the sign-off runs, and the sizing tests in ``tests/test_size_dac.py``, where the ladder model gives 1.41 LSB with the MSB's upper unit halved and 0.18 LSB with a termination unit halved.
   * - R6
     - Counting both clock edges from the release of start gives 10 clocks for offset_lsb = 3.3 and 16 at the ends of the range.
     - medium
     - ``clocks`` counts falling edges from the release of start to the edge that asserts done, that edge included.
     - The loop bench, where offset_lsb = 6.2 takes 9 clocks at every corner of both kits, and the counter's Icarus testbench (``tests/test_counter.py``).
   * - R7
     - A shared cascode gate leaves the output and dump buses 87 to 199 mV apart at the ends of the range, giving DNL up to 1.69 LSB at SG13G2 ss, 1.08 V.
     - high
     - A small amplifier drives the dump bus's cascode gate so that the dump terminal follows the output terminal.
     - The dac bench prints both bus voltages at codes -7, -1, +1 and +7, and the project's row bus_match holds them within 5 mV at every corner. SG13G2 at ss gave 0.61 mV on the schematic (``doc/dac.md``).
   * - R8
     - At about 110 transients per offset run the benches of both kits and the faults pass 60 minutes of CI on 2 cores.
     - high
     - Each search step simulates from reset to the decision only, psrr and ripple searches run in a window of 4 mV around the run's own trip point, and the budget counts every bench, both kits and all faults.
     - Timed ``.ci/run`` stages on two cores, in the budget table of ``doc/budget.md``.
   * - S1
     - A start pulse shorter than a clock period, or a clock that idles high at power-up, leaves ``out`` holding a decision made at the old word. The first falling edge then loads a stale sign into b3 and the search ends on a wrong word with 3.3 LSB error.
     - high
     - start_n must stay low for a full period of the running clock, including a rising edge after the word 0000 has settled. The counter testbench must show a short pulse and a restart after done.
     - The counter's Icarus testbench shows the stale load of a 50 ns pulse and a correct restart after done with a full-period pulse (``tests/test_counter.py``). The loop bench holds start_n low over the rising edge at 0.5 us.
   * - S2
     - The ripple bench applies the supply edge only 2 ns before, at and 2 ns after the clock edge, while the latch is still nearly balanced several nanoseconds later, which is where clock-buffer bounce arrives.
     - medium
     - The ripple search also applies the step at 0.25, 0.5 and 0.75 of the run's own measured delay after the clock edge, both senses, and reports the largest shift.
     - The offset bench in every sign-off run, through ripple_error_mv and the project's own row ripple_error_late (``ripple_late_mv``, the largest shift at the three late timings). Met with 0.37 mV at ss on the extracted netlist.

Review of the first signed-off cell
-----------------------------------

Rows T1 to T5 come from a review of ht_comparator on SKY130 after its first sign-off, with a new mismatch draw (seed 7301) and one extraction with wire resistance. Rows U1 to U5 come from a review of the fixes for T1 to T3.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A search probe still undecided when its 6 ns window ended left ``out`` at its reset level, which read as inp below inn. Seed 7301 sample 5 at ss gave 5.670 mV and psrr 39.77 dB, against 5.560 mV and 46.80 dB with a 16 ns window. A comparator that decides in 6 to 20 ns voided the run, so the delay limit was never judged.
     - high
     - A probe's decision is the sign of v(outp) - v(outn) once the two are VDD/8 apart. An undecided probe runs again with a 24 ns window inside a 28 ns clock high phase, and the delay transients get the same reach.
     - ``signoff sim signoff/trim_sky130.toml offset --corner ss --seed 7301 --samples 5``, which gives 5.5603 mV and 46.80 dB on sample 5, the same as with ``--at window_ns=16``. ``tests/test_offset_bench.py`` runs a copy slowed to an 11 ns delay against a long-window run.
   * - T2
     - Ideal input sources hide kickback. With inn behind 10 kOhm and 1 pF and inp ideal, the trip point moves beyond -25 mV at every corner, the edge of the bench's search range, so more than one loop step.
     - high
     - Both inputs are driven through 10 kOhm and 1 pF in the kickback bench, and the target must be given the transimpedance stage's impedance in the loop. The project's row ``sourced_offset`` holds the trip point behind that source within plus and minus 1 mV.
     - ``benches/kickback.sp`` at tt, ss and ff in every sign-off run (rows sourced_offset, kickback and kickback_one_sided).
   * - T3
     - Extracted with wire resistance, the trip point without mismatch is 1.18, 1.19 and 1.31 mV at tt, ss and ff, outside the 1 mV limit.
     - high
     - The cause was the source contacts of the latch and reset pair rows, where the first device of each pair owned both end fingers. Each row is now two mirrored diffusions (see ``doc/comparator.md``), and a second configuration holds the systematic offset with resistance extraction.
     - ``signoff/trim_sky130_rc.toml`` at tt, ss and ff in CI, which gave -0.128, -0.214 and -0.055 mV after the pair rows were split into mirrored diffusions.
   * - T4
     - The supply rows hold the input common mode at nominal, while in the loop both inputs move with VDD. Skewed schematic copies at ss showed the fixed common mode as the harder case, but the extracted cell and mismatch samples had not been compared.
     - low
     - None in CI. The offset bench takes ``cm_follows=1`` to let the common mode follow the DC supply, and both were compared once at every corner.
     - The comparison recorded in ``doc/comparator.md``.
   * - T5
     - The hand calculation took the preamplifier tail as saturated. With clk high its drain sits near 0.2 V with its gate at VDD, so it is in triode.
     - low
     - The hand calculation solves the tail and the four input units together, and the notes give the triode operating point.
     - ``doc/handcalc/comparator_devices.py`` and ``doc/comparator.md``.
   * - U1
     - The resistance configuration was costed at 4 minutes while it also held kickback and every drawn cell, about 11 minutes in all.
     - high
     - It holds only the comparator's systematic offset, from a trip-only deck (``benches/trip.sp``).
     - The stage time in ``doc/budget.md``.
   * - U2
     - Own rows of a kit without a layout would fail and stand on no allowed pending row, so CI would go red.
     - high
     - The locked pending list allows the project's own rows of either kit to stand open while they are not met. No SG13G2 resistance configuration exists before its layout.
     - ``signoff run`` ending in SIGNOFF OPEN with every open row listed.
   * - U3
     - Taking a probe that stays undecided in the long window as the trip point would print 0 mV for a comparator that never decides.
     - medium
     - A search ends on such a probe only if the probes two steps either side decide with opposite signs. Otherwise the run prints no figure and fails.
     - ``tests/test_offset_bench.py``, where a copy whose latch tail is off must fail the run.
   * - U4
     - Reruns of undecided probes could cost up to 2.8 times an ss run when the decision is read from ``out`` at full swing.
     - medium
     - The decision is read from the latch outputs once they are VDD/8 apart, which leaves few probes to rerun.
     - The bench prints ``long_probes``; on seed 7301 at ss it was 2 to 7 a run. The run times before and after are in ``doc/budget.md``.
   * - U5
     - Holding offset_systematic and the kickback shift each within 1 mV lets a comparator at 0.9 mV with 0.9 mV of kickback pass both.
     - medium
     - The own row holds the trip point behind the loop's source impedance within plus and minus 1 mV, written with min and max so that a one-step value is not taken for a misprint.
     - Row sourced_offset in ``signoff/trim_sky130.toml``.

Review of the divider, the block and the remaining steps
--------------------------------------------------------

Rows W1, W5, W9 and W10 come from the third review of the plan, which read ht_dac and ht_trim and ran its own decks on the committed netlists. Rows V1 to V3 come from a review of what had landed after steps 3 to 5. W1 is covered in part, and its misses stand on the pending list as ``haultrim:residual-at-edge`` beside the pending rows of loop_edge_error and loop_edge_ripple, with ``haultrim:ripple-model`` for the extracted SKY130 ripple runs that the loop model does not match. The other rows of the third review belong to the steps that will cover them, and each stands on the pending list until then: W6 under ``haultrim:views`` and W8 under ``haultrim:crossings``. W2, W3, W4 and W7 belong to the divider sizing step and have rows of their own in the last table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The gm/ID tables had never been held against a hand calculation, so a table with ID/W or gm/ID off by a factor of 2, a VGS axis shifted by 100 mV, or a PMOS filed against VG instead of VSG would still load and size.
     - high
     - ``haultrim handcheck`` holds each tt table at L = 1 um against the square law at VT + 0.4 V and the weak-inversion slope at VT - 0.1 V, with VT and n from a direct ``.op`` of one device and mu Cox from its current at VT + 0.3 V, within bands stated with their reasons.
     - ``tests/test_handcheck.py``, with planted tables scaled by 2, shifted by 100 mV and read against VG, and the figures of all four devices in ``doc/characterisation.md``.
   * - V2
     - The stretch row kickback_one_sided misses at every corner of both kits (beyond -25 mV at every corner on the extracted SKY130 cell, the edge of the bench's search range, so more than one loop step), and the miss stood on no list.
     - low
     - Listed as ``haultrim:kickback-one-sided`` with its figures. The loop gives the target the transimpedance output's impedance, so the matched shift stays inside the own row sourced_offset.
     - ``signoff/pending``, and the kickback bench in every sign-off run.
   * - V3
     - A transient that runs to its stop time can end on a last step of a few ULP and fail with 'Timestep too small', which voids the run. The bench placed its stops between the points of the step grid of a quiet circuit, but any event that moved the grid could bring the error back. With a 23.91 ns long window an undecided probe failed so.
     - medium
     - Every transient of the comparator benches runs towards a stop 1 ns past its window and is stopped by ngspice's ``stop when time`` at the first point past the window's end, so it never takes the last step to its stop time.
     - ``tests/test_offset_bench.py``, where a copy whose latch never decides runs with a 23.91 ns probe window, which failed so with the earlier bench, and ends without 'Timestep too small'.
   * - W1
     - The search stops at the first word past the target, so its ideal residual lies from 0 to 1 LSB, and a target just past a step edge is left almost a whole step away. On the loop bench without mismatch the review saw -0.05 steps end at 1.022 LSB (SG13G2 tt), 1.045 LSB (SG13G2 ff) and 1.063 LSB (SKY130 ss, b3 loaded with the wrong sign), and 2.95 steps with the ripple at 1.053 LSB (SG13G2 tt). The locked targets all sit 0.2 LSB or more from an edge.
     - high
     - In part. The rows loop_edge_error (-6.05, -0.05, 0.05 and 6.05 steps) and loop_edge_ripple (2.95 steps with 50 mV of square ripple stepping VDD down at each rising clock edge) run at tt, ss and ff of both kits. ``doc/loop.md`` (Edges of the search) gives the residual as a function of the step error at the final word and of the decision error, and what sets each miss. The SKY130 case at ss came from the trapezoidal rule, and with Gear's method it ends at 1001 with 0.963 LSB. The ripple reached Vout through the divider's nwells, its code buffers and its bus amplifier; five recorded attempts (``doc/dac.md``, Supply steps) led to a rail filtered from vdd for the nwells and code buffers, and the SG13G2 schematic now ends the ripple case at 0011 (0.053 to 0.056 LSB). Still open: SG13G2 at -0.05 steps (1.018, 1.002 and 1.045 LSB), set by the +0 to +1 step through the sign mirror, 1.050 to 1.097 steps, and the ripple case on the extracted SKY130 block (1.058 to 1.091 LSB), set by the bus amplifier, whose second stage follows vdd at the edge through its Miller capacitor. Three recorded attempts on the SG13G2 sign mirror found none that brings the +0 to +1 step under 1.05 steps at ff and keeps the positive full scale clear of its limit at ss; the best ends -0.05 steps at 1.003 LSB at ff. A mirror that holds its diode's drain at the output's voltage, with a bias from Iref, and an amplifier whose output holds to vss at the edge are left to the divider sizing step.
     - The edge rows in every sign-off run of ``signoff/trim_sky130.toml`` and ``signoff/trim_sg13g2.toml`` (figures in ``doc/loop.md``), ``haultrim loopcheck --bench loop_edge`` in ``make predictions``, which holds the 24 edge runs against the loop model, ``--bench loop_ripple`` on the three SG13G2 ripple runs, and ``tests/test_loop_cosim.py``. The misses stand in ``signoff/pending``.
   * - W5
     - A clean-clone CI run took 60 min 52 s on two cores at the review, over the 60 minutes allowed, before the SG13G2 layout and the remaining steps add about 13 minutes.
     - high
     - Each probe's transient stops once the latch has decided, rising supply steps from 2 ns after the clock edge start their search from the step before, probes and delay transients take a 40 and 20 ps maximum step, ``make predictions`` reads the SKY130 sign-off run instead of running the offset bench again on the schematic, and the loop model is held against the sign-off runs' loop runs instead of seven runs in the tests. Samples, corners, rows, seeds and ripple timings are unchanged.
     - Timed ``.ci/run`` runs on two cores in ``doc/budget.md``: 80 min 42 s before and 38 min 21 s after. ``tests/test_offset_bench.py`` holds the figures of three runs of the sign-off draw within one search step of the bench before the change.
   * - W9
     - On the extracted SKY130 cell at ss, -40 C and 1.62 V, samples 26 and 38 of the default draw gave no value. Their search with VDD held 5 percent low ended on a probe still undecided after 24 ns whose neighbour two steps away was undecided too. The balanced latch runs in weak inversion there (1.72 V of thresholds against 1.539 V), so probes 20 to 60 uV from the trip point decided 17 to 27 ns after the clock edge.
     - medium
     - The bench was at fault, not the comparator. A probe may run for 48 ns after the clock edge before its neighbours judge it, and it stops at its decision, so only the slow probes pay for the window.
     - ``signoff sim signoff/cross_sky130.toml offset --corner ss_cold``, with all 40 samples giving a value (``doc/comparator.md``, Slow and cold), and ``tests/test_signoff_configs.py``, which keeps the crossing configuration's corner.
   * - W10
     - Four SG13G2 schematic loop runs ended with 'Timestep too small' about a nanosecond after a clock edge: tt at 3.05 steps, tt with bcs passives at 3.3, and sf at 0.6 and 6.2. Three are locked targets.
     - medium
     - The comparator's SR latch left sr1 and sr2 floating between two PMOS that are both off. With the trapezoidal rule sr1 rose to 1.2244 V, above VDD, and the clock buffer's output rang by 0.2 mV from point to point before the step failed. A 1 GOhm resistor from each node to vdd let the runs finish, which located the cause, and the bench was given Gear's method (f4bd872). Later changes of the divider brought stops back one after the other: a weak PMOS from vdd (sr_keep) now holds each of sr1 and sr2, and the bench keeps Gear's method, adds a shunt of 1 TOhm on every node and holds the transient's largest step to 1 ns, after two stops with no node outside the rails. No tolerance was changed. All ten runs give their figures and agree with the model, and all 60 loop runs of both kits finish.
     - ``tests/test_loop_stops.py``, which runs the eleven cases in ``tests/cases/loop_stops_sg13g2.toml``, and ``tests/faults/loop_tera_shunt.patch``, whose copy must stop at 0.05 steps and ff. The planted copies without the keepers or the shunt, and since the bias from Iref the copy with the 2 ns step, run to the end, so those mends have no failing case; they stand as ``haultrim:stop-guards`` (``doc/loop.md``, Runs that stop).

Review after the CI levers
--------------------------

Rows X1 to X5 come from a review of what landed with the third repair: a clean-clone CI run, a new mismatch draw (seed 5813), a rerun of the slow and cold case, and variants of the changed benches and checks.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - ``signoff sim signoff/trim_sky130.toml dac --corner ff --seed 5813`` on the extracted ht_dac gives dnl_mc 0.2587 LSB at sample 58130020, over the 0.25 LSB limit.
     - high
     - The draw was listed as ``haultrim:dnl-draw-5813`` until the divider sizing step met it and the locked draw together: with the ladder unit four times larger the same command gives 0.128 LSB (row W4 below). The sample's MSB transition is 1.253 LSB on both signs, and the same deck with an ideal amplifier in place of the bus amplifier gives 0.2590 LSB, so the MSB leg's units set it, not the amplifier. CI does not run the draw, because a random draw is a score, not a gate.
     - The run above, repeated at commit a38410e with the same figure, and ``doc/dac.md`` (Results, A second draw), which holds it against ``haultrim size dac --predict``.
   * - X2
     - The table above said that the third review's open rows stand on the pending list, but W1 and W10 had no row there, and W2, W3 and W7 none of their own.
     - medium
     - Each open row of the third review has its own ``haultrim:`` row in ``signoff/pending`` with its failing case, or names the row that holds it (W6 under views, W8 under crossings).
     - ``signoff/pending`` and the sentence above the third review's table.
   * - X3
     - The test that runs a never-deciding copy with a 23.91 ns probe window was chosen on the grid of a 20 ps step. At 40 ps the earlier probe, which runs to its stop time, ends cleanly there too, so the test passed on the bench it guards against.
     - medium
     - The probe's maximum step is a bench parameter (``probe_step_ps``), which the test pins at 20 ps. The earlier probe is kept as the planted patch ``tests/faults/probe_runs_to_stop_time.patch``, and a static test holds every transient of the benches behind a ``stop when time`` below its stop time. The loop and DAC settling benches were given such a stop.
     - ``tests/test_offset_bench.py``, where the patched copy gave 'Timestep too small' 33 times at 20 ps and the bench none, and ``tests/test_bench_stops.py``.
   * - X4
     - ``haultrim loopcheck`` read whichever loop runs a folder held, so a folder with one locked run written from the model's own search passed.
     - low
     - The command takes the configuration, and the folder must hold exactly one run for each target and corner of its loop rows.
     - ``tests/test_loop_cosim.py``, with a missing run, one target more, a run of another corner (sf) and a folder of one locked run, each of which must fail.
   * - X5
     - The notes said the 40 ps probe step kept every search figure to the last digit, measured at ss only. The hand check's strong-point ID/W ratio was 1.000 by construction. Nine code lines were over 120 characters.
     - low
     - ``doc/comparator.md`` and ``doc/budget.md`` give the two ripple figures that moved by about 10 uV at tt and ff. The hand check takes mu Cox at VT + 0.3 V, so the strong point's ID/W is a square-law figure with a band of 0.90 to 1.03. The lines are wrapped.
     - The tt and ff runs named in ``doc/comparator.md`` (The offset bench), ``tests/test_handcheck.py``, and the figures in ``doc/characterisation.md`` (Hand check of the tables).

The divider sizing step
-----------------------

Rows W2, W3, W4 and W7 of the third review, and the items of the divider sizing step. The figures are in ``doc/dac.md`` and ``doc/sizing.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W2
     - At SKY130 ss, -40 C and 1.62 V the amplifier's input pair had 25 to 30 mV of VDS, and 40 schematic samples put the buses 24.2 mV apart.
     - medium
     - Not met, and worse on the new cell: the first stage's load on the filtered rail leaves the pair 10 mV of VDS, the buses stand 65 to 150 mV apart without mismatch, and the PMOS diode of vbp sits under the NMOS diode, so the ladder's copy of Iref is 4.9 percent low and step, full scale and bus_match miss at that crossing. Five recorded attempts on the amplifier reach 13 mV at best. With the sized amplifier the extracted cell gives step 2.277 uA, full scale 15.94 uA and 110.2 mV between the buses there, and dnl_mc 0.214 LSB; the sizer holds the amplifier's headroom at the locked corners only, and a second stage at the load's current density keeps damp between its rails where the first stage has no gain (row Y10).
     - ``signoff sim signoff/cross_sky130.toml dac --corner ss_cold --samples 40`` (``doc/dac.md``, Slow and cold); open as ``haultrim:slow-cold-starvation``.
   * - W3
     - Both bias branches were long PMOS with their gates at vss, so vcas spanned 0.067 to 0.164 V and damp fell under 0.1 V at slow and cold.
     - medium
     - iref ends in an NMOS diode and every bias current is a copy of it; the ladder is fed by a PMOS copy, the amplifier's tail and sink are copies, and vcas comes from replicas of both bus devices, so damp stands near a margin vmar at codes -1 and +1 at every corner (0.107 V or more at the locked corners of both kits).
     - The dac rows of every sign-off run, ``tests/test_size_dac.py`` (the bias chain against the bench's operating point) and ``doc/dac.md`` (Bias from Iref). At SG13G2 ss and -40 C damp is 0.081 V with the sized record (0.089 V with the hand sizing), under the crossings study.
   * - W4
     - The sizer bounded the median worst of 120 samples at 0.20 LSB, which passes the row in about half of all draws.
     - high
     - The sizer bounds the 95th percentile of the worst of 120 samples, pooled over the three corners, with each code's systematic error in the draws, below the row's 0.25 LSB; the unit sigma is no longer a limit. The committed records are now the sizer's output, bus amplifier included (0.240 LSB on SKY130 and 0.163 on SG13G2), each confirmed by its sign-off run's 40 samples a corner: the worst dnl_mc sample is 0.205 LSB on the extracted SKY130 cell and 0.139 LSB on the SG13G2 schematic, and the draw of seed 5813 gives 0.175 LSB where the earlier cell gave 0.2587.
     - ``tests/test_size_dac.py`` (the pooled quantile by hand on uniform draws, in both orders, and garbled draws), the dnl_mc row, and ``signoff sim signoff/trim_sky130.toml dac --corner ff --seed 5813``, and ``tests/test_size_dac.py`` (the committed records written again by the command).
   * - W7
     - At the zero codes the amplifier rests at its rail, and its recovery to code 1 was not held to the 450 ns of the settle row.
     - medium
     - The dac_settle bench already holds +0 for one period before +1 and -0 for two before -1, and the sizer holds damp at -0 to 0.1 V so that the amplifier stays off its rail there. The sizer now models the recovery from the rail at +0 (the tail's current slewing the Miller capacitor, high) and holds it to 225 ns, half of the 450 ns; the bench's recovery to 90 percent of damp's settled value is 229 to 234 ns on the SKY130 schematic and 69 to 90 ns on SG13G2, 1.4 to 1.5 times the model's, and the error 450 ns after any word change is at most 0.0093 LSB on the extracted SKY130 cell and 0.0085 LSB on the SG13G2 schematic at the locked corners.
     - The settle row of every sign-off run, ``signoff/caps_sky130.toml`` and ``signoff/caps_sg13g2.toml`` run by hand (``doc/dac.md``, Settling), and ``tests/test_size_dac.py`` (the recovery within a factor of two of ``tests/cases/amp_recovery.sh`` on both kits, the rail that the model starts from, and the limit just inside and just past).
   * - Y1
     - The amplifier's offset, 7 to 9 mV a sigma, set the DNL spread of a wide unit.
     - high
     - The sizer sizes the pair and load for the plan's 5 mV a sigma (the pair and load of least area within it and in saturation at every corner): 4.4 to 4.5 mV on SKY130 and 4.2 to 4.3 mV on SG13G2 in the model, 3.41 to 3.51 mV and 5.12 to 5.17 mV of bus difference sigma in the sign-off runs' 40 samples a corner. The ladder unit, not the offset, sets the DNL spread: a source of 5 mV in series with the amplifier's input moved the SKY130 DNL by at most 0.006 LSB, and dnl_mc is 0.205 LSB on the extracted SKY130 cell and 0.139 LSB on the SG13G2 schematic.
     - ``tests/test_size_dac.py`` (the model's offset within a factor of two of the sign-off run's bus difference, on the hand sizings and on the sized records; the offset limit just inside and just past; the pair and load of least area within the offset in both orders) and the dnl_mc row.
   * - Y2
     - On SG13G2 the sizer found no dump device whose gate stayed at 0.1 V at ss.
     - medium
     - With the replica bias the sizer writes an SG13G2 record under its default budget, and the hand sizing's dump path at ss and 125 C kept damp at 0.160 V or more on the bench; the sized record's model keeps it at 0.101 V or more at codes -1 and +1 and 0.143 V or more at -0.
     - ``tests/test_size_dac.py`` (the default budget gives an SG13G2 record) and the dump-path table in ``doc/dac.md``.
   * - Y3
     - The sizer's nominal DNL lay 2 to 14 times below the bench, and not every reported figure was held.
     - medium
     - Each reported figure is held within its band by a test, or named as not held: bus levels, bias chain, damp, unit sigma, amplifier offset, the median worst DNL of 40, and the amplifier's gap, phase margin, recovery and operating point are held; n0, the nominal DNL and the amplifier's headroom margins as margins are not, and the SKY130 gap is held only on the cell with its earlier second stage (``haultrim:amplifier-gap``).
     - ``tests/test_size_dac.py`` and the table in ``doc/sizing.md`` (Bias from Iref and the reported figures); ``haultrim:reported-figures`` stays open.
   * - Y4
     - On the extracted SKY130 comparator the trip point behind the loop's matched sources was +0.70 to +0.81 mV, so the ripple case at 2.95 steps ended a word late at ff even without the ripple. The input row's ABBA ABBA order gave minp both outer units, and the lone spines of clk and clkb faced one input's stubs but not the other's.
     - medium
     - The input row is ABBA BAAB, so each unit faces its partner across the axis, every net that is neither paired nor on the axis has two mirrored spines, and the stubs of both nets of a pair run to the pair's outer track. fn and fp carry 34.54 fF of wiring each, the trip point is -0.055 to +0.006 mV with or without the matched sources, and the ripple case ends at 0011 at every corner; trim_sky130 signs off.
     - ``tests/test_comparator_layout.py`` (the row's order, its centroid, every spine facing its own net or its partner, and a plan without the second spines, in which the check must find a spine facing another net; the stubs of both nets of each pair equally long, and a plan without the even stubs, in which they must differ), and the rows offset_systematic, sourced_offset and loop_edge_ripple of every sign-off run (``doc/comparator.md``, Layout).
   * - Y5
     - Neither committed record of ht_dac was the output of ``haultrim size dac`` (``haultrim:size-equations``).
     - high
     - Both records are the command's output, written again and compared by a test, bus amplifier included; the SKY130 layout is drawn from the new record and trim_sky130 signs off on it.
     - ``tests/test_size_dac.py`` (the committed record is the command's output on both kits), the faults half_2m_width and sign_mirror_size on both kits, and ``signoff run`` of both configurations (``doc/dac.md``, Results).
   * - Y6
     - The sizer's first SKY130 sign mirror (two units of 10/8 um) left 0.067 to 0.09 LSB 450 ns after the step from +0 to +1 at ss on the schematic, near the settle row, because one step's current must first charge its gates.
     - medium
     - The time that 2.5 uA takes to charge the mirror's gates to their VGS is a limit of 225 ns, half of the 450 ns; the chosen mirror takes 214 to 223 ns in the model.
     - ``tests/test_size_dac.py`` (the charge time within a factor of 1.5 of a transient of the mirror alone, and the limit just inside and just past), and the settle row.
   * - Y7
     - Three earlier sized records failed on the bench: a 0.5 um cg_out of 16 fingers missed the settle row (0.103 LSB at tt), a cg_dump chosen against a bus set by a candidate that met the damp floor at ss alone gave bus_match 5.18 mV at ss, and a 0.25 um cg_dump left the amplifier at its rail at -0 and the buses 0.15 V high, so that the SKY130 full scale fell to 11.9 uA at slow and cold.
     - high
     - cg_dump is taken against the lowest bus of the candidates that meet every corner; damp at -0 and vcas are held to 0.1 V; both bus devices may be as short as the kit allows. The sized cell gives bus_match 0.21 to 0.46 mV and settle 0.027 to 0.032 LSB on SKY130, and 15.93 uA of full scale at slow and cold, against 16.05 uA with the hand sizing.
     - ``tests/test_size_dac.py`` (a cg_dump that meets the floor at ss but not at ff, the floors on vcas and on damp at -0 in both orders, and damp at -0 at the rail where the bench is), the rows bus_match and settle, and ``signoff sim signoff/cross_sky130.toml dac --corner ss_cold`` (``doc/sizing.md``, Search).
   * - Y8
     - With an intermediate sized record, the locked SG13G2 loop run at -6.7 steps and ff stopped with 'Timestep too small' 0.32 ns into a rising clock edge, where the clock crossed the lower threshold of the bridge into the counter.
     - medium
     - The bridge switches at VDD/2 alone, so the counter never sees an unknown level; every other loop figure stayed the same to 4e-6 LSB. Its planted copy with the band back runs to the end on the committed records, so the gap stays in ``haultrim:stop-guards``.
     - ``tests/test_loop_stops.py`` (the stopped case among the twelve, and the planted band copy as an expected failure), and the loop rows of every sign-off run (``doc/loop.md``, Runs that stop).
   * - Y9
     - The sizer took the bus amplifier from a default table, and nothing held its stability: an ac run of the loop from damp through the dump device and the amplifier gave a phase margin of 19 to 24 degrees on SKY130 and 19 to 29 degrees on SG13G2 at tt, where the ringing died out within the 450 ns of the settle row.
     - medium
     - The sizer sizes the amplifier (W4, W7): tail and sink as copies of Iref, the pair and load of least area within 5 mV of offset and in saturation at every corner, and the second stage and Miller capacitor of least gap, then least plate, that keep a model phase margin of 45 degrees with the capacitor low and a recovery from the rail of 225 ns with it high. The sized amplifiers have 60 to 74 degrees on SKY130 and 67 to 76 on SG13G2 in the ac runs, and settle drops from 0.027 to 0.032 LSB to 0.0016 to 0.0093 LSB on the extracted SKY130 cell.
     - ``tests/test_size_dac.py`` (the loop figures by hand, the margin within a factor of two of ``tests/cases/amp_loop.sh`` on the sized and the earlier amplifiers of both kits, every amplifier limit just inside and just past, the choices in both orders, and impossible budgets naming their limit), and the settle row of every sign-off run (``doc/sizing.md``, The bus amplifier).
   * - Y10
     - The first amplifier that the sizer chose on SKY130 took the smallest plate first, with a second stage at four times the load's current density. Its extracted cell signed off at the locked corners, but at SKY130 ss, -40 C and 1.62 V, where the first stage has no gain left (W2), that stage pulled damp to vddf and cut off the dump device: a DNL of 5.97 LSB and a full scale of 19.07 uA at every code.
     - high
     - The second stage of least systematic gap comes first, which puts it at the load's current density; at that crossing the schematic then gives a DNL of 0.089 LSB and the step, full scale and bus gap of the default table's amplifier (2.276 uA, 15.93 uA, 110.6 mV), which W2 still leaves open. The larger plate that this stage needs is widened at 10 um of height, because a 12 um square broke LU.3 in the SKY130 layout.
     - ``tests/test_size_dac.py`` (the balanced stage chosen over the short one in both orders, the plate candidates), ``signoff sim signoff/cross_sky130.toml dac --corner ss_cold`` (``doc/sizing.md``, Search), and ``haultrim:slow-cold-starvation``.
   * - Y11
     - With the sized amplifier the locked SG13G2 loop run at -6.7 steps and ss stopped with 'Timestep too small' at 5.00041 us, 0.41 ns into a falling clock edge, with no node outside the rails (W10 again).
     - medium
     - The loop bench's absolute current tolerance is 0.1 pA in place of ngspice's 1 pA, a tighter tolerance; the run ends at 1111 with 0.216 LSB, other runs keep their figures and their time.
     - ``tests/test_loop_stops.py`` (the case as the thirteenth, and a planted copy with ngspice's tolerance that must stop there, which it does), and the loop rows of every SG13G2 run (``doc/loop.md``, Runs that stop).
   * - Y12
     - On SKY130, targets 0.01 steps past zero ended up to 1.032 LSB away.
     - high
     - Unit of four 9/1 um fingers, feed 0.96 of Iref: at most 0.976 LSB. Mismatch: out of reach.
     - Rows of ``signoff/cross_sky130.toml``; ``tests/test_residual.py``.
