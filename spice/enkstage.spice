* enkstage: 1.5-bit dual-path first stage

.subckt enkstage vinp vinn vcp vcn vfp vfn phi2ae phi2be d_hi d_lo clk4 rst_n
+ vrefp vrefn vcm ibias vdda vddd vss

* sequencer, synthesised to kit cells
xseq clk4 en_c en_f phi1 phi1e phi2a phi2ae_seq phi2b phi2be_seq rst_n run_c run_f strobe
+ vddd vss seq

* analog stage
xcore vinp vinn vcp vcn vfp vfn phi2ae phi2be d_hi d_lo
+ phi1 phi1e phi2a phi2ae_seq phi2b phi2be_seq en_c run_c en_f run_f strobe
+ vrefp vrefn vcm ibias vdda vddd vss stage_core

.ends enkstage
