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

RESULTS_TABLE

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

## Using it

You need the SKY130 PDK under `PDK_ROOT` (sky130A), xschem, ngspice, Yosys, OpenROAD, Tcl and the `signoff` command. `signoff` is the project's sign-off tool and must be installed. Only a run whose last line is SIGNOFF PASS is signed off. A make target stops with a message naming the kit or tool that is missing.

Build the netlists and run the whole stage at the typical corner:

    make build && make typ

Run the project's own tests:

    make check

`make switches` sweeps the on-resistance of every switch type over the signal range at ss_cold. CI (`.ci/run`) installs what it uses, runs `make check`, and then runs `signoff run` on each configuration in signoff/. What is not met or not built yet is listed in signoff/pending.

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells: boot_switch, comparator, ota_coarse, ota_fine and fine_core, bias |
| spice/ | Levels above the leaves: mdac_coarse, mdac_fine, subadc, stage_core, enkstage |
| rtl/ | The sequencer, seq |
| benches/ | ngspice testbenches |
| scripts/ | Netlisting, synthesis and the residue post-processor |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Design review and design failures |
