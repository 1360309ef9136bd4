`timescale 1ns/1fs

module enkjit_timing #(
    parameter int WARMUP = 12
) (
    input  logic       clk,
    input  logic       enable,
    input  logic       out,
    input  logic       tick_e,
    input  logic       tick_o,
    input  logic       raw,
    input  logic       test_en,
    input  logic [6:0] cstart,
    input  logic [6:0] cend,
    output logic       run_e,
    output logic       run_o,
    output logic       ctrl,
    output logic       bit_out,
    output logic       bit_valid,
    output logic [1:0] dbug
);

    // reset synchroniser on the gated clock
    logic [1:0] sync;
    logic       rst_n;

    always_ff @(posedge clk or negedge enable)
        if (!enable) sync <= 2'b00;
        else         sync <= {sync[0], 1'b1};

    assign rst_n = sync[1];

    // parity and the start request of each path
    logic parity, request_e, request_o;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            parity    <= 1'b0;
            request_e <= 1'b0;
            request_o <= 1'b0;
        end else begin
            parity <= ~parity;
            if (parity) request_o <= ~request_o;
            else        request_e <= ~request_e;
        end

    // counter paths
    logic ctrl_e, ctrl_o;

    enkjit_count path_e (
        .tick(tick_e), .rst_n(rst_n), .request(request_e),
        .cstart(cstart), .cend(cend), .run(run_e), .ctrl(ctrl_e)
    );

    enkjit_count path_o (
        .tick(tick_o), .rst_n(rst_n), .request(request_o),
        .cstart(cstart), .cend(cend), .run(run_o), .ctrl(ctrl_o)
    );

    assign ctrl = ctrl_e | ctrl_o;

    // capture at the chain output
    logic ctrl_at_out, out_toggle, out_toggle_seen;

    always_ff @(posedge out or negedge rst_n)
        if (!rst_n) begin
            ctrl_at_out <= 1'b0;
            out_toggle  <= 1'b0;
        end else begin
            ctrl_at_out <= ctrl;
            out_toggle  <= ~out_toggle;
        end

    // an out edge must have arrived in this cycle for dbug[1] to count
    logic out_fresh;
    assign out_fresh = out_toggle ^ out_toggle_seen;

    // warm-up count, then bit, bit_valid and dbug on the clock
    logic [3:0] warm;
    logic       warm_done;
    logic       good;

    assign warm_done = (warm == 4'(WARMUP));
    assign good      = out_fresh & ctrl_at_out & ~ctrl;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            warm            <= 4'd0;
            out_toggle_seen <= 1'b0;
            bit_out         <= 1'b0;
            bit_valid       <= 1'b0;
            dbug            <= 2'b00;
        end else begin
            if (!warm_done) warm <= warm + 4'd1;
            out_toggle_seen <= out_toggle;
            bit_out         <= raw;
            bit_valid       <= warm_done & good;
            dbug            <= test_en ? {out_fresh & ctrl_at_out, ctrl} : 2'b00;
        end

endmodule
