`timescale 1ns/1fs

// behavioural enkjit around the timing RTL; every delay comes from block runs at one
// corner and is given as a plusarg (ns)
module enkjit_model;

    real clk_in_ns, run_ns, tick_ns, ctrl_ns, out_ns, enter_ns, mode_ns;
    real ring_start_ns, tc_e_ns, tc_o_ns;
    real chain_in_ns, chain_out_ns, mu_bf_ns, mu_bs_ns;
    real ring_noise_ns;
    integer stages, cstart, cend, test_en, warmup_ns, cycles;
    integer seed_e, seed_o;
    integer edges_file, report_file, scanned;
    reg [8*256-1:0] edges_path, report_path;

    // pins and nets
    reg  enable, clk;
    wire clk_logic, out_logic, enter_logic, mode_logic, tick_e_logic, tick_o_logic;
    wire run_e, run_o, ctrl, bit_out, bit_valid;
    wire [1:0] dbug;
    reg  tick_e, tick_o;
    wire run_e_ring, run_o_ring, ctrl_chain;

    // interface delays
    assign #(clk_in_ns) clk_logic = clk & enable;
    assign #(run_ns)  run_e_ring = run_e;
    assign #(run_ns)  run_o_ring = run_o;
    assign #(tick_ns) tick_e_logic = tick_e;
    assign #(tick_ns) tick_o_logic = tick_o;
    assign #(ctrl_ns) ctrl_chain = ctrl;
    assign #(mode_ns) mode_logic = ctrl;

    enkjit_timing timing (
        .clk(clk_logic), .enable(enable), .enter(enter_logic), .out(out_logic),
        .mode_enter(mode_logic), .mode_exit(mode_logic), .tick_e(tick_e_logic),
        .tick_o(tick_o_logic), .raw(1'b0), .test_en(test_en[0]),
        .cstart(cstart[6:0]), .cend(cend[6:0]),
        .run_e(run_e), .run_o(run_o), .ctrl(ctrl), .bit_out(bit_out),
        .bit_valid(bit_valid), .dbug(dbug)
    );

    // Each interval of d ns that a ring runs gets a Gaussian error of variance ring_noise_ns * d,
    // so a count's error grows with its length, as a free-running ring's does.
    task automatic hold(input real span_ns, inout integer seed);
        if (ring_noise_ns > 0.0)
            span_ns = span_ns + $sqrt(ring_noise_ns * span_ns) * $dist_normal(seed, 0, 1000000) * 1.0e-6;
        #(span_ns);
    endtask

    // counter rings: first rise ring_start after run, then one per period
    always begin
        tick_e = 1'b0;
        wait (run_e_ring === 1'b1);
        hold(ring_start_ns, seed_e);
        while (run_e_ring === 1'b1) begin
            tick_e = 1'b1;
            hold(tc_e_ns / 2.0, seed_e);
            tick_e = 1'b0;
            hold(tc_e_ns / 2.0, seed_e);
        end
    end

    always begin
        tick_o = 1'b0;
        wait (run_o_ring === 1'b1);
        hold(ring_start_ns, seed_o);
        while (run_o_ring === 1'b1) begin
            tick_o = 1'b1;
            hold(tc_o_ns / 2.0, seed_o);
            tick_o = 1'b0;
            hold(tc_o_ns / 2.0, seed_o);
        end
    end

    // lc chain
    reg  chain_in, chain_out;
    wire chain_exit;

    always @(clk) chain_in <= #(chain_in_ns) clk & enable;
    assign #(enter_ns) enter_logic = chain_in;

    enkjit_chain chain (.chain_in(chain_in), .ctrl_chain(ctrl_chain), .chain_exit(chain_exit));

    always @(chain_exit) chain_out <= #(chain_out_ns) chain_exit & enable;
    assign #(out_ns) out_logic = chain_out;

    // event report
    always @(posedge clk)
        if (enable) $fdisplay(report_file, "clk %0.6f", $realtime);
    always @(posedge chain_out) $fdisplay(report_file, "out %0.6f", $realtime);
    always @(posedge ctrl_chain) $fdisplay(report_file, "ctrl %0.6f", $realtime);
    always @(negedge ctrl_chain) $fdisplay(report_file, "fall %0.6f", $realtime);
    always @(posedge timing.operate)
        $fdisplay(report_file, "ticks %0d %0d", timing.target_start_e - cstart[7:0],
                  timing.target_start_o - cstart[7:0]);
    always @(posedge clk_logic)
        #0.01 $fdisplay(report_file, "cycle %0.6f %0d %0d %0d%0d", $realtime,
                        bit_valid, bit_out, dbug[1], dbug[0]);

    function automatic real real_arg(input [8*32-1:0] name);
        real value;
        if (!$value$plusargs(name, value)) begin
            $display("model: missing plusarg %0s", name);
            $fatal(1);
        end
        return value;
    endfunction

    real edge_ns, last_ns;

    initial begin
        clk_in_ns      = real_arg("clk_in_ns=%f");
        run_ns         = real_arg("run_ns=%f");
        tick_ns        = real_arg("tick_ns=%f");
        ctrl_ns        = real_arg("ctrl_ns=%f");
        out_ns         = real_arg("out_ns=%f");
        enter_ns       = real_arg("enter_ns=%f");
        mode_ns        = real_arg("mode_ns=%f");
        ring_start_ns  = real_arg("ring_start_ns=%f");
        tc_e_ns        = real_arg("tc_e_ns=%f");
        tc_o_ns        = real_arg("tc_o_ns=%f");
        chain_in_ns    = real_arg("chain_in_ns=%f");
        chain_out_ns   = real_arg("chain_out_ns=%f");
        mu_bf_ns       = real_arg("mu_bf_ns=%f");
        mu_bs_ns       = real_arg("mu_bs_ns=%f");
        chain.mu_bf_ns = mu_bf_ns;
        chain.mu_bs_ns = mu_bs_ns;
        // silent rings unless a noise density and seeds are given
        if (!$value$plusargs("ring_noise_ns=%f", ring_noise_ns)) ring_noise_ns = 0.0;
        if (!$value$plusargs("seed_e=%d", seed_e)) seed_e = 1;
        if (!$value$plusargs("seed_o=%d", seed_o)) seed_o = 2;
        if (ring_noise_ns < 0.0) begin
            $display("model: negative ring noise");
            $fatal(1);
        end
        if (!$value$plusargs("stages=%d", stages) || stages < 2 || stages > 64) begin
            $display("model: stages missing or out of range");
            $fatal(1);
        end
        chain.stages = stages;
        if (!$value$plusargs("cstart=%d", cstart) || !$value$plusargs("cend=%d", cend)) begin
            $display("model: cstart and cend are needed");
            $fatal(1);
        end
        if (!$value$plusargs("test_en=%d", test_en)) test_en = 1;
        if (!$value$plusargs("edges=%s", edges_path) || !$value$plusargs("report=%s", report_path)) begin
            $display("model: edges and report files are needed");
            $fatal(1);
        end

        edges_file = $fopen(edges_path, "r");
        if (edges_file == 0) begin
            $display("model: cannot read %0s", edges_path);
            $fatal(1);
        end
        report_file = $fopen(report_path, "w");

        // the edges file holds the enable rise, then the clk rise times, all in ns
        clk = 1'b0;
        chain_in = 1'b0;
        chain_out = 1'b0;
        enable = 1'b1;
        #1e-6 enable = 1'b0;
        scanned = $fscanf(edges_file, "%f\n", edge_ns);
        if (scanned != 1) begin
            $display("model: empty edges file");
            $fatal(1);
        end
        #(edge_ns) enable = 1'b1;
        last_ns = edge_ns;
        while ($fscanf(edges_file, "%f\n", edge_ns) == 1) begin
            if (edge_ns <= last_ns + 2.0) begin
                $display("model: clk edges out of order at %f ns", edge_ns);
                $fatal(1);
            end
            // falling edge half a period after the rise before
            #(edge_ns - $realtime) clk = 1'b1;
            last_ns = edge_ns;
            fork
                #25.0 clk = 1'b0;
            join_none
        end
        #100.0;
        $fclose(report_file);
        $finish;
    end

endmodule
