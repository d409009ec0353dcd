# Design failures

Each entry is a failure met while the design was built, with its cause and the fix that the design now carries.

## Sequencer gaps shorter than one delay cell

The first sequencer made each phase from its window ANDed with copies delayed by one and two kit delay cells. The gap between one phase falling and the next rising then came out as two rising delays less one falling delay, 0.33 to 0.36 ns at typical in a transistor run of the synthesised netlist, which would fall under 0.3 ns at ff_cold. Each phase now rises when the previous window, delayed by two cells, has fallen, so every gap is one cell's falling delay (0.36 to 0.43 ns at typical).

## Kit delay cell faster at ss than at tt

The gap cell was first sky130_fd_sc_hd__dlygate4sd3_1, whose Liberty gives 0.35 ns at ff_cold and 0.94 ns at ss_cold. In ngspice with the kit's continuous models its falling delay came out at 0.38 ns at tt, 0.30 ns at ss_cold and 0.28 ns at ff_cold, so the gaps would have fallen under 0.3 ns at ff_cold. Each gap is now clkdlybuf4s50_1 followed by clkdlybuf4s15_1, which gave 0.42 ns at tt, 0.57 ns at ss_cold and 0.33 ns at ff_cold in the same runs.

## Boot switch: bottom plate of the boost capacitor driven below ground

At turn-on the boost capacitor dumped charge into the gate while its bottom plate floated, which drove that node and the pass gate to -0.43 V and put 2.3 V across one device at ff_cold. The bottom plate is now held low until a gate sense (a NAND of `on` and the low side of the gate) sees the gate rising.

## Boot switch: cascode and boost devices over 1.89 V at turn-off

The gate-discharge cascode saw 2.13 V because its low side was pulled down while the gate was still boosted, and the boost pair saw 2.05 to 2.27 V because the gate did not follow the boost capacitor down. The low side is now lifted to vdd while the switch is on, the discharge driver is slower so the gate falls first, and the boost reset is gradual. Logic-level nodes still overshoot 1.89 V by up to 0.17 V at ff on fast edges, which `make stress` will report.

## Comparator reference switches too slow

The comparator's reference transmission gates were first 0.5/1 um, 4.6 kohm at 0.5 V and 10 kohm at 1.3 V at ss_cold, so the threshold step had not settled at the strobe. This also hid a 5 % loss of the sampled input through the boot switch's feedthrough onto the top plate. The gates are now 2/4 um, and a trim unit sets the 1/8 step with that feedthrough included.

## Comparator undecided near its threshold at ss_cold

With the decision read 3 ns after the strobe, some bisection steps near the threshold were still undecided at ss_cold. The threshold bench now reads 5 ns after the strobe.

## Coarse opamp: CMFB tail starved

The L = 0.15 PMOS mirrors lost about a third of their current at 0.3 V across them, so the internal common-mode loop could not pull the second stage down and both outputs collapsed to ground at the operating point. The tail ratio is now 4:1 with a wider lvt sense pair.

## Coarse opamp: low gain and large output common-mode error

With the common-source stage at L = 0.15, A0 was 36 dB and the output common mode was off by up to 0.4 V. That stage and its reference moved to L = 0.2, the parallel input pair to lvt at L = 0.35, and the tail split was rebalanced.

## Coarse MDAC: output common mode drifting with the signal

The first output CMFB sensed with differential pairs, which steer fully at ±0.4 V per side and lose all gain, so the output common mode moved 0.36 V down. It now senses with two poly resistors.

## Coarse MDAC: 4 to 8 % gain error

About 10 to 12 fF of gate-drain overlap of the parallel input pair sat across C2C. Two cross-coupled 10 fF MIM capacitors now neutralise it. At 12 fF the loop was over-neutralised into local positive feedback.

## Stability benches open at a DC operating point

A boot switch holds no boost at a DC operating point, so C2 and the loads were open in the AC analysis and the loop gain read wrong. The stability benches model each closed boot switch by its pass device with the gate at the boosted level.

## Fine opamp: bias nodes kicked at turn-on

The tail switch sat under the reference device's source, so its 0.6 V step pulled the tail bias from 0.70 to 0.49 V with about 20 ns of recovery. The bias switches moved to the drain side and the bias nodes got MOS decoupling.

## Fine opamp: CMFB ratio and headroom

The CMFB mirror was first ×10 where ×20 was needed, and channel-length modulation then left the CMFB pairs at 64/36 at balance, so they saturated under ±0.15 V of swing and the output common mode dropped 60 to 80 mV. Half the load now comes from a cascoded replica and half from the CMFB.

## Fine MDAC: common-mode charge pumped into vcmi_f

With CS's bottom plate on vrefn in phi1 and phi2b and on the crossed vc in phi2a, each conversion pushed about 0.8 pC of common-mode charge into vcmi_f through CS's top-plate switch, 16 uA at 20 MS/s. In the first whole-stage run (gain bench, tt) vcmi_f rose from 1.2 V to 1.42 V and the fine summing nodes sat near 1.40 V in phi2b, far outside the opamp's input range, and the residue missed by 60 mV. CS is being split into halves on vrefp and vrefn, whose average is vc's common mode, and vcmi_f now comes from a buffer.

## Reset levels too slow after power-up

The first buffered bias had 20 pF and 10 pF on vcmi_c and vcmi_f behind 5-transistor followers with 20 uA tails, so at power-up they slewed at 1 V/us. In the first whole-stage run, with the clock starting 25 ns after the supply ramp, vcmi_c was still at 0.06 V in the third conversion, both summing nodes sat near ground, and vc stayed at zero. The decoupling is now 3.75 pF per level, which the buffers charge in about 0.2 us, and the stage bench holds rst_n low for the first 0.27 us, as a power-on reset would.

## Late CS top-plate switch

The CS top-plate switch was driven by a nor2_2 into about 0.4 pF of lvt gate and took about 1.5 ns to open, so CS kept following vc past the end of phi2a, through the coarse output's turn-off glitch, and took about 0.2 pC of common-mode charge per side. It is now driven from phi2ae through one inv_8, the same edge that opens the next stage's vc switches.

## Coarse clamps racing the vc sampling switches

With the next stage's input switches and CS's bottom-plate switches opening on phi2a, the coarse clamps (released by run_c, which falls with phi2a) pulled vc by about 0.25 V while those boot switches were still turning off. With the top plates already floating, the top-plate parasitics turned that step into a differential error of 4 to 7 mV on the held vc, and the gain bench read a stage gain error of -1.4 % at tt. Every switch that samples vc now opens on phi2ae, one gap before the clamps, with the top-plate switches opening first.

## Boot switches pulling vc as they turn off

Three boot switches per side have their in terminal on vc (CS's two halves and the next stage's input), and all open on phi2ae. In the first cell, boot_bot was reset to ground while M2, whose gate was the still-high switch gate, connected in to boot_bot, so each switch drew 55 to 145 fC from in. The coarse output fell from 1.06 V to 0.41 V within 0.3 ns, while the switches were still turning off, and the held samples of vc moved by several mV. Swapping in and out made it worse. M2 is now gated by a light tracking node that falls before boot_bot is reset, which cut the charge to 15 to 26 fC. Two devices of the cell now reach 2.06 and 2.14 V across drain and source at ff, which `make stress` must report.

## Coarse reset level sagging behind the bias buffer

