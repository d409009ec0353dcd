// Stage model SNDR bench

`timescale 1ns / 1fs

module sndr_bench;

    real vin = 0.0;
    logic phi1 = 0, phi1e = 0, phi2a = 0, phi2ae = 0, phi2b = 0, phi2be = 0;
    logic en_c = 0, run_c = 0, en_f = 0, run_f = 0, strobe = 0;
    real vc_next, vf_next, residue;
    logic d_hi, d_lo;

    real amplitude = 0.76;
    real frequency_mhz = 9.794921875;
    real period_ns = 50.0;
    real step_ns = 0.1;
    integer samples = 2048;
    integer warmup = 2;
    integer conversion = 0;
    integer bits_after = 9;

    stage_model dut (.*);

    // Wait until an absolute time
    task automatic wait_until(input real at);
        if (at > $realtime)
            #(at - $realtime);
    endtask

    initial begin
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("frequency_mhz=%f", frequency_mhz));
        void'($value$plusargs("samples=%d", samples));
    end

    // Input sine, updated on a fine grid so that the model sees its slope
    initial begin
        #0;
        forever begin
            vin = amplitude * $sin(2.0 * 3.14159265358979 * frequency_mhz * 1e-3 * $realtime);
            #(step_ns);
        end
    end

    // Phases of one conversion at 20 MS/s with one 0.5 ns gap, as the sequencer orders them
    initial begin
        real start;
        #0;
        for (integer k = 0; k < samples + warmup; k = k + 1) begin
            start = 20.0 + k * period_ns;
            wait_until(start + 1.05);
            phi1e = 1;
            phi1 = 1;
            wait_until(start + 12.45);
            phi1e = 0;
            wait_until(start + 12.95);
            phi1 = 0;
            wait_until(start + 13.55);
            phi2a = 1;
            phi2ae = 1;
            en_c = 1;
            strobe = 1;
            wait_until(start + 14.05);
            run_c = 1;
            wait_until(start + 31.2);
            phi2ae = 0;
            wait_until(start + 31.7);
            phi2a = 0;
            run_c = 0;
            wait_until(start + 32.2);
            en_c = 0;
            wait_until(start + 32.3);
            phi2b = 1;
            phi2be = 1;
            en_f = 1;
            wait_until(start + 32.8);
            run_f = 1;
            wait_until(start + 49.95);
            phi2be = 0;
            strobe = 0;
            wait_until(start + 50.45);
            phi2b = 0;
            run_f = 0;
            wait_until(start + 50.95);
            en_f = 0;
        end
        wait_until(20.0 + (samples + warmup + 1) * period_ns);
        $finish;
    end

    // Ideal later stages: the residue quantised to the remaining bits over +-vref
    always @(negedge phi2be) begin
        real lsb;
        real level;
        integer step;
        #0.001;
        lsb = 2.0 * dut.vref / (2.0 ** bits_after);
        step = $floor(residue / lsb);
        if (step < -(2 ** (bits_after - 1)))
            step = -(2 ** (bits_after - 1));
        if (step > 2 ** (bits_after - 1) - 1)
            step = 2 ** (bits_after - 1) - 1;
        level = (step + 0.5) * lsb;
        if (conversion >= warmup)
            $display("sample %0d %.9f %.9f", conversion - warmup, dut.held, dut.code * dut.vref / 2.0 + level / 2.0);
        conversion = conversion + 1;
    end

endmodule
