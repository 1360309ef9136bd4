`timescale 1ns/1fs

module enkjit_timing #(
    parameter int SETTLE    = 5,
    parameter int PERIODS   = 4,
    parameter int ROUNDS    = 3,
    parameter int FALL_LEAD = 3
) (
    input  logic       clk,
    input  logic       enable,
    input  logic       enter,
    input  logic       out,
    input  logic       mode_enter,
    input  logic       mode_exit,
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

    localparam int SHIFT = $clog2(PERIODS);

    // reset synchroniser on the gated clock
    logic [1:0] sync;
    logic       rst_n;

    always_ff @(posedge clk or negedge enable)
        if (!enable) sync <= 2'b00;
        else         sync <= {sync[0], 1'b1};

    assign rst_n = sync[1];

    // period measurement
    typedef enum logic [1:0] {SETTLING, MEASURING, READING, OPERATING} state_t;

    state_t     state;
    logic [4:0] settle;
    logic [2:0] periods;
    logic [1:0] rounds;
    logic       measure, keep, have_sum, operate, agree;
    logic [8:0] sum, last_sum;
    logic [7:0] count_e, count_o, ticks_e, ticks_o;
    logic [7:0] target_start_e, target_start_o, target_end_e, target_end_o;

    assign operate = (state == OPERATING);
    assign agree   = have_sum && (sum <= last_sum + 9'd1) && (last_sum <= sum + 9'd1);
    assign ticks_e = count_e >> SHIFT;
    assign ticks_o = count_o >> SHIFT;

    function automatic logic [7:0] earlier(input logic [7:0] a, input logic [7:0] b);
        return (a < b) ? a : b;
    endfunction

    // Each ring's fall target is the earlier of cend and FALL_LEAD ticks short of its own
    // period, so that a slow ring cannot carry the fall past the next edge or stop before it.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            keep           <= 1'b0;
            sum            <= 9'd0;
            target_start_e <= 8'd0;
            target_start_o <= 8'd0;
            target_end_e   <= 8'd0;
            target_end_o   <= 8'd0;
        end else begin
            keep <= (state == MEASURING);
            if (state == READING) begin
                sum            <= 9'(count_e) + 9'(count_o);
                target_start_e <= ticks_e + 8'(cstart);
                target_start_o <= ticks_o + 8'(cstart);
                target_end_e   <= earlier(8'(cend), ticks_e - 8'(FALL_LEAD));
                target_end_o   <= earlier(8'(cend), ticks_o - 8'(FALL_LEAD));
            end
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state        <= SETTLING;
            settle       <= 5'd0;
            periods      <= 3'd0;
            rounds       <= 2'd0;
            measure      <= 1'b0;
            have_sum     <= 1'b0;
            last_sum     <= 9'd0;
        end else
            case (state)
                SETTLING:
                    if (settle == 5'(SETTLE - 1)) begin
                        state   <= MEASURING;
                        measure <= 1'b1;
                        periods <= 3'd0;
                    end else
                        settle <= settle + 5'd1;
                MEASURING:
                    if (periods == 3'(PERIODS - 1)) begin
                        state   <= READING;
                        measure <= 1'b0;
                    end else
                        periods <= periods + 3'd1;
                // the last round's counts stand when the rounds never agree
                READING:
                    if (agree || rounds == 2'(ROUNDS - 1)) begin
                        state <= OPERATING;
                    end else begin
                        state    <= MEASURING;
                        measure  <= 1'b1;
                        periods  <= 3'd0;
                        rounds   <= rounds + 2'd1;
                        have_sum <= 1'b1;
                        last_sum <= sum;
                    end
                default: ;
            endcase

    // parity and the start request of each path
    logic parity, request_e, request_o;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            parity    <= 1'b0;
            request_e <= 1'b0;
            request_o <= 1'b0;
        end else if (operate) begin
            parity <= ~parity;
            if (parity) request_o <= ~request_o;
            else        request_e <= ~request_e;
        end

    // counter paths; each ctrl rises on its own ring and falls on the other
    logic rise_e, rise_o, fall_e, fall_o, ctrl_e, ctrl_o;

    assign ctrl_e = rise_e ^ fall_e;
    assign ctrl_o = rise_o ^ fall_o;
    assign ctrl   = ctrl_e | ctrl_o;

    enkjit_count path_e (
        .tick(tick_e), .rst_n(rst_n), .request(request_e), .operate(operate),
        .measure(measure), .keep(keep), .target_start(target_start_e), .target_end(target_end_e),
        .ctrl_other(ctrl_o), .run(run_e), .count(count_e), .rise(rise_e), .fall_other(fall_o)
    );

    enkjit_count path_o (
        .tick(tick_o), .rst_n(rst_n), .request(request_o), .operate(operate),
        .measure(measure), .keep(keep), .target_start(target_start_o), .target_end(target_end_o),
        .ctrl_other(ctrl_e), .run(run_o), .count(count_o), .rise(rise_o), .fall_other(fall_e)
    );

    // chain mode as the edge enters the first stage and as it leaves the last
    logic mode_at_enter, mode_at_exit, out_toggle, out_toggle_seen;

    always_ff @(posedge enter or negedge rst_n)
        if (!rst_n) mode_at_enter <= 1'b0;
        else        mode_at_enter <= mode_enter;

    always_ff @(posedge out or negedge rst_n)
        if (!rst_n) begin
            mode_at_exit <= 1'b0;
            out_toggle   <= 1'b0;
        end else begin
            mode_at_exit <= mode_exit;
            out_toggle   <= ~out_toggle;
        end

    // The entry capture follows the clk rise by the chain's input delay only, so it is moved
    // to the clk fall before the rise registers it.
    logic entered;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) entered <= 1'b0;
        else        entered <= mode_at_enter;

    // an out edge must have arrived in this cycle for dbug[1] to count
    logic out_fresh, good, warm;
    logic [1:0] operated;

    assign out_fresh = out_toggle ^ out_toggle_seen;
    assign good      = out_fresh & mode_at_exit & ~entered;
    assign warm      = operated[1];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            operated        <= 2'b00;
            out_toggle_seen <= 1'b0;
            bit_out         <= 1'b0;
            bit_valid       <= 1'b0;
            dbug            <= 2'b00;
        end else begin
            operated        <= {operated[0], operate};
            out_toggle_seen <= out_toggle;
            bit_out         <= raw;
            bit_valid       <= warm & good;
            dbug            <= test_en ? {out_fresh & mode_at_exit, entered} : 2'b00;
        end

endmodule