Each coarse summing-node reset switch draws about 0.5 pC from vcmi_c as it closes. Behind the bias cell's buffer this averaged 10 uA at ss_cold, the reset level fell from 0.98 V to 0.79 V, the first stage's tail lost its headroom, and the output common mode ended phi2a at 0.83 V. A local 4 pF reservoir on vcmi_c in mdac_coarse brought the level to 0.86 V at ss_cold and the wake-up error there from 38 mV to 9.9 mV.

## Stability bench with an optimistic switch model

The coarse stability bench first modelled each closed boot switch by a pass device half as wide as the cell's own, which gave pm_coarse 57.0 deg at tt. With the cell's own 24 um pass device the margin is 54.8 deg, under the 55 deg limit.

## Threshold bench fixed at 27 C

The threshold bench kept the `.temp 27` and model lines of its standalone version, so in the first whole CI run 40 of its 50 runs were refused for running at the wrong temperature. The deck now takes its corner, temperature and cells from the run, and the row reads 14 to 20 mV at every corner.

## Noise bench: boot switches without boost

The noise bench closed the flip and next-stage boot switches by their `on` input at an operating point, where a boot switch holds no boost. At ss_cold their pass devices barely conducted, so the fine loop was nearly open and the estimate read 10.3 mV (0.22 mV at tt). Each closed boot switch is now its pass device with the gate at vdd + 0.9 V, as in the stability bench, and the bench prints the closed-loop gain from the sampled input, which must be 2. With that change `signoff sim signoff/enkstage.toml noise` read 0.163 mV at tt and 0.144 mV at ss_cold, with a gain of 1.985 to 1.994 at every corner.

## Fine summing node keeping the previous conversion at ss_cold

In the stage run at ss_cold (CI run of commit 80329e7) the fine output added 5 to 20 mV whose sign followed the previous level, and the residue error reached 67.5 mV. The fine summing-node reset switches and the CS top-plate switches were pfet_01v8_lvt with their bulk on vdda, about 810 ohm near 0.98 V at ss_cold, so a full-scale step on the bottom plates did not settle within phi1. The reset and CS connect switches now sit in one n-well tied to vcmi_f, which removes the body effect and leaves 0.48 V of overdrive at ss_cold, and the reset switches are twice as wide (40 um). With the new well but the old 20 um reset switches, the fine_reset bench still read 0.24 mV at ss_cold (settling time constant 1.25 ns). At 40 um it reads under 0.01 mV.

## Fine telescopic stack out of headroom at the hot corners

vcasn came from a diode over a poly resistor and vcmi_f from a ratio of vdda, so they moved apart over the corners: vcasn was 1.44 V at ss_hot in a scratch run of the fine_headroom deck, where the low-side cascode kept 15 mV over Vdsat with vf at 0.1 V per side, and the input pair went into triode at ff_cold. vcmi_f is now a replica of the input device over a 0.23 V tail level, and vcasn follows vcmi_f through replicas of the input device and the cascode. A first cut with a 0.27 V tail level and 0.2 V across the input device left the cascode 13 mV into triode at ss_hot with vf at 0.15 V per side, so both levels were lowered.

## Fine input pair short of gm at ss_hot

With the tail at 0.23 V instead of 0.25 to 0.40 V, the tail sink lost about 8 % of its current through its output conductance, and gm fell to 2.58 mS per side at ss_hot against 2.6 mS. The input pair is now 48 um wide, which gives 2.70 mS.

## Stability bench replica at ff_hot

The fine loop's summing nodes get their DC level through the reset switch, biased by a diode-connected replica at 10 pA. With the switch bulk at vcmi_f, an lvt device at ff_hot carries more than 10 pA with its gate at its source, so the replica settled with almost no voltage across it, the reset switch conducted 31 uS, and the fine loop gain read 22.8 dB at 100 kHz against 44.4 dB with the bulk at vdda. A servo now holds the replica's gate 0.5 V above its drain, so the replica stays saturated and the switch opens the loop below 1 kHz.

## CS top-plate switches opening later than the next stage's

The CS top-plate switches first moved into the vcmi_f well with the other summing-node switches. Without body effect they opened at a higher gate voltage, about 30 to 50 ps later than the next stage's top-plate switches, which keep their bulk on vdda. The boot switches that sample vc start to pull it about 150 ps before either top-plate switch opens (vc fell by 12 mV and its common mode by 170 mV at tt in a scratch copy of the gain bench), so CS held a smaller vc than the next stage, and the gain bench read +0.116 % at tt against +0.067 % with the bulk back on vdda. The CS top-plate switches keep their vdda bulk, at 370 ohm at ss_cold, which still settles CS within phi2a.

## Coarse bias nodes slow after power-up

In the stage runs the first two measured conversions after reset carried coarse errors of 3 to 9 % at tt and about 45 % at ss_cold. A power-up run of stage_core with bench phases (ramped supplies, 0.27 us of reset, seven conversions) showed the cause. The decoupling capacitors of ota_coarse sat on the rail that put each bias node on the weak side of its diode at power-up. ib (1 pF to vdda) was lifted to vdda by the ramp and then discharged by the 10 uA sink, vbn (2 pF to vss) was charged by 10 uA from ground after that, and vxref (2 pF to vdda) then fell at 10 uA from vdda. The chain took about 450 ns at tt, so vxref was still at 1.41 V against 0.77 V when the first conversion began, and xp and xn started far from their operating point. Each capacitor now sits on the other rail, so that the diode of each node (MREF, MBN, MXR) drives it to its level at power-up. In the same run after the change, every bias node of ota_coarse was within 12 mV of its level in the seventh conversion when the first conversion began. With the later changes to the x path as well, a ten-conversion power-up run at ss_cold repeated the levels +-780 mV in the third and fourth and again in the seventh and eighth conversions, and their coarse errors agreed within 0.1 % (-2.7 % and -3.4 %, then -2.6 % and -3.5 %). The stage bench at ss_cold read -2.2 % and -2.6 % for its first two measured levels, which were 45 % short before.

## Coarse reset level slewing behind its buffer

The same power-up run showed vcmi_c rising by only about 0.1 V per conversion (0.63 V at the first conversion at tt, 0.54 V at ss_cold, and still 0.86 V at ss_cold in the seventh). The five-transistor follower could source at most its 20 uA tail, and the two reset boot switches take about 1 pC from vcmi_c each time they close, about as much as the tail delivers in a period. The buffer is now two-stage. A 10 uA input pair drives a PMOS output device, a 40 uA sink sets the second pole, and 1.8 pF of Miller capacitance compensates it into the 8 pF that vcmi_c carries. In a block run with two reset switches at 30 MS/s and 15 uA more of load, the mean of vcmi_c stayed within 1.3 mV of vcmi_ref at ss_cold, tt and ff_hot, and the phase margin of the loop was 62 to 64 deg at the four extreme corners.

## Coarse wake-up at ss_hot

