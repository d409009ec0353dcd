# enkstage

enkstage is the 1.5-bit first stage of a 10-bit, 20 MS/s pipelined ADC in SKY130, built on dual-path amplification. The amplify phase is split in two halves. In the first half (phi2a) a coarse MDAC settles a rough residue vc and leaves it on a capacitor CS. In the second half (phi2b) a fine MDAC subtracts vc through CS and drives only the small correction vf. The next stage samples vc at the end of phi2a and vf at the end of phi2b and adds their charge, so it receives vc + vf = 2·Vin − D·Vref. Each opamp is powered only in its own half. The input is 1.6 Vpp differential around 0.9 V, and the stage runs from 1.71 to 1.89 V over −40 to 125 °C.

```
                 +-------------+  vc, sampled on phi2ae
 vin --+--boot---| mdac_coarse |--+-------------------------------> next stage
       |         +-------------+  |  crossed, sampled on phi2ae
       |  boot   +-----------------------+
       +--switch-| fine_core             |--- vf, sampled on phi2be --> next stage
       |         | C1F C2F CS + ota_fine |
       |         +-----------------------+
       +--------| subadc: 2 x comparator |--- d_hi, d_lo, DAC selects
 clk4 ---> seq (SystemVerilog, kit cells) ---> phases, opamp enables, strobe
 ibias --> bias ---> both opamps, vcmi_c, vcmi_f
```

## Results

Every figure below comes from one run: the whole `.ci/run` of commit d14463c in a fresh clone with an empty HOME on 2026-12-21, which ran `signoff run` on signoff/enkstage.toml over the five locked corners and on signoff/fine_core.toml. The later commits change documents, pending reasons, the reason labels of the two full-scale rows and the `make crossed` target, none of which changes what CI simulates or judges. The whole `.ci/run` of commit f1deb28, run the same way, gave the same figures, and the datasheet comes from that run. The fine core is drawn (doc/fine_core_layout.png), and every transistor bench of that run simulated the netlist extracted from its layout, with the other blocks as schematics. Every residue and function figure loads the stage with the next stage described under Ports, its top plates at 0.575·vdd. Model rows come from the real-number stage model with its parameters from block runs at the same corner. A row that is not met stands in signoff/pending with its figure.

| Row | Limit | Result | View | Status |
|---|---|---|---|---|
| function_tt, levels of 16 not converted at tt | 0 | 0 | extracted core | met |
| function, every corner | 0 | 0 at every corner | extracted core | met |
| function_fullscale, levels of 16 not converted with ±790 mV after sixteen other conversions, ss_cold | 0 | 2 (+790 mV at 1.77 mV, −790 mV at 1.83 mV) | extracted core | not met |
| residue_fullscale, the same run, input-referred | ≤ 0.78 mV | 1.83 mV | extracted core | not met |
| residue, input-referred | ≤ 0.78 mV | 0.40 mV tt, 0.25 mV ss_hot, 1.33 mV ss_cold, 1.07 mV ff_hot, 0.56 mV ff_cold | extracted core | not met |
| gain_error, mean ± 3σ over 30 samples at tt | ±0.1 % | mean −0.033 %, σ 0.030 %, so −0.123 % at 3σ | extracted core | not met |
| threshold, worst over corners and 10 samples each | ≤ 80 mV | 23.4 mV (ff_cold) | schematic | met |
| pm_coarse | ≥ 55° | 59.7° tt, 62.8° ss_hot, 57.5° ss_cold, 64.4° ff_hot, 55.8° ff_cold | extracted core | met |
| pm_fine | ≥ 55° | 91.7° (ff_hot) to 94.7° | extracted core | met |
| pm_cmfb_coarse | ≥ 45° | 49.0° (ff_cold) to 65.7° | extracted core | met |
| pm_cmfb_fine | ≥ 45° | 49.9° (ff_cold) to 56.1° | extracted core | met |
| power at 20 MS/s, tt | ≤ 2.0 mW | 1.29 mW | extracted core | met |
| wakeup_coarse, 3 ns after en | ≤ 10 mV | 24.9 mV ss_hot; 6.5 mV at ss_cold in the wake-up bench, from rest | schematic | not met |
| wakeup_fine, 3 ns after en | ≤ 10 mV | 35.4 mV ss_hot, 18.3 mV ss_cold | extracted core | not met |
| model_agreement, model against transistors per level | ≤ 0.3 mV | 0.50 mV tt, 0.20 mV ss_hot, 2.12 mV ss_cold | model and extracted core | not met |
| sndr, near Nyquist, 10-bit pipeline | ≥ 57 dB | 60.6 dB ss_hot, 61.0 dB ss_cold | model | met |
| seq_bench, failed checks | 0 | 0 | synthesised netlist, unit delays | met |
| seq_reset, outputs unknown after reset | 0 | 0 | synthesised netlist | met |
| seq_route, route violations | 0 | 0 | routed layout | met |
| seq_setup, worst setup slack, slow and fast, 5 % derate | ≥ 0 ns | 2.659 ns | routed layout | met |
| seq_hold, worst hold slack, slow and fast, 5 % derate | ≥ 0 ns | 0.118 ns | routed layout | met |
| residue_30m (stretch), 30 MS/s at tt | ≤ 0.78 mV | 2.06 mV | extracted core | printed |
| noise (stretch), estimate from .noise plus kT/C | ≤ 0.35 mV | 0.25 mV tt, 1.02 mV ss_hot, 0.17 mV ss_cold, 5.52 mV ff_hot, 0.19 mV ff_cold | extracted core | printed |

