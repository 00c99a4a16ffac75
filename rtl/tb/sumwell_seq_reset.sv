// Reset test of sumwell_seq in Icarus: every flop starts unknown (x); RST_N is held low
// for two clock periods with EN unknown, then released with EN low, then EN rises. At every
// clock edge from the first one after RST_N went low, each output must be 0 or 1: an x or
// z there counts one. Prints "reset_unknown = N". On the synthesised netlist with the
// kit's functional models the flops really do start at x.
`timescale 1ns/1ps
module sumwell_seq_reset;
    logic clk = 0, rst_n = 1'bx, en = 1'bx;
    wire bias_en, rel, ready;
    int unknown = 0, samples = 0;

    sumwell_seq dut(.clk(clk), .rst_n(rst_n), .en(en), .bias_en(bias_en), .rel(rel), .ready(ready));

    always #20 clk = ~clk;

    initial begin
        #7 rst_n = 0;                 // reset while the clock runs and EN is unknown
        #80 en = 0;
        #3 rst_n = 1;
        #400 en = 1;
        #4000 en = 0;
        #400 $display("samples = %0d", samples);
        $display("reset_unknown = %0d", unknown);
        $finish;
    end

    always @(posedge clk) if (rst_n !== 1'bx) begin
        #1;
        samples++;
        if ((^{bias_en, rel, ready}) === 1'bx) begin
            unknown++;
            if (unknown <= 10) $display("unknown output at %0t ns: bias_en=%b rel=%b ready=%b", $time, bias_en, rel, ready);
        end
    end
endmodule
