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
    real sample_delay_slope = 0.0;
    real coarse_loop_gain = 1e9;
    real coarse_tau_ns = 1.0;
    real coarse_slew = 1e9;
    real coarse_wake_ns = 0.0;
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
                case (name)
                    "vref": vref = value;
                    "threshold_hi": threshold_hi = value;
                    "threshold_lo": threshold_lo = value;
                    "sample_delay_ns": sample_delay_ns = value;
                    "sample_delay_level": sample_delay_level = value;
                    "sample_delay_level2": sample_delay_level2 = value;
                    "sample_delay_slope": sample_delay_slope = value;
                    "coarse_loop_gain": coarse_loop_gain = value;
                    "coarse_tau_ns": coarse_tau_ns = value;
                    "coarse_slew": coarse_slew = value;
                    "coarse_wake_ns": coarse_wake_ns = value;
                    "cs_delay_ns": cs_delay_ns = value;
                    "next_delay_ns": next_delay_ns = value;
                    "next_offset": next_offset = value;
                    "fine_loop_gain": fine_loop_gain = value;
                    "fine_tau_ns": fine_tau_ns = value;
                    "fine_wake_ns": fine_wake_ns = value;
                    "fine_kick": fine_kick = value;
                    "ratio_c1": ratio_c1 = value;
                    "ratio_cs": ratio_cs = value;
                    "fine_offset": fine_offset = value;
                    "noise_rms": noise_rms = value;
                    default: begin
                        $display("stage_model: unknown parameter %s in %s", name, path);
                        $fatal(1);
                    end
                endcase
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

    // Coarse output at a time: slewing, then a single-pole approach to the static value
    function automatic real coarse_at(input real time_ns);
        real elapsed;
        real linear_span;
        real slew_time;
        real direction;
        elapsed = time_ns - coarse_start;
        direction = coarse_final < 0.0 ? -1.0 : 1.0;
        linear_span = coarse_slew * coarse_tau_ns;
        if (elapsed <= 0.0) begin
            coarse_at = 0.0;
        end else if (direction * coarse_final <= linear_span) begin
            coarse_at = coarse_final * (1.0 - $exp(-elapsed / coarse_tau_ns));
        end else begin
            slew_time = (direction * coarse_final - linear_span) / coarse_slew;
            if (elapsed < slew_time)
                coarse_at = direction * coarse_slew * elapsed;
            else
                coarse_at = coarse_final - direction * linear_span * $exp(-(elapsed - slew_time) / coarse_tau_ns);
        end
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
        coarse_start = -1e9;
        coarse_final = 0.0;
        fine_start = -1e9;
        if ($value$plusargs("stage_params=%s", path))
            read_parameters(path);
        if ($value$plusargs("stage_seed=%d", seed))
            ;
        if ($test$plusargs("stage_noiseless"))
            noise_rms = 0.0;
    end

    // Track the input slope for the sampling delay
    always @(vin) begin
        if ($realtime > last_time)
            slope = (vin - last_vin) / ($realtime - last_time);
        last_vin = vin;
        last_time = $realtime;
    end

    // Sample on the early phase, shifted by the sampling network's delay, with the noise
    always @(negedge phi1e) begin
        real delay;
        delay = sample_delay_ns + sample_delay_level * vin + sample_delay_level2 * vin * vin
            + sample_delay_slope * slope;
        held = vin + slope * delay;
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
        code = (d_hi ? 1.0 : 0.0) + (d_lo ? 1.0 : 0.0) - 1.0;
        coarse_final = (2.0 * held - code * vref) * coarse_loop_gain / (1.0 + coarse_loop_gain);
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
