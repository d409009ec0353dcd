// enkstage stage model

`timescale 1ns / 1fs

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

    // Parameters, read from the file named by +stage_params=FILE. Without a file every
    // parameter keeps its design value below, so that a bench runs with no block run.
    real vref = 0.8;
    real threshold_hi = 0.2;
    real threshold_lo = -0.2;
    real sample_delay_ns = 0.0;
    real sample_delay_level = 0.0;
    real sample_delay_level2 = 0.0;
    real coarse_loop_gain = 1e9;
    real coarse_compression = 0.0;
    real coarse_slew = 1e9;
    real coarse_span = 1.0;
    real coarse_wake_ns = 0.0;
    real coarse_decay = 1.0;
    real coarse_ring = 0.0;
    real cs_delay_ns = 0.0;
    real next_delay_ns = 0.0;
    real next_offset = 0.0;
    real fine_loop_gain = 1e9;
    real fine_tau_ns = 1.0;
    real fine_wake_ns = 0.0;
    real fine_kick = 0.0;
    real ratio_c1 = 1.0;
    real ratio_cs = 1.0;
    real fine_offset = 0.0;
    real noise_rms = 0.0;
    integer seed = 1;

    real held;
    real code;
    real last_vin;
    real last_time;
    real slope;
    real step_ns;
    real coarse_start;
    real coarse_final;
    real fine_start;
    real vc_cs;
    real vf;

    // Read one parameter file of "name value" lines
    task automatic read_parameters(input string path);
        integer file;
        integer count;
        string name;
        real value;
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("stage_model: cannot open %s", path);
            $fatal(1);
        end
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", name, value);
            if (count == 2) begin
                if (name == "vref")
                    vref = value;
                else if (name == "threshold_hi")
                    threshold_hi = value;
                else if (name == "threshold_lo")
                    threshold_lo = value;
                else if (name == "sample_delay_ns")
                    sample_delay_ns = value;
                else if (name == "sample_delay_level")
                    sample_delay_level = value;
                else if (name == "sample_delay_level2")
                    sample_delay_level2 = value;
                else if (name == "coarse_loop_gain")
                    coarse_loop_gain = value;
                else if (name == "coarse_compression")
                    coarse_compression = value;
                else if (name == "coarse_slew")
                    coarse_slew = value;
                else if (name == "coarse_span")
                    coarse_span = value;
                else if (name == "coarse_decay")
                    coarse_decay = value;
                else if (name == "coarse_ring")
                    coarse_ring = value;
                else if (name == "coarse_wake_ns")
                    coarse_wake_ns = value;
                else if (name == "cs_delay_ns")
                    cs_delay_ns = value;
                else if (name == "next_delay_ns")
                    next_delay_ns = value;
                else if (name == "next_offset")
                    next_offset = value;
                else if (name == "fine_loop_gain")
                    fine_loop_gain = value;
                else if (name == "fine_tau_ns")
                    fine_tau_ns = value;
                else if (name == "fine_wake_ns")
                    fine_wake_ns = value;
                else if (name == "fine_kick")
                    fine_kick = value;
                else if (name == "ratio_c1")
                    ratio_c1 = value;
                else if (name == "ratio_cs")
                    ratio_cs = value;
                else if (name == "fine_offset")
                    fine_offset = value;
                else if (name == "noise_rms")
                    noise_rms = value;
                else begin
                    $display("stage_model: unknown parameter %s in %s", name, path);
                    $fatal(1);
                end
            end else if (count > 0) begin
                $display("stage_model: unreadable line in %s", path);
                $fatal(1);
            end else begin
                count = $fgetc(file);
            end
        end
        $fclose(file);
    endtask

    // Gaussian draw with unit variance
    function automatic real gauss();
        gauss = $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // Coarse output at a time: slewing until the error is coarse_span, then a second-order
    // approach that leaves slewing with the slew rate as its slope
    function automatic real coarse_at(input real time_ns);
        real elapsed;
        real slewing;
        real direction;
        real initial_error;
        real rate;
        real error;
        elapsed = time_ns - coarse_start;
        direction = coarse_final < 0.0 ? -1.0 : 1.0;
        slewing = 0.0;
        initial_error = coarse_final;
        rate = 0.0;
        if (elapsed <= 0.0)
            return 0.0;
        if (direction * coarse_final > coarse_span) begin
            slewing = (direction * coarse_final - coarse_span) / coarse_slew;
            if (elapsed < slewing)
                return direction * coarse_slew * elapsed;
            initial_error = direction * coarse_span;
            rate = direction * coarse_slew;
        end
        elapsed = elapsed - slewing;
        if (coarse_ring > 1e-6)
            error = $exp(-coarse_decay * elapsed) * (initial_error * $cos(coarse_ring * elapsed)
                + (coarse_decay * initial_error - rate) / coarse_ring * $sin(coarse_ring * elapsed));
        else
            error = $exp(-coarse_decay * elapsed) * (initial_error + (coarse_decay * initial_error - rate) * elapsed);
        return coarse_final - error;
    endfunction

    initial begin
        string path;
        vc_next = 0.0;
        vf_next = 0.0;
        residue = 0.0;
        d_hi = 1'b0;
        d_lo = 1'b0;
        last_vin = 0.0;
        last_time = 0.0;
        slope = 0.0;
        step_ns = 0.0;
        coarse_start = -1e9;
        coarse_final = 0.0;
        fine_start = -1e9;
        if ($value$plusargs("stage_params=%s", path))
            read_parameters(path);
        void'($value$plusargs("stage_seed=%d", seed));
        if ($test$plusargs("stage_noiseless"))
            noise_rms = 0.0;
    end

    // Track the input slope for the sampling delay. An input that has not moved for longer
    // than its last step took is taken as held, with no slope.
    always @(vin) begin
        if ($realtime > last_time) begin
            slope = (vin - last_vin) / ($realtime - last_time);
            step_ns = $realtime - last_time;
        end
        last_vin = vin;
        last_time = $realtime;
    end

    function automatic real present_slope();
        present_slope = ($realtime - last_time) <= step_ns ? slope : 0.0;
    endfunction

    // Sample on the early phase, shifted by the sampling network's delay, with the noise
    always @(negedge phi1e) begin
        real delay;
        delay = sample_delay_ns + sample_delay_level * vin + sample_delay_level2 * vin * vin;
        held = vin + present_slope() * delay;
        if (noise_rms > 0.0)
            held = held + noise_rms * gauss();
        coarse_start = -1e9;
        fine_start = -1e9;
    end

    always @(posedge strobe) begin
        d_hi = held > threshold_hi;
        d_lo = held > threshold_lo;
    end

    // Coarse loop from the clamp release
    always @(posedge run_c) coarse_start = $realtime + coarse_wake_ns;

    // CS and the next stage take vc on the same edge, each with its own delay
    always @(negedge phi2ae) begin
        real ideal;
        code = (d_hi ? 1.0 : 0.0) + (d_lo ? 1.0 : 0.0) - 1.0;
        ideal = 2.0 * held - code * vref;
        coarse_final = ideal * (coarse_loop_gain / (1.0 + coarse_loop_gain) - coarse_compression * ideal * ideal);
        vc_cs = coarse_at($realtime + cs_delay_ns);
        vc_next = coarse_at($realtime + next_delay_ns) + next_offset;
    end

    // Fine loop from the clamp release, starting from the output's kick
    always @(posedge run_f) fine_start = $realtime + fine_wake_ns;

    // Fine correction through its own ratios, and the sum that the next stage holds
    always @(negedge phi2be) begin
        real fine_final;
        real elapsed;
        fine_final = ((1.0 + ratio_c1) * held - ratio_c1 * code * vref - ratio_cs * vc_cs)
            * fine_loop_gain / (1.0 + fine_loop_gain) + fine_offset;
        elapsed = $realtime + next_delay_ns - fine_start;
        if (elapsed < 0.0)
            elapsed = 0.0;
        vf = fine_final + (fine_kick - fine_final) * $exp(-elapsed / fine_tau_ns);
        vf_next = vf;
        residue = vc_next + vf_next;
    end

endmodule
