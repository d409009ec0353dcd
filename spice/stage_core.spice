* stage_core: enkstage without its sequencer

.subckt stage_core vinp vinn vcp vcn vfp vfn phi2ae phi2be d_hi d_lo
+ phi1_in phi1e_in phi2a_in phi2ae_in phi2b_in phi2be_in en_c_in run_c_in en_f_in run_f_in strobe_in
+ vrefp vrefn vcm ibias vdda vddd vss

* phase drivers
xbuf_phi1 phi1_in vss vss vddd vddd phi1 sky130_fd_sc_hd__buf_4
xbuf_phi1e phi1e_in vss vss vddd vddd phi1e sky130_fd_sc_hd__buf_4
xbuf_phi2a phi2a_in vss vss vddd vddd phi2a sky130_fd_sc_hd__buf_4
xbuf_phi2b phi2b_in vss vss vddd vddd phi2b sky130_fd_sc_hd__buf_4
xbuf_en_c en_c_in vss vss vddd vddd en_c sky130_fd_sc_hd__buf_2
xbuf_run_c run_c_in vss vss vddd vddd run_c sky130_fd_sc_hd__buf_2
xbuf_en_f en_f_in vss vss vddd vddd en_f sky130_fd_sc_hd__buf_2
xbuf_run_f run_f_in vss vss vddd vddd run_f sky130_fd_sc_hd__buf_2
xbuf_strobe strobe_in vss vss vddd vddd strobe sky130_fd_sc_hd__buf_2

* One net opens CS and the next stage's vc switches, so both sample vc on the same edge
xbuf_phi2ae phi2ae_in vss vss vddd vddd phi2ae sky130_fd_sc_hd__buf_4
xbuf_phi2be phi2be_in vss vss vddd vddd phi2be sky130_fd_sc_hd__buf_4

* bias and reset levels
xbias ibias ib_c ib_f vcmi_c vcmi_f vdda vss bias

* sub-ADC
xsubadc vinp vinn vrefp vrefn phi1e phi1 strobe hp hn lp ln d_hi d_lo vdda vddd vss subadc

* coarse path
xcoarse vinp vinn vcp vcn hp hn lp ln phi1 phi1e phi2a en_c run_c vrefp vrefn vcm vcmi_c ib_c
+ vdda vddd vss mdac_coarse

* fine path
xfine vinp vinn vcp vcn vfp vfn hp hn lp ln phi1 phi1e phi2a phi2ae phi2b en_f run_f vrefp vrefn
+ vcm vcmi_f ib_f vdda vddd vss mdac_fine

.ends stage_core
