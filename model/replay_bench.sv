// Stage model replay bench

`timescale 1ns / 1fs

module replay_bench;

    real vin = 0.0;
    logic phi1 = 0, phi1e = 0, phi2a = 0, phi2ae = 0, phi2b = 0, phi2be = 0;
    logic en_c = 0, run_c = 0, en_f = 0, run_f = 0, strobe = 0;
    real vc_next, vf_next, residue;
    logic d_hi, d_lo;
    integer conversion = 0;

    stage_model dut (.*);

    // Apply "time_ns name value" events in time order
    initial begin
        string path;
        string name;
        integer file;
        integer count;
        real at;
        real value;
        if (!$value$plusargs("events=%s", path)) begin
            $display("replay_bench: no +events=FILE");
            $fatal(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("replay_bench: cannot open %s", path);
            $fatal(1);
        end
        while (!$feof(file)) begin
            count = $fscanf(file, "%f %s %f\n", at, name, value);
            if (count != 3) begin
                $display("replay_bench: unreadable event in %s", path);
                $fatal(1);
            end
            if (at > $realtime)
                #(at - $realtime);
            if (name == "vin")
                vin = value;
            else if (name == "phi1")
                phi1 = value > 0.5;
            else if (name == "phi1e")
                phi1e = value > 0.5;
            else if (name == "phi2a")
                phi2a = value > 0.5;
            else if (name == "phi2ae")
                phi2ae = value > 0.5;
            else if (name == "phi2b")
                phi2b = value > 0.5;
            else if (name == "phi2be")
                phi2be = value > 0.5;
            else if (name == "en_c")
                en_c = value > 0.5;
            else if (name == "run_c")
                run_c = value > 0.5;
            else if (name == "en_f")
                en_f = value > 0.5;
            else if (name == "run_f")
                run_f = value > 0.5;
            else if (name == "strobe")
                strobe = value > 0.5;
            else begin
                $display("replay_bench: unknown signal %s", name);
                $fatal(1);
            end
        end
        $fclose(file);
        #5 $finish;
    end

    // Report each conversion once the next stage holds vf
    always @(negedge phi2be) begin
        #0.001;
        $display("conversion %0d time %.6f held %.9f d_hi %0d d_lo %0d vc %.9f vf %.9f residue %.9f",
            conversion, $realtime, dut.held, d_hi, d_lo, vc_next, vf_next, residue);
        conversion = conversion + 1;
    end

endmodule
