// Delay through two kit cells

`timescale 1ns / 1ps

module chain_bench;
    logic in = 1'b0;
    wire out;
    realtime start;

    chain dut (.in(in), .out(out));

    initial begin
        #1 in = 1'b1;
        start = $realtime;
        @(negedge out);
        $display("delay = %0.3f", $realtime - start);
        $finish;
    end
endmodule