The drawn core (signoff/fine_core.toml) ended SIGNOFF PASS in the same run: zero DRC errors, an LVS match, its ratio row met, and its planted layout fault caught. Its area is 70,153 µm². signoff/enkstage.toml ended SIGNOFF OPEN, with every failing row in signoff/pending, and all three of its planted faults caught (the fine opamp's CMFB sense on one output by pm_fine, one CS unit missing by sndr, the clamps released before the bias switches close by seq_bench). The wake-up benches simulate the coarse opamp as a schematic and the fine one inside the extracted core.

The stage fails the function row at ss_cold near full scale. The stage bench converts every level at every corner, but in the stage_fullscale bench, which returns to ±790 mV in the 17th and 18th conversions from reset, both of those levels miss 1 LSB at ss_cold. There CS's top plates reset to vcmi_f, 0.1 V above the next stage's top-plate level, so CS samples vc about 0.2 ns after the next stage while the coarse output still moves about 8 mV/ns, and the fine path adds an error of about −0.24 % of the residue (see the design failures).

The whole `.ci/run` took 3336 s on this machine's 8 cores with no other work running, and 19,183 s of CPU (user and system time of `/usr/bin/time -v bash .ci/run`). The run of commit f1deb28 took 3269 s and 19,035 s of CPU. On a machine with 2 cores that is at least 159 minutes, over the 120-minute limit that CI allows, so the CPU time is an open item (see CPU time in the design review). The stage_fullscale bench takes about 1,240 s of it.

The smallest phase gap measured by the stage bench was 0.40 ns at tt, 0.32 ns at ff_cold and 0.55 ns at ss_cold, and the largest 0.71 ns at ss_cold. The residue misses at ss_cold and ff_hot. At ss_cold the cause is the vc skew above. At ff_hot the next stage holds about 0.5 % more of vc than CS, a difference that the skew does not explain (see the design failures). A stage offset of 3 to 7 mV input-referred appears in mismatch samples, which no row judges. The noise estimate at the hot corners is set by leakage in the bench's reset path below 10 kHz (see the design review), not by the circuit. The records of `make stress`, `make limits` and `make mc`, run in the previous session on the same circuit, are in doc/records and in the datasheet. From reset, every conversion in range meets 0.78 mV from the first conversion on at ff_cold and from the second at ss_hot, but only from the 17th (of 18) at ss_cold and the 14th at ff_hot, where full-scale levels miss as they do in the stage bench. `make corners` is the stage bench at the five corners of the run above. `make crossed` ran the stage and block benches at nine corners outside the locked set on commit 69bd778, with the same circuits and the extracted fine core (doc/records and Crossed corners in the design review). The stage missed one level at ss_low_rc and at ff_high_rc, the residue error reached 1.81 mV, and pm_coarse fell to 53.6° at fs_cold and 51.8° at ff_high_rc_cold. These misses are listed in signoff/pending under crossed_corners.

## Ports

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | in | Differential input, ±0.8 V around vcm |
| vcp, vcn | out | Coarse residue |
| vfp, vfn | out | Fine correction |
| phi2ae, phi2be | out | Sampling clocks for the next stage's vc and vf capacitors, sampling on the falling edge |
| d_hi, d_lo | out | Comparator decisions, valid from the decision to the next phi1 |
| clk4, rst_n | in | Clock at four times the conversion rate, reset (active low) |
| vrefp, vrefn, vcm, ibias | in | 1.3 V, 0.5 V, 0.9 V and 10 µA |
| vdda, vddd, vss | supply | Analog supply, logic and switch-driver supply, ground |

Every residue and function figure is taken with the next stage of benches/next_stage.sp, with the top plates of its vc and vf capacitors (its vref port) at 0.575·vdd. The residue moves with that level and with the next stage's vc sampling network, because the fine path removes vc as CS holds it, so a next stage must sample vc through the same network at the same level. With those top plates on vcm the stage fails the residue row at tt.

## Using it

You need the SKY130 PDK under `PDK_ROOT` (sky130A), xschem, ngspice, Magic, netgen, Yosys, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, Icarus Verilog, Tcl and the `signoff` command, and gnuplot for `make datasheet`. `signoff` is the project's sign-off tool and must be installed. Only a run whose last line is SIGNOFF PASS is signed off. A make target stops with a message naming the kit or tool that is missing.

Build the netlists, the sequencer and the fine core's layout, and run the whole stage at the typical corner:

    make build && make typ

Run the project's own tests:

    make check

`make limits`, `make mc`, `make stress` and `make crossed` each leave a record in doc/records, which you commit with the run's results.

| Target | What it runs |
|---|---|
| `make layout` | Draws fine_core in Magic (scripts/layout.tcl) and writes build/layout/fine_core.gds |
| `make lvs` | Extracts the drawn core and matches it with netgen (`signoff extract`), then runs the ratio bench on the extracted core |
| `make corners` | The stage bench at the five corners |
| `make mc` | The stage bench at tt over fixed-seed mismatch samples (`SAMPLES`, 10 by default) |
| `make limits` | The stage from reset at the four extreme corners with full scale, ±1.0 V over range and one conversion on each measured trip point |
| `make stress` | Peak voltages across every boot_switch device with ±1.0 V inputs at ff_cold and ff_hot |
| `make headroom` | Vds - Vdsat of every device of the fine stack in phi2b at the five corners, on the schematic |
| `make crossed` | The stage and block benches at skewed, low-supply and crossed-passive corners outside the locked set |
| `make switches` | On-resistance of every switch type over the levels that the bias cell gives, at ss_cold |
| `make seq` | The sequencer's unit-delay bench and reset test in Icarus (scripts/seq_bench.tcl), then the stock OpenROAD flow on sky130hd at the slow and fast corners (scripts/seq_flow.tcl), which also reports the phase gaps from STA |
| `make datasheet` | Writes doc/datasheet.md and its plots (doc/datasheet_residue.png, and doc/datasheet_sndr.png when the run holds the sndr bench's samples) from a sign-off run (`RUN`, build/signoff/enkstage by default) and the records in doc/records |
| `make model` | Compiles the stage model with its replay and SNDR testbenches in Icarus and runs the SNDR testbench once at design values |

CI (`.ci/run`) installs what it uses, runs `make check`, and then runs `signoff run` on each configuration in signoff/: enkstage.toml for the stage and fine_core.toml for the drawn core. What is not met or not built yet is listed in signoff/pending.

## Stage model

model/stage_model.sv is a real-number SystemVerilog model of the stage with the same ports as the sequencer sees them. It samples vin on the fall of phi1e, decides on the rise of strobe, and delivers vc_next at the fall of phi2ae and vf_next and residue = vc_next + vf_next at the fall of phi2be, all differential in volts. Its parameters are read from the file named by `+stage_params=FILE`, one `name value` a line. Without a file every parameter keeps its design value, so the sequencer's testbench runs with no block run. `+stage_seed=N` seeds the noise and `+stage_noiseless` turns it off.

| Term | Model | Parameters | Block run |
|---|---|---|---|
| Sampling | vin moved by its slope times d0 + d1·vin + d2·vin² | sample_delay_ns, sample_delay_level, sample_delay_level2 | benches/model_sampling.sp: the fine MDAC samples a 12.5 MHz sine through 50 Ω; the plates minus the summing node at the instant reset_b opens the summing node, fitted after 13 conversions |
| Sub-ADC | Two thresholds on the sampled input | threshold_hi, threshold_lo | benches/threshold.sp |
| Coarse MDAC | Static value from the loop gain, less a compression term, reached by slewing and then a second-order approach | coarse_loop_gain, coarse_compression, coarse_slew, coarse_span, coarse_wake_ns, coarse_decay, coarse_ring | benches/stability.sp (loop gain), benches/wakeup.sp (the 0.8 V step, fitted up to the fall of phi2ae) |
| vc on CS and the next stage | vc taken at its own delay after phi2ae for each, and the next stage's offset | cs_delay_ns, next_delay_ns, next_offset | benches/model_sampling.sp: a 30 mV/ns ramp through zero at each of two phi2ae edges, rising then falling |
| Fine MDAC | (1 + C1F/C2F)·vin − (C1F/C2F)·D·Vref − (CS/C2F)·vc on CS, times T/(1 + T), plus an offset, approached from the output's kick with the loop's time constant | ratio_c1, ratio_cs, fine_loop_gain, fine_tau_ns, fine_offset, fine_kick, fine_wake_ns | benches/fine_ratio.sp (ratios of the extracted core), benches/stability.sp (loop gain, crossover), benches/wakeup.sp (kick, and the offset at 0.35 V, D = +1, vc = −0.095 V) |
| Noise | Gaussian, input-referred, added to the sampled input | noise_rms | benches/noise.sp, integrated from 9.77 kHz |

Two command benches run the block decks through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` at their own corner, write the parameter file in their run folder and run the model in Icarus. Nothing is kept between runs. Each bench lists the leaf cells and every kit cell of the stage in its `cell` key, so the fine core is the one extracted in the same run.

- `model` (rows model_agreement at tt, ss_hot and ss_cold) also runs benches/stage.sp unchanged, with the sequencer's enables written out as well, and replays its input and every phase edge into the model without noise. It prints, for each of the 16 levels, the transistors' and the model's input-referred residue error, and their largest difference as `agreement_mv`. With static levels the sampling delay has no effect, so this bench runs the sampling deck for the vc delays only.
- `sndr` (row sndr at ss_hot and ss_cold) drives the model with its noise at 20 MS/s with a 0.76 V sine of 1003 cycles in 2048 conversions (9.79 MHz). The residue is quantised to 9 bits over ±0.8 V as ideal later stages, and `sndr_db` comes from a three-parameter sine fit at the known frequency. The noise term integrates the noise bench's .noise from 9.77 kHz, the bin width of the record, because slower noise is a drift within one record that the fit's offset takes. Below 10 kHz the noise bench's replica reset path sets the estimate at the hot corners (1.02 mV at ss_hot from 1 kHz, 0.24 mV from 9.77 kHz).

The model leaves out the charge injection that depends on the level, the bootstrap switches' nonlinearity in the fine plates' charge beyond the delay, and any settling that spans conversions.

The figures below come from `signoff sim signoff/enkstage.toml BENCH --corner C` with the fine core extracted: model at tt and ss_hot on commit d07d737, model at ss_cold and sndr on commit b04af82, which differs from d07d737 in one comment of the scripts. The fault's figures come from the same command on a copy of commit d07d737 with tests/faults/cs_unit_missing.patch applied and `make build` run.

| Row | Limit | tt | ss_hot | ss_cold | Status |
|---|---|---|---|---|---|
| model_agreement (model against transistors) | ≤ 0.3 mV | 0.546 mV | 0.189 mV | 2.094 mV | not met at tt and ss_cold |
| sndr (model) | ≥ 57 dB | | 60.50 dB | 61.02 dB | met |
| sndr with one CS unit left out (planted fault) | ≥ 57 dB must fail | | 38.09 dB | 37.71 dB | caught |

At tt the transistors' residue error follows the sign of the input with up to 0.44 mV, which the model does not carry, and at ss_cold the model's vc skew term has the wrong sign, because the coarse MDAC's step in the wakeup bench does not end phi2a as the coarse MDAC does in the stage. The design failures give the analysis.

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells: boot_switch, comparator, ota_coarse, ota_fine and fine_core, bias |
| spice/ | Levels above the leaves: mdac_coarse, mdac_fine, subadc, stage_core, enkstage |
| rtl/ | The sequencer, seq |
| model/ | The stage model and its replay and SNDR testbenches |
| benches/ | ngspice testbenches |
| scripts/ | Netlisting, synthesis, the fine core's layout, the residue, limits and stress post-processors, the model's block runs and measurements (model.tcl), and the datasheet with its plots |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| tests/ | The project's own tests, their inputs in tests/cases and the planted faults in tests/faults |
| doc/ | Design review, design failures, the datasheet (made by `make datasheet`), the records of the long runs in doc/records, and the layout picture (made by scripts/layout_png.py) |
