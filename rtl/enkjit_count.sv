`timescale 1ns/1fs

module enkjit_count (
    input  logic       tick,
    input  logic       rst_n,
    input  logic       request,
    input  logic       operate,
    input  logic       measure,
    input  logic       keep,
    input  logic [7:0] target_start,
    input  logic [7:0] target_end,
    input  logic       ctrl_other,
    output logic       run,
    output logic [7:0] count,
    output logic       rise,
    output logic       fall_other
);

    // lower targets never fire, because a compare is registered four ticks ahead of its toggle
    localparam int FIRST_CODE = 5;

    logic acknowledge;
    assign run = operate ? request ^ acknowledge : measure;

    // the count survives the end of a measurement until it has been read
    logic clear_n;
    assign clear_n = run | keep;

    // Johnson divider, the only logic at the tick rate. The phase clocks and the count are taken
    // from an inverted copy of it, so that the divider's own outputs keep two loads each.
    logic [1:0] divider, divider_n;

    always_ff @(posedge tick or negedge clear_n)
        if (!clear_n) begin
            divider   <= 2'b00;
            divider_n <= 2'b11;
        end else begin
            divider   <= {divider[0], ~divider[1]};
            divider_n <= {~divider[0], divider[1]};
        end

    // targets as a phase and an edge of that phase
    logic [7:0] start_from, end_from;
    logic       start_valid, end_valid;

    assign start_valid = operate & (target_start >= 8'(FIRST_CODE));
    assign end_valid   = operate & (target_end   >= 8'(FIRST_CODE));
    assign start_from  = target_start - 8'(FIRST_CODE);
    assign end_from    = target_end   - 8'(FIRST_CODE);

    // Phase p takes tick rises p + 1, p + 5 and so on: the falls of divider_n[0] and divider_n[1],
    // then their rises. A clear raises the low copy bits, which clocks the rising phases once
    // more, so the toggles take only registered flags, and every target has passed by then.
    logic [5:0] edges [4];
    logic [3:0] started, ended;

    for (genvar p = 0; p < 4; p++) begin : phase
        enkjit_phase #(.FALLING(p < 2)) counter (
            .clock(divider_n[p % 2]), .clear_n(clear_n), .rst_n(rst_n),
            .start_here(start_valid && start_from[1:0] == 2'(p)), .start_before(start_from[7:2]),
            .end_here(end_valid && end_from[1:0] == 2'(p)), .end_before(end_from[7:2]),
            .ctrl_other(ctrl_other), .edges(edges[p]), .started(started[p]), .ended(ended[p])
        );
    end

    // read only once the ring has stopped
    assign count = {edges[3], ~divider_n[1], divider_n[1] ^ divider_n[0]};

    // one phase toggles for a given target, so the xors never glitch
    assign acknowledge = ^started;
    assign rise        = acknowledge;
    assign fall_other  = ^ended;

endmodule

module enkjit_phase #(
    parameter bit FALLING = 1'b0
) (
    input  logic       clock,
    input  logic       clear_n,
    input  logic       rst_n,
    input  logic       start_here,
    input  logic [5:0] start_before,
    input  logic       end_here,
    input  logic [5:0] end_before,
    input  logic       ctrl_other,
    output logic [5:0] edges,
    output logic       started,
    output logic       ended
);

    logic phase_clock;
    assign phase_clock = FALLING ? ~clock : clock;

    // compares one edge of the phase ahead
    logic start_armed, end_armed;

    always_ff @(posedge phase_clock or negedge clear_n)
        if (!clear_n) begin
            edges       <= 6'd0;
            start_armed <= 1'b0;
            end_armed   <= 1'b0;
        end else begin
            edges       <= edges + 6'd1;
            start_armed <= start_here & (edges == start_before);
            end_armed   <= end_here & (edges == end_before);
        end

    // ctrl_other was raised about 40 ns earlier on the other ring and is steady here
    always_ff @(posedge phase_clock or negedge rst_n)
        if (!rst_n) begin
            started <= 1'b0;
            ended   <= 1'b0;
        end else begin
            if (start_armed)              started <= ~started;
            if (end_armed && ctrl_other)  ended   <= ~ended;
        end

endmodule
