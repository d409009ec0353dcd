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

## Stage offset with mismatch

`make mc SAMPLES=2 JOBS=1` on commit fa228a9 ran the stage at tt with mismatch. Both samples missed all 16 levels (residue_err_mv = 4.94 with seed 1 and 5.34 with seed 2), while the run without mismatch converted every level (0.55 mV). In both samples the residue sits above its ideal value on every level, by 2.4 to 3.2 mV on the first level and by 4.5 to 5.4 mV from the fourth level on, so it is a slowly settling offset and not a gain error. The same sign in both samples points at something common to the mismatch runs rather than a random offset. The cause has not been found yet, and no fix has been made. The residue post-processor counts such an offset as missed levels.
