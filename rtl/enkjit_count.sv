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

    // lower targets never fire, because the high count is read half a prescaler cycle late
    localparam int FIRST_CODE = 5;

    logic acknowledge;
    assign run = operate ? request ^ acknowledge : measure;

    // the count survives the end of a measurement until it has been read
    logic clear_n;
    assign clear_n = run | keep;

    // johnson prescaler, eight states per cycle
    logic [3:0] phase;

    always_ff @(posedge tick or negedge clear_n)
        if (!clear_n) phase <= 4'b0000;
        else          phase <= {phase[2:0], ~phase[3]};

    function automatic logic phase_is(input logic [3:0] j, input logic [2:0] state);
        case (state)
            3'd0:    return ~j[3] & ~j[0];
            3'd1:    return  j[0] & ~j[1];
            3'd2:    return  j[1] & ~j[2];
            3'd3:    return  j[2] & ~j[3];
            3'd4:    return  j[3] &  j[0];
            3'd5:    return ~j[0] &  j[1];
            3'd6:    return ~j[1] &  j[2];
            default: return ~j[2] &  j[3];
        endcase
    endfunction

    function automatic logic [2:0] phase_index(input logic [3:0] j);
        case (j)
            4'b0001: return 3'd1;
            4'b0011: return 3'd2;
            4'b0111: return 3'd3;
            4'b1111: return 3'd4;
            4'b1110: return 3'd5;
            4'b1100: return 3'd6;
            4'b1000: return 3'd7;
            default: return 3'd0;
        endcase
    endfunction

    // high count, advanced as the prescaler wraps
    logic [4:0] high;

    always_ff @(negedge phase[3] or negedge clear_n)
        if (!clear_n) high <= 5'd0;
        else          high <= high + 5'd1;

    // read only once the ring has stopped
    assign count = {high, phase_index(phase)};

    // targets
    logic [7:0] start_from, end_from;
    logic       start_valid, end_valid;

    assign start_valid = operate & (target_start >= 8'(FIRST_CODE));
    assign end_valid   = operate & (target_end   >= 8'(FIRST_CODE));
    assign start_from  = target_start - 8'(FIRST_CODE);
    assign end_from    = target_end   - 8'(FIRST_CODE);

    // high count compared half a prescaler cycle after it moved
    logic start_armed, end_armed;

    always_ff @(posedge phase[3] or negedge clear_n)
        if (!clear_n) begin
            start_armed <= 1'b0;
            end_armed   <= 1'b0;
        end else begin
            start_armed <= start_valid & (high == start_from[7:3]);
            end_armed   <= end_valid   & (high == end_from[7:3]);
        end

    // final phase select at the tick rate
    logic start_hit, end_hit;

    assign start_hit = start_armed & phase_is(phase, 3'(target_start - 8'd1));
    assign end_hit   = end_armed   & phase_is(phase, 3'(target_end - 8'd1));

    always_ff @(posedge tick or negedge rst_n)
        if (!rst_n) begin
            acknowledge <= 1'b0;
            rise        <= 1'b0;
        end else if (start_hit) begin
            acknowledge <= ~acknowledge;
            rise        <= ~rise;
        end

    // ctrl_other was raised about 40 ns earlier on the other ring and is steady here
    always_ff @(posedge tick or negedge rst_n)
        if (!rst_n)                      fall_other <= 1'b0;
        else if (end_hit && ctrl_other)  fall_other <= ~fall_other;

endmodule
