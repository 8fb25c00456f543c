// natwakeflash output logic
`timescale 1ps / 1ps

// valid rises at the (WAKE_CYCLES + 3)th rising edge of the gated clock after pd falls. That is
// the 16th rising edge of clk after pd falls, or the 15th when pd falls while clk is high, because
// nwf_clkgen then raises the gated clock at once and the reset synchroniser counts that partial
// cycle. With pd falling while clk is low, the 16th edge is one edge after the slowest corner's
// wake-up in the wake bench (the 15th edge at ss_m20C_1v70, extracted comparators and switches).
module nwf_logic #(
    parameter int WAKE_CYCLES = 13
) (
    input  logic        clk,
    input  logic        pd,
    input  logic [31:1] therm,
    output logic [4:0]  dout,
    output logic        valid
);

    logic [1:0]  reset_sync;
    logic        reset;
    logic [31:1] top;
    logic [4:0]  code;
    logic [4:0]  wake_count;

    // release reset two clocks after pd falls; pd asserts it at once
    always_ff @(posedge clk or posedge pd) begin
        if (pd) reset_sync <= 2'b11;
        else    reset_sync <= {reset_sync[0], 1'b0};
    end
    assign reset = reset_sync[1];

    // remove single bubbles by a majority of three neighbours, ahead of the capture
    logic [31:1] majority;
    always_comb begin
        for (int k = 1; k <= 31; k++) begin
            logic below, above;
            below = (k == 1)  ? 1'b1 : therm[k - 1];
            above = (k == 31) ? 1'b0 : therm[k + 1];
            majority[k] = (below & therm[k]) | (therm[k] & above) | (below & above);
        end
    end

    // Find the top of the corrected thermometer before the capture too, so that only the
    // encoder's OR trees sit in the half cycle from the falling edge to dout.
    logic [31:1] edges;
    always_comb begin
        for (int k = 1; k <= 31; k++)
            edges[k] = majority[k] & ((k == 31) ? 1'b1 : ~majority[k + 1]);
    end

    // capture mid-cycle, while the SR latches hold
    always_ff @(negedge clk or posedge reset) begin
        if (reset) top <= '0;
        else       top <= edges;
    end

    // encode the top of the thermometer as offset binary
    always_comb begin
        code = '0;
        for (int k = 1; k <= 31; k++)
            if (top[k]) code = code | 5'(k);
    end

    // register the code and count clocks since the wake
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            dout       <= '0;
            wake_count <= '0;
            valid      <= 1'b0;
        end else begin
            dout <= code;
            if (wake_count != 5'(WAKE_CYCLES)) wake_count <= wake_count + 5'd1;
            valid <= (wake_count == 5'(WAKE_CYCLES));
        end
    end

endmodule
