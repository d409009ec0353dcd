* enkstage sub-ADC

.subckt subadc vinp vinn vrefp vrefn phi1e phi1 strobe hp hn lp ln d_hi d_lo vdda vddd vss

* input sampling, opened by phi1e
xsp vinp high_p low_p phi1e vddd vss boot_switch2
xsn vinn high_n low_n phi1e vddd vss boot_switch2

* comparators at +Vref/4 and -Vref/4
* Swapping the references moves the trip point to the other threshold. The
* latches run from vddd to keep their kickback off the opamp supply.
xhigh high_p high_n vrefp vrefn phi1 strobe high_dp high_dn high_q vddd vss comparator
xlow low_p low_n vrefn vrefp phi1 strobe low_dp low_dn low_q vddd vss comparator

* DAC select drivers
xb1 high_dp vss vss vddd vddd hp sky130_fd_sc_hd__buf_4
xb2 high_dn vss vss vddd vddd hn sky130_fd_sc_hd__buf_4
xb3 low_dp vss vss vddd vddd lp sky130_fd_sc_hd__buf_4
xb4 low_dn vss vss vddd vddd ln sky130_fd_sc_hd__buf_4

* code outputs
xb5 high_q vss vss vddd vddd d_hi sky130_fd_sc_hd__buf_2
xb6 low_q vss vss vddd vddd d_lo sky130_fd_sc_hd__buf_2

.ends
