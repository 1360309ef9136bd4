`timescale 1ns/1fs

// lc chain: an edge moves through the stages at 1/mu_bf stage per ns in fast mode and 1/mu_bs in
// slow mode (ctrl high), so a mode change in mid-stage takes effect at once; edges leave in the
// order they entered, with the level they entered with
module enkjit_chain (
    input  logic chain_in,
    input  logic ctrl_chain,
    output logic chain_exit
);
    // set by the instantiating module at time 0
    real    mu_bf_ns, mu_bs_ns;
    integer stages;

    localparam int MAX_EDGES = 16;
    real    progress [0:MAX_EDGES-1];
    logic   level    [0:MAX_EDGES-1];
    integer head, count, slot;
    real    last_ns, rate, exit_ns;
    logic   last_in, slow;

    initial begin
        head = 0;
        count = 0;
        last_in = 1'b0;
        slow = 1'b0;
        chain_exit = 1'b0;
        last_ns = 0.0;
        #0;
        forever begin
            rate = slow ? 1.0 / mu_bs_ns : 1.0 / mu_bf_ns;
            exit_ns = count > 0 ? (stages - progress[head]) / rate : 1.0e6;
            if (exit_ns < 1.0e-5) exit_ns = 1.0e-5;
            fork
                @(chain_in);
                @(ctrl_chain);
                #(exit_ns);
            join_any
            disable fork;

            for (slot = 0; slot < count; slot = slot + 1)
                progress[(head + slot) % MAX_EDGES] += ($realtime - last_ns) * rate;
            last_ns = $realtime;

            while (count > 0 && progress[head] >= stages - 1.0e-4) begin
                chain_exit = level[head];
                head = (head + 1) % MAX_EDGES;
                count = count - 1;
            end

            if (chain_in !== last_in) begin
                if (count == MAX_EDGES) begin
                    $display("model: too many edges in the chain");
                    $fatal(1);
                end
                progress[(head + count) % MAX_EDGES] = 0.0;
                level[(head + count) % MAX_EDGES] = chain_in;
                count = count + 1;
                last_in = chain_in;
            end

            slow = (ctrl_chain === 1'b1);
        end
    end
endmodule
