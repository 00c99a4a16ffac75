// sumwell_seq: the wake sequencer of sumwell (VDDL domain, sky130_fd_sc_hd).
//
// EN is asynchronous to CLK and passes two flops first. On the synchronised EN
// rising: BIAS_EN at once, REL after N_BIAS cycles, READY after N_SETTLE more.
// On the synchronised EN falling: READY and REL drop together and BIAS_EN one
// cycle later, so the well clamps close before the bias goes off. RST_N clears
// all three at once, with the clock running or not. REL = 0 does not clamp the
// wells at once: the clamps close through sw_vddl_ok, sw_lvl_neg and the
// amplifiers' gate chains, about 40 ns later at ss_cold. sw_bias holds its lines'
// current for longer than that after BIAS_EN falls (its off hold), so the
// amplifiers stay biased until the clamps hold (doc/notes/seq-reset-bias-before-clamp.md).
// Every output comes straight from a flop: no glitch reaches the level shifters.
module sumwell_seq #(
    parameter int N_BIAS   = 8,   // 320 ns at 25 MHz: sw_bias charges about 4 pF of mirror gates with 10 uA
    parameter int N_SETTLE = 50   // 2 us at 25 MHz: the wells settle within 10 mV (wake rows)
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic bias_en,
    output logic rel,
    output logic ready
);
    localparam int CW = $clog2((N_BIAS > N_SETTLE ? N_BIAS : N_SETTLE) + 1);

    typedef enum logic [2:0] {
        S_OFF    = 3'd0,  // everything off, clamps on
        S_BIAS   = 3'd1,  // bias on, clamps still on, counting N_BIAS
        S_SETTLE = 3'd2,  // clamps released, counting N_SETTLE
        S_READY  = 3'd3,  // wells settled
        S_DROP   = 3'd4   // clamps back on, bias on for this one cycle
    } state_t;

    logic [1:0] en_sync;     // two-flop synchroniser for the asynchronous EN
    state_t     state;
    logic [CW-1:0] count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_sync <= 2'b00;
            state   <= S_OFF;
            count   <= '0;
            bias_en <= 1'b0;
            rel     <= 1'b0;
            ready   <= 1'b0;
        end else begin
            en_sync <= {en_sync[0], en};
            case (state)
                S_OFF: begin
                    if (en_sync[1]) begin
                        state   <= S_BIAS;
                        count   <= CW'(N_BIAS - 1);
                        bias_en <= 1'b1;
                    end
                end
                S_BIAS: begin
                    if (!en_sync[1]) begin
                        state <= S_DROP;
                    end else if (count == '0) begin
                        state <= S_SETTLE;
                        count <= CW'(N_SETTLE - 1);
                        rel   <= 1'b1;
                    end else begin
                        count <= count - 1'b1;
                    end
                end
                S_SETTLE: begin
                    if (!en_sync[1]) begin
                        state <= S_DROP;
                        rel   <= 1'b0;
                    end else if (count == '0) begin
                        state <= S_READY;
                        ready <= 1'b1;
                    end else begin
                        count <= count - 1'b1;
                    end
                end
                S_READY: begin
                    if (!en_sync[1]) begin
                        state <= S_DROP;
                        rel   <= 1'b0;
                        ready <= 1'b0;
                    end
                end
                default: begin  // S_DROP, and any state the encoding does not name
                    state   <= S_OFF;
                    rel     <= 1'b0;
                    ready   <= 1'b0;
                    bias_en <= 1'b0;
                end
            endcase
        end
    end
endmodule