With vcmi_c and ib_c from the bias cell, the wakeup bench still read 35.4 mV at ss_hot. The en step lifts vdds from about 1.2 V to 1.69 V, which kicks xp and xn through the gate capacitance of A3, and the 4 um x clamps had not brought them back to vxref when run rose 1 ns later. A3 then started weak, and the output common mode dipped and rang for about 10 ns. The x clamps are now 12 um wide. The wakeup bench then read 4.2 mV at ss_hot, but 23.1 mV at ss_cold (5.9 mV before), and the row is not met there. At ss_cold the output common mode ends phi2a at 0.872 V with the full-scale residue of that bench, 28 mV under vcm, while the clamps hold it at vcm. The x common-mode pair (lvt, 4/0.5 at 5 uA) is fully steered by the x swing that the full-scale residue needs, so it holds roughly the lower of xp and xn at vxref rather than their mean. The common mode of x then rises, A3 delivers less current, and the output common mode falls. That pair is now 4/1 (and its reference 8/1), in strong inversion like A3, so that its summed current follows the square law of A3 and it holds A3's total current under the x swing. The wakeup bench then read 6.8 mV at ss_cold, with the output common mode ending phi2a at 0.905 V. At ss_hot it read 24.6 mV, and the row is still not met there. The common mode ends phi2a at 0.940 V at ss_hot because the output CMFB (about 20 dB of loop gain) leaves a static offset between A3 and the A1 tail, 0.963 V at the operating point of the stability bench (0.924 V at tt, 0.890 V at ff_cold). A wider A1 tail (MT2 W 120) moved it by only 19 mV and took the margin of the output common-mode loop at ff_cold to 44 deg.

## Coarse phase margin traded against settling

Before the x common-mode pair moved to strong inversion, pm_coarse was 52.2 deg at ff_cold and 52.9 deg at ss_cold (56.3 deg at tt). With 100 pF on xp and xn in a copy of the stability bench, which leaves only the A1 path near the crossover, the loop has 97 to 99 deg at 76 to 83 MHz, so the x path costs the margin, because its zero sits near the crossover. Three ways of lowering that zero were run and none is kept:
- 50 fF MIM on xp and xn gave 58.6 to 69 deg at the five corners, but the gain bench then read the coarse residue of the +150 mV level 2.1 % short at tt and 10 % short at ss_cold, against 0.3 % and 0.6 % without the capacitors.
- A2 at L = 1.5 um (from 0.5 um) gave 59 to 64 deg, but the wakeup bench's full-scale residue ended phi2a 7.5 % high at ss_cold.
- A3 at L = 0.35 um and W = 105 um (with MXR scaled) gave 67 to 77 deg and needed a smaller x swing, but the full-scale residue ended 11 % high at ss_cold and 6 % high at ss_hot.

In the first and third cases the output common mode fell to 0.82 to 0.83 V during phi2a at ss_cold and A1 on the low side reached triode with vcn near 0.38 V. In the third, the summing nodes still held 34 mV of difference at the end of phi2a while vc stood 11 % high. A resistive x common-mode sense on the third variant (500 kohm and 20 fF per side) removed that fall but left the output common mode at 0.936 V at ss_cold and 1.013 V at ss_hot, probably because the total current of A3 grows with the square of the x swing and the output CMFB has only about 20 dB of loop gain. With the 4/1 x common-mode pair the margin is 55.8 deg at ff_cold and 57.5 to 64.4 deg at the other corners, without any of these changes. 25 fF MIM on xp and xn on top of it gave 59 deg at ff_cold, but the gain bench then read the +150 mV level 7.1 % short at ss_cold (0.4 % without), so the capacitors were left out.

## Fine array: top-plate wiring beside the bottom-plate tracks

The first drawn array ran each top-plate strap on metal4 in the channel beside the next column's bottom-plate tracks, split the CS columns by rows, and collected the bottom plates on buses just above the summing-node bars. In the extracted core the wiring added about 1.5 fF from the CS bottom plates to the summing nodes against 1 pF, and the ratio bench read a stage gain error of -0.18 % at tt against -0.005 % for the schematic. The array now has twelve columns of four units, each column one top-plate net, with its strap on metal5 over its own units. The bottom-plate buses sit above the array and the summing-node bars below it, and a grounded metal2 shield runs beside each column's tracks. The same bench reads +0.02 to +0.04 % over the five corners.

## Fine array: edge rows against inner rows

With C2F on the rows beside the dummies and C1F on the inner rows, the extracted C1F/C2F ratio came out 0.05 % high at tt. Each column pair now gives every capacitor as many units beside the dummies as inside.

## Ratio bench: steps taken from different levels

The ratio bench first stepped each bottom-plate pair in turn without stepping back, so each step started from another summing-node level. The opamp's input capacitance and the switch junctions change with that level, and the ratio read +0.02 % at tt but -0.12 % at ss_cold. Each pair now steps up and back before the next, so every step starts from the same voltages, and the five corners agree within 0.01 %.

## Resistor implant missing from the GDS

The layout script first ran Magic's DRC and then wrote the GDS. The DRC leaves its own output style selected, which has no resistor implant, so the extracted core held a res_generic_po where the schematic has a res_high_po and LVS failed. The script now writes the GDS and leaves DRC to the sign-off.

## Fine core: the halves of each pair wired side by side

In the first extracted core the summing-node bars ran 0.5 um apart for 200 um, and each row put the tracks of vfp and vfn, or of the pair's inner nodes, next to each other. The extraction gave 21 fF from sum_p to sum_n and 28 fF from vfp to vfn, and the fine loop's unity-gain frequency at tt fell from 113 MHz (schematic) to 99 MHz in the stability bench. The bars are now 2 um apart with a grounded line under each, a grounded trunk runs between the halves of each pair, and the rows put the two halves' tracks at opposite ends. The couplings fell to 7 fF and under 3 fF, and the frequency to 103 MHz at tt and 76 MHz at ss_hot (84 MHz on the schematic).

## Fine opamp wake-up after the tail level moved

With the tail at 0.23 V, the wakeup bench read 10.3 mV at ss_cold (limit 10 mV) on commit 7ec6321. The output common mode rose to 0.90 V 5 ns after en and then sagged by 27 mV while vbn recovered from its turn-on kick, because the dummy MD0 had been sized for the old tail swing of about 0.37 V. MD0 now is 72 um wide instead of 75 um, which gives 5.8 mV at ss_cold and 7.4 mV at ss_hot. The wake-up error moves by about 1.5 mV per micrometre of MD0, with opposite signs at the two corners, so the margin is small.

## Boot switch: device voltages over 1.89 V at the fast corners

`make stress` runs one boot switch in its sampling place, fed through 50 ohm with ±1.0 V differential inputs, and prints every device's peak voltages. At ff_cold two devices reach 2.10 V (M14) and 2.08 V (M9) across drain and source at turn-off, and at ff_hot 2.07 V (M9). Another 40 or so device voltages, most of them on the logic-level nodes, reach 1.91 to 1.98 V on the fast edges of the switch's own drive, because the kit buffer's output overshoots the 1.89 V supply. Gate-to-bulk without a channel stays at 1.89 V at most. This is not fixed yet: the cell's turn-off sequence must keep M9 and M14 under 1.89 V, and the logic nodes need slower edges or a clamp.

## Stage offset with mismatch

`make mc SAMPLES=2 JOBS=1` on commit fa228a9 ran the stage at tt with mismatch. Both samples missed all 16 levels (residue_err_mv = 4.94 with seed 1 and 5.34 with seed 2), while the run without mismatch converted every level (0.55 mV). In both samples the residue sits above its ideal value on every level, by 2.4 to 3.2 mV on the first level and by 4.5 to 5.4 mV from the fourth level on, so it is a slowly settling offset and not a gain error. The same sign in both samples points at something common to the mismatch runs rather than a random offset. The cause has not been found yet, and no fix has been made. The residue post-processor counts such an offset as missed levels.

