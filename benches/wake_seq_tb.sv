// Self-checking testbench of wake_seq against its reference model

`timescale 1ns / 1ps

module wake_seq_tb;

    // Set by benches/logic.py, from the RTL defaults for the netlist
    parameter int PRECHARGE_CYCLES = 0;
    parameter int READY_CYCLES = 0;

    localparam realtime HALF = 500.0;
    localparam realtime PERIOD = 2 * HALF;
    // Outputs must match the model this long after a clock or pd edge
    localparam realtime SETTLE = 5.0;
    // A pd fall this close to a clock rising edge may or may not count it
    localparam realtime WINDOW = 1.0;
    localparam int RANDOM_STEPS = 400;
    localparam realtime WATCHDOG = 20.0e6;

    logic clk;
    logic pd;
    logic pre, pre_b, ready;
    logic gated_clk;

    logic defined, released_least, released_most, ready_least, ready_most;

    // Device under test
`ifdef GATE_LEVEL
    wake_seq dut (
        .clk  (clk),
        .pd   (pd),
        .pre  (pre),
        .pre_b(pre_b),
        .ready(ready)
    );
    assign gated_clk = dut.\clock_gate.gated_clk ;
`else
    wake_seq #(
        .PRECHARGE_CYCLES(PRECHARGE_CYCLES),
        .READY_CYCLES    (READY_CYCLES)
    ) dut (
        .clk  (clk),
        .pd   (pd),
        .pre  (pre),
        .pre_b(pre_b),
        .ready(ready)
    );
    assign gated_clk = dut.gated_clk;
`endif

    wake_seq_model #(
        .PRECHARGE_CYCLES(PRECHARGE_CYCLES),
        .READY_CYCLES    (READY_CYCLES),
        .WINDOW          (WINDOW)
    ) model (
        .clk           (clk),
        .pd            (pd),
        .defined       (defined),
        .released_least(released_least),
        .released_most (released_most),
        .ready_least   (ready_least),
        .ready_most    (ready_most)
    );

    // Bookkeeping
    string   case_name = "";
    int      case_checks = 0;
    int      case_failures = 0;
    int      checks = 0;
    int      failures = 0;
    int      cases = 0;
    logic    checking = 1'b0;

    task automatic fail(input string message);
        failures++;
        case_failures++;
        $display("FAIL %s at %0.3f ns: %s", case_name, $realtime, message);
    endtask

    task automatic check(input logic condition, input string message);
        checks++;
        case_checks++;
        if (condition !== 1'b1)
            fail(message);
    endtask

    task automatic end_case;
        if (case_name != "")
            $display("CASE %s checks %0d failures %0d", case_name, case_checks, case_failures);
        case_name = "";
    endtask

    task automatic start_case(input string name);
        end_case();
        case_name = name;
        case_checks = 0;
        case_failures = 0;
        cases++;
    endtask

    function automatic logic known(input logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    // Comparison with the model
    // pre_b and ready must both follow the least count or both the most.
    task automatic compare;
        string outputs;
        outputs = $sformatf("pre=%b pre_b=%b ready=%b, model pre_b %b/%b ready %b/%b",
                            pre, pre_b, ready, released_least, released_most, ready_least, ready_most);
        check(defined, "the model has no state");
        check(known(pre) && known(pre_b) && known(ready), {"unknown output: ", outputs});
        check({pre_b, ready} === {released_least, ready_least} || {pre_b, ready} === {released_most, ready_most},
              {"outputs differ from the model: ", outputs});
        check(pre === !pre_b, {"pre and pre_b are not complementary: ", outputs});
    endtask

    // Each clock or pd edge is compared once the outputs have settled, unless
    // another edge came in the meantime, whose own comparison then stands.
    int      event_count = 0;
    realtime last_cause = -1.0e9;
    realtime pd_rise = -1.0e9;

    task automatic compare_later(input int number);
        #(SETTLE);
        if (checking && number == event_count)
            compare();
    endtask

    always @(clk or pd) begin
        event_count++;
        fork
            compare_later(event_count);
        join_none
    end

    always @(posedge clk)
        last_cause = $realtime;

    always @(pd) begin
        last_cause = $realtime;
        if (pd === 1'b1)
            pd_rise = $realtime;
    end

    // Outputs change only after a clock rising edge or a pd edge, and never to X
    always @(pre or pre_b or ready)
        if (checking) begin
            check($realtime - last_cause <= SETTLE,
                  $sformatf("output changed with no clock or pd edge before it (pre=%b pre_b=%b ready=%b)", pre, pre_b, ready));
            check(known(pre) && known(pre_b) && known(ready),
                  $sformatf("output went unknown (pre=%b pre_b=%b ready=%b)", pre, pre_b, ready));
        end

    // The precharge is off before ready rises
    always @(posedge ready)
        if (checking)
            check(pre === 1'b0 && pre_b === 1'b1, "ready rose while the precharge was on");

    // No gated clock edge while pd is high or once ready is high
    always @(gated_clk)
        if (checking && gated_clk === 1'b1) begin
            check(pd !== 1'b1 || $realtime - pd_rise < WINDOW, "gated clock rose while pd is high");
            check(ready !== 1'b1, "gated clock rose while ready is high");
        end

    // Clock
    logic clock_run = 1'b0;

    always begin
        wait (clock_run === 1'b1);
        #(HALF);
        if (clock_run === 1'b1)
            clk = (clk === 1'b1) ? 1'b0 : 1'b1;
    end

    task automatic clock_start;
        if (!known(clk))
            clk = 1'b0;
        clock_run = 1'b1;
    endtask

    task automatic clock_stop;
        clock_run = 1'b0;
    endtask

    // Stimulus helpers

    // Wait for an edge of the running clock and then offset from it. A
    // negative offset lands that far ahead of the next edge of the same kind.
    task automatic near_edge(input logic falling, input realtime offset);
        if (falling)
            @(negedge clk);
        else
            @(posedge clk);
        if (offset >= 0.0)
            #(offset);
        else
            #(PERIOD + offset);
    endtask

    // Count clock rising edges from a pd fall until the release and ready
    task automatic expect_wake(input string what);
        int edges, release_edge;
        edges = 0;
        release_edge = 0;
        while (edges < READY_CYCLES + 6) begin
            @(posedge clk);
            edges++;
            #(SETTLE);
            if (release_edge == 0 && pre === 1'b0)
                release_edge = edges;
            if (ready === 1'b1)
                break;
        end
        check(release_edge == PRECHARGE_CYCLES + 2,
              $sformatf("%s: pre fell after %0d clock edges, expected %0d", what, release_edge, PRECHARGE_CYCLES + 2));
        check(edges == READY_CYCLES + 2,
              $sformatf("%s: ready after %0d clock edges, expected %0d", what, edges, READY_CYCLES + 2));
    endtask

    // Gated clock edges over a number of clock cycles
    task automatic count_gated_edges(input int cycles, output int gated_edges);
        int counted;
        counted = 0;
        fork
            begin : counter
                forever @(posedge gated_clk) counted++;
            end
            idle_cycles(cycles);
        join_any
        disable counter;
        gated_edges = counted;
    endtask

    task automatic idle_cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    // Clock edges after the pd fall at which the count is stopped, once before
    // the release and once between the release and ready
    function automatic int mid_count(input bit after_release);
        return after_release ? (PRECHARGE_CYCLES + READY_CYCLES) / 2 + 2 : PRECHARGE_CYCLES / 2 + 1;
    endfunction

    // Power down, away from the clock edges, for a few cycles
    task automatic power_down;
        near_edge(1'b0, 0.3 * PERIOD);
        pd = 1'b1;
        idle_cycles(3);
    endtask

    // Cases

    task automatic reset_case(input bit clock_unknown);
        start_case(clock_unknown ? "reset_clock_unknown" : "reset_clock_running");
        // Every input and state is unknown at time zero
        if (!clock_unknown) begin
            #(100.0);
            clock_start();
            #(3.2 * PERIOD);
        end else begin
            #(300.0);
        end
        pd = 1'b1;
        #(SETTLE);
        checking = 1'b1;
        compare();
        if (clock_unknown) begin
            #(2.0 * PERIOD);
            compare();
            clock_start();
        end
        idle_cycles(4);
    endtask

    task automatic release_then_ready_case;
        logic [2:0] held;
        int gated_edges;
        start_case("release_then_ready");
        near_edge(1'b0, 0.25 * PERIOD);
        pd = 1'b0;
        expect_wake("pd fell in the high phase");
        idle_cycles(4);
        power_down();

        near_edge(1'b0, 0.75 * PERIOD);
        pd = 1'b0;
        expect_wake("pd fell in the low phase");

        // The sequencer idles once ready is high
        held = {pre, pre_b, ready};
        count_gated_edges(2 * READY_CYCLES + 4, gated_edges);
        check(gated_edges == 0, $sformatf("%0d gated clock edges after ready", gated_edges));
        check({pre, pre_b, ready} === held, "outputs moved after ready");
        power_down();
    endtask

    task automatic pd_async_case;
        int gated_edges;
        start_case("pd_asynchronous");

        // From ready, in each clock phase
        for (int phase = 0; phase < 2; phase++) begin
            near_edge(1'b0, 0.5 * PERIOD);
            pd = 1'b0;
            expect_wake("wake before power-down");
            near_edge(1'b0, (phase == 0 ? 0.2 : 0.7) * PERIOD);
            pd = 1'b1;
            #(SETTLE);
            check(ready === 1'b0 && pre === 1'b1 && pre_b === 1'b0,
                  $sformatf("pd did not clear ready and set pre at once (phase %0d)", phase));
            count_gated_edges(6, gated_edges);
            check(gated_edges == 0, $sformatf("%0d gated clock edges while pd is high", gated_edges));
        end

        // During the count, before and after the release, with the clock stopped
        for (int after_release = 0; after_release < 2; after_release++) begin
            near_edge(1'b0, 0.5 * PERIOD);
            pd = 1'b0;
            idle_cycles(mid_count(after_release));
            #(0.1 * PERIOD);
            clock_stop();
            #(3.0 * PERIOD);
            check(pre === !after_release[0], $sformatf("pre is %b after %0d clock edges", pre, mid_count(after_release)));
            pd = 1'b1;
            #(SETTLE);
            check(ready === 1'b0 && pre === 1'b1 && pre_b === 1'b0, "pd did not clear the outputs with the clock stopped");
            #(2.0 * PERIOD);
            clock_start();
            idle_cycles(3);
        end
    endtask

    task automatic pd_during_count_case;
        start_case("pd_during_count");
        for (int stop_at = 1; stop_at <= READY_CYCLES + 1; stop_at++) begin
            near_edge(1'b0, 0.5 * PERIOD);
            pd = 1'b0;
            idle_cycles(stop_at);
            #(0.3 * PERIOD);
            pd = 1'b1;
            #(SETTLE);
            check(ready === 1'b0 && pre === 1'b1 && pre_b === 1'b0,
                  $sformatf("pd rising after edge %0d did not clear the outputs at once", stop_at));
            idle_cycles(2);
            near_edge(1'b0, 0.6 * PERIOD);
            pd = 1'b0;
            expect_wake($sformatf("restart after pd rose at edge %0d", stop_at));
            power_down();
        end

        // One edge short of the release and of ready
        pd_one_edge_short(PRECHARGE_CYCLES, "the release");
        pd_one_edge_short(READY_CYCLES, "ready");
    endtask

    // pd rises 0.9 periods after the edge before the (2 + cycles)th, so that
    // edge comes in power-down; the outputs must hold their power-down levels,
    // and the next wake-up must count from the start.
    task automatic pd_one_edge_short(input int cycles, input string what);
        near_edge(1'b0, 0.5 * PERIOD);
        pd = 1'b0;
        idle_cycles(cycles + 1);
        #(0.9 * PERIOD);
        pd = 1'b1;
        idle_cycles(3);
        check(pre === 1'b1 && ready === 1'b0,
              $sformatf("outputs left power-down after pd rose one edge before %s", what));
        near_edge(1'b0, 0.5 * PERIOD);
        pd = 1'b0;
        expect_wake($sformatf("restart after pd rose one edge short of %s", what));
        power_down();
    endtask

    task automatic pd_near_edge_case;
        realtime offsets[] = '{-20.0, -2.0, -0.005, -0.001, 0.0, 0.001, 0.005, 2.0, 20.0};
        start_case("pd_near_clock_edge");
        for (int falling = 0; falling < 2; falling++)
            foreach (offsets[i]) begin
                // pd falls next to the edge
                near_edge(falling, offsets[i]);
                pd = 1'b0;
                if (falling || offsets[i] >= 2.0 * WINDOW || offsets[i] <= -2.0 * WINDOW) begin
                    // The next rising edge is the first one, with no doubt
                    expect_wake($sformatf("pd fell %0.3f ns from a %s edge", offsets[i], falling ? "falling" : "rising"));
                end else begin
                    idle_cycles(READY_CYCLES + 4);
                end
                idle_cycles(2);

                // pd rises next to the same kind of edge
                near_edge(falling, offsets[i]);
                pd = 1'b1;
                #(SETTLE);
                check(ready === 1'b0 && pre === 1'b1 && pre_b === 1'b0,
                      $sformatf("pd rising %0.3f ns from an edge did not clear the outputs", offsets[i]));
                idle_cycles(3);
            end
    endtask

    task automatic clock_stop_case;
        logic [2:0] held;
        start_case("clock_stopped");

        // Stopped low and high before and after the release, then after ready
        for (int stop = 0; stop < 4; stop++) begin
            automatic int level = stop % 2;
            automatic bit after_release = stop / 2;
            near_edge(1'b0, 0.5 * PERIOD);
            pd = 1'b0;
            fork
                expect_wake($sformatf("count across a clock stop at level %0d, %0d edges", level, mid_count(after_release)));
                begin
                    idle_cycles(mid_count(after_release));
                    if (level == 0)
                        @(negedge clk);
                    #(0.1 * HALF);
                    clock_stop();
                    held = {pre, pre_b, ready};
                    #(20.0 * PERIOD);
                    check({pre, pre_b, ready} === held, "outputs moved while the clock was stopped");
                    clock_start();
                end
            join
            idle_cycles(2);
            #(0.1 * HALF);
            clock_stop();
            held = {pre, pre_b, ready};
            #(20.0 * PERIOD);
            check({pre, pre_b, ready} === held && ready === 1'b1, "ready moved while the clock was stopped");
            clock_start();
            idle_cycles(2);
            power_down();
        end

        // Released with the clock stopped, counted from the restart
        clock_stop();
        #(3.0 * PERIOD);
        pd = 1'b0;
        #(5.0 * PERIOD);
        check(ready === 1'b0 && pre === 1'b1, "outputs moved with pd low and no clock");
        clock_start();
        expect_wake("pd fell while the clock was stopped");
        power_down();
    endtask

    task automatic short_pulse_case;
        realtime widths[] = '{20.0, 100.0, 400.0, 900.0};
        start_case("short_pd_pulse");
        foreach (widths[i]) begin
            // During the count, before and after the release
            for (int after_release = 0; after_release < 2; after_release++) begin
                near_edge(1'b0, 0.5 * PERIOD);
                pd = 1'b0;
                idle_cycles(mid_count(after_release));
                near_edge(1'b0, 0.05 * PERIOD);
                pd = 1'b1;
                #(widths[i]);
                pd = 1'b0;
                expect_wake($sformatf("%0.0f ns pulse after %0d edges", widths[i], mid_count(after_release) + 1));
                power_down();
            end

            near_edge(1'b0, 0.5 * PERIOD);
            pd = 1'b0;
            expect_wake($sformatf("wake before a %0.0f ns pulse", widths[i]));

            // After ready, across a rising edge
            idle_cycles(2);
            near_edge(1'b0, -0.5 * widths[i]);
            pd = 1'b1;
            #(SETTLE);
            check(ready === 1'b0 && pre === 1'b1, $sformatf("%0.0f ns pulse did not clear the outputs", widths[i]));
            #(widths[i] - SETTLE);
            pd = 1'b0;
            expect_wake($sformatf("%0.0f ns pulse after ready", widths[i]));
            power_down();
        end
    endtask

    // Seeded pseudo-random sequence (xorshift32)
    logic [31:0] random_state = 32'h2545_f491;

    function automatic int unsigned next_random(input int unsigned range);
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state % range;
    endfunction

    task automatic random_case;
        start_case("random_sequence");
        for (int step = 0; step < RANDOM_STEPS; step++) begin
            #(2.0 * SETTLE);
            case (next_random(8))
                0, 1, 2, 3: begin
                    #(next_random(3_000_000) * 0.001);
                    pd = !pd;
                end
                4: begin
                    if (clock_run !== 1'b1)
                        clock_start();
                    near_edge(next_random(2), (next_random(6001) - 3000.0) * 0.001);
                    pd = !pd;
                end
                5: begin
                    clock_stop();
                    #(1000.0 + next_random(4_000_000) * 0.001);
                    clock_start();
                end
                default: begin
                    if (clock_run !== 1'b1)
                        clock_start();
                    idle_cycles(next_random(READY_CYCLES + 4));
                end
            endcase
        end
        if (clock_run !== 1'b1)
            clock_start();
        power_down();
    endtask

    // Sequence
    initial begin
        if (PRECHARGE_CYCLES < 1 || READY_CYCLES <= PRECHARGE_CYCLES)
            $fatal(1, "PRECHARGE_CYCLES %0d and READY_CYCLES %0d are not a valid set", PRECHARGE_CYCLES, READY_CYCLES);
        reset_case($test$plusargs("clock_unknown"));
        release_then_ready_case();
        pd_async_case();
        pd_during_count_case();
        pd_near_edge_case();
        clock_stop_case();
        short_pulse_case();
        random_case();
        end_case();
        $display("SUMMARY cases %0d checks %0d failures %0d", cases, checks, failures);
        $finish;
    end

    initial begin
        #(WATCHDOG);
        fail("watchdog: the sequence did not end");
        end_case();
        $display("SUMMARY cases %0d checks %0d failures %0d", cases, checks, failures);
        $finish;
    end

endmodule
