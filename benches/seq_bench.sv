// Sequencer testbench around the stage model

`timescale 1ns / 1ps

module seq_bench;

    localparam real CLOCK_PERIOD = 12.5;
    localparam real VREF = 0.8;
    localparam real RESIDUE_TOLERANCE = 1e-9;
    localparam int LEVELS = 18;
    localparam int WARMUP = 2;

    // Input levels: full scale, both trip points from either side, and a spread between
    real levels [LEVELS] = '{-0.8, -0.7, -0.55, -0.4, -0.25, -0.21, -0.19, -0.1, 0.0,
                             0.05, 0.19, 0.21, 0.3, 0.45, 0.6, 0.7, 0.79, 0.8};

    logic clk4 = 1'b0;
    logic rst_n = 1'b0;
    real vin = 0.0;

    wire phi1, phi1e, phi2a, phi2ae, phi2b, phi2be;
    wire en_c, run_c, en_f, run_f, strobe;
    real vc_next, vf_next, residue;
    wire d_hi, d_lo;

    seq dut (
        .clk4(clk4), .rst_n(rst_n),
        .phi1(phi1), .phi1e(phi1e), .phi2a(phi2a), .phi2ae(phi2ae), .phi2b(phi2b), .phi2be(phi2be),
        .en_c(en_c), .run_c(run_c), .en_f(en_f), .run_f(run_f), .strobe(strobe)
    );

    stage_model model (
        .vin(vin),
        .phi1(phi1), .phi1e(phi1e), .phi2a(phi2a), .phi2ae(phi2ae), .phi2b(phi2b), .phi2be(phi2be),
        .en_c(en_c), .run_c(run_c), .en_f(en_f), .run_f(run_f), .strobe(strobe),
        .vc_next(vc_next), .vf_next(vf_next), .residue(residue), .d_hi(d_hi), .d_lo(d_lo)
    );

    always #(CLOCK_PERIOD / 2) clk4 = ~clk4;

    int failures = 0;
    logic checking = 1'b0;
    logic counting = 1'b0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    // Reset test: watch every output for x or z
    localparam int OUTPUTS = 11;
    string output_names [OUTPUTS] = '{"phi1", "phi1e", "phi2a", "phi2ae", "phi2b", "phi2be",
                                      "en_c", "run_c", "en_f", "run_f", "strobe"};
    wire [OUTPUTS-1:0] outputs = {strobe, run_f, en_f, run_c, en_c,
                                  phi2be, phi2b, phi2ae, phi2a, phi1e, phi1};
    logic watching = 1'b0;
    logic [OUTPUTS-1:0] unknown = '0;

    always @(outputs or watching) begin
        if (watching) begin
            for (int index = 0; index < OUTPUTS; index++) begin
                if ($isunknown(outputs[index]) && !unknown[index]) begin
                    unknown[index] = 1'b1;
                    $display("UNKNOWN at %0.3f ns: %s is %b", $realtime, output_names[index], outputs[index]);
                end
            end
        end
    end

    // Times of the last edges
    realtime rise_phi1, fall_phi1, fall_phi1e, rise_phi2a, fall_phi2a, fall_phi2ae;
    realtime rise_phi2b, fall_phi2b, fall_phi2be;
    realtime rise_en_c, fall_run_c, rise_en_f, fall_run_f;
    string last_phase = "";

    // Phase sequence and early copies
    always @(posedge phi1) rise_phi1 = $realtime;
    always @(posedge phi2a) rise_phi2a = $realtime;
    always @(posedge phi2b) rise_phi2b = $realtime;

    always @(posedge phi1) if (checking) begin
        if (last_phase != "phi2b") fail($sformatf("phi1 rose after %s, not after phi2b", last_phase));
        if (!(fall_phi2b < $realtime)) fail("phi1 rose with no gap after phi2b fell");
    end
    always @(posedge phi2a) if (checking) begin
        if (last_phase != "phi1") fail($sformatf("phi2a rose after %s, not after phi1", last_phase));
        if (!(fall_phi1 < $realtime)) fail("phi2a rose with no gap after phi1 fell");
    end
    always @(posedge phi2b) if (checking) begin
        if (last_phase != "phi2a") fail($sformatf("phi2b rose after %s, not after phi2a", last_phase));
        if (!(fall_phi2a < $realtime)) fail("phi2b rose with no gap after phi2a fell");
    end

    always @(negedge phi1e)  fall_phi1e  = $realtime;
    always @(negedge phi2ae) fall_phi2ae = $realtime;
    always @(negedge phi2be) fall_phi2be = $realtime;

    always @(negedge phi1) begin
        fall_phi1 = $realtime;
        last_phase = "phi1";
        if (checking && !(phi1e === 1'b0 && fall_phi1e > rise_phi1 && fall_phi1e < $realtime))
            fail("phi1 fell before phi1e");
    end
    always @(negedge phi2a) begin
        fall_phi2a = $realtime;
        last_phase = "phi2a";
        if (checking && !(phi2ae === 1'b0 && fall_phi2ae > rise_phi2a && fall_phi2ae < $realtime))
            fail("phi2a fell before phi2ae");
    end
    always @(negedge phi2b) begin
        fall_phi2b = $realtime;
        last_phase = "phi2b";
        if (checking && !(phi2be === 1'b0 && fall_phi2be > rise_phi2b && fall_phi2be < $realtime))
            fail("phi2b fell before phi2be");
    end

    // Non-overlap of the three phases
    wire overlap = (phi1 & phi2a) | (phi1 & phi2b) | (phi2a & phi2b);
    always @(posedge overlap) if (checking)
        fail($sformatf("phases overlap: phi1 %b, phi2a %b, phi2b %b", phi1, phi2a, phi2b));

    // Opamp enables: bias switches first, clamps released later, clamps return first
    always @(posedge en_c) rise_en_c = $realtime;
    always @(posedge en_f) rise_en_f = $realtime;

    always @(posedge run_c) if (checking && !(en_c === 1'b1 && rise_en_c < $realtime))
        fail("run_c rose before en_c");
    always @(posedge run_f) if (checking && !(en_f === 1'b1 && rise_en_f < $realtime))
        fail("run_f rose before en_f");

    always @(negedge run_c) begin
        fall_run_c = $realtime;
        if (checking && !(phi2ae === 1'b0 && fall_phi2ae < $realtime))
            fail("run_c fell before phi2ae opened the coarse output's sampling switches");
    end
    always @(negedge run_f) begin
        fall_run_f = $realtime;
        if (checking && !(phi2be === 1'b0 && fall_phi2be < $realtime))
            fail("run_f fell before phi2be opened the fine output's sampling switch");
    end

    always @(negedge en_c) if (checking && !(run_c === 1'b0 && fall_run_c < $realtime))
        fail("en_c fell before run_c");
    always @(negedge en_f) if (checking && !(run_f === 1'b0 && fall_run_f < $realtime))
        fail("en_f fell before run_f");

    // Each opamp only in its own half: the coarse one between phi1 and phi2b, the fine one
    // between phi2a and phi1
    wire coarse_outside = (en_c | run_c) & (phi1 | phi1e | phi2b);
    wire fine_outside   = (en_f | run_f) & (phi1 | phi1e | phi2a);
    always @(posedge coarse_outside) if (checking)
        fail($sformatf("coarse opamp enabled outside its half: en_c %b, run_c %b, phi1 %b, phi2b %b",
                       en_c, run_c, phi1, phi2b));
    always @(posedge fine_outside) if (checking)
        fail($sformatf("fine opamp enabled outside its half: en_f %b, run_f %b, phi1 %b, phi2a %b",
                       en_f, run_f, phi1, phi2a));

    // Strobe only once both sampling phases have opened
    always @(posedge strobe) if (checking && !(phi1 === 1'b0 && phi1e === 1'b0 && fall_phi1 < $realtime))
        fail("strobe rose before phi1 fell");

    // Pulses per conversion
    int pulses [OUTPUTS];
    for (genvar index = 0; index < OUTPUTS; index++) begin : counters
        always @(posedge outputs[index]) if (counting) pulses[index]++;
    end

    // Residue of each conversion against 2*vin - D*Vref
    int code;
    real expected;

    // Each bit goes to $isunknown alone, because Icarus 13 reads a concatenation
    // as unknown inside an automatic task
    task automatic check_residue(input real level);
        code = int'(d_hi) + int'(d_lo) - 1;
        if (d_hi === 1'b1 && d_lo !== 1'b1) fail($sformatf("d_hi without d_lo at vin = %0.3f V", level));
        expected = 2.0 * level - code * VREF;
        if ($isunknown(d_hi) || $isunknown(d_lo) || residue > expected + RESIDUE_TOLERANCE || residue < expected - RESIDUE_TOLERANCE)
            fail($sformatf("residue %0.6f V at vin = %0.3f V, D = %0d, expected %0.6f V",
                           residue, level, code, expected));
        if (residue > VREF || residue < -VREF)
            fail($sformatf("residue %0.6f V out of range at vin = %0.3f V", residue, level));
    endtask

    int conversions = 0;

    initial begin
        $display("seq_bench: clk4 at %0.1f MHz, reset held", 1000.0 / CLOCK_PERIOD);

        // Reset held: outputs known before the first clock edge, once the reset
        // has passed the gates, so that no flip-flop needs the clock to clear
        #(CLOCK_PERIOD / 3);
        watching = 1'b1;
        #(5 * CLOCK_PERIOD);

        // Release off the clock edges, then watch the first conversions
        #(0.3 * CLOCK_PERIOD);
        rst_n = 1'b1;
        $display("seq_bench: reset released at %0.3f ns", $realtime);
        repeat (WARMUP) @(posedge phi1);
        watching = 1'b0;
        $display("seq_bench: reset test, %0d outputs unknown", $countones(unknown));

        // Conversions: vin changes while phi1 tracks
        @(negedge phi2be);
        checking = 1'b1;
        counting = 1'b1;
        for (int level = 0; level < LEVELS; level++) begin
            @(posedge phi1);
            #(CLOCK_PERIOD / 4);
            vin = levels[level];
            @(negedge phi2be);
            #0.001;
            check_residue(levels[level]);
            conversions++;
            $display("seq_bench: level %0d of %0d, vin = %0.3f V, D = %0d, residue = %0.6f V, failures so far %0d",
                     level + 1, LEVELS, levels[level], code, residue, failures);
        end
        @(negedge run_f);
        counting = 1'b0;
        @(negedge en_f);
        #(CLOCK_PERIOD / 8);
        checking = 1'b0;

        // Every output pulses once per conversion
        for (int index = 0; index < OUTPUTS; index++) begin
            if (pulses[index] != LEVELS)
                fail($sformatf("%s pulsed %0d times in %0d conversions", output_names[index], pulses[index], LEVELS));
        end

        // Reset again in the middle of a conversion
        @(posedge phi2a);
        #(0.4 * CLOCK_PERIOD);
        rst_n = 1'b0;
        watching = 1'b1;
        $display("seq_bench: reset asserted again at %0.3f ns, in phi2a", $realtime);
        #(3.7 * CLOCK_PERIOD);
        rst_n = 1'b1;
        repeat (WARMUP) @(posedge phi1);
        #(4 * CLOCK_PERIOD);
        watching = 1'b0;

        $display("seq_bench: %0d conversions checked", conversions);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

    // Stop a bench that hangs
    initial begin
        #(40 * CLOCK_PERIOD * (LEVELS + 10));
        $display("seq_bench: timed out");
        $fatal(1, "seq_bench: timed out at %0.3f ns", $realtime);
    end

endmodule
