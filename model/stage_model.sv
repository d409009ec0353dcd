// enkstage stage model

module stage_model (
    input  real  vin,
    input  logic phi1,
    input  logic phi1e,
    input  logic phi2a,
    input  logic phi2ae,
    input  logic phi2b,
    input  logic phi2be,
    input  logic en_c,
    input  logic run_c,
    input  logic en_f,
    input  logic run_f,
    input  logic strobe,
    output real  vc_next,
    output real  vf_next,
    output real  residue,
    output logic d_hi,
    output logic d_lo
);

    // Design values until a parameter file is read
    real vref = 0.8;
    real threshold_hi = 0.2;
    real threshold_lo = -0.2;

    real held;
    real code;
    real vc;

    initial begin
        vc_next = 0.0;
        vf_next = 0.0;
        residue = 0.0;
        d_hi = 1'b0;
        d_lo = 1'b0;
    end

    // Sample on the early phase, decide on the strobe
    always @(negedge phi1e) held = vin;

    always @(posedge strobe) begin
        d_hi = held > threshold_hi;
        d_lo = held > threshold_lo;
    end

    // Coarse residue, held by the next stage when phi2ae falls
    always @(negedge phi2ae) begin
        code = d_hi + d_lo - 1;
        vc = 2.0 * held - code * vref;
        vc_next = vc;
    end

    // Fine correction and the sum that the next stage holds
    always @(negedge phi2be) begin
        vf_next = 2.0 * held - code * vref - vc;
        residue = vc_next + vf_next;
    end

endmodule
