`timescale 1ns/1fs

module enkjit_reset_tb;

    real clk_in_ns    = 0.0837;
    real run_ns       = 0.3;
    real tick_ns      = 0.001;
    real ctrl_ns      = 0.8082;
    real mode_ns      = 0.8371;
    real enter_ns     = 0.0576;
    real out_ns       = 0.052;
    real chain_in_ns  = 0.1784;
    real chain_out_ns = 0.3367;
    real period_ns    = 50.0;

    logic       enable, clk, test_en, raw;
    logic [6:0] cstart, cend;
    logic       clk_logic, chain_in, enter_pin, ctrl_chain, mode_pin, chain_out, out_pin;
    logic       run_e_ring, run_o_ring, tick_e_pin, tick_o_pin;
    wire        clk_g, chain_exit, tick_e, tick_o;
    wire        run_e, run_o, ctrl, bit_out, bit_valid;
    wire  [1:0] dbug;

    initial begin
        enable = 1'bx;
        clk = 1'b0;
        test_en = 1'b1;
        raw = 1'b0;
        cstart = 7'd2;
        cend = 7'd18;
        clk_logic = 1'b0;
        chain_in = 1'b0;
        enter_pin = 1'b0;
        ctrl_chain = 1'b0;
        mode_pin = 1'b0;
        chain_out = 1'b0;
        out_pin = 1'b0;
        run_e_ring = 1'b0;
        run_o_ring = 1'b0;
        tick_e_pin = 1'b0;
        tick_o_pin = 1'b0;
    end

    assign clk_g = clk & (enable === 1'b1);
    always @(clk_g)      clk_logic  <= #(clk_in_ns) clk_g;
    always @(clk_g)      chain_in   <= #(chain_in_ns) clk_g;
    always @(chain_in)   enter_pin  <= #(enter_ns) chain_in;
    always @(ctrl)       ctrl_chain <= #(ctrl_ns) ctrl;
    always @(ctrl)       mode_pin   <= #(mode_ns) ctrl;
    always @(chain_exit) chain_out  <= #(chain_out_ns) chain_exit & (enable === 1'b1);
    always @(chain_out)  out_pin    <= #(out_ns) chain_out;
    always @(run_e)      run_e_ring <= #(run_ns) run_e;
    always @(run_o)      run_o_ring <= #(run_ns) run_o;
    always @(tick_e)     tick_e_pin <= #(tick_ns) tick_e;
    always @(tick_o)     tick_o_pin <= #(tick_ns) tick_o;

    enkjit_tb_ring  ring_e (.run(run_e_ring), .tick(tick_e));
    enkjit_tb_ring  ring_o (.run(run_o_ring), .tick(tick_o));
    enkjit_chain    chain  (.chain_in(chain_in), .ctrl_chain(ctrl_chain), .chain_exit(chain_exit));

    // typical stage delays of the chain's block run
    initial begin
        chain.mu_bf_ns = 1.13378;
        chain.mu_bs_ns = 5.64081;
        chain.stages   = 6;
    end

    enkjit_timing dut (
        .clk(clk_logic), .enable(enable), .enter(enter_pin), .out(out_pin),
        .mode_enter(mode_pin), .mode_exit(mode_pin), .tick_e(tick_e_pin), .tick_o(tick_o_pin),
        .raw(raw), .test_en(test_en), .cstart(cstart), .cend(cend),
        .run_e(run_e), .run_o(run_o), .ctrl(ctrl), .bit_out(bit_out),
        .bit_valid(bit_valid), .dbug(dbug)
    );

    logic [15:0] lfsr = 16'h1d2b;
    always @(posedge out_pin) begin
        #0.4;
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        raw = lfsr[0];
    end

    initial begin
        #5.0;
        forever begin
            clk = 1'b1;
            #(period_ns / 2.0) clk = 1'b0;
            #(period_ns / 2.0);
        end
    end

    // sampling
    logic   after_reset = 1'b0;
    integer samples = 0, unknown = 0, valid_bits = 0, ctrl_rises = 0;

    task automatic sample(input string at);
        samples = samples + 1;
        if ($isunknown(run_e))     report("run_e", at);
        if ($isunknown(run_o))     report("run_o", at);
        if ($isunknown(ctrl))      report("ctrl", at);
        if ($isunknown(bit_out))   report("bit", at);
        if ($isunknown(bit_valid)) report("bit_valid", at);
        if ($isunknown(dbug))      report("dbug", at);
    endtask

    task automatic report(input string name, input string at);
        unknown = unknown + 1;
        $display("reset_tb: unknown output at %0.4f ns (%0s): %0s", $realtime, at, name);
    endtask

    always @(negedge enable) after_reset = 1'b1;
    always @(clk)       if (after_reset) sample("clk edge");
    always @(clk_logic) if (after_reset) sample("gated clk edge");
    always @(enable)    if (after_reset) #0.002 sample("enable edge");
    always @(run_e, run_o, ctrl, bit_out, bit_valid, dbug) if (after_reset)
        fork
            #0.002 sample("output change");
        join_none
    always @(posedge clk_logic) #0.002 if (bit_valid === 1'b1) valid_bits = valid_bits + 1;
    always @(posedge ctrl) ctrl_rises = ctrl_rises + 1;

    // enable
    task automatic enable_at(input logic value, input real phase);
        @(posedge clk);
        #(phase * period_ns) enable = value;
    endtask

    task automatic cycles(input integer count);
        repeat (count) @(posedge clk);
    endtask

    initial begin
        // unknown until the first reset
        #20.0 enable = 1'b0;
        #100.0;

        // rises with clk high; falls in operation while ctrl is high
        enable_at(1'b1, 0.30);
        cycles(40);
        enable_at(1'b0, 0.35);
        #80.0;

        // rises with clk low; falls in the first measurement round
        enable_at(1'b1, 0.85);
        cycles(9);
        enable_at(1'b0, 0.60);
        #50.0;

        // rises just before clk falls (a runt gated pulse); falls during the synchroniser
        enable_at(1'b1, 0.49);
        cycles(1);
        enable_at(1'b0, 0.20);
        #30.0;

        // rises and drops for 3 ns in operation, then again with test_en low and another code
        enable_at(1'b1, 0.02);
        cycles(30);
        enable_at(1'b0, 0.10);
        #3.0 enable = 1'b1;
        cycles(30);
        test_en = 1'b0;
        cstart = 7'd3;
        cend = 7'd19;
        enable_at(1'b0, 0.97);
        #200.0;
        enable_at(1'b1, 0.70);
        cycles(30);
        test_en = 1'b1;
        cycles(5);
        enable_at(1'b0, 0.55);
        #100.0;

        $display("reset_tb: samples %0d, valid bits %0d, ctrl rises %0d, unknown outputs %0d",
                 samples, valid_bits, ctrl_rises, unknown);
        $display("reset_tb: done");
        $finish;
    end

endmodule
