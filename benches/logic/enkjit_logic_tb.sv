`timescale 1ns/1fs

module enkjit_logic_tb;

    // surroundings (ns)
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
    real jitter_ns    = 0.0;
    real tc_typical   = 1.60973;

    // outputs are compared this long after a change of either side
    localparam real CHECK_NS = 0.002;

    logic       enable, clk, test_en, raw;
    logic [6:0] cstart, cend;
    logic       clk_logic, chain_in, enter_pin, ctrl_chain_d, mode_pin_d, chain_out, out_pin;
    logic       mode_force, mode_force_pin, out_block;
    logic       run_e_ring, run_o_ring, tick_e_pin, tick_o_pin;
    wire        clk_g, chain_exit, tick_e, tick_o, ctrl_chain, mode_pin;
    wire        run_e, run_o, ctrl, bit_out, bit_valid;
    wire  [1:0] dbug;

    initial begin
        enable = 1'b0;
        clk = 1'b0;
        test_en = 1'b1;
        raw = 1'b0;
        cstart = 7'd2;
        cend = 7'd18;
        clk_logic = 1'b0;
        chain_in = 1'b0;
        enter_pin = 1'b0;
        ctrl_chain_d = 1'b0;
        mode_pin_d = 1'b0;
        mode_force = 1'b0;
        mode_force_pin = 1'b0;
        out_block = 1'b0;
        chain_out = 1'b0;
        out_pin = 1'b0;
        run_e_ring = 1'b0;
        run_o_ring = 1'b0;
        tick_e_pin = 1'b0;
        tick_o_pin = 1'b0;
    end

    // gated clock, chain and interface delays, as in the model; a case may force the chain's
    // mode node high (mode_force, as the chain sees it) or lose the chain's out edges (out_block)
    assign clk_g = clk & enable;
    always @(clk_g)      clk_logic  <= #(clk_in_ns) clk_g;
    always @(clk_g)      chain_in   <= #(chain_in_ns) clk_g;
    always @(chain_in)   enter_pin  <= #(enter_ns) chain_in;
    always @(ctrl)       ctrl_chain_d <= #(ctrl_ns) ctrl;
    always @(ctrl)       mode_pin_d   <= #(mode_ns) ctrl;
    always @(mode_force) mode_force_pin <= #(mode_ns - ctrl_ns) mode_force;
    assign ctrl_chain = ctrl_chain_d | mode_force;
    assign mode_pin   = mode_pin_d | mode_force_pin;
    always @(chain_exit) chain_out  <= #(chain_out_ns) chain_exit & enable & ~out_block;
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

    // the sampler: a new pseudo-random bit shortly after each out rise
    logic [15:0] lfsr = 16'hace1;
    always @(posedge out_pin) begin
        #0.4;
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        raw = lfsr[0];
    end

    // the SoC's clock runs whether enable is high or not; 50% duty, optional period jitter
    integer seed = 20261225;
    real    jit;
    initial begin
        #5.0;
        forever begin
            clk = 1'b1;
            #(period_ns / 2.0) clk = 1'b0;
            jit = jitter_ns * ($dist_uniform(seed, -1000, 1000) / 1000.0);
            #(period_ns / 2.0 + jit);
        end
    end

    // case bookkeeping
    localparam int NO_OPERATION = 0, INSIDE = 1, OUTSIDE = 2;

    string  case_name = "start";
    integer expect_class, expect_rounds, test_mode, ops, drop_at_rise;
    integer expect_lead_e, expect_lead_o;     // 1: N_p - 3 must govern the fall on ring p, 0: cend
    integer pulse_mode;                       // 1: the mode node is forced high in three wake-up cycles
    integer lost_at;                          // > 0: three edges' out lost from operated rise op_first + lost_at
    integer lost_from, lost_to;               // reads that the lost edges make, not held to the class
    real    rise_phase, drop_phase, low_ns;
    real    tc_e_round [1:3];
    real    tc_o_round [1:3];
    real    tc_e_op, tc_o_op;
    logic   checking = 1'b0, case_running = 1'b0;

    integer case_errors = 0, case_checks = 0, case_rises = 0, case_operating = 0;
    integer case_rule_cycles = 0, case_valid = 0, case_reads = 0;
    integer case_lost_reads = 0, case_early_good = 0, case_entry_high = 0, case_test_low = 0;
    integer total_errors = 0, total_checks = 0, total_cycles = 0, total_cases = 0;
    integer total_rule_cycles = 0;

    task automatic fail(input string what);
        case_errors = case_errors + 1;
        total_errors = total_errors + 1;
        $display("logic_tb: error at %0.4f ns in case %0s: %0s", $realtime, case_name, what);
    endtask

    task automatic check(input logic ok, input string what);
        case_checks = case_checks + 1;
        total_checks = total_checks + 1;
        if (ok !== 1'b1) fail(what);
    endtask

    // reference
    integer k, j;                 // gated clk rises at the logic, and edges into the chain, since enable rose
    integer round_now, round_start, rounds, op_first, first_valid;
    integer cnt_e, cnt_o, n_e, n_o, fall_e, fall_o;
    integer round_sum [1:3];
    logic   ctrl_ref_e, ctrl_ref_o, run_ref_e, run_ref_o, op_pulse_e, op_pulse_o;
    logic   entry_val, entered_ref, exit_val, exit_ref, out_seen_ref;
    logic [1:0] read_ref, dbug_exp;
    logic   valid_exp, bit_exp, test_seen;
    real    last_clk_rise_ns = -1.0, last_enable_fall_ns = -1.0;
    wire    ctrl_ref = ctrl_ref_e | ctrl_ref_o;

    // chain-side rule state for one cycle
    logic   rule_armed, rule_out_seen;
    integer rises_before, falls_before, rises_after, falls_after;

    function automatic integer earlier(input integer a, input integer b);
        return (a < b) ? a : b;
    endfunction

    task automatic reset_reference();
        k = 0;
        j = 0;
        round_now = 0;
        round_start = 0;
        rounds = 0;
        op_first = 0;
        first_valid = 0;
        n_e = 0;
        n_o = 0;
        fall_e = 0;
        fall_o = 0;
        ctrl_ref_e = 1'b0;
        ctrl_ref_o = 1'b0;
        run_ref_e = 1'b0;
        run_ref_o = 1'b0;
        op_pulse_e = 1'b0;
        op_pulse_o = 1'b0;
        entry_val = 1'b0;
        entered_ref = 1'b0;
        exit_val = 1'b0;
        exit_ref = 1'b0;
        out_seen_ref = 1'b0;
        rule_armed = 1'b0;
        rule_out_seen = 1'b0;
        rises_before = 0;
        falls_before = 0;
        rises_after = 0;
        falls_after = 0;
    endtask

    initial begin
        cnt_e = 0;
        cnt_o = 0;
        reset_reference();
    end

    always @(negedge enable) begin
        last_enable_fall_ns = $realtime;
        reset_reference();
    end

    task automatic start_round(input integer r);
        round_now = r;
        round_start = k;
        run_ref_e = 1'b1;
        run_ref_o = 1'b1;
        ring_e.tc_ns = tc_e_round[r];
        ring_o.tc_ns = tc_o_round[r];
    endtask

    // the rounds end: two sums in a row within one tick, or the third round
    task automatic decide();
        round_sum[round_now] = cnt_e + cnt_o;
        if ((round_now > 1 && round_sum[round_now] <= round_sum[round_now - 1] + 1
             && round_sum[round_now - 1] <= round_sum[round_now] + 1) || round_now == 3) begin
            rounds = round_now;
            round_now = 0;
            n_e = cnt_e / 4;
            n_o = cnt_o / 4;
            fall_e = earlier(cend, n_e - 3);
            fall_o = earlier(cend, n_o - 3);
            op_first = k + 1;
            first_valid = k + 3;
        end else
            start_round(round_now + 1);
    endtask

    always @(posedge clk_logic) last_clk_rise_ns = $realtime;

    always @(posedge clk_logic) if (enable === 1'b1 && case_running) begin
        k = k + 1;
        case_rises = case_rises + 1;

        // what the logic registers now: the edge that entered after the rise before
        read_ref = {out_seen_ref ? exit_ref : 1'b0, entered_ref};
        out_seen_ref = 1'b0;
        // the two-flop synchroniser releases the reset on the second rise, so the rises before
        // it register the reset values
        test_seen = test_en;
        dbug_exp = (k > 2 && test_en) ? read_ref : 2'b00;
        valid_exp = first_valid > 0 && k >= first_valid && read_ref == 2'b10;
        bit_exp = (k > 2) ? raw : 1'b0;
        fork
            begin
                #(CHECK_NS);
                check(dbug === dbug_exp, $sformatf("dbug reads %b at clk rise %0d, expected %b (test_en %b)",
                                                   dbug, k, dbug_exp, test_seen));
                check(bit_valid === valid_exp, $sformatf("bit_valid reads %b at clk rise %0d, expected %b",
                                                         bit_valid, k, valid_exp));
                check(bit_out === bit_exp, $sformatf("bit reads %b at clk rise %0d, raw was %b",
                                                     bit_out, k, bit_exp));
            end
        join_none
        if (valid_exp) case_valid = case_valid + 1;
        if (k >= lost_from && k <= lost_to && read_ref == 2'b00) case_lost_reads = case_lost_reads + 1;
        if ((first_valid == 0 || k < first_valid) && read_ref == 2'b10) case_early_good = case_early_good + 1;
        if (read_ref[0]) case_entry_high = case_entry_high + 1;
        if (first_valid > 0 && k >= first_valid && !test_en) case_test_low = case_test_low + 1;

        // an operated edge's read must match the case's place against the window
        if (first_valid > 0 && k >= first_valid && !(k >= lost_from && k <= lost_to)) begin
            case_reads = case_reads + 1;
            if (expect_class == INSIDE)
                check(read_ref == 2'b10, $sformatf("code %0d is declared inside the window, the chain read %b",
                                                   cstart, read_ref));
            else if (expect_class == OUTSIDE)
                check(read_ref != 2'b10, $sformatf("code %0d is declared outside the window, the chain read 2'b10",
                                                   cstart));
        end

        // measurement schedule
        if (k == 7)
            start_round(1);
        else if (round_now > 0 && k == round_start + 4) begin
            run_ref_e = 1'b0;
            run_ref_o = 1'b0;
        end else if (round_now > 0 && k == round_start + 5)
            decide();

        // operation: the parity paths take the clk rises in turn, the even path first
        if (op_first > 0 && k >= op_first) begin
            case_operating = case_operating + 1;
            if ((k - op_first) % 2 == 0) begin
                check(!run_ref_e, "ring e is still running at its next request");
                run_ref_e = 1'b1;
                op_pulse_e = 1'b1;
                ring_e.tc_ns = tc_e_op;
            end else begin
                check(!run_ref_o, "ring o is still running at its next request");
                run_ref_o = 1'b1;
                op_pulse_o = 1'b1;
                ring_o.tc_ns = tc_o_op;
            end
        end
    end

    // ring ticks as the logic sees them, counted from each start of the ring
    always @(posedge run_e_ring) cnt_e = 0;
    always @(posedge run_o_ring) cnt_o = 0;

    always @(posedge tick_e_pin) begin
        cnt_e = cnt_e + 1;
        if (op_pulse_e && enable === 1'b1) begin
            if (cnt_e == fall_e && ctrl_ref_o) ctrl_ref_o = 1'b0;
            if (cnt_e == n_e + cstart) begin
                ctrl_ref_e = 1'b1;
                run_ref_e = 1'b0;
                op_pulse_e = 1'b0;
            end
        end
    end

    always @(posedge tick_o_pin) begin
        cnt_o = cnt_o + 1;
        if (op_pulse_o && enable === 1'b1) begin
            if (cnt_o == fall_o && ctrl_ref_e) ctrl_ref_e = 1'b0;
            if (cnt_o == n_o + cstart) begin
                ctrl_ref_o = 1'b1;
                run_ref_o = 1'b0;
                op_pulse_o = 1'b0;
            end
        end
    end

    // ctrl and run against the ticks
    always @(ctrl or ctrl_ref) if (checking)
        fork
            begin
                #(CHECK_NS);
                check(ctrl === ctrl_ref, $sformatf("ctrl reads %b, the rings' ticks give %b (N_e %0d, N_o %0d)",
                                                   ctrl, ctrl_ref, n_e, n_o));
            end
        join_none

    always @(run_e or run_ref_e) if (checking)
        fork
            begin
                #(CHECK_NS);
                check(run_e === run_ref_e, $sformatf("run_e reads %b, expected %b (clk rise %0d)", run_e, run_ref_e, k));
            end
        join_none

    always @(run_o or run_ref_o) if (checking)
        fork
            begin
                #(CHECK_NS);
                check(run_o === run_ref_o, $sformatf("run_o reads %b, expected %b (clk rise %0d)", run_o, run_ref_o, k));
            end
        join_none

    // bit, bit_valid and dbug change only on a clk rise, or as enable drops
    always @(bit_out or bit_valid or dbug) if (checking)
        check($realtime == last_clk_rise_ns || $realtime == last_enable_fall_ns,
              $sformatf("bit %b, bit_valid %b or dbug %b changed away from a clk rise (last rise at %0.4f ns)",
                        bit_out, bit_valid, dbug, last_clk_rise_ns));

    // the chain's events
    // ctrl at the chain as the edge enters and leaves; the logic's pins see it through the taps
    // and must see the same, or the case puts a ctrl edge within the taps' skew
    always @(posedge chain_in) if (enable === 1'b1) begin
        entry_val = ctrl_chain;
        j = j + 1;
        if (rule_armed) begin
            check(rule_out_seen, $sformatf("edge %0d did not leave the chain before the next edge entered", j - 1));
            check(rises_after == 0 && falls_after == 1,
                  $sformatf("edge %0d: ctrl rose %0d and fell %0d times between out and the next in, expected one fall",
                            j - 1, rises_after, falls_after));
            case_rule_cycles = case_rule_cycles + 1;
            total_rule_cycles = total_rule_cycles + 1;
        end
        rule_armed = expect_class == INSIDE && op_first > 0 && j >= op_first + 1;
        rule_out_seen = 1'b0;
        rises_before = 0;
        falls_before = 0;
        rises_after = 0;
        falls_after = 0;
        if (rule_armed)
            check(ctrl_chain === 1'b0, $sformatf("edge %0d enters the chain with ctrl high", j));
    end

    always @(posedge enter_pin) if (enable === 1'b1)
        check(mode_pin === entry_val, $sformatf("ctrl moved within the taps' skew of edge %0d's entry", j));

    always @(negedge clk_logic) if (enable === 1'b1) entered_ref = entry_val;

    always @(posedge ctrl_chain) if (rule_armed) begin
        if (rule_out_seen) rises_after = rises_after + 1;
        else               rises_before = rises_before + 1;
    end

    always @(negedge ctrl_chain) if (rule_armed) begin
        if (rule_out_seen) falls_after = falls_after + 1;
        else               falls_before = falls_before + 1;
    end

    always @(posedge chain_exit) begin
        exit_val = ctrl_chain;
        if (rule_armed && !rule_out_seen) begin
            rule_out_seen = 1'b1;
            check(rises_before == 1 && falls_before == 0 && ctrl_chain === 1'b1,
                  $sformatf("edge %0d: ctrl rose %0d and fell %0d times between in and out, expected one rise",
                            j, rises_before, falls_before));
        end
    end

    always @(posedge out_pin) if (enable === 1'b1) begin
        check(mode_pin === exit_val, $sformatf("ctrl moved within the taps' skew of an exit"));
        exit_ref = exit_val;
        out_seen_ref = 1'b1;
    end

    // enable dropping cuts the cycle in flight short; it is not judged
    always @(negedge enable) rule_armed = 1'b0;

    // The mode node forced high in the wake-up, so that reads that look good come before the
    // warm-up ends: at clk rise 12 (measurement) from 3 ns to 40 ns, a read of 2'b10; at rise 14
    // from 45 ns to 56 ns, over the next edge's entry, a read of 2'b01; at the first operated rise
    // from 3 ns to 40 ns, a read of 2'b10 one rise before the warm-up ends.
    // (both blocks wait a femtosecond for the reference to count the rise)
    always @(posedge clk_logic) begin
        #1e-6;
        if (case_running && enable === 1'b1 && pulse_mode == 1) begin
            if (k == 12 || (op_first > 0 && k == op_first)) begin
                #3.0 mode_force = 1'b1;
                #37.0 mode_force = 1'b0;
            end
            if (k == 14) begin
                #45.0 mode_force = 1'b1;
                #11.0 mode_force = 1'b0;
            end
        end
    end

    // out edges lost between the chain and the logic for three operated cycles
    always @(posedge clk_logic) begin
        #1e-6;
        if (case_running && enable === 1'b1 && lost_at > 0 && op_first > 0) begin
        if (k == op_first + lost_at) begin
            out_block = 1'b1;
            lost_from = k + 1;
            lost_to = k + 3;
        end else if (k == op_first + lost_at + 3)
            out_block = 1'b0;
        end
    end

    // test_en
    integer toggle_seed = 7;
    always @(posedge clk) if (case_running && test_mode == 1) begin
        // toggles at 1 to 48 ns after a clk rise, on about one rise in two
        if ($dist_uniform(toggle_seed, 0, 1) == 1) begin
            #(1.0 + $dist_uniform(toggle_seed, 0, 4700) / 100.0);
            test_en = ~test_en;
        end
    end

    // cases
    task automatic defaults();
        cstart = 7'd2;
        cend = 7'd18;
        test_mode = 0;
        ops = 30;
        drop_at_rise = 0;
        expect_class = INSIDE;
        expect_rounds = 2;
        expect_lead_e = 0;
        expect_lead_o = 0;
        pulse_mode = 0;
        lost_at = 0;
        lost_from = 0;
        lost_to = 0;
        rise_phase = 0.62;
        drop_phase = 0.10;
        low_ns = 200.0;
        jitter_ns = 0.0;
        for (int r = 1; r <= 3; r++) begin
            tc_e_round[r] = tc_typical;
            tc_o_round[r] = tc_typical;
        end
        tc_e_op = tc_typical;
        tc_o_op = tc_typical;
    endtask

    task automatic run_case(input string name);
        case_name = name;
        case_errors = 0;
        case_checks = 0;
        case_rises = 0;
        case_operating = 0;
        case_rule_cycles = 0;
        case_valid = 0;
        case_reads = 0;
        case_lost_reads = 0;
        case_early_good = 0;
        case_entry_high = 0;
        case_test_low = 0;
        round_sum[1] = 0;
        round_sum[2] = 0;
        round_sum[3] = 0;
        if (test_mode == 2) test_en = 1'b0;
        else                test_en = 1'b1;
        case_running = 1'b1;

        @(posedge clk);
        #(rise_phase * period_ns) enable = 1'b1;
        if (drop_at_rise > 0)
            wait (k >= drop_at_rise);
        else
            wait (op_first > 0 && k >= op_first + ops);
        @(posedge clk);
        #(drop_phase * period_ns);

        // what the case is meant to cover
        if (expect_class != NO_OPERATION) begin
            check(rounds == expect_rounds, $sformatf("the case took %0d measurement rounds, meant to take %0d",
                                                     rounds, expect_rounds));
            check(case_reads >= ops - 2 - (lost_at > 0 ? 3 : 0),
                  $sformatf("only %0d operated cycles were read", case_reads));
            if (expect_class == INSIDE)
                check(case_rule_cycles >= ops - 3, $sformatf("only %0d cycles were held to the chain's rules",
                                                             case_rule_cycles));
            if (expect_lead_e >= 0)
                check((fall_e == n_e - 3 && n_e - 3 < cend) == expect_lead_e,
                      $sformatf("fall tick on ring e is %0d (cend %0d, N_e %0d), not the one the case means",
                                fall_e, cend, n_e));
            if (expect_lead_o >= 0)
                check((fall_o == n_o - 3 && n_o - 3 < cend) == expect_lead_o,
                      $sformatf("fall tick on ring o is %0d (cend %0d, N_o %0d), not the one the case means",
                                fall_o, cend, n_o));
        end else
            check(op_first == 0, "the case was meant to end before operation");
        if (pulse_mode == 1)
            check(case_early_good == 2 && case_entry_high == 1,
                  $sformatf("the forced mode gave %0d good-looking reads before the warm-up and %0d entry reads of 1, meant 2 and 1",
                            case_early_good, case_entry_high));
        if (test_mode == 1)
            check(case_test_low >= 10 && case_reads - case_test_low >= 10,
                  $sformatf("test_en was low on %0d of %0d operated reads, meant at least 10 each way",
                            case_test_low, case_reads));
        if (lost_at > 0)
            check(case_lost_reads == 3, $sformatf("%0d reads of lost out edges were 2'b00, meant 3", case_lost_reads));

        $display("logic_tb: case %0s: cstart %0d, cend %0d, rounds %0d (sums %0d %0d %0d), N_e %0d, N_o %0d, fall ticks %0d %0d, enable %0.2f to %0.2f of the period",
                 name, cstart, cend, rounds, round_sum[1], round_sum[2], round_sum[3], n_e, n_o, fall_e, fall_o,
                 rise_phase, drop_phase);
        enable = 1'b0;
        case_running = 1'b0;
        #(low_ns);
        $display("logic_tb: case %0s: cycles %0d, operating %0d, rule cycles %0d, reads %0d, valid bits %0d, checks %0d, errors %0d",
                 name, case_rises, case_operating, case_rule_cycles, case_reads, case_valid, case_checks, case_errors);
        total_cases = total_cases + 1;
        total_cycles = total_cycles + case_rises;
    endtask

    initial begin
        defaults();
        #1.0;
        checking = 1'b1;

        // the chosen code in the middle of the window, enable rising with clk low and dropping
        // just after a rise
        defaults();
        run_case("centre");

        // the window's edges: code 1 (ctrl about 2.5 ns after the edge enters, fall 4 ns after
        // it leaves) and code 3 (ctrl about 1.3 ns before a fast flight would end)
        defaults();
        cstart = 7'd1; cend = 7'd17; rise_phase = 0.20; drop_phase = 0.35;
        run_case("window_low_edge");
        defaults();
        cstart = 7'd3; cend = 7'd19; rise_phase = 0.85; drop_phase = 0.55;
        run_case("window_high_edge");

        // just outside: code 0 falls before the edge leaves, code 4 rises after it has left
        defaults();
        cstart = 7'd0; cend = 7'd16; expect_class = OUTSIDE; rise_phase = 0.45; drop_phase = 0.80;
        run_case("below_window");
        defaults();
        cstart = 7'd4; cend = 7'd20; expect_class = OUTSIDE; rise_phase = 0.05; drop_phase = 0.97;
        run_case("above_window");

        // rounds that never agree: the ring periods move between rounds, so the third round's
        // counts stand (N 35, 33 and 31 from the rounds); the first or second round's would put
        // ctrl two or four ticks late
        defaults();
        tc_e_round[1] = 1.40; tc_e_round[2] = 1.50;
        tc_o_round[1] = 1.42; tc_o_round[2] = 1.52;
        expect_rounds = 3; rise_phase = 0.49; drop_phase = 0.30;
        run_case("rounds_disagree");

        // sums two ticks apart in the first two rounds (both rings one tick more in the first)
        // take a third round; one tick apart (ring e only) is agreement
        defaults();
        tc_e_round[1] = 1.595; tc_o_round[1] = 1.595;
        expect_rounds = 3; rise_phase = 0.58; drop_phase = 0.88;
        run_case("rounds_two_apart");
        defaults();
        tc_e_round[1] = 1.595;
        expect_rounds = 2; rise_phase = 0.08; drop_phase = 0.20;
        run_case("rounds_one_apart");

        // the first two rounds disagree and the last two agree
        defaults();
        tc_e_round[1] = 1.75; tc_o_round[1] = 1.75;
        expect_rounds = 3; rise_phase = 0.70; drop_phase = 0.66; jitter_ns = 0.1;
        run_case("rounds_agree_late");

        // rings of different periods (N_e 31, N_o 29) and cend beyond N_p' - 3 on both: the fall
        // comes at tick N_p' - 3 of the other path's ring
        defaults();
        tc_o_round[1] = 1.72; tc_o_round[2] = 1.72; tc_o_round[3] = 1.72; tc_o_op = 1.72;
        cend = 7'd127; expect_lead_e = 1; expect_lead_o = 1; rise_phase = 0.33; drop_phase = 0.15;
        run_case("cend_beyond_both");

        // cend 27: on ring e cend governs (N_e - 3 = 28), on ring o N_o - 3 = 26 does
        defaults();
        tc_o_round[1] = 1.72; tc_o_round[2] = 1.72; tc_o_round[3] = 1.72; tc_o_op = 1.72;
        cend = 7'd27; expect_lead_e = 0; expect_lead_o = 1; rise_phase = 0.90; drop_phase = 0.45;
        run_case("cend_beyond_odd");

        // test_en toggled at random times during operation, and held low
        defaults();
        test_mode = 1; ops = 60; rise_phase = 0.12; drop_phase = 0.72; jitter_ns = 0.1;
        run_case("test_en_toggled");
        defaults();
        test_mode = 2; rise_phase = 0.55; drop_phase = 0.25;
        run_case("test_en_low");

        // the mode node forced high in the wake-up: reads that look good before the warm-up ends
        // must not raise bit_valid, and dbug must show them
        defaults();
        pulse_mode = 1; rise_phase = 0.40; drop_phase = 0.52;
        run_case("mode_before_warm_up");

        // three operated cycles whose out edges never reach the logic: dbug[1] reads 0
        defaults();
        lost_at = 10; rise_phase = 0.66; drop_phase = 0.02;
        run_case("out_lost");

        // enable dropped during the measurement, and again in the first operated cycles, each
        // raised again after a short rest
        defaults();
        drop_at_rise = 9; expect_class = NO_OPERATION; rise_phase = 0.95; drop_phase = 0.40; low_ns = 60.0;
        run_case("drop_in_measurement");
        defaults();
        ops = 2; rise_phase = 0.30; drop_phase = 0.05; low_ns = 60.0;
        run_case("drop_after_first_cycles");
        defaults();
        rise_phase = 0.75; drop_phase = 0.60;
        run_case("after_short_rest");

        $display("logic_tb: cases %0d, cycles %0d, rule cycles %0d, checks %0d, errors %0d",
                 total_cases, total_cycles, total_rule_cycles, total_checks, total_errors);
        $display("logic_tb: done");
        $finish;
    end

endmodule
