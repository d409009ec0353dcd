// enkstage sequencer

module seq (
    input  logic clk4,
    input  logic rst_n,
    output logic phi1,
    output logic phi1e,
    output logic phi2a,
    output logic phi2ae,
    output logic phi2b,
    output logic phi2be,
    output logic en_c,
    output logic run_c,
    output logic en_f,
    output logic run_f,
    output logic strobe
);

    // One-hot period counter, one conversion per four clk4 periods
    logic [3:0] period;

    always_ff @(posedge clk4 or negedge rst_n) begin
        if (!rst_n) period <= 4'b0001;
        else        period <= {period[2:0], period[3]};
    end

    // Half-period flags for the split on the falling edge
    logic late1, late2;

    always_ff @(negedge clk4 or negedge rst_n) begin
        if (!rst_n) begin
            late1 <= 1'b0;
            late2 <= 1'b0;
        end else begin
            late1 <= period[1];
            late2 <= period[2];
        end
    end

    // Slot windows: sample one period, each amplify half one and a half
    logic sample_window, coarse_window, fine_window;

    assign sample_window = period[0];
    assign coarse_window = period[1] | late1;
    assign fine_window   = late2 | period[3];

    // Two kit delay cells behind each window
    logic [2:1] sample_delayed, coarse_delayed, fine_delayed;

    gap_chain sample_chain (.window(sample_window), .delayed(sample_delayed));
    gap_chain coarse_chain (.window(coarse_window), .delayed(coarse_delayed));
    gap_chain fine_chain   (.window(fine_window),   .delayed(fine_delayed));

    // Phases: the early copy falls one gap before its phase, and a phase
    // rises one gap after the previous phase fell
    assign phi1e  = sample_window     & ~fine_delayed[2];
    assign phi1   = sample_delayed[1] & ~fine_delayed[2];
    assign phi2ae = coarse_window     & ~sample_delayed[2];
    assign phi2a  = coarse_delayed[1] & ~sample_delayed[2];
    assign phi2be = fine_window       & ~coarse_delayed[2];
    assign phi2b  = fine_delayed[1]   & ~coarse_delayed[2];

    // Opamp enables: the bias switches close with the phase and the clamps
    // release one gap later; the clamps return as the phase falls and the bias
    // switches open one short cell later. Held for a whole gap, the bias
    // switches would open one gate delay after the next phase rose.
    logic coarse_phase_delayed, fine_phase_delayed;
    logic coarse_phase_short, fine_phase_short;

    gap_delay coarse_enable_gap (.A(phi2a), .X(coarse_phase_delayed));
    gap_delay fine_enable_gap   (.A(phi2b), .X(fine_phase_delayed));
    release_delay coarse_release (.A(phi2a), .X(coarse_phase_short));
    release_delay fine_release   (.A(phi2b), .X(fine_phase_short));

    assign en_c  = phi2a | coarse_phase_short;
    assign run_c = phi2a & coarse_phase_delayed;
    assign en_f  = phi2b | fine_phase_short;
    assign run_f = phi2b & fine_phase_delayed;

    // Strobe: one gap after phi1 falls, held until the next phi1
    assign strobe = ~sample_delayed[2];

endmodule

module gap_chain (
    input  logic       window,
    output logic [2:1] delayed
);

    gap_delay stage1 (.A(window),     .X(delayed[1]));
    gap_delay stage2 (.A(delayed[1]), .X(delayed[2]));

endmodule

// One gap: 0.33 ns at ff_cold, 0.57 ns at ss_cold in ngspice. dlygate4sd3_1
// alone came out at 0.27 ns at ff_cold, under the 0.3 ns floor.
module gap_delay (
    input  logic A,
    output logic X
);

    logic middle;

    // Keep these cells through synthesis and the flow, because they set every gap
    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__clkdlybuf4s50_1 coarse_step (.A(A), .X(middle));
    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__clkdlybuf4s15_1 fine_step (.A(middle), .X(X));

endmodule

// Bias-switch release after the clamps return
module release_delay (
    input  logic A,
    output logic X
);

    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__clkdlybuf4s15_1 fine_step (.A(A), .X(X));

endmodule
