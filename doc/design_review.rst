Design review
=============

The plan was reviewed before design work by reading it against the specification and the kit's model files, with hand calculation and no simulation. A second reading of the plan raised three more cases (S1 to S3). Each finding below has a failing case, its severity, the fix that the design carries, and the run that covers it. A run marked "later" belongs to a part that is not built yet, and that part stands in signoff/pending until it is.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - vc is sampled onto CS and onto the next stage by unrelated edges, so their difference enters the residue one to one (0.2 to 0.5 mV input-referred at ss_hot).
     - Blocks residue
     - One buffered net, phi2ae, opens CS's top-plate switch and is the port that opens the next stage's vc switch. The coarse clamps return one gap after it.
     - Stage bench: vc and vf are read from the next stage's capacitors, sampled through boot switches on phi2ae and phi2be. The model's skew term is later.
   * - R2
     - Plain switches near 0.9 V do not conduct at 1.71 V and -40 C, so a residue lands 150 mV off.
     - Blocks function and residue
     - Every switch with a terminal between 0.6 and 1.2 V is a boot_switch. D = 0 is made by split C1 halves on vrefp and vrefn. Reset levels are chosen with their input pairs.
     - ``make switches`` (on-resistance of every switch type over 0 to 1.71 V at ss_cold) and the function and residue rows at ss_cold and ss_hot.
   * - R3
     - The fine settling budget left out the feedback network's loading (tau_F up to 3.2 ns at ss_hot).
     - Blocks residue at ss_hot
     - Each amplify half is one and a half clk4 periods. tau_F of 3 ns is budgeted with 2.3 pF, caps high, at 125 C.
     - Stability bench (crossover per corner) and the residue row at ss_hot.
   * - R4
     - C2F sits in both ratios, and caps made with m share one mismatch draw, so the gain budget did not close.
     - Blocks gain_error
     - One instance per 125 fF unit, never m or MF.
     - Gain row with 30 samples at tt, and ``tests/mim_units.tcl`` on the fine_core netlist.
   * - R5
     - CI time was undercounted by about three times.
     - Blocks every row on a 2-core runner
     - Only stage and stage30 carry the sequencer as transistors. The gain bench runs stage_core with bench phases, three conversions per sample.
     - The CI run of commit 80329e7 on this machine (8 cores). See the CPU times below.
   * - R6
     - Model agreement had no budget.
     - Risks model_agreement
     - Injection and sampling, which the model leaves out, together within 0.15 mV.
     - Later (model).
   * - R7
     - The flow removes the delay cells that make the gaps.
     - Blocks function at ff_cold
     - The delay cells are instantiated with keep and dont_touch attributes, one per gap.
     - Stage bench prints min_gap_ns at every corner. The flow's check of the kept cells is later.
   * - R8
     - The wake-up rows could be read while the clamps hold.
     - Hides a slow wake-up
     - No early enables. run follows en through the sequencer's own delay cell.
     - Wakeup bench reads the output common mode 3 ns after en.
   * - R9
     - Boosted gates exceed 1.8 V to the substrate.
     - Reliability
     - Vgs, Vgd and Vds within 1.89 V at every instant. Gate-to-bulk beyond that only while the channel is inverted.
     - Later (``make stress``).
   * - R10
     - No bench starts from reset, drives over-range or sits on a threshold.
     - Margin not shown
     - The stage bench starts from ramped supplies and an rst_n pulse.
     - Stage bench (reset start). ``make limits`` is later.
   * - R11
     - The 30 MS/s stretch missed at the plan's own numbers.
     - Stretch row
     - 12.5 ns halves at 30 MS/s.
     - Stage30 bench.
   * - S1
     - The residue row never ran with the extracted fine core, so 2 fF of routing across CS (0.8 mV input-referred) would pass every row.
     - Blocks residue
     - Once fine_core is drawn, the stage bench must include the netlist extracted in the same CI run at every corner, fail when it is missing, and print which view it used.
     - Later (layout). Listed in signoff/pending.
   * - S2
     - The SNDR row samples ideally, so a boot switch whose on-resistance moves with the level passes every row.
     - Blocks sndr
     - The sampling network's delay against level and slope, measured in a slow-corner block run with the source impedance, is applied to the model's sampled input.
     - Later (model and sndr). Listed in signoff/pending.
   * - S3
     - Bisection with alterparam re-evaluates the kit's mismatch at every step, so each step tests another comparator.
     - Hides threshold misses
     - The threshold bench changes only the input source with ``alter`` inside one run, so one draw answers every step.
     - Threshold bench. Shown once in a scratch run with the mismatch models: a comparator input device's delvto printed the same value at every step of the search, for each of ten seeds.

CPU time
--------

The first whole CI run (commit 80329e7, `.ci/run` in a fresh clone, 8 cores, eight ngspice runs at once) took 5196 s (87 minutes), of which the build and `make check` took under one minute. The wall time of each bench run, with the machine fully loaded, was:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes each
     - Run-minutes
   * - stage (sequencer as transistors, 18 conversions)
     - 5 corners
     - 37 to 53
     - 211
   * - stage30
     - 1 (tt)
     - about 25
     - 25
   * - gain (stage_core, 3 conversions)
     - 30 samples at tt
     - 4.3 to 5.6
     - 139
   * - threshold (sub-ADC, 12 bisection steps)
     - 50
     - 0.4 to 0.6
     - 24
   * - wakeup
     - 2
     - 4.1
     - 8
   * - stability
     - 5
     - 0.2 to 0.8
     - 2
   * - noise
     - 5
     - under 0.1
     - 0.2

That is about 410 run-minutes. On 2 cores with two runs at once, where each run is about a third faster than under full load, the projection is about 140 minutes, over the 100 minutes that the plan allows and over the 120-minute CI limit. The stage bench dominates. Alone on an idle core it took 33 minutes at tt, most of it in 1,500 transistors of switch drivers, boot switches and sequencer cells stepping through every clock edge. Cutting it is the first item of the next issue, and the 8-core machine keeps CI within its limit until then.