`make mc SAMPLES=10 JOBS=6`, run after the CI rehearsal of commit 4549e15 on the same circuit (doc/records/mc.md), repeats this over ten samples. Each sample's residue sits off its ideal value by a nearly constant amount on every level, input-referred from -7.1 mV to +6.3 mV (seven samples below, three above), while the nominal run meets 0.78 mV. With both signs it is a random offset, not a shifted mean. Its size fits the fine opamp's input offset, which the fine path passes to its output with a gain of about 3 and no cancellation, so it is an offset of the whole stage rather than a residue error that varies with the level. No row judges it, and no fix has been made.

## Fine core: a clock wired beside one half of each pair

In the whole CI rehearsal of the first drawn core, every level at every corner missed, with the fine output about 5 mV off in the same direction at each level (tt stage bench: residue_err_mv 2.71, wrong_levels 16). The extraction showed 3.0 fF from the opamp's tail enable en to sum_p against 0.24 fF to sum_n, and 3.3 fF from en to vfp against 0.25 fF to vfn. The rows ordered their tracks with the p half of each pair at one end and the n half at the other, so the p half sat beside the enable's track over the whole row. Each pair's two tracks now run side by side between grounded tracks, nearest the row, and the en couplings to sum_p and sum_n are 0.16 fF each. The gain bench at tt (nominal sample, extracted core) then read residue errors of 0.01 and 0.12 mV at ±150 mV, against 2.40 and 2.26 mV before.

## Shared boost circuit on the two halves of CS

To cut the stage's device count, each group of boot switches that share their input and their clock now shares one boost circuit (boot_switch2 and boot_switch3, with the boost capacitor and the charge path scaled with the number of pass devices). The gain bench at tt without mismatch was run with each group shared on its own. Sharing the coarse and fine sampling switches, the coarse reset and clamp switches and the sub-ADC's sampling switches moved the gain error by at most 0.002 %, but sharing the two switches that carry vc onto the halves of CS moved it from -0.045 % to -0.201 %. The halves part in phi2b, one to the summing node and one to a reference, and with one gate between them each half's plate couples to the other through the pass devices' overlap capacitance. Those four switches keep a boost circuit each.

## Residue at ss_cold: CS and the next stage hold different values of vc

The stage bench read 1.40 mV at ss_cold in the CI rehearsal of commit 3647427, with every residue about 0.45 % small. The gain bench at ss_cold without mismatch (working tree of this session, boot circuits shared) reads -0.62 %, so a scratch copy of that run saved the fine core's nodes. At +150 mV the coarse output rings: vc overshoots to 451 mV 8 ns into phi2a, falls back to 261 mV and is still rising through 300 mV at 9 mV/ns when phi2ae falls (at tt it overshoots to 398 mV and creeps in at 2 mV/ns). CS then holds 301.0 mV while the next stage's capacitors hold 299.2 mV, and the fine path removes the value that CS holds, so the residue is 1.9 mV low. The two samples are taken on one edge, but CS (1 pF behind a top-plate switch to vcmi_f, about 1.28 V at ss_cold) and the next stage's vc pair (0.81 pF behind the same switch to 0.98 V) lag vc by time constants that differ by about 0.2 ns at ss_cold and by about -0.15 ns at tt, where CS holds 0.3 mV less. At 20 ps of skew and 4 mV/ns the plan allowed 0.04 mV. Two mends are open: a coarse loop that has settled when phi2ae falls (its large-signal step overshoots by 33 % at tt and 50 % at ss_cold, although the stability bench gives 56 to 64 deg), and sampling networks whose time constants track over the corners. Neither is made yet.

The same runs show vcmi_f falling by about 75 mV per conversion over the gain bench's three conversions at tt and at ss_cold (1.245, 1.171 and 1.097 V at the three sampling instants at tt), so the fine summing node's reset level has not reached its periodic state in that bench.

## Boot switch stress in the shared cells

`make stress` now runs boot_switch3, boot_switch2 and boot_switch in turn, each in the sampling place, the shared cells with their extra plates on the summing node. In this session's working tree the shared cells keep the single cell's overstress: M14 reaches 2.07 V across drain and source at ff_cold in boot_switch3 and boot_switch2 (2.10 V in boot_switch), and M9 1.93 V and 1.97 V (2.08 V in boot_switch). M10 in boot_switch3 reaches 1.99 V. The logic-level nodes reach 1.90 to 1.95 V as before. Nothing is mended yet.

## Fine opamp wake-up with the drawn core

With the extracted core, `signoff sim signoff/enkstage.toml wakeup --corner ss_hot,ss_cold` on commit d6fcb7c read wakeup_fine 35.4 mV at ss_hot and 18.3 mV at ss_cold, and 7.0 and 6.1 mV with `--schematic`. The same bench through `make crossed` read 11 to 55 mV at the nine crossed corners. This is not fixed yet.

Probing the bias nodes of a copy of the deck (the fine half alone, run on the extracted netlist) showed that the schematic meets the row by a balance of large, slow disturbances rather than by settling:
- Before en, S5 ties vcmfb to vload while M15 draws its diode current through it, which lifts vload about 0.1 V above its operating level (0.83 V against 0.74 V at ss_hot).
- At en, the load devices (M7A to M8B) leave triode and kick vload and vcmfb down by 53 mV (62 mV on the schematic), and the tail device M0 with the dummy MD0 leaves vbn 42 mV low. Each recovers with a time constant of 10 to 20 ns, set by a 10 uA diode against 1 to 1.5 pF of gates.
- dump starts near 1.4 V and takes 5 to 8 ns to fall to about 0.75 V.
- The output common mode ends phi2b at 0.887 V at ss_hot and 0.866 V at ss_cold on the schematic, against 0.906 V at the operating point of the stability deck at ss_hot. The output must travel 13 to 34 mV from the clamp level after run while the CMFB, with a loop time constant of about 3 ns, follows the slow bias nodes.

The output common mode passes within 10 mV of its final value near 3 ns after en because these terms cross there. The drawn core upsets the crossing through its wiring. The extraction couples ib to dump (22.5 fF), vcasp (11.6 fF) and vbn (11.5 fF) along adjacent metal2 tracks of the bias row, vbn to vcasn (26.6 fF), and en, enb, runb and run to vbn and vcmfb (3.8 to 5.5 fF each). ib falls by 22 mV within 3 ns of en while dump slews, where it stays within 0.5 mV on the schematic. Without any wiring capacitance the copy read 8.0 mV at ss_hot. Keeping only the wiring capacitance of the four enable nets gave 24.1 mV, and keeping only that of the bias nets gave 33.5 mV.

These partial mends were run on the same copy and made the figure worse or moved it only a little, because each one removes one term of the balance:

| Change in the copy | ss_hot (mV) | ss_cold (mV) |
|---|---|---|
| None | 35.9 | 17.8 |
| Every coupling of ib moved to ground, as a shield would | 29.8 | 13.5 |
| Couplings of all six bias nets moved to ground | 39.5 | 18.4 |
| vbn and vload branches at four times the current | 24.2 | 16.6 |
| 3 pF on vbn | 88.3 | not run |
| S5 removed, M15 fed from a switched 10.4 um sink while the opamp is off | 112.0 | 101.5 |

