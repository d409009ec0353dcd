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
     - Stage bench: vc and vf are read from the next stage's capacitors, sampled through boot switches on phi2ae and phi2be. The model and sndr benches measure the delay from phi2ae to each sample of vc (benches/model_sampling.sp), and the model carries both. In the sndr bench's runs (commits d07d737 and b04af82) the next stage took vc 5 ps before CS at ss_hot and 102 ps before it at ss_cold, against the 20 ps of the fix, so the fix is not met at ss_cold (see the design failures).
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
     - The model bench (commit d07d737 at tt and ss_hot, b04af82 at ss_cold): 0.546 mV at tt, 0.189 mV at ss_hot and 2.094 mV at ss_cold, so the budget is not met at tt and ss_cold. What the model leaves out at tt is larger than 0.15 mV (see the design failures).
   * - R7
     - The flow removes the delay cells that make the gaps.
     - Blocks function at ff_cold
     - The delay cells are instantiated with keep and dont_touch attributes, two per gap and one for each bias-switch release.
     - Stage bench prints min_gap_ns at every corner. The seq_flow bench checks that all 18 delay cells survive the flow and prints each gap and enable spacing from static timing at the slow and fast library corners.
   * - R8
     - The wake-up rows could be read while the clamps hold.
     - Hides a slow wake-up
     - No early enables. run follows en through the sequencer's own delay cell.
     - Wakeup bench reads the output common mode 3 ns after en.
   * - R9
     - Boosted gates exceed 1.8 V to the substrate.
     - Reliability
     - Vgs, Vgd and Vds within 1.89 V at every instant. Gate-to-bulk beyond that only while the channel is inverted.
     - ``make stress`` prints every boot_switch device's peak Vgs, Vgd, Vds, gate-to-bulk and gate-to-bulk without a channel at ff_cold and ff_hot with ±1.0 V inputs, and lists each one over 1.89 V. Not met yet: see the failures log (boot switch stress).
   * - R10
     - No bench starts from reset, drives over-range or sits on a threshold.
     - Margin not shown
     - The stage bench starts from ramped supplies and an rst_n pulse. ``make limits`` runs the stage from reset at the four extreme corners with full scale, ±1.0 V over range and one conversion on each trip point that the threshold bench measures at that corner.
     - Stage bench (reset start). ``make limits`` prints the first conversion after reset from which every conversion in range meets 0.78 mV, and the worst error after an over-range one.
   * - R11
     - The 30 MS/s stretch missed at the plan's own numbers.
     - Stretch row
     - 12.5 ns halves at 30 MS/s.
     - Stage30 bench.
   * - S1
     - The residue row never ran with the extracted fine core, so 2 fF of routing across CS (0.8 mV input-referred) would pass every row.
     - Blocks residue
     - Once fine_core is drawn, the stage bench must include the netlist extracted in the same CI run at every corner, fail when it is missing, and print which view it used.
     - fine_core has its layout key in signoff/enkstage.toml, so every bench simulates the core that signoff extracts in the same run, and signoff names the schematic cells it used in place of a layout. signoff/fine_core.toml signs off the drawn core (DRC, LVS, and the ratio bench on the extracted core).
   * - S2
     - The SNDR row samples ideally, so a boot switch whose on-resistance moves with the level passes every row.
     - Blocks sndr
     - The sampling network's delay against level and slope, measured in a slow-corner block run with the source impedance, is applied to the model's sampled input.
     - The sndr bench fits the fine plates' held input to a 12.5 MHz sine through 50 ohm after 13 conversions (benches/model_sampling.sp) and moves the model's sampled input by its slope times that delay. On commit b04af82 the delay was −0.446 ns at ss_hot and −0.342 ns at ss_cold, with under 6 ps/V of level dependence, and sndr read 60.50 dB at ss_hot and 61.02 dB at ss_cold. With one CS unit left out (the planted fault, applied to a copy of commit d07d737) it read 38.09 and 37.71 dB.
   * - S3
     - Bisection with alterparam re-evaluates the kit's mismatch at every step, so each step tests another comparator.
     - Hides threshold misses
     - The threshold bench changes only the input source with ``alter`` inside one run, so one draw answers every step.
     - Threshold bench. Shown once in a scratch run with the mismatch models: a comparator input device's delvto printed the same value at every step of the search, for each of ten seeds.
   * - T1
     - The fine summing-node and CS switches were plain lvt PMOS near 0.98 V, 810 ohm at ss_cold, so the summing node kept part of the previous conversion (67.5 mV at ss_cold).
     - Blocks function and residue at ss_cold
     - The reset and CS connect switches sit in an n-well at vcmi_f, with 0.48 V of overdrive at ss_cold, and the reset switches are 40 um wide. The CS top-plate reset switches keep their vdda bulk, matched to the next stage's top-plate switches. ``make switches`` sweeps them over the levels that the bias cell gives.
     - fine_reset bench (summing node's residual at the end of phi1 after a full-scale step, every corner), ``make switches``, and the stage at ss_cold.
   * - T2
     - vcasn came from a diode over a poly resistor, so the fine stack had no headroom at ss_hot and 0.09 V for the input pair at ff_hot.
     - Blocks function and residue at ss_hot and ff
     - vcmi_f is a replica of the input device over the tail level, and vcasn follows vcmi_f through replicas of the input device and the cascode.
     - fine_headroom bench (worst Vds - Vdsat of the stack with vf at ±0.15 V per side, every corner), and the stage at ss_hot and ff_hot.
   * - T3
     - The first conversions after reset left vc 3 to 9 % short at tt and 45 % at ss_cold.
     - Eats the residue margin at every corner
     - The coarse opamp's bias decoupling sits on the rail that lets each diode drive its node at power-up, and vcmi_c has a two-stage buffer.
     - Coarse error per level in the stage bench, and ``make limits`` (first good conversion after reset).
   * - T4
     - The coarse reset level sagged under its own switches (0.98 to 0.86 V at ss_cold), and the wakeup bench fed it from an ideal source.
     - Blocks wakeup_coarse and the 30 MS/s stretch
     - A two-stage buffer holds vcmi_c within 2.2 mV of its level at 30 MS/s at ss_cold, and the wakeup bench takes vcmi_c and the coarse bias from the bias cell.
     - wakeup bench at ss_hot and ss_cold, and stage30.
   * - T5
     - At reltol = 1e-3 single residues moved by up to 1 mV input-referred against 1e-4, and nothing showed how far 1e-4 was from a converged answer.
     - Every residue and gain figure
     - A convergence run at reltol = 1e-5 with tighter abstol, vntol and chgtol. The stage benches run with the trapezoidal rule at reltol = 1e-4 and the gain bench at 5e-5 (gear at 3e-5 before this session).
     - The recorded runs under Simulator tolerance below.
   * - T6
     - CI took 87 minutes on 8 cores, and a CI machine may have 2.
     - Blocks every landing once the model's runs are added
     - KLU for every transient and AC run, the sparse solver kept for .noise. Boot switches that share input and clock share one boost circuit, and the stage and gain benches integrate with the trapezoidal rule. See CPU time below for what remains.
     - The CPU-time table below, with the projection to 2 cores.
   * - T7
     - The noise bench closed its boot switches by their ``on`` input at an operating point, where they hold no boost, so it read 10.3 mV at ss_cold.
     - Hides or invents the noise figure
     - Each closed boot switch is its pass device with the gate at vdd + 0.9 V, as in the stability bench. The sampled input is a source in series with each C1F and C2F plate, and the bench prints the closed-loop gain from it.
     - Noise bench at every corner, with ``noise_gain_from_input`` (must be 2).
   * - F1
     - Full scale in the 17th and 18th conversions misses 1 LSB at ss_cold (1.83 mV).
     - Blocks function at ss_cold
     - None kept. Three attempts are in the design failures.
     - stage_fullscale bench, rows function_fullscale and residue_fullscale.

Simulator tolerance
-------------------

The residue and gain figures depend on the transient tolerance, because the switches' charge and the opamps' settling are integrated to well under a millivolt. Each tolerance below was checked against a reference run at reltol = 1e-5, abstol = 1e-13, vntol = 1e-7 and chgtol = 1e-16. A tolerance is accepted where every residue stays within 0.05 mV input-referred of the reference and the gain within 0.005 %.

The gain bench was used for the survey, at tt and mismatch sample 1 (seed 1). Its deck is the one that ``signoff sim signoff/enkstage.toml gain --corner tt`` wrote on commit d2a954b. Each variant changes only the deck's ``.option`` line (and ``.tran`` for the maximum step), and runs in a copy of that run folder with the run's ``.spiceinit``:

.. code-block:: sh

   ngspice -b run.sp
   tclsh scripts/residue.tcl -gain stage.dat

Both measured levels are ±150 mV. The residue change is input-referred, against the reference.

.. list-table::
   :header-rows: 1

   * - Options
     - gain_err_pct
     - Gain change (%)
     - Residue change at +150 / −150 mV (mV)
     - CPU (s)
     - Time points
   * - reltol=1e-5 abstol=1e-13 vntol=1e-7 chgtol=1e-16 (reference)
     - 0.09152
     - 0
     - 0 / 0
     - 658
     - 26585
   * - reltol=1e-3
     - 0.12438
     - +0.0329
     - −0.030 / −0.129
     - 67
     - 2512
   * - reltol=1e-4 (the first cut)
     - 0.09768
     - +0.0062
     - −0.014 / −0.033
     - 110
     - 4292
   * - reltol=1e-4 klu
     - 0.09772
     - +0.0062
     - −0.015 / −0.034
     - 90
     - 4273
   * - reltol=1e-4 klu, maximum step 500 ps
     - 0.10094
     - +0.0094
     - −0.010 / −0.039
     - 73
     - 3310
   * - reltol=1e-4 klu bypass=1
     - 0.10419
     - +0.0127
     - −0.001 / −0.039
     - 46
     - 4279
   * - reltol=5e-5 klu
     - 0.09496
     - +0.0034
     - 0.000 / −0.011
     - 111
     - 5208
   * - reltol=3e-5 klu (chosen)
     - 0.09258
     - +0.0011
     - −0.002 / −0.005
     - 142
     - 6003
   * - reltol=3e-5 klu, maximum step 500 ps
     - 0.09567
     - +0.0042
     - 0.000 / −0.012
     - 134
     - 5051
   * - reltol=3e-5 klu method=trap
     - 0.09252
     - +0.0010
     - −0.001 / −0.004
     - 133
     - 4636
   * - reltol=1e-4 klu method=trap
     - 0.09112
     - −0.0004
     - +0.014 / +0.015
     - 89
     - 3431
   * - reltol=5e-5 klu method=trap
     - 0.09098
     - −0.0005
     - −0.001 / +0.001
     - 100
     - 4059
   * - reltol=3e-5 klu itl4=40
     - 0.09258
     - +0.0011
     - −0.002 / −0.005
     - 129
     - 6003
   * - reltol=3e-5 trtol=23.3 klu
     - 0.09449
     - +0.0030
     - −0.015 / −0.024
     - 119
     - 4269
   * - reltol=3e-5 klu bypass=1
     - 0.09626
     - +0.0047
     - +0.004 / −0.010
     - 106
     - 6012
   * - reltol=1e-5 (as the reference) klu bypass=1
     - 0.09389
     - +0.0024
     - +0.005 / −0.002
     - 423
     - 26847

The gain error falls about in proportion to reltol, so the reference itself is estimated to sit about 0.0007 % from a converged answer. At the first cut's 1e-4 the gain moves by 0.0062 %, which is more than allowed. The stage and gain benches therefore set reltol = 3e-5 in their decks, which leaves the gain 0.0011 % from the reference. reltol = 5e-5 also meets the bound, with 0.0016 % to spare, and would save about a fifth of the CPU time. Device bypass and a 500 ps maximum step are faster but move the gain by more than the reference's margin allows, and trtol cannot be traded for reltol. On the gain bench the trapezoidal rule gives the reference's answer even at 5e-5, but on the stage bench, which runs with a 500 ps maximum step, it moves residues by up to 0.07 mV (below). KLU changes no figure by more than 0.0001 %.

The stage bench was run in the same way at tt from the deck that ``signoff sim signoff/enkstage.toml stage --corner tt`` wrote on commit d2a954b (post-processed by ``tclsh scripts/residue.tcl stage.dat``).

.. list-table::
   :header-rows: 1

   * - Options
     - residue_err_mv
     - Largest residue change (mV)
     - power_mw
     - min_gap_ns
     - CPU (s)
   * - reltol=1e-4 (the first cut)
     - 0.5373
     - reference for the change
     - 1.0899
     - 0.4091
     - 1263
   * - reltol=3e-5 klu (commit 10d4b05 onwards)
     - 0.5507
     - 0.015 (levels 0, 1, 8 and 9)
     - 1.0901
     - 0.4080
     - 1353
   * - reltol=5e-5 klu method=trap
     - 0.6061
     - 0.070 (level 0) against the gear run at 3e-5
     - 1.0908
     - 0.4085
     - 873

Trapezoidal integration, rerun
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trapezoidal rule was run again once the fine core was drawn and extracted, on scratch copies of the stage run of the CI rehearsal of commit 3647427 and of the stage and gain runs of commit 4ac8560 (boost circuits shared), each with only its ``.option`` line changed. On the gain bench at tt without mismatch (commit 4ac8560) the reference at reltol = 1e-5 with the tight abstol, vntol and chgtol gives gain_err_pct = −0.04100. Gear at 3e-5 gives −0.03988 (+0.0011 %), the trapezoidal rule at 5e-5 gives −0.04147 (−0.0005 %) in 100 s of CPU, and the same with a 500 ps maximum step −0.03949 (+0.0015 %) in 101 s, so the longer step saves nothing. No residue moves by more than 0.005 mV. On the stage bench at tt the trapezoidal rule at 5e-5 moves no residue by more than 0.03 mV input-referred against gear at 3e-5, on both commits (largest at levels 0 and 8, ±780 and ±676 mV), and at 3e-5 by no more than 0.02 mV. At 1e-4, on commit 4ac8560, no residue moves by more than 0.01 mV, in 713 s of CPU against 948 s at 5e-5. Every level is converted, and residue_err_mv reads 0.395 (1e-4) and 0.415 (5e-5) against 0.394 mV with gear. The stage, stage30 and limits benches therefore run with the trapezoidal rule at reltol = 1e-4. The gain bench cannot: at 1e-4 its gain moves by +0.0069 % from the reference (−0.03413 %), so it runs at 5e-5.

The earlier stage run with the trapezoidal rule, on commit d2a954b, moved level 0 by 0.07 mV. That deck had the schematic fine core and separate boost circuits; it was not rerun, so the cause of the difference is not known.

A stage run at reltol = 1e-5 with abstol = 1e-13, vntol = 1e-7 and chgtol = 1e-16 (KLU) was stopped unfinished after 115 minutes of CPU, so the stage's own distance from a converged answer is not shown yet. The gain bench's survey stands in for it. Every level is converted in each run above. Between 1e-4 and 3e-5 every residue moves by at most 0.015 mV input-referred and the largest one (level 1, −780 mV) by 0.013 mV, within the 0.05 mV bound. ``make corners CORNERS=tt JOBS=1`` on commit fa228a9, which runs the committed bench through signoff, printed the same figures as the 3e-5 run to the last digit (residue_err_mv = 0.55066) in 1472 s of CPU.

Noise estimate
--------------

The noise bench holds the fine MDAC in phi2b at an operating point and adds the sampled kT/C of C1F and C2F to the output noise from ``.noise``, referred to the input by the stage gain of 2. A boot switch holds no boost at an operating point, so each closed one (the flip switches and the next stage's vf switches) is its 24 µm pass device with the gate at vdd + 0.9 V, as in the stability bench. The sampled input is an AC source in series with each bottom plate of C1F and C2F, and the bench prints the closed-loop gain from it at 100 kHz (``noise_gain_from_input``), which must be 2. KLU refuses ``.noise``, so the deck selects the sparse solver.

``signoff sim signoff/enkstage.toml noise --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 2`` on commit ccc6b50 gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - noise_gain_from_input
     - Opamp and switches (mV)
     - kT/C (mV)
     - noise_mv
   * - tt
     - 1.993
     - 0.149
     - 0.064
     - 0.163
   * - ss_hot
     - 1.990
     - 0.176
     - 0.074
     - 0.191
   * - ss_cold
     - 1.994
     - 0.132
     - 0.057
     - 0.144
   * - ff_hot
     - 1.985
     - 1.729
     - 0.074
     - 1.730
   * - ff_cold
     - 1.993
     - 0.140
     - 0.057
     - 0.151

The 10.3 mV that the first cut read at ss_cold came from the unboosted switches. The ff_hot figure is the bench's own: the summing nodes hold their DC level through a reset device at 10 pA, and at 125 C and ff the leakage on those nodes moves that path's corner into the band, so the closed-loop gain is 1.48 at 1 kHz and 0.22 at 100 Hz (a scratch copy of the ff_hot run). Below a few kHz the loop is then open, and the output density reaches 123 µV/√Hz at 1 kHz, against 7.4 µV/√Hz at 10 kHz, which makes up nearly all of the 1.73 mV. The stage resets its summing nodes every conversion, so the open loop below a few kHz belongs to the bench and not to the circuit, but the estimate still integrates from 1 kHz. The row is a stretch row and gates nothing.

Crossed corners
---------------

The locked corners pair slow devices with high passives and fast devices with low ones. ``make crossed`` runs the stage bench and the block benches once, outside CI, at nine corners that cross them (scripts/crossed.tcl writes a configuration on top of signoff/enkstage.toml and runs each bench at each corner on its nominal sample). The table comes from its run on commit 69bd778, whose circuits are those of the CI run of commit d14463c, with the extracted fine core. Its record is in doc/records. The supply is 1.71 V except at ff_high_rc and ff_high_rc_cold (1.89 V), and "low" and "high" name the resistor and capacitor corners. The run took 42 minutes with six runs at once, while other simulations shared the machine, and 12,634 s of CPU.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, temperature, passives
     - Residue error (mV) / levels missed
     - pm_coarse (deg)
     - Wake-up error, coarse / fine (mV)
     - Threshold error (mV)
     - gain_err_pct
   * - sf_cold
     - sf, -40 C
     - 1.46 / 0
     - 58.2
     - 17.9 / 11.3
     - 10.9
     - -0.462
   * - sf_hot
     - sf, 125 C
     - 0.44 / 0
     - 63.5
     - 10.7 / 35.6
     - 7.8
     - -0.070
   * - fs_cold
     - fs, -40 C
     - 0.77 / 0
     - 53.6
     - 10.3 / 55.6
     - 10.9
     - +0.457
   * - fs_hot
     - fs, 125 C
     - 0.64 / 0
     - 61.4
     - 32.5 / 30.9
     - 10.9
     - +0.144
   * - ff_lowv
     - ff, 125 C
     - 0.56 / 0
     - 60.1
     - 8.9 / 32.5
     - 7.8
     - +0.163
   * - ss_low_rc
     - ss, -40 C, low
     - 1.81 / 1
     - 61.4
     - 16.4 / 20.5
     - 14.1
     - -0.487
   * - ss_low_rc_hot
     - ss, 125 C, low
     - 0.47 / 0
     - 67.2
     - 19.5 / 38.1
     - 14.1
     - -0.066
   * - ff_high_rc
     - ff, 125 C, high
     - 1.66 / 1
     - 59.8
     - 10.6 / 30.8
     - 4.7
     - +0.431
   * - ff_high_rc_cold
     - ff, -40 C, high
     - 0.46 / 0
     - 51.8
     - 44.0 / 23.0
     - 7.8
     - +0.132

What failed there:

- The stage converts every level at seven of the nine corners. At ss_low_rc and ff_high_rc it misses one level, and the residue error is 1.81 and 1.66 mV. sf_cold reads 1.46 mV with every level converted. These corners lie beside the locked corners' misses (1.33 mV at ss_cold, 1.07 mV at ff_hot) with the passives crossed. No cause of their own was looked for.
- pm_coarse falls to 53.6 deg at fs_cold and 51.8 deg at ff_high_rc_cold. The loop's phase dips to about −137 deg near 60 MHz, between the A2 path's pole and its zero, and recovers through the crossover, so a lower crossover loses margin. Three changes to the coarse opamp raised it over 55 deg and were not kept, because each cost a locked row elsewhere (see the design failures).
- The wake-up errors of both opamps exceed 10 mV at every crossed corner except the coarse one at ff_lowv, as they do at the locked slow corners.
- The gain bench reads −0.49 to +0.46 %, against −0.61 % at ss_cold and +0.31 % at ff_hot in the same bench at the locked corners (nominal sample, commit 69bd778). The gain row applies at typical only.

The fine loop keeps 92 to 96 deg, the common-mode loops at least 51 deg, the fine summing node's residual stays under 0.012 mV, and the threshold error under 15 mV. The noise estimate (stretch) exceeds 0.35 mV at the hot crossed corners for the reason given under Noise estimate. The misses are listed in signoff/pending under the name crossed_corners, which no configuration has, so signoff leaves those rows to the project and CI prints them.

CPU time
--------

The first whole CI run (commit 80329e7, ``.ci/run`` in a fresh clone, 8 cores, eight ngspice runs at once) took 5196 s (87 minutes). Under that load each run took two to three times its CPU time on an idle core. The table gives the CPU time of one run of each bench at the corner shown, from ``/usr/bin/time``, before (commit d2a954b) and after (this commit) the changes below. The machine ran other jobs at the same time (load 8 to 20 on 8 cores), so each figure is good to about 10 %.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs per CI
     - CPU per run before (s)
     - CPU per run now (s)
     - CPU per CI now (min)
   * - stage (sequencer as transistors, 18 conversions), tt
     - 5 corners
     - 1263
     - 1353
     - 113
   * - stage30, tt
     - 1
     - not run
     - 1287
     - 21
   * - gain (stage_core, 3 conversions), tt
     - 30 samples
     - 110
     - 138 to 142
     - 70
   * - threshold (sub-ADC, 12 bisection steps), tt
     - 50
     - 10
     - 8
     - 7
   * - wakeup, ss_hot
     - 2
     - 103
     - 77
     - 3
   * - stability, tt
     - 5
     - 6
     - 5
     - 0.5
   * - noise, tt
     - 5
     - 1
     - 1
     - 0.1
   * - model (block runs, the stage with the extracted core, the model in Icarus)
     - 3 corners
     - 
     - 1832 (tt), 1737 (ss_hot), 2290 (ss_cold)
     - 98
   * - sndr (block runs with the 21-conversion sampling run, the model in Icarus), ss_hot and ss_cold
     - 2
     - 
     - 457 (ss_hot), 526 (ss_cold)
     - 16
   * - fault cs_unit_missing (sndr again at both corners)
     - 2
     - 
     - 325 (ss_hot), 448 (ss_cold)
     - 13

The model, sndr and fault figures are the user time of ``/usr/bin/time -v signoff sim signoff/enkstage.toml BENCH --corner C`` on commits d07d737 (model at tt and ss_hot) and b04af82 (model at ss_cold, sndr), which differ in one comment, and on a copy of commit d07d737 with the patch applied (fault), with the fine core extracted and three to eight other runs on the machine. In the model bench the stage run takes 95 % of the time and the block runs about 170 s. In the sndr bench the sampling run of 21 conversions takes about 250 s and the wakeup run about 110 s. The stage figures come from the scratch runs of the previous section. On commit d2a954b the stage bench took 21 minutes of CPU at tt, against the 33 minutes recorded with the first cut. The stage30, gain, threshold, wakeup, stability and noise figures come from ``signoff sim signoff/enkstage.toml BENCH --corner C`` (``--samples 2 -j 1`` for gain and threshold), with the old figures from the same command on a copy of the configuration without ``klu``.

Counting the later runs, CI needs about 290 CPU-minutes, against about 215 without them. On 2 cores with two runs at once that is about 145 minutes, over the 100-minute aim and the 120-minute limit. On 8 cores, with runs taking two to three times their CPU time under full load, it is about 75 to 110 minutes, set by the slow-corner stage runs, which start with the others and take about 45 minutes each. The aims are not met yet.

With the extracted fine core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once every bench simulates the extracted fine core, the stage runs cost more. In the whole CI rehearsal of commit 3647427 (8 cores, eight runs at once, each at about 100 % of a core) the five stage runs took 25 to 33 minutes each (tt 28, ss_hot 27, ss_cold 33, ff_hot 25, ff_cold 28), against 1353 s (23 minutes of CPU) for the schematic core at tt in the table above. CI then needs about 265 CPU-minutes before the model's runs are added, about 135 minutes on 2 cores, over the 120-minute limit. On this machine the rehearsal took 3071 s (51 minutes). Cutting the stage bench is the first item left open: the boot switches hold 39 % of its devices and most of the nodes that set the time step. The model bench's three stage runs, the sndr bench and the planted CS fault add about 125 CPU-minutes (table above), so CI needs about 390 CPU-minutes: about 195 minutes on 2 cores, and on 8 cores no less than the 30 to 40 minutes of one slow-corner stage run under load, about 50 minutes if the runs pack perfectly.

Shared boost circuits and the trapezoidal rule
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Commit 4ac8560 gives each group of boot switches that share their input and their clock one boost circuit (boot_switch3 for the three sampling plates of each MDAC side, boot_switch2 for the coarse reset and clamp pairs and the sub-ADC's pair), which takes 216 MOS devices out of the stage, from 1,559 to 1,343 in the stage bench. The switches that carry vc onto the halves of CS keep their own (see the design failures). The stage benches now run with the trapezoidal rule at reltol = 1e-4 and the gain bench at 5e-5. Two scratch runs of the stage bench at tt, started together on this machine while six to nine other runs shared its eight cores, took 1817 s of CPU for the deck of commit 3647427 (gear, 3e-5) and 948 s for the deck of commit 4ac8560 with the trapezoidal rule at 5e-5, 48 % less. At 1e-4 the stage took 713 s, under about the same load. The gain bench took 100 s against about 160 s.

The whole CI rehearsal of commit 4549e15
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``/usr/bin/time -v bash .ci/run`` in a fresh clone with an empty HOME, on this machine's 8 cores while up to ten other simulations shared them, took 4393 s of wall time and 14,204 s of user and 118 s of system time, 239 CPU-minutes in all, with every bench on the extracted fine core and the model's, sndr's and sequencer's benches included. On 2 cores that is at least 119 minutes, so CI is at the 120-minute limit there and over the 100-minute aim. The file times of the run folders give the wall time of each run under that load, about twice its CPU time. Run alone on a nearly idle machine afterwards, the stage bench at tt took 925 s of CPU and the gain bench's first mismatch sample 134 s, so its 30 samples take about 67 CPU-minutes, and the block runs of the model bench at ss_cold took 25 s (stability), 9 s (threshold), 89 s (wakeup) and 68 s (sampling). The stage-length runs (five stage, one stage30 and the model bench's three) take about 110 CPU-minutes, the gain bench about 67, the model's and sndr's block runs with the planted CS fault about 40, and the rest about 20. Cutting a further 40 CPU-minutes is the open item.

The whole CI run of commit d14463c
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``/usr/bin/time -v bash .ci/run`` in a fresh clone with an empty HOME, with no other work on this machine's 8 cores, took 3336 s of wall time and 19,046 s of user and 137 s of system time, 320 CPU-minutes, with the stage_fullscale bench added at ss_cold. On 2 cores that is at least 160 minutes, over the 120-minute limit. The file times of the run folders give each run's wall time, which here is close to its CPU time: the model bench 1241 to 1363 s a corner, stage_fullscale 1236 s, the stage bench 869 to 1096 s, stage30 945 s, sndr 516 and 624 s, and about 160 s a gain sample. The stage at tt took 978 s, near the 925 s it took alone after the rehearsal of commit 4549e15, so the 239 CPU-minutes that the same command measured for that rehearsal look low, and the CPU time of CI is further from its limit than recorded there. Cutting it is still open. The same command on commit f1deb28, whose benches are the same, took 3269 s of wall time and 18,899 s of user and 136 s of system time (317 CPU-minutes).

Where the time goes
~~~~~~~~~~~~~~~~~~~

In the stage bench at reltol = 1e-4, 75 % of the time went into loading the devices and 22 % into factoring and solving the matrix, over 26,441 time points of which 6,717 (25 %) were rejected, about four Newton iterations each. KLU cuts the matrix time per time point by three quarters, which pays for the tighter reltol (43,136 time points at 3e-5) and no more. The time points gather where the phases change: each conversion takes about 1,100, of which about 800 fall in the three phase changes (10 to 20 ps steps for 2 to 3 ns each), about 190 on the five clock edges that change no phase, and about 100 in the quiet parts, where the 500 ps maximum step holds. The gain bench shows the same pattern with a 100 ps maximum step, so a third of its time points are set by that step, and raising it to 500 ps moves the gain by 0.004 % (see above).

A third-difference estimate of the truncation error on every node of the gain bench (a scratch run at 1e-4 with every node saved) names no single node that sets the step. In the phi1 to phi2a change the most frequent were the bias cell's mirror_f, the coarse opamp's cms and tail2, the phase and enable nets and the kit buffers' inner nodes. In the later changes they were the boot switches' boot_bot, bot_reset and gate_low, the fine opamp's enables and dump node, and cs_connect_b.

The stage bench holds 1,559 MOS devices, the gain bench 1,234. The 32 boot switches hold 608 of them, 19 each, and most of their fast inner nodes. Every device bears on a figure: the bench's clock and phase buffers give real edges, the next stage's switches and capacitors are the load and hold the residue, and the comparators' outputs give D. The decks save only the vectors that the post-processor reads.

What was tried
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Change
     - Effect
     - Kept
   * - KLU (``klu`` in [spice] options, ``.option sparse`` in the noise bench, which KLU refuses)
     - 19 % less CPU on the gain bench, 25 % on the wakeup bench, no figure changed (stability and threshold identical, gain 0.0001 %)
     - yes
   * - reltol = 3e-5 in the stage and gain benches
     - required by the tolerance runs, 30 % more CPU than 1e-4 without KLU
     - yes
   * - ``quit`` at the end of the control blocks
     - no change, because ngspice notes that the simulation ran from the control section and runs the deck's ``.tran`` only once
     - yes
   * - device bypass, 500 ps maximum step in the gain bench, trtol
     - faster, but move the gain by more than 0.005 %
     - no
   * - ``itl4=40``
     - no change in iterations or time points, so every rejected time point is rejected on truncation error, not on Newton convergence
     - no
   * - trapezoidal integration
     - on the gain bench at 5e-5, 30 % less CPU and the gain within 0.0005 % of the reference; on the stage bench at 5e-5 on commit d2a954b, 35 % less CPU (873 s), but residues up to 0.07 mV from the gear run at 3e-5; on the decks of commits 3647427 and 4ac8560, residues within 0.03 mV of gear at 3e-5
     - yes, at 1e-4 in the stage benches and 5e-5 in the gain bench
   * - one boost circuit for the boot switches that share input and clock
     - 216 fewer MOS devices in the stage; the gain at tt moves by +0.005 %
     - yes, except on the two halves of CS (gain −0.16 %)
   * - reltol = 5e-5
     - 22 % less CPU on the gain bench, gain within 0.0034 % of the reference
     - no, the margin is small, and it would still leave CI over its aim

The boot switches held 39 % of the stage's MOS devices and many of the nodes that set the step in the phase changes. Commit 4ac8560 shares the boost circuit of switches with one input and one clock, and the trapezoidal rule is now kept (see Trapezoidal integration, rerun).
