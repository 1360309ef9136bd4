`timescale 1ns/1fs

// ctrl rises at tick number cstart and run falls at tick number cend, counted from
// the rise of run; codes below 5 never fire, because the high count is read half a
// prescaler cycle late
module enkjit_count (
    input  logic       tick,
    input  logic       rst_n,
    input  logic       request,
    input  logic [6:0] cstart,
    input  logic [6:0] cend,
    output logic       run,
    output logic       ctrl
);

    localparam int FIRST_CODE = 5;

    logic acknowledge;
    assign run = request ^ acknowledge;

    // johnson prescaler, eight states per cycle
    logic [3:0] phase;

    always_ff @(posedge tick or negedge run)
        if (!run) phase <= 4'b0000;
        else      phase <= {phase[2:0], ~phase[3]};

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

    // high count, advanced as the prescaler wraps
    logic [3:0] high;

    always_ff @(negedge phase[3] or negedge run)
        if (!run) high <= 4'd0;
        else      high <= high + 4'd1;

    // targets from the static codes
    logic [6:0] start_from, end_from;
    logic       start_valid, end_valid;

    assign start_valid = cstart >= 7'(FIRST_CODE);
    assign end_valid   = cend   >= 7'(FIRST_CODE);
    assign start_from  = cstart - 7'(FIRST_CODE);
    assign end_from    = cend   - 7'(FIRST_CODE);

    // high count compared half a prescaler cycle after it moved
    logic start_armed, end_armed;

    always_ff @(posedge phase[3] or negedge run)
        if (!run) begin
            start_armed <= 1'b0;
            end_armed   <= 1'b0;
        end else begin
            start_armed <= start_valid & (high == start_from[6:3]);
            end_armed   <= end_valid   & (high == end_from[6:3]);
        end

    // final phase select at the tick rate
    logic start_hit, end_hit;

    assign start_hit = start_armed & phase_is(phase, 3'(cstart - 7'd1));
    assign end_hit   = end_armed   & phase_is(phase, 3'(cend - 7'd1));

    always_ff @(posedge tick or negedge run)
        if (!run)           ctrl <= 1'b0;
        else if (start_hit) ctrl <= 1'b1;

    always_ff @(posedge tick or negedge rst_n)
        if (!rst_n)       acknowledge <= 1'b0;
        else if (end_hit) acknowledge <= ~acknowledge;

endmodule
