`timescale 1ns/1fs

module enkjit_cosim #(
    parameter int CSTART  = 3,
    parameter int CEND    = 19,
    parameter int TEST_EN = 1
) (
    input  logic clk,
    input  logic enable,
    input  logic enter,
    input  logic out,
    input  logic mode_enter,
    input  logic mode_exit,
    input  logic tick_e,
    input  logic tick_o,
    input  logic raw,
    output logic run_e,
    output logic run_o,
    output logic ctrl,
    output logic bit_out,
    output logic bit_valid,
    output logic dbug1,
    output logic dbug0,
    output logic unknown
);

    logic [1:0] dbug;
    logic       enable_logic;

    // the bridges start every input at 0 before the flops wait on it, so reset is given
    // its falling edge here at the start of the run
    initial begin
        enable_logic = 1'b1;
        #1e-6 enable_logic = enable;
    end
    always @(enable) enable_logic = enable;

    enkjit_timing timing (
        .clk(clk), .enable(enable_logic), .enter(enter), .out(out),
        .mode_enter(mode_enter), .mode_exit(mode_exit), .tick_e(tick_e), .tick_o(tick_o),
        .raw(raw), .test_en(TEST_EN[0]), .cstart(7'(CSTART)), .cend(7'(CEND)),
        .run_e(run_e), .run_o(run_o), .ctrl(ctrl), .bit_out(bit_out),
        .bit_valid(bit_valid), .dbug(dbug)
    );

    assign dbug1 = dbug[1];
    assign dbug0 = dbug[0];

    initial unknown = 1'b0;
    always @(clk, enable, enter, out, mode_enter, mode_exit, tick_e, tick_o, raw)
        if ($isunknown({clk, enable, enter, out, mode_enter, mode_exit, tick_e, tick_o, raw}))
            unknown = 1'b1;

endmodule
