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

    // Gap chains, one kit delay cell per gap
    logic [3:1] sample_delayed, coarse_delayed, fine_delayed;

    gap_chain sample_chain (.window(sample_window), .delayed(sample_delayed));
    gap_chain coarse_chain (.window(coarse_window), .delayed(coarse_delayed));
    gap_chain fine_chain   (.window(fine_window),   .delayed(fine_delayed));

    // Phases: the early copy falls one gap before its phase
    assign phi1e  = sample_window & sample_delayed[2];
    assign phi1   = sample_delayed[1] & sample_delayed[2];
    assign phi2ae = coarse_window & coarse_delayed[2];
    assign phi2a  = coarse_delayed[1] & coarse_delayed[2];
    assign phi2be = fine_window & fine_delayed[2];
    assign phi2b  = fine_delayed[1] & fine_delayed[2];

    // Opamp enables: bias switches first, clamps released one gap later
    assign en_c  = coarse_delayed[2];
    assign run_c = coarse_delayed[1] & coarse_delayed[3];
    assign en_f  = fine_delayed[2];
    assign run_f = fine_delayed[1] & fine_delayed[3];

    // Strobe holds the decision until phi2b has opened
    assign strobe = coarse_delayed[2] | fine_window | fine_delayed[2];

endmodule

module gap_chain (
    input  logic       window,
    output logic [3:1] delayed
);

    // Keep these cells through synthesis and the flow, because they set every gap
    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__dlygate4sd3_1 stage1 (.A(window),     .X(delayed[1]));
    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__dlygate4sd3_1 stage2 (.A(delayed[1]), .X(delayed[2]));
    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__dlygate4sd3_1 stage3 (.A(delayed[2]), .X(delayed[3]));

endmodule