A combination that removes the terms instead of balancing them read 3.0 mV at ss_hot and 8.7 mV at ss_cold in the copy. vload comes from a 1/10 copy of one opamp half (tail device on vbn, input device at vcmi_f, both cascodes, both switches held on, and the two load devices, one at vload and one at vpre), connected as a diode through its output. vpre is a copy of M15 at the CMFB tails' current, so it is the level that vcmfb takes with the sense pairs balanced. S5 ties vcmfb to vpre instead of vload, a switched 12 um sink gives M15 its own current while the opamp is off, and vbn, vload and vpre get short-channel MOS decoupling of 2400, 1200 and 500 um² (L = 2 um, because L = 10 um decoupling does not act within the sub-nanosecond kick). MB9, MB10 and MB11 go. With this change the copy read 2.1, 8.7 and 2.0 mV at tt, ff_hot and ff_cold (31.1, 33.6 and 27.3 mV without it), and a copy of the stability deck on the same netlist kept pm_fine at 92 to 95 deg and pm_cmfb_fine at 49.0 to 53.9 deg. The hot crossed corners read 2 to 5 mV, but sf_cold, fs_cold and ss_low_rc still read 12 to 21 mV. At fs_cold the output clamps do not hold the outputs during the 1 ns between en and run (the common mode falls to 0.74 V within 0.5 ns of en), and dump slews as before. Output clamps (S3, S4) of twice the width on top of the change held the outputs until run and gave 3.9 mV at fs_cold, 8.9 mV at sf_cold, 6.7 mV at ss_low_rc and 3.5 mV at ss_cold, but 9.0 mV at ss_hot. There the output common mode ends phi2b 25 mV under vcm (17 mV at ss_cold) with vcmfb back at vpre, and with stronger clamps the walk to that level starts only at the slower run edge. With the opamp held on for 57 ns at ss_hot, the common mode moved only 3.4 mV between 3 and 57 ns after en, so 25 mV under vcm is where this opamp settles in the MDAC (the stability deck's operating point, with other summing-node levels, gives 0.906 V). The clamps release the outputs 17 to 25 mV away from that level, and this walk is what is left before the 3 ns figure holds with margin at every corner. The change would also cost an estimated 0.11 mW and 4100 um² and has not been drawn, and the decoupling of vload to vdda would be discharged by only 22 uA after power-up, which the stage bench would see. Ideal capacitors in place of the MOS decoupling gave 1.9 and 3.3 mV, and the same without MD0 gave 7.5 and 9.0 mV, so MD0 still matters but about 20 times less than before.

## Coarse output common-mode loop with a split cmc diode

To raise the output common-mode loop's gain for wakeup_coarse at ss_hot, MC2N (8/0.5, the diode on cmc) was split into a 4/0.5 diode and a 4/0.5 device on vbn that takes the other half of the balanced current, which doubles the gain at cmc and keeps cmc at the level of vbn at balance. `signoff sim signoff/enkstage.toml stability` then read pm_cmfb_coarse 22.0 deg at ff_cold and at most 41.3 deg at the other corners (49.0 deg at least before), because the pole at cmc, set by the diode against the gate of MT2, sits near the loop's crossover. The change was not kept. More gain in this loop needs the pole at cmc moved or compensated, not only a weaker diode.

## Sequencer: bias switches open after the next phase rises

The unit-delay sequencer bench (`tclsh scripts/seq_bench.tcl`) on the sequencer of commit d6fcb7c printed 37 failures of the check that no opamp is enabled outside its half: en_c was still high when phi2b rose, and en_f when phi1 rose, once in every conversion. The enable of each opamp came one gap after its phase fell, and the next phase rose one gap after the same edge, so the bias switches opened one OR-gate delay after the next phase had started. The order was set by gate delays alone. A first fix made phi2b and phi2be wait for en_c to fall, and phi1 and phi1e for en_f. The stage bench at ss_cold on that sequencer (commit 0626044) converted every level with a residue error of 1.39 mV, as before, but its largest phase gap grew from 0.67 to 1.07 ns, over the 1 ns that the architecture allows there. The phases are now as they were, and each bias enable follows a tap between the two cells of its window's second gap instead of the phase, so it closes before the phase rises and opens one clkdlybuf4s15_1 delay before the next phase rises. The bench then prints no failure of the sequencer's own checks, and the stage bench on that sequencer (commit 0da4612) converted every level at ss_cold with a residue error of 1.36 mV and gaps of 0.58 to 0.67 ns, and at ff_cold with 0.59 mV and gaps of 0.33 to 0.39 ns. That tap made the enables early, which the next entry but one describes, and the enables now follow their phases again with a release cell of their own.

## Sequencer gaps at the kit's slow library corner

`tclsh scripts/seq_flow.tcl` on commit 27fc05b reported phase gaps of 1.69 ns (phi1 to phi2a), 1.70 ns (phi2a to phi2b) and 1.38 ns (phi2b to phi1) from static timing at ss_n40C_1v60 with a 5 % late derate, and 0.43 to 0.51 ns at ff_n40C_1v95. The architecture allows at most 1 ns at ss_cold, where the stage bench of the CI rehearsal of commit 3647427 measured gaps of 0.56 to 0.67 ns at 1.71 V. The library is characterised at 1.60 V, and each phase leaves through a nor2b_1 and the flow's buf_2 port buffer, which there takes 0.72 ns to rise into the 50 fF load that the constraints give each output against 0.39 ns to fall. The flow does not size them up, because the outputs carry no clock budget. On the first fix of the enables (commit 4514e8c), ss_n40C_1v76 gave gaps 0.6 to 0.8 ns shorter than ss_n40C_1v60. No fix has been made. The gaps at 1.71 V need a library or a transistor run at that supply, and the phase gates may need a larger drive.

## Sequencer: early bias enables slowed the wake-up

The first mend of the bias-switch order took each enable from a tap in its window's delay chain, so en rose one short delay cell before its phase and run followed 1.2 to 1.3 ns after en at the slow corners, against 0.9 ns before. With the wakeup bench timed that way (scratch change, not kept), wakeup_coarse read 28.4 mV at ss_hot and 18.6 mV at ss_cold (6.5 mV with en on the phase), and wakeup_fine 27.8 and 33.5 mV. Each en now rises with its phase, and falls after one clkdlybuf4s15_1 behind the phase, a cell of its own (release_delay). The flow's timing (`tclsh scripts/seq_flow.tcl`) gives en_c 0.85 ns (slow) and 0.28 ns (fast) ahead of phi2b, and en_f 0.36 and 0.16 ns ahead of phi1. The same enable taken after the first cell of the next phase's gap opened en_f 24 ps after phi1 rose at the slow library corner. The wakeup bench at ss_hot and ss_cold then reads 24.9 and 6.5 mV (coarse) and 35.4 and 18.3 mV (fine), as before the mend.

## Model sampling run: the held input drifts over the first conversions

The first sampling block run of the stage model (benches/model_sampling.sp at tt, 13 conversions of 25 ns, the delay fitted after 5) left 0.44 mV rms in the fit and gave the held input 63 ps/V and 120 ps/V² of delay against level. Over the first dozen conversions the delay from the phi1e edge to the held input moved from −0.12 to −0.35 ns, and the summing-node switch's gate drive (reset_b) crossed half the supply 80 ps earlier from one conversion to the last. A run that started 145 ns later gave the same figures to four digits, so the drift follows the conversions rather than the time since the operating point. Run with 21 conversions and fitted after 13, the fit leaves 0.02 mV rms at tt and 0.007 mV at ss_hot, with under 6 ps/V of level dependence. The node that drifts has not been found. The sndr bench now fits after 13 conversions, and the stage bench, which measures after two warm-up conversions, may carry the same drift in its first levels.

## Coarse step: overshoot and a slow ring

