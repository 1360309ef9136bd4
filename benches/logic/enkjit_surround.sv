`timescale 1ns/1fs

// counter ring: its first rise ring_start after run, then one rise per period; the period is
// taken at each start, so a bench can move it between runs
module enkjit_tb_ring (
    input  logic run,
    output logic tick
);
    real start_ns = 1.5618;
    real tc_ns    = 1.60973;
    real tc_now;

    initial tick = 1'b0;

    always begin
        tick = 1'b0;
        wait (run === 1'b1);
        tc_now = tc_ns;
        #(start_ns);
        while (run === 1'b1) begin
            tick = 1'b1;
            #(tc_now / 2.0);
            tick = 1'b0;
            #(tc_now / 2.0);
        end
    end
endmodule
