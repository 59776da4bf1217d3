// Soft-start sequencer testbench

`timescale 1ns / 1ps

module sequencer_lane #(
    parameter bit OVERRIDE       = 0,
    parameter int BIAS_CYCLES    = 10,
    parameter int LOOP_CYCLES    = 8,
    parameter int TIMEOUT_CYCLES = 4000,
    parameter int ZC_HALF_CYCLES = 12,
    parameter int RANDOM_RUNS    = 100,
    parameter int RANDOM_CYCLES  = 400,
    parameter int SEED           = 1,
    parameter     LABEL          = "default"
) (
    input logic clk
);

    localparam int PRINT_LIMIT = 25;

    // Phases of the plan
    localparam int IDLE = 0, BIASING = 1, SETTLING = 2, UNMUTING = 3, PLAYING = 4,
                   MUTING = 5, HOLDING = 6, STOPPING = 7, DISABLING = 8;

    // Request events and wait endings
    localparam int EN_DROP = 0, EN_RAISE = 1, MUTE_RAISE = 2, MUTE_WITHDRAW = 3,
                   SUPPLY_DROP = 4, RESET_ASSERT = 5;
    localparam int WAIT_UNMUTE = 0, WAIT_MUTE = 1, WAIT_DISABLE = 2;
    localparam int END_ZC_RISE = 0, END_ZC_FALL = 1, END_TIMEOUT_LOW = 2, END_TIMEOUT_HIGH = 3;

    string phase_names [0:8] = '{"idle", "biasing", "settling", "unmuting", "playing",
                                 "mute wait", "muted", "stopping", "disable wait"};
    string event_names [0:5] = '{"en dropped", "en raised", "mute_req raised",
                                 "mute_req withdrawn", "supply_ready dropped", "rst_n asserted"};
    string wait_names  [0:2] = '{"unmute wait", "mute wait", "disable wait"};
    string end_names   [0:3] = '{"zc rise", "zc fall", "timeout, zc low", "timeout, zc high"};

    int failures = 0;
    bit done = 0;
    int seed = SEED;

    // Stimulus, with masks that a perturbation lays over the reference inputs
    logic ref_rst_n = 0, ref_supply = 0, ref_en = 0, ref_mute = 0;
    logic flip_en = 0, flip_mute = 0, cut_supply = 0, cut_reset = 0;
    logic zc = 0;
    logic rst_n, supply_ready, en, mute_req;
    logic en_bias, en_switch, en_loop, unmute;

    assign rst_n        = ref_rst_n & ~cut_reset;
    assign supply_ready = ref_supply & ~cut_supply;
    assign en           = ref_en ^ flip_en;
    assign mute_req     = ref_mute ^ flip_mute;

    // Place the design, at its own defaults unless the lane overrides them
    if (OVERRIDE) begin : overridden
        clusterd_sequencer #(
            .BIAS_CYCLES(BIAS_CYCLES),
            .LOOP_CYCLES(LOOP_CYCLES),
            .TIMEOUT_CYCLES(TIMEOUT_CYCLES)
        ) dut (.*);
    end else begin : defaults
        clusterd_sequencer dut (.*);
    end

    // Count clk edges
    int edge_count = 0;
    always @(posedge clk) edge_count++;

    function automatic void fail(input string message);
        failures++;
        if (failures <= PRINT_LIMIT)
            $display("[%s] FAIL at %0.1f us (edge %0d): %s", LABEL, $realtime / 1000.0, edge_count, message);
        else if (failures == PRINT_LIMIT + 1)
            $display("[%s] further failures are counted but not printed", LABEL);
    endfunction

    function automatic void expect_true(input bit condition, input string message);
        if (!condition) fail(message);
    endfunction

    // Reference model

    int         phase = IDLE;
    int         age = 0;
    bit         disabling = 0;
    int         release_edges = 0;
    logic [1:0] en_pipe = 0, mute_pipe = 0;
    logic [2:0] zc_pipe = 0;
    logic       seen_en = 0, seen_mute = 0;
    logic       model_bias = 0, model_power = 0, model_unmute = 0;
    wire        model_clear_n = rst_n & supply_ready;

    int event_hits [0:8][0:5];
    bit event_needed [0:8][0:5];
    int wait_hits [0:2][0:3];

    function automatic int label_of(input int current);
        return (current == MUTING && disabling) ? DISABLING : current;
    endfunction

    task automatic enter(input int next);
        phase = next;
        age = 0;
    endtask

    task automatic end_wait(input int kind, input logic crossing, input logic level);
        if (crossing) wait_hits[kind][level ? END_ZC_RISE : END_ZC_FALL]++;
        else          wait_hits[kind][level ? END_TIMEOUT_HIGH : END_TIMEOUT_LOW]++;
    endtask

    task automatic model_decide();
        logic en_now, mute_now, crossing, level;
        int label;

        en_now   = en_pipe[1];
        mute_now = mute_pipe[1];
        level    = zc_pipe[1];
        crossing = zc_pipe[1] ^ zc_pipe[2];
        label    = label_of(phase);
        age++;

        // Record request changes against the phase they arrive in
        if (!en_now && seen_en)     event_hits[label][EN_DROP]++;
        if (en_now && !seen_en)     event_hits[label][EN_RAISE]++;
        if (mute_now && !seen_mute) event_hits[label][MUTE_RAISE]++;
        if (!mute_now && seen_mute) event_hits[label][MUTE_WITHDRAW]++;
        seen_en   = en_now;
        seen_mute = mute_now;

        case (phase)
            IDLE:
                if (en_now) enter(BIASING);
            BIASING:
                if (!en_now) enter(IDLE);
                else if (age == BIAS_CYCLES) enter(SETTLING);
            SETTLING:
                if (!en_now) enter(STOPPING);
                else if (age == LOOP_CYCLES) enter(mute_now ? HOLDING : UNMUTING);
            UNMUTING:
                if (!en_now) enter(STOPPING);
                else if (mute_now) enter(HOLDING);
                else if (crossing || age == TIMEOUT_CYCLES) begin
                    end_wait(WAIT_UNMUTE, crossing, level);
                    enter(PLAYING);
                end
            PLAYING:
                if (!en_now || mute_now) begin
                    disabling = !en_now;
                    enter(MUTING);
                end
            MUTING:
                if (en_now && !mute_now) enter(PLAYING);
                else if (crossing || age == TIMEOUT_CYCLES) begin
                    end_wait(disabling ? WAIT_DISABLE : WAIT_MUTE, crossing, level);
                    enter(HOLDING);
                end
            HOLDING:
                if (!en_now) enter(STOPPING);
                else if (!mute_now) enter(UNMUTING);
            STOPPING:
                enter(IDLE);
            default:
                enter(IDLE);
        endcase

        model_bias   = (phase != IDLE);
        model_power  = (phase == SETTLING) || (phase == UNMUTING) || (phase == PLAYING) ||
                       (phase == MUTING) || (phase == HOLDING);
        model_unmute = (phase == PLAYING) || (phase == MUTING);

        en_pipe   = {en_pipe[0], en};
        mute_pipe = {mute_pipe[0], mute_req};
        zc_pipe   = {zc_pipe[1:0], zc};
    endtask

    // Clear at once on either reset input, and count two edges of release
    // before the first decision, the same as the design's reset synchroniser.
    always @(posedge clk or negedge model_clear_n) begin
        if (!model_clear_n) begin
            if (release_edges >= 2) begin
                if (!supply_ready) event_hits[label_of(phase)][SUPPLY_DROP]++;
                if (!rst_n)        event_hits[label_of(phase)][RESET_ASSERT]++;
            end else begin
                if (!supply_ready) event_hits[IDLE][SUPPLY_DROP]++;
                if (!rst_n)        event_hits[IDLE][RESET_ASSERT]++;
            end
            phase         = IDLE;
            age           = 0;
            disabling     = 0;
            release_edges = 0;
            en_pipe       = 0;
            mute_pipe     = 0;
            zc_pipe       = 0;
            seen_en       = 0;
            seen_mute     = 0;
            model_bias    = 0;
            model_power   = 0;
            model_unmute  = 0;
        end else if (release_edges < 2) begin
            release_edges++;
        end else begin
            model_decide();
        end
    end

    // Checks on every cycle

    // Compare with the model between edges
    always @(negedge clk) begin
        if ({en_bias, en_switch, en_loop, unmute} !== {model_bias, model_power, model_power, model_unmute})
            fail($sformatf("outputs bias,switch,loop,unmute %b%b%b%b, model %b%b%b%b in %s",
                           en_bias, en_switch, en_loop, unmute,
                           model_bias, model_power, model_power, model_unmute,
                           phase_names[label_of(phase)]));
    end

    // Check the order and spacing of the edges, with no help from the model
    logic       last_bias = 0, last_switch = 0, last_unmute = 0;
    int         bias_high = 0, switch_high = 0;
    logic [2:0] zc_seen = 0;
    int         since_crossing = 0;
    bit         reset_between = 0;

    always @(negedge model_clear_n) reset_between = 1;

    always @(posedge clk) begin
        since_crossing = (zc_seen[1] ^ zc_seen[2]) ? 0 : since_crossing + 1;
        zc_seen = {zc_seen[1:0], zc};
    end

    always @(negedge clk) begin
        if (en_switch !== en_loop)
            fail("en_switch and en_loop differ");
        if (en_switch && !en_bias)
            fail("en_switch high with en_bias low");
        if (unmute && !en_switch)
            fail("unmute high with en_switch low");
        if (!model_clear_n && (en_bias || en_switch || en_loop || unmute))
            fail("an output is high while supply_ready or rst_n is low");

        if (!reset_between) begin
            if (last_switch && !en_switch && last_unmute)
                fail("en_switch fell on the same edge as unmute");
            if (last_bias && !en_bias && last_switch)
                fail("en_bias fell on the same edge as en_switch");
            if (!last_switch && en_switch && bias_high != BIAS_CYCLES)
                fail($sformatf("en_switch rose %0d edges after en_bias, not %0d",
                               bias_high, BIAS_CYCLES));
            if (!last_unmute && unmute && switch_high < LOOP_CYCLES + 1)
                fail($sformatf("unmute rose %0d edges after en_switch, within the settling wait",
                               switch_high));
            if (last_unmute !== unmute && since_crossing != 0 && since_crossing < TIMEOUT_CYCLES)
                fail($sformatf("unmute changed %0d edges after a crossing, neither at one nor at the timeout",
                               since_crossing));
        end

        bias_high     = en_bias ? bias_high + 1 : 0;
        switch_high   = en_switch ? switch_high + 1 : 0;
        last_bias     = en_bias;
        last_switch   = en_switch;
        last_unmute   = unmute;
        reset_between = 0;
    end

    // Record the edge of every output change
    int bias_rise, bias_fall, switch_rise, switch_fall, loop_rise, loop_fall, unmute_rise, unmute_fall;
    logic watch_bias = 0, watch_switch = 0, watch_loop = 0, watch_unmute = 0;

    task automatic clear_marks();
        bias_rise = -1; bias_fall = -1; switch_rise = -1; switch_fall = -1;
        loop_rise = -1; loop_fall = -1; unmute_rise = -1; unmute_fall = -1;
    endtask

    always @(posedge clk) begin
        #1;
        if (en_bias   && !watch_bias)   bias_rise   = edge_count;
        if (!en_bias  && watch_bias)    bias_fall   = edge_count;
        if (en_switch && !watch_switch) switch_rise = edge_count;
        if (!en_switch && watch_switch) switch_fall = edge_count;
        if (en_loop   && !watch_loop)   loop_rise   = edge_count;
        if (!en_loop  && watch_loop)    loop_fall   = edge_count;
        if (unmute    && !watch_unmute) unmute_rise = edge_count;
        if (!unmute   && watch_unmute)  unmute_fall = edge_count;
        watch_bias   = en_bias;
        watch_switch = en_switch;
        watch_loop   = en_loop;
        watch_unmute = unmute;
    end

    // Stimulus helpers

    function automatic int pick(input int low, input int high);
        int value;
        value = $random(seed);
        if (value < 0) value = -value;
        return low + value % (high - low + 1);
    endfunction

    // Move to 600 ns after the n-th next edge, where the program changes inputs
    task automatic step(input int cycles);
        repeat (cycles) @(posedge clk);
        #600;
    endtask

    task automatic wait_phase(input int wanted, input int limit);
        while (phase != wanted && limit > 0) begin
            step(1);
            limit--;
        end
    endtask

    // Toggle zc every ZC_HALF_CYCLES edges, each time at its own offset within the cycle
    bit zc_running = 0;
    int zc_count = 0;

    always @(posedge clk) begin
        if (zc_running) begin
            zc_count++;
            if (zc_count >= ZC_HALF_CYCLES) begin
                zc_count = 0;
                zc <= #(pick(100, 2400)) ~zc;
            end
        end
    end

    task automatic zc_toggle(input bit running);
        zc_running = running;
        zc_count = 0;
    endtask

    task automatic start_run(input logic zc_level);
        zc_toggle(0);
        ref_rst_n = 0;
        ref_supply = 1;
        ref_en = 0;
        ref_mute = 0;
        flip_en = 0;
        flip_mute = 0;
        cut_supply = 0;
        cut_reset = 0;
        zc = zc_level;
        step(3);
        ref_rst_n = 1;
        step(3);
        clear_marks();
    endtask

    // Check that an output changed exactly at the expected edge
    task automatic expect_edge(input string what, input int seen, input int expected);
        if (seen != expected)
            fail($sformatf("%s at edge %0d, expected at %0d", what, seen, expected));
    endtask

    // Directed cases with counted latencies

    localparam int SYNC = 3;   // input change to the decision that acts on it
    localparam int SETTLE_LIMIT = BIAS_CYCLES + LOOP_CYCLES + 4 * ZC_HALF_CYCLES + 40;

    // Power up with zc held, so that the timeout raises unmute
    task automatic power_up_held(input logic level, output int start);
        start_run(level);
        ref_en = 1;
        start = edge_count;
        step(SYNC + BIAS_CYCLES + LOOP_CYCLES + TIMEOUT_CYCLES + 2);
        expect_edge("en_bias rise", bias_rise, start + SYNC);
        expect_edge("en_switch rise", switch_rise, start + SYNC + BIAS_CYCLES);
        expect_edge("en_loop rise", loop_rise, start + SYNC + BIAS_CYCLES);
        expect_edge("unmute rise after the timeout", unmute_rise,
                    start + SYNC + BIAS_CYCLES + LOOP_CYCLES + TIMEOUT_CYCLES);
    endtask

    task automatic held_zc_waits(input logic level);
        int start;
        if (level) $display("[%s] zc held high through the unmute, mute and disable waits", LABEL);
        else       $display("[%s] zc held low through the unmute, mute and disable waits", LABEL);

        power_up_held(level, start);

        // Mute by request and release, each ended by the timeout
        clear_marks();
        ref_mute = 1;
        start = edge_count;
        step(SYNC + TIMEOUT_CYCLES + 2);
        expect_edge("unmute fall on a mute request", unmute_fall, start + SYNC + TIMEOUT_CYCLES);
        expect_true(switch_fall < 0 && bias_fall < 0 && loop_fall < 0,
                    "a mute request dropped more than unmute");
        clear_marks();
        ref_mute = 0;
        start = edge_count;
        step(SYNC + TIMEOUT_CYCLES + 2);
        expect_edge("unmute rise on release", unmute_rise, start + SYNC + TIMEOUT_CYCLES);

        // Disable, ended by the timeout
        clear_marks();
        ref_en = 0;
        start = edge_count;
        step(SYNC + TIMEOUT_CYCLES + 4);
        expect_edge("unmute fall on disable", unmute_fall, start + SYNC + TIMEOUT_CYCLES);
        expect_edge("en_switch fall on disable", switch_fall, start + SYNC + TIMEOUT_CYCLES + 1);
        expect_edge("en_loop fall on disable", loop_fall, start + SYNC + TIMEOUT_CYCLES + 1);
        expect_edge("en_bias fall on disable", bias_fall, start + SYNC + TIMEOUT_CYCLES + 2);
    endtask

    // End every wait at a crossing in each direction
    task automatic crossing_waits(input logic first_level);
        int start;
        logic level;
        if (first_level) $display("[%s] waits ended by zc falls first", LABEL);
        else             $display("[%s] waits ended by zc rises first", LABEL);
        level = first_level;

        start_run(level);
        ref_en = 1;
        start = edge_count;
        step(SYNC + BIAS_CYCLES + LOOP_CYCLES + 3);
        level = ~level;
        zc = level;
        start = edge_count;
        step(SYNC + 2);
        expect_edge("unmute rise at a crossing", unmute_rise, start + SYNC);

        step(4);
        clear_marks();
        ref_mute = 1;
        step(5);
        level = ~level;
        zc = level;
        start = edge_count;
        step(SYNC + 2);
        expect_edge("unmute fall at a crossing on a mute request", unmute_fall, start + SYNC);

        step(4);
        clear_marks();
        ref_mute = 0;
        step(5);
        level = ~level;
        zc = level;
        start = edge_count;
        step(SYNC + 2);
        expect_edge("unmute rise at a crossing on release", unmute_rise, start + SYNC);

        step(4);
        clear_marks();
        ref_en = 0;
        step(5);
        level = ~level;
        zc = level;
        start = edge_count;
        step(SYNC + 4);
        expect_edge("unmute fall at a crossing on disable", unmute_fall, start + SYNC);
        expect_edge("en_switch fall after a crossing on disable", switch_fall, start + SYNC + 1);
        expect_edge("en_bias fall after a crossing on disable", bias_fall, start + SYNC + 2);
    endtask

    // Withdraw a mute request before its crossing, with zc held low
    task automatic withdrawn_mute();
        int start;
        $display("[%s] mute request withdrawn before its crossing", LABEL);
        power_up_held(0, start);
        step(3);
        clear_marks();
        ref_mute = 1;
        step(3);
        ref_mute = 0;
        step(TIMEOUT_CYCLES + 10);
        expect_true(unmute_fall < 0, "a withdrawn mute request dropped unmute");
        expect_true(unmute === 1'b1, "unmute low after a withdrawn mute request");
    endtask

    // Disable before unmute rose, which skips the crossing wait. The drop is
    // timed from the rise of en so that it reaches the first decision of the
    // phase, which the short lane needs because its phases are shorter than
    // the synchroniser.
    task automatic early_disable(input int phase_wanted);
        int start, delay;
        $display("[%s] en dropped while %s", LABEL, phase_names[phase_wanted]);
        delay = (phase_wanted == BIASING)  ? 1 :
                (phase_wanted == SETTLING) ? 1 + BIAS_CYCLES : 1 + BIAS_CYCLES + LOOP_CYCLES;
        start_run(0);
        ref_en = 1;
        step(delay);
        clear_marks();
        ref_en = 0;
        start = edge_count;
        step(SYNC + 4);
        if (phase_wanted == BIASING) begin
            expect_edge("en_bias fall on disable while biasing", bias_fall, start + SYNC);
            expect_true(switch_rise < 0, "en_switch rose after en dropped while biasing");
        end else begin
            expect_edge("en_switch fall on an early disable", switch_fall, start + SYNC);
            expect_edge("en_bias fall on an early disable", bias_fall, start + SYNC + 1);
        end
        expect_true(unmute_rise < 0, "unmute rose after an early disable");
    endtask

    // Mute requested from the start: unmute stays low until release
    task automatic muted_start();
        int start;
        $display("[%s] mute requested before en", LABEL);
        start_run(0);
        ref_mute = 1;
        ref_en = 1;
        step(SYNC + BIAS_CYCLES + LOOP_CYCLES + 4);
        zc_toggle(1);
        step(4 * ZC_HALF_CYCLES);
        zc_toggle(0);
        expect_true(unmute_rise < 0, "unmute rose while mute_req was high");
        expect_true(en_switch === 1'b1, "en_switch low while muted at start");
        step(4);
        ref_mute = 0;
        start = edge_count;
        step(SYNC + TIMEOUT_CYCLES + 2);
        expect_edge("unmute rise on release after a muted start", unmute_rise,
                    start + SYNC + TIMEOUT_CYCLES);
    endtask

    // Drop supply_ready or assert rst_n while playing, then release it
    task automatic reset_while_playing(input bit supply);
        int start;
        if (supply) $display("[%s] supply_ready dropped while playing", LABEL);
        else        $display("[%s] rst_n asserted while playing", LABEL);
        start_run(0);
        ref_en = 1;
        zc_toggle(1);
        wait_phase(PLAYING, SETTLE_LIMIT);
        step(2);
        #(pick(0, 1200));
        if (supply) ref_supply = 0;
        else        ref_rst_n = 0;
        #1;
        expect_true({en_bias, en_switch, en_loop, unmute} === 4'b0000,
                    "outputs not low at once on reset");
        step(3);
        clear_marks();
        if (supply) ref_supply = 1;
        else        ref_rst_n = 1;
        start = edge_count;
        step(2 + SYNC + 2);
        expect_edge("en_bias rise after release with en high", bias_rise, start + 2 + SYNC);
        zc_toggle(0);
    endtask

    // Reference sequence and its perturbations

    // Power up, mute and release, and disable in three ways, with zc toggling
    task automatic reference_sequence();
        start_run(0);
        zc_toggle(1);
        ref_en = 1;
        wait_phase(PLAYING, SETTLE_LIMIT);
        step(2);

        // Mute and release
        zc_toggle(1);
        ref_mute = 1;
        wait_phase(HOLDING, SETTLE_LIMIT);
        step(2);
        zc_toggle(1);
        ref_mute = 0;
        wait_phase(PLAYING, SETTLE_LIMIT);
        step(2);

        // Disable, with a mute request arriving during the wait
        zc_toggle(1);
        ref_en = 0;
        step(2);
        ref_mute = 1;
        wait_phase(IDLE, SETTLE_LIMIT);
        step(1);
        ref_mute = 0;
        step(4);

        // Mute, then disable, then withdraw the mute request during the wait
        ref_en = 1;
        wait_phase(PLAYING, SETTLE_LIMIT);
        step(2);
        zc_toggle(1);
        ref_mute = 1;
        step(2);
        ref_en = 0;
        step(2);
        ref_mute = 0;
        wait_phase(IDLE, SETTLE_LIMIT);
        step(4);

        // Mute during biasing, so that the loop starts muted, then disable
        ref_en = 1;
        step(SYNC + 1);
        ref_mute = 1;
        wait_phase(HOLDING, SETTLE_LIMIT);
        step(3);
        ref_en = 0;
        wait_phase(IDLE, SETTLE_LIMIT);
        step(1);
        ref_mute = 0;
        step(4);
    endtask

    // Lay one perturbation over the reference, from the given cycle on
    task automatic perturb(input int at_cycle, input int kind);
        step(at_cycle);
        #(pick(0, 1600));
        case (kind)
            0: begin
                cut_supply = 1;
                #1;
                expect_true({en_bias, en_switch, en_loop, unmute} === 4'b0000,
                            "outputs not low at once when supply_ready dropped");
                step(2);
                cut_supply = 0;
            end
            1: begin
                cut_reset = 1;
                #1;
                expect_true({en_bias, en_switch, en_loop, unmute} === 4'b0000,
                            "outputs not low at once when rst_n was asserted");
                step(2);
                cut_reset = 0;
            end
            2, 3, 4: begin
                flip_en = 1;
                step(kind == 2 ? 1 : kind == 3 ? 2 : 5);
                flip_en = 0;
            end
            default: begin
                flip_mute = 1;
                step(kind == 5 ? 1 : kind == 6 ? 2 : 5);
                flip_mute = 0;
            end
        endcase
    endtask

    task automatic sweep();
        int length, start, runs;
        start = edge_count;
        reference_sequence();
        length = edge_count - start;
        runs = 0;
        $display("[%s] sweeping 8 perturbations over the %0d cycles of the reference sequence",
                 LABEL, length);
        for (int cycle = 0; cycle < length; cycle++) begin
            for (int kind = 0; kind < 8; kind++) begin
                fork
                    reference_sequence();
                    perturb(cycle, kind);
                join
                runs++;
            end
            if (cycle % 40 == 39)
                $display("[%s] swept %0d of %0d cycles", LABEL, cycle + 1, length);
        end
        $display("[%s] sweep done, %0d runs", LABEL, runs);
    endtask

    // Random runs with a fixed seed

    task automatic random_run();
        start_run(pick(0, 1));
        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
            step(1);
            #(pick(0, 1600));
            if (pick(0, 99) < 3)   ref_en = ~ref_en;
            if (pick(0, 99) < 4)   ref_mute = ~ref_mute;
            if (pick(0, 99) < 6)   zc = ~zc;
            if (pick(0, 999) < 3)  ref_supply = 0;
            else                   ref_supply = 1;
            if (pick(0, 999) < 3)  ref_rst_n = 0;
            else                   ref_rst_n = 1;
            if (pick(0, 99) < 1)   zc_toggle(!zc_running);
        end
        zc_toggle(0);
    endtask

    // Coverage

    task automatic need(input int label, input int kind);
        event_needed[label][kind] = 1;
    endtask

    // Mark the request changes that can reach each phase. A change that
    // cannot arrive there is left out: en is never raised while biasing,
    // settling, unmuting or playing, because it must already be high to
    // stay there, and for the same reason mute_req is never withdrawn
    // while unmuting or playing, and en is never dropped while stopping.
    task automatic mark_needed();
        for (int label = 0; label < 9; label++) begin
            need(label, SUPPLY_DROP);
            need(label, RESET_ASSERT);
            need(label, MUTE_RAISE);
        end
        for (int label = 0; label < 9; label++)
            if (label != STOPPING) need(label, EN_DROP);
        need(IDLE, EN_RAISE);
        need(MUTING, EN_RAISE);
        need(HOLDING, EN_RAISE);
        need(STOPPING, EN_RAISE);
        need(DISABLING, EN_RAISE);
        need(IDLE, MUTE_WITHDRAW);
        need(BIASING, MUTE_WITHDRAW);
        need(SETTLING, MUTE_WITHDRAW);
        need(MUTING, MUTE_WITHDRAW);
        need(HOLDING, MUTE_WITHDRAW);
        need(STOPPING, MUTE_WITHDRAW);
        need(DISABLING, MUTE_WITHDRAW);
    endtask

    task automatic report_coverage();
        int holes;
        holes = 0;
        $display("[%s] request changes per phase (needed cells that were never hit count as failures)", LABEL);
        for (int label = 0; label < 9; label++) begin
            string line;
            line = $sformatf("[%s]   %-13s", LABEL, phase_names[label]);
            for (int kind = 0; kind < 6; kind++) begin
                line = {line, $sformatf(" %6d", event_hits[label][kind])};
                if (event_needed[label][kind] && event_hits[label][kind] == 0) begin
                    holes++;
                    fail($sformatf("never seen: %s while %s", event_names[kind], phase_names[label]));
                end
            end
            $display("%s", line);
        end
        $display("[%s]   columns: en dropped, en raised, mute_req raised, mute_req withdrawn, supply_ready dropped, rst_n asserted",
                 LABEL);
        for (int kind = 0; kind < 3; kind++) begin
            $display("[%s]   %-13s ended by zc rise %0d, zc fall %0d, timeout with zc low %0d, with zc high %0d",
                     LABEL, wait_names[kind], wait_hits[kind][0], wait_hits[kind][1],
                     wait_hits[kind][2], wait_hits[kind][3]);
            for (int ending = 0; ending < 4; ending++)
                if (wait_hits[kind][ending] == 0) begin
                    holes++;
                    fail($sformatf("never seen: %s ended by %s", wait_names[kind], end_names[ending]));
                end
        end
        $display("[%s] coverage holes: %0d", LABEL, holes);
    endtask

    // Program

    initial begin
        for (int label = 0; label < 9; label++)
            for (int kind = 0; kind < 6; kind++) begin
                event_hits[label][kind] = 0;
                event_needed[label][kind] = 0;
            end
        for (int kind = 0; kind < 3; kind++)
            for (int ending = 0; ending < 4; ending++)
                wait_hits[kind][ending] = 0;
        mark_needed();
        clear_marks();

        if (OVERRIDE)
            $display("[%s] bias %0d, loop %0d, timeout %0d cycles, overriding the design's defaults",
                     LABEL, BIAS_CYCLES, LOOP_CYCLES, TIMEOUT_CYCLES);
        else
            $display("[%s] bias %0d, loop %0d, timeout %0d cycles, the design's own defaults",
                     LABEL, BIAS_CYCLES, LOOP_CYCLES, TIMEOUT_CYCLES);

        // Run the directed cases
        held_zc_waits(0);
        held_zc_waits(1);
        crossing_waits(0);
        crossing_waits(1);
        withdrawn_mute();
        early_disable(BIASING);
        early_disable(SETTLING);
        early_disable(UNMUTING);
        muted_start();
        reset_while_playing(1);
        reset_while_playing(0);
        $display("[%s] directed cases done, %0d failures so far", LABEL, failures);

        // Sweep perturbations over the reference sequence
        sweep();
        $display("[%s] %0d failures so far", LABEL, failures);

        // Run random stimulus
        $display("[%s] %0d random runs of %0d cycles, seed %0d", LABEL, RANDOM_RUNS, RANDOM_CYCLES, SEED);
        for (int run = 0; run < RANDOM_RUNS; run++) begin
            random_run();
            if (run % 25 == 24)
                $display("[%s] random run %0d of %0d", LABEL, run + 1, RANDOM_RUNS);
        end

        report_coverage();
        $display("[%s] finished with %0d failures", LABEL, failures);
        done = 1;
    end

endmodule

module sequencer_bench;

    localparam int EDGE_LIMIT = 3_000_000;

    logic clk = 0;
    int   edges = 0;

    // Run the 400 kHz bench clock
    always #1250 clk = ~clk;

    always @(posedge clk) begin
        edges++;
        if (edges > EDGE_LIMIT) $fatal(1, "sequencer_bench did not finish within %0d clk edges", EDGE_LIMIT);
    end

    // Run the design at its defaults, and once more with short waits and the
    // timeout shorter than the zc period, so that random runs reach it often.
    sequencer_lane #(
        .LABEL("defaults"),
        .SEED(11)
    ) full (.clk(clk));

    sequencer_lane #(
        .OVERRIDE(1),
        .BIAS_CYCLES(3),
        .LOOP_CYCLES(2),
        .TIMEOUT_CYCLES(12),
        .ZC_HALF_CYCLES(14),
        .RANDOM_RUNS(200),
        .LABEL("short"),
        .SEED(23)
    ) short (.clk(clk));

    initial begin
        wait (full.done && short.done);
        $display("failures = %0d", full.failures + short.failures);
        $finish;
    end

endmodule