In the wakeup bench at tt the coarse MDAC's 0.8 V step slews at 0.17 V/ns, overshoots to 0.899 V 7 ns after the clamp release and rings with a period of about 15 ns, so vc ends phi2a at 0.776 V, 3 % short. The stability bench gives the loop a 119 MHz crossover (1.34 ns), 59.7° of margin and 41.4 dB of gain, which as a single pole would leave vc within 0.9 % and still. The stage model therefore fits slewing, a second-order approach and a large-signal final value to this step (5.3 mV rms at tt) instead of using the crossover's time constant. The cause of the slow ring, which the loop's small-signal margin does not show, has not been found.

## vc taken by the next stage 0.1 ns before CS at ss_cold

The sndr bench's block run (benches/model_sampling.sp, commit d07d737) ramps vc at 30 mV/ns through zero at a phi2ae edge, rising in one conversion and falling in the next, and reads what CS and the next stage hold. At ss_cold CS holds vc as it was 17 ps after the edge and the next stage as it was 85 ps before it, so the two samples are 102 ps apart, against the 20 ps that the plan allows for R1. At ss_hot they are 5 ps apart, and at tt 39 ps (the model bench's run of four conversions). The cause has not been analysed. Each held value lags vc through its own boot switches and top-plate switch, so their on-resistances times capacitances may track apart with temperature. Every millivolt per nanosecond that vc still moves at the end of phi2a then costs 0.05 mV input-referred at ss_cold, and in the stage vc still moves at 4 to 10 mV/ns there (see the model agreement below), which accounts for the residue row's miss at ss_cold. Not fixed: the switches on the two sides of phi2ae must be matched in on-resistance times capacitance at ss_cold, or vc must settle before phi2ae falls.

## Model agreement at tt and ss_cold

