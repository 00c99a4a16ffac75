// Self-checking bench of sumwell_seq: drives EN and RST_N with a fixed-seed random
// schedule at 25 MHz and checks every output against the sequencer's rules:
//   R1  RST_N low clears BIAS_EN, REL and READY at once (asynchronously)
//   R2  READY implies REL, and REL implies BIAS_EN, at every clock edge
//   R3  BIAS_EN rises 2 or 3 clock edges after EN rises (the two-flop synchroniser)
//   R4  REL rises exactly N_BIAS edges after BIAS_EN rises
//   R5  READY rises exactly N_SETTLE edges after REL rises
//   R6  REL and READY fall on the same edge; BIAS_EN falls exactly one edge after REL falls
//   R7  no output is x or z once RST_N has been low
// Prints "failures = N" (each broken rule at each edge counts) and the number of times
// each rule was exercised; a rule that was never exercised counts as a failure.
// Runs on the RTL, or on the synthesised netlist with the kit's functional cell models.
`timescale 1ns/1ps
module sumwell_seq_tb;
    localparam int N_BIAS = 8, N_SETTLE = 50, EDGES = 4000;
    logic clk = 0, rst_n = 0, en = 0;
    wire bias_en, rel, ready;
    int failures = 0, seen[1:7];
    int seed = 7;

    sumwell_seq dut(.clk(clk), .rst_n(rst_n), .en(en), .bias_en(bias_en), .rel(rel), .ready(ready));

    always #20 clk = ~clk;   // 25 MHz

    task automatic fail(input int rule, input string what);
        failures++;
        if (failures <= 20) $display("FAIL R%0d at %0t ns: %s", rule, $time, what);
    endtask

    // history of the outputs at each rising edge (sampled just before it)
    int edge_no = 0, bias_rise = -1, rel_rise = -1, rel_fall = -1, en_rise = -1;
    logic p_bias = 0, p_rel = 0, p_ready = 0, p_en = 0, known = 0;

    always @(posedge clk) begin
        #1;  // outputs settle after the edge
        edge_no++;
        if (known) begin
            if (^{bias_en, rel, ready} === 1'bx) fail(7, "an output is x or z");
            seen[7]++;
            if ((ready && !rel) || (rel && !bias_en)) fail(2, "READY without REL, or REL without BIAS_EN");
            seen[2]++;
            if (rst_n) begin
                if (bias_en && !p_bias) begin
                    bias_rise = edge_no;
                    if (en_rise >= 0 && (edge_no - en_rise < 2 || edge_no - en_rise > 3))
                        fail(3, $sformatf("BIAS_EN rose %0d edges after EN", edge_no - en_rise));
                    if (en_rise >= 0) seen[3]++;
                end
                if (rel && !p_rel) begin
                    rel_rise = edge_no;
                    if (edge_no - bias_rise != N_BIAS) fail(4, $sformatf("REL rose %0d edges after BIAS_EN", edge_no - bias_rise));
                    seen[4]++;
                end
                if (ready && !p_ready) begin
                    if (edge_no - rel_rise != N_SETTLE) fail(5, $sformatf("READY rose %0d edges after REL", edge_no - rel_rise));
                    seen[5]++;
                end
                if (!rel && p_rel) begin
                    rel_fall = edge_no;
                    if (p_ready && ready) fail(6, "REL fell while READY stayed high");
                end
                if (!ready && p_ready && rel) fail(6, "READY fell while REL stayed high");
                if (!bias_en && p_bias) begin
                    if (rel_fall > bias_rise && edge_no - rel_fall != 1)
                        fail(6, $sformatf("BIAS_EN fell %0d edges after REL", edge_no - rel_fall));
                    if (rel_fall > bias_rise) seen[6]++;
                end
            end
        end
        p_bias = bias_en; p_rel = rel; p_ready = ready;
    end

    // EN changes between edges; its rise is counted from the next edge
    always @(posedge en) en_rise = edge_no + 1;

    // R1: reset clears everything at once
    always @(negedge rst_n) begin
        #2;
        if (bias_en !== 1'b0 || rel !== 1'b0 || ready !== 1'b0) fail(1, "outputs not cleared by RST_N");
        seen[1]++;
        bias_rise = -1; rel_rise = -1; rel_fall = -1; en_rise = -1;
        p_bias = 0; p_rel = 0; p_ready = 0;
    end

    initial begin
        #5 rst_n = 0;
        #50 rst_n = 1; known = 1;
        repeat (EDGES / 100) begin
            // hold each EN level long enough for full wakes most of the time, short for toggles
            repeat (1 + $urandom(seed) % 3) @(negedge clk);
            #($urandom(seed) % 17);
            en = ~en;
            repeat (($urandom(seed) % 4 == 0) ? 3 + $urandom(seed) % 10 : 20 + $urandom(seed) % 80) @(negedge clk);
            if ($urandom(seed) % 11 == 0) begin
                #(3 + $urandom(seed) % 10) rst_n = 0;
                #(30 + $urandom(seed) % 30) rst_n = 1;
            end
        end
        for (int rule = 1; rule <= 7; rule++) begin
            $display("rule R%0d exercised %0d times", rule, seen[rule]);
            if (seen[rule] == 0) begin
                failures++;
                $display("FAIL R%0d was never exercised", rule);
            end
        end
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
