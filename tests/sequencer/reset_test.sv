// Sequencer reset test

`timescale 1ns / 1ps

module reset_test;

    // Leave every input unknown until the test drives it
    logic clk;
    logic en, mute_req, zc;
    logic rst_n_a, supply_ready_a;
    logic rst_n_b, supply_ready_b;
    logic [3:0] outputs_a, outputs_b;

    int unknown = 0;
    int samples = 0;

    // One instance reset by rst_n, the other by supply_ready
    clusterd_sequencer by_reset (
        .clk(clk), .rst_n(rst_n_a), .supply_ready(supply_ready_a),
        .en(en), .mute_req(mute_req), .zc(zc),
        .en_bias(outputs_a[3]), .en_switch(outputs_a[2]), .en_loop(outputs_a[1]), .unmute(outputs_a[0])
    );

    clusterd_sequencer by_supply (
        .clk(clk), .rst_n(rst_n_b), .supply_ready(supply_ready_b),
        .en(en), .mute_req(mute_req), .zc(zc),
        .en_bias(outputs_b[3]), .en_switch(outputs_b[2]), .en_loop(outputs_b[1]), .unmute(outputs_b[0])
    );

    // Count every output bit that is X or Z
    task automatic sample(input string when);
        int found;
        found = 0;
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            if ($isunknown(outputs_a[bit_index])) found++;
            if ($isunknown(outputs_b[bit_index])) found++;
        end
        samples += 8;
        unknown += found;
        if (found)
            $display("%-34s by rst_n %b, by supply_ready %b, unknown", when, outputs_a, outputs_b);
        else
            $display("%-34s by rst_n %b, by supply_ready %b", when, outputs_a, outputs_b);
    endtask

    task automatic clock_edges(input int count, input string when);
        repeat (count) begin
            #1250 clk = 1;
            #1250 clk = 0;
            sample(when);
        end
    endtask

    initial begin
        $display("outputs listed as en_bias en_switch en_loop unmute");

        // Assert each reset with the clock stopped and every other input unknown
        #100;
        rst_n_a = 0;
        supply_ready_b = 0;
        #1;
        sample("reset asserted, no clock");

        // Run the clock in reset, inputs still unknown
        #100;
        clk = 0;
        clock_edges(4, "in reset, inputs unknown");

        // Drive the inputs low and the other reset input inactive
        en = 0;
        mute_req = 0;
        zc = 0;
        supply_ready_a = 1;
        rst_n_b = 1;
        clock_edges(2, "in reset, inputs low");

        // Release both resets between edges
        #600;
        rst_n_a = 1;
        supply_ready_b = 1;
        #1;
        sample("released");
        clock_edges(8, "after release, inputs low");

        $display("%0d of %0d output samples unknown", unknown, samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