The model bench (`signoff sim signoff/enkstage.toml model --corner C`, commit d07d737 at tt and ss_hot, b04af82 at ss_cold) met 0.3 mV at ss_hot with 0.189 mV and missed at tt with 0.546 mV and at ss_cold with 2.094 mV. The model's own residue errors stay within 0.11 mV at tt, while the transistors' reach −0.33 and +0.44 mV at ±0.78 V, with the sign of the input. Given the transistors' own vc, the fine output at tt differs from the fine path's equation (extracted ratios, loop gain, wakeup offset) by −0.06 to −0.80 mV for positive inputs and −0.24 to +1.0 mV for negative ones. A fit of that difference to an offset, a gain on vc and a share of the previous conversion's input (−0.9 mV per volt of vc and +0.6 mV per volt of the input before, in vf) leaves 0.12 mV input-referred, so the missing terms are a gain on vc between CS and the next stage and a memory of the conversion before. A block run of the fine MDAC alone over seven conversions with vc from a 300 ohm source gave the opposite sign for the gain on vc (+0.24 % of vc in vf) and made the agreement worse (1.19 mV at tt when replayed on the same stage record), so it was not kept: the term lies in how vc reaches CS and the next stage in the whole stage, not in the fine core. At ss_cold the transistors' error is −0.44 % of the residue, while the model's skew term has the opposite sign: the wakeup bench's coarse step falls at 10 mV/ns at the phi2ae edge, and the next stage takes vc 0.1 to 0.2 ns before CS, so the model puts the residue above its ideal value where the stage puts it below. A scratch copy of the gain bench (stage_core, levels ±150 mV, CS's plates and the phi2ae edge saved, commit 4901042) shows what happens in the stage. At ss_cold vc is still growing in magnitude at the phi2ae edge, at 9.8 mV/ns at +301 mV and 4.2 mV/ns at −301 mV, and the next stage holds 2.0 mV less than CS at +301 mV and 1.2 mV less in magnitude at −301 mV. That difference is the residue error, and the scratch run's gain error is −0.68 % (−0.045 % at tt, where the two holds differ by +0.51 and −0.18 mV). A second-order approach fitted to the scratch gain run's conversion to 0.3 V, which overshoots to 0.40 V at tt, left 59 to 88 mV rms, so that shape does not describe the coarse MDAC in the stage either, and it was not kept. So the coarse MDAC needs a block run in the stage's periodic steady state (several conversions with the bias cell and the sequencer's spacing) rather than one step from the operating point, and the residue row's miss at ss_cold comes from the vc skew of R1. Not fixed.

Attempt 1 (on a side branch, not kept in the product). The coarse step and the vc skew were replaced by held values measured in a new block run, benches/model_coarse.sp: stage_core with bench phases as in the gain bench, loaded by the next stage, over 10 conversions at levels that are not the stage bench's own (8 measured after 2 warm-up levels). The vc that CS holds (CS plates minus CS top plate) and the vc that the next stage holds are read midway between the fall of phi2ae and the rise of phi2be, and each is fitted against the ideal vc as gain, cubic term, share of the previous conversion's ideal vc and offset. In the block run the difference between the two holds fits within 0.023 mV rms at tt and 0.16 mV rms at ss_cold. At tt the next stage holds 1.0 mV more than CS at vc = +0.64 V and 1.0 mV less at −0.64 V, and at ss_cold 2.4 mV less at +0.64 V and 1.7 mV more at −0.64 V. `signoff sim signoff/enkstage.toml model --corner C -j 1` gave an agreement of 1.024 mV at tt (1204 s CPU, of which 263 s in the coarse block run) and 0.669 mV at ss_cold (1334 s CPU, 290 s in the coarse block run). At ss_cold the model's error now has the sign of the transistors' (−1.37 against −0.70 mV at +0.78 V, +1.73 against +1.33 mV at −0.78 V), and the worst levels are the two at ±0.78 V, whose ideal vc (±0.76 V) lies beyond the block run's largest level, so the cubic term is extrapolated there. At tt the block run's hold difference has the opposite sign to the stage's error (model +0.74 mV, transistors −0.28 mV at +0.78 V), so stage_core with bench phases does not hold vc as the stage with its sequencer does at tt. Replaying the same records with the next stage's terms set to CS's own gives model errors within 0.1 mV at every level, which shows that the whole tt error of the transistors (−0.35 to +0.40 mV) lies in how CS and the next stage hold vc, or in the fine path, and not in the coarse gain. Not met.

Attempt 2 (the same branch, not kept). The coarse block run's largest levels were moved from ±0.72 V to ±0.79 V, so that its ideal vc (±0.78 V) spans the stage bench's whole range and the cubic term is no longer extrapolated. The model bench's block runs were repeated on their own (`model::write_deck` and `model::simulate` on benches/model_coarse.sp with the header and cells of the attempt 1 run folders, 240 s CPU at tt and 243 s at ss_cold), and the model was replayed on the stage records of attempt 1, which the change does not touch. The agreement was 1.017 mV at tt and 0.708 mV at ss_cold. The levels at ±0.78 V now agree within 0.29 mV at ss_cold, but the levels at ±0.572 V to ±0.676 V differ by up to 0.71 mV, because the block run's coarse output at ss_cold is 4 to 5 mV further below its ideal value than the stage's (545.6 against 550.0 mV at vin = 0.676 V), and a cubic in the ideal vc leaves 2.8 mV rms of the held values. The stage's run_c rises 16.84 ns before phi2ae falls, while the bench phases give about 17.25 ns, so the two do not amplify over the same window either. Not met.

Attempt 3 (the same branch, replay only, not kept). The memory term was dropped from both held values (gain, cubic term and offset only), on the block runs and stage records of attempt 2. The agreement was 1.062 mV at tt and 0.682 mV at ss_cold, so the memory term is not what the model lacks. Not met, and not kept.

The three attempts show that a stage_core run with bench phases does not hold vc as the stage does: at tt its hold difference has the opposite sign to the stage's error, and at ss_cold its coarse output settles less far. The next step is a periodic coarse run driven by the sequencer's own phases and enables (or a copy of the stage deck that also saves CS's plates), so that the window from the clamp release to the phi2ae edge and the bias enables are those of the stage, with the CS and next-stage holds read as here.

With the wider block run of attempt 2, `signoff sim signoff/enkstage.toml model --corner ss_hot -j 1` gave 0.336 mV (1307 s CPU), where the coarse-step model had met the row with 0.189 mV, so the held-value model also misses at ss_hot. The sndr bench on the same commit gave 60.34 dB at ss_hot (596 s CPU) and 59.35 dB at ss_cold (712 s CPU), and 37.92 dB at ss_hot with tests/faults/cs_unit_missing.patch applied to a copy (754 s CPU).


## Matching the vc sampling lags of CS and the next stage

This trial was not kept: the changes below were made on a side branch and left out of the product after the stage bench read worse at tt and ff_cold.

The CS top-plate switches (SCRP, SCRN) were widened from 60 to 240 um so that CS's lag comes from its two boot switches rather than from a switch whose resistance follows vcmi_f. The next stage's top-plate switch was widened to match. A small deck holding only the two sampling networks (kit buffers on phi2ae, vc ramping through 300 mV) measured the difference of the held values at 9 mV/ns against 0 mV/ns, over the five corners and vcmi_f at 1.1 and 1.3 V. With the committed networks the next stage lagged CS by 198 ps at ss_cold, 52 ps at tt and 19 ps at ff_hot (vcmi_f at 1.25 V). With CS at 240 um and the next stage's 0.81 pF split into two halves of 0.405 pF, each behind its own boot switch with one shared 280 um top-plate switch, the difference stayed within -15 to +16 ps at every corner and both levels of vcmi_f.

That split failed in the gain bench. `signoff sim signoff/enkstage.toml gain --samples 0` on the working tree read -0.44 %, -0.35 % and -0.31 % at ss_cold, tt and ff_hot, where the committed design reads -0.04 % at tt. The spread over the corners had fallen from 0.58 to 0.13 points, but every level moved by about 1 mV. Copies of the gain deck with other next stages, all at tt with CS at 240 um, showed that the shift follows the capacitance behind each boot switch rather than the lag:

| Next stage vc network (per side) | Gain error at tt (%) |
|---|---|
| As committed: 0.81 pF, one boot switch, 60 um top switch | -0.007 |
| 0.81 pF, one boot switch, 280 um top switch | +0.222 |
| Two halves of 0.405 pF, 60 um top switch | -0.784 |
| Two halves of 0.405 pF, 280 um top switch | -0.350 |
| The same with a 16x top-switch inverter | -0.274 |
| Two halves of 0.5 pF, 280 um top switch | -0.184 |
| Two halves of 0.5 pF, 400 um top switch | -0.109 |
| Two halves of 0.5 pF, 240 um top switch to vcmi_f (CS copied exactly) | -0.074 |

The boot switch's channel charge lands on its bottom plate when it opens, and the held value moves by that charge over the capacitance behind the switch. CS carries 0.5 pF per boot switch, so the next stage must carry the same to see the same step. A real next stage already does, because its 0.5 pF pair, its 0.25 pF coarse MDAC and its comparators each sample through switches of their own (the wake-up bench loads the coarse opamp this way). The next stage now has that structure, with the pair behind one boot switch and its own top-plate switch, and the bench reads the pair. Its top-plate switch trades the slow corner against the fast one. At 200 um the gain bench read -0.032 % at ss_cold, -0.047 % at tt and +0.161 % at ff_hot, and at 160 um -0.131 % at ss_cold and +0.085 % at ff_hot, so 160 um was kept. The remaining spread of about 0.2 points has not been split into lag and charge injection.

Widening SCRP and SCRN raised the fine_ratio figure of `signoff run signoff/fine_core.toml` from 0.034 % to 0.069 % (limit 0.1 %), and wakeup at ss_hot read 24.9 mV coarse and 36.0 mV fine against 24.6 and 35.4 mV recorded before. That wake-up comparison has not been repeated on the parent commit.

The stage bench did not confirm the mend. `signoff sim signoff/enkstage.toml stage --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 5` on the trial's tree (CS switches at 240 um and the split next stage, not kept in the product) read residue_err_mv 0.80 at tt, 0.57 at ss_hot, 0.89 at ss_cold, 1.12 at ff_hot and 1.13 at ff_cold (0.39 mV at tt on commit 4ac8560, 1.40 mV at ss_cold and 1.16 mV at ff_hot on commit 3647427), with no wrong levels and 1.33 mW at tt. At tt, ss_hot and both fast corners the worst level is level 2 (52 mV, right after the two full-scale levels), and at ss_cold it is level 1 (-780 mV) and level 9 (-676 mV), so the error is not a plain gain error. Its cause has not been found.

## Full scale late in the sequence at ss_cold

The stage_fullscale bench converts twenty levels from reset and returns to ±790 mV in the 17th and 18th conversions. On commit 0625d3b, `signoff sim signoff/enkstage.toml stage_fullscale --corner ss_cold` read −1.77 and +1.83 mV there against 1 LSB (1.5625 mV), so two levels were not converted, where the stage bench's ±780 mV in its 3rd and 4th conversions read 1.33 mV. A copy of that deck that also saves vcp, vcn and CS's plates splits the error at +790 mV, output-referred: the next stage holds 1.6 mV less of vc than CS does 0.6 ns after phi2ae falls, and vf falls 1.9 mV short of 2·Vin − D·Vref less the vc that CS holds. The second part is about −0.24 % of the residue at every level, so the fine path carries a gain error of its own. vc overshoots to 912 mV, rings with a period of 12 to 15 ns and still moves 8 mV/ns at the phi2ae edge. The same copy shows why the position in the sequence matters: vcmi_f, which sets CS's top-plate level, starts the first conversion at 0.75 V and reaches its periodic value of 1.08 V only after about 400 ns, so the stage bench's early full-scale levels are sampled with CS's top plates nearer the next stage's level.

A ramp through both sampling networks (a copy of benches/model_sampling.sp with four conversions, vc ramping at 30 mV/ns through zero at each phi2ae edge) gave the next stage's sampling instant less CS's as −39, −12, −204, +39 and −20 ps at tt, ss_hot, ss_cold, ff_hot and ff_cold. CS's top plates reset to vcmi_f and the next stage's to 0.575·vdd, which the bias cell's operating point puts 105 mV apart at ss_cold (1.088 against 0.983 V) and 158 mV apart the other way at ff_hot. With the next stage's top plates moved to vcmi_f in that copy, the skew at ss_cold fell to −76 ps, so the level difference causes most of it: at ss_cold the lvt top-plate switches conduct close to their threshold, and their lag follows the level steeply. Narrowing or widening CS's top-plate switches at vcmi_f cannot match over the corners (at 36 µm the skew was −100 ps at ss_cold and +162 ps at ss_hot). A scratch copy of the gain bench (nominal sample, CS's plates saved, same commit) shows a second difference at ff_hot: at ±150 mV the next stage holds a magnitude of vc 1.66 and 1.30 mV larger than CS does, about 0.5 % of vc, of which the skew explains about 0.1 mV; its cause has not been found.

Attempt 1, not kept. CS's top plates reset to vcmi_c, which the bias cell holds at 0.575·vdda like the next stage's top plates, through a new fine_core port, drawn and netlisted at 60 µm, where `signoff run signoff/fine_core.toml` still passed. In the ramp copy the skew became +36, +38, +95, +3 and +25 ps with the top-plate switches at 60 µm and −2, −16, +26, −19 and −1 ps at 72 µm. Scratch copies of the stage run folders of commit 0625d3b, with the extracted core's netlist edited the same way, read at 60, 66 and 72 µm: stage_fullscale at ss_cold 1.35, 1.45 and 1.55 mV with no level missed, stage at ff_hot 1.30, 1.27 and 1.21 mV against 1.07 mV, at ff_cold 0.54 mV (60 µm) and 0.58 mV (72 µm) against 0.56 mV, and at tt 0.40 mV (60 µm) against 0.40 mV. The ff_hot errors moved by an offset of about −0.2 mV input-referred at every width, so the ff_hot residue, a listed miss, grew by more than a tenth. At ff_hot vcmi_c sits 158 mV above vcmi_f, so CS's top plates lift the fine summing node's common mode by about 50 mV when they join it in phi2b, and the fine_headroom deck (schematic) lost 40 mV of the input pair's margin over Vdsat there (103 to 61 mV). In the gain bench at ff_hot the offset stayed with vcmi_f forced by an ideal source, so it does not come from charge pumped into vcmi_f.

Attempt 2, not kept. The coarse opamp's large-signal response was taken apart in a step deck (the gain bench at ±790 mV, on commit 2b1eb99, whose circuit is the same). Four causes act together at ss_cold: en_c reaches the footer switch MS2 through a buf_2 and ramps over 1.5 ns, so the bias switches close after run has released the clamps; the output common mode then dips to 734 mV and the output CMFB cuts A1's tail to 40 to 100 µA for about 5 ns; vxref, restored through MXR at 10 µA into 2 pF, is still 35 mV high when run rises, so A3 starts weak; and the A2 path's zero sits near 0.6 of the crossover, so a 40 mV step from the operating point overshoots by 22 % while xn and xp wind up to 0.99 and 0.43 V. Twice the A2 current took pm_coarse to 54.2 deg at ss_cold and the x common-mode loop to 18 deg, and an ideal clamp of x to ±60 mV still left 3.6 mV/ns at phi2ae. The best buildable change, a local inverter driving MS2 and the vxref reference at 30 µA, halved the slope at phi2ae (6.0 and −4.3 mV/ns at ss_cold) and raised pm_coarse to 58.4 deg or more, but the stage read 1.28 mV at ss_cold and 0.58 mV at tt (0.40 mV before), and wakeup_coarse rose to 41.0 mV at ss_hot against 24.9 mV, because vxref fell 27 mV and A3 outgrew the output CMFB's range.

Attempt 3, not kept. Attempt 1 at 60 µm with the CS connect switches' bulk moved from vcmi_f to vdda, because at ff_hot CS's top plates at vcmi_c forward-bias those switches' junctions into the vcmi_f well by 0.16 V at 125 °C. The same scratch copies read 1.28 mV at ff_hot and 1.31 mV for stage_fullscale at ss_cold, so the junctions are not the cause of the offset, and the ff_hot residue still grew by more than a tenth.

The stage therefore still misses the function_fullscale row at ss_cold. Matching the top-plate levels is the mend that the ramp runs support, and it needs the fine path to take CS's top plates at vcmi_c without the common-mode step that costs the offset at ff_hot.

## Coarse phase margin at the fast cold crossed corners

`make crossed` on commit 69bd778 read pm_coarse 53.6 deg at fs_cold and 51.8 deg at ff_high_rc_cold, where the locked corners give 55.8 deg or more. The coarse loop's phase falls to about −137 deg near 60 MHz, between the pole and the zero that the A2 path (A2, x, A3) adds beside A1, and recovers to −126 and −128 deg at the crossover (123 and 119 MHz). High capacitors lower the crossover into that dip: ff_cold, with low ones, crosses at 134 MHz. Each attempt below was judged first by a scratch copy of the stability deck's coarse loop at five to nine corners and then by `signoff sim` on a worktree, against the figures of the CI run of commit d14463c.

Attempt 1, not kept. 25 fF across x (two 12.5 fF cap_mim_m3_1 units, anti-parallel), which lowers the A2 path's zero. Across x rather than 50 fF from each x node to vss, because the grounded version (pm_coarse 57.7 deg or more in the scratch deck) raised wakeup_coarse at ss_cold from 6.5 to 22.2 mV. The stability bench then read pm_coarse 59.2 deg or more at all fourteen corners, with the common-mode rows' worst figures unchanged, and wakeup_coarse read 21.3 mV at ss_hot and 1.0 mV at ss_cold. The stage bench read 0.64 mV at tt (0.40 mV before), 1.63 mV at ss_cold with one level missed (1.33 mV and none before), 0.96 mV at ff_hot, 0.25 mV at ss_hot and 0.58 mV at ff_cold. The crossover fell by about 10 % (119 to 107 MHz at tt), so vc is further from its final value at the phi2ae edge.

Attempt 2, not kept. 15 fF across x. The scratch deck read pm_coarse 55.7 deg at ff_high_rc_cold and more at tt, ss_cold, ff_cold and fs_cold, the only other corners it ran, with the crossover 7 % lower. The stage bench, run at tt and ss_cold only, read 0.53 mV at tt and 1.49 mV at ss_cold, no level missed.

Attempt 3, not kept. A3 at 78 µm (39 units of MREF) and A1's fixed tail share at 240 µA (MT1 at 48 µm), so that A1 and A3 carry 30 % more current and the crossover rises above the A2 path's zero instead. The stability bench read pm_coarse 57.5 deg or more and pm_cmfb_coarse 50.0 deg or more at all fourteen corners. The stage bench read 0.43 mV at tt, 1.28 mV at ss_cold, 1.07 mV at ff_hot, 0.31 mV at ss_hot and 0.57 mV at ff_cold, every level converted, at 1.33 mW at tt, and stage_fullscale at ss_cold read 1.73 mV with the same two levels missed (1.83 mV before). But the wake-up bench's output common mode ended 140 mV under vcm at ff_cold (wakeup_coarse 123.8 mV there, 30.3 mV at ss_cold), which suggests that the larger fixed share leaves the output CMFB too little of the tail to take back at the fast cold corner. That was not examined further. Scaling MT2 instead of MT1 (A3 at 72 µm, MT2 at 132 µm) took pm_cmfb_coarse to 43.0 deg at ff_cold in the scratch deck, since cmc then drives a larger gate.

The crossed-corner pm_coarse misses stay listed. A mend has to raise the crossover over the A2 path's zero without moving the tail current out of the output CMFB's range, which needs that loop's cmc pole moved first, as under the coarse output common-mode loop above.

## Stage misses at the crossed corners ss_low_rc and ff_high_rc

`make crossed` on commit 69bd778 ran the stage bench at nine corners outside the locked set. It missed one level of 16 at ss_low_rc (ss, 1.71 V, −40 C, low passives) and at ff_high_rc (ff, 1.89 V, 125 C, high passives), where the residue error was 1.81 and 1.66 mV, and read 1.46 mV at sf_cold with every level converted. These corners lie beside the locked ss_cold and ff_hot, whose residue misses are described above, but no run has yet split the crossed-corner errors into their parts, so their cause is not known. There is no fix yet, and the misses are listed in signoff/pending under crossed_corners.
