// clusterd soft-start sequencer

module clusterd_sequencer #(
    parameter int BIAS_CYCLES    = 10,    // 25 us at 400 kHz, past the carrier's 20 us start
    parameter int LOOP_CYCLES    = 8,     // 20 us for the closed loop to settle while muted
    parameter int TIMEOUT_CYCLES = 4000   // 10 ms zero-crossing timeout at 400 kHz
) (
    input  logic clk,
    input  logic rst_n,
    input  logic supply_ready,
    input  logic en,
    input  logic mute_req,
    input  logic zc,
    output logic en_bias,
    output logic en_switch,
    output logic en_loop,
    output logic unmute
);

    typedef enum logic [2:0] {
        OFF,
        BIAS_WAIT,
        LOOP_WAIT,
        UNMUTE_WAIT,
        PLAYING,
        MUTE_WAIT,
        MUTED,
        STOPPING
    } state_t;

    localparam int COUNT_BITS = $clog2(TIMEOUT_CYCLES + 1);

    logic       clear_n;
    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] en_sync;
    logic [1:0] mute_sync;
    logic [2:0] zc_sync;
    logic       enabled;
    logic       muting;
    logic       zc_edge;
    state_t     state;
    state_t     state_next;
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] count_next;
    logic       count_done;
    logic       wait_over;

    // Assert reset at once while either reset_n or supply_ready is low, and
    // release it on clk so that no register sees the release mid-cycle.
    assign clear_n = rst_n & supply_ready;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) reset_sync <= 2'b00;
        else          reset_sync <= {reset_sync[0], 1'b1};
    end
    assign reset_n = reset_sync[1];

    // Synchronise the requests and the zero crossing
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            en_sync   <= 2'b00;
            mute_sync <= 2'b00;
            zc_sync   <= 3'b000;
        end else begin
            en_sync   <= {en_sync[0], en};
            mute_sync <= {mute_sync[0], mute_req};
            zc_sync   <= {zc_sync[1:0], zc};
        end
    end

    assign enabled = en_sync[1];
    assign muting  = mute_sync[1];

    // Either edge of zc counts as a zero crossing
    assign zc_edge = zc_sync[2] ^ zc_sync[1];

    // Wait counter, cleared on every change of state
    assign count_done = (count == COUNT_BITS'(0));

    // Next state
    always_comb begin
        state_next = state;
        count_next = count_done ? count : count - 1'b1;

        case (state)
            OFF: if (enabled) begin
                state_next = BIAS_WAIT;
                count_next = COUNT_BITS'(BIAS_CYCLES - 1);
            end

            BIAS_WAIT: if (!enabled) begin
                state_next = OFF;
            end else if (count_done) begin
                state_next = LOOP_WAIT;
                count_next = COUNT_BITS'(LOOP_CYCLES - 1);
            end

            LOOP_WAIT: if (!enabled) begin
                state_next = STOPPING;
            end else if (count_done && muting) begin
                state_next = MUTED;
            end else if (count_done) begin
                state_next = UNMUTE_WAIT;
                count_next = COUNT_BITS'(TIMEOUT_CYCLES - 1);
            end

            UNMUTE_WAIT: if (!enabled) begin
                state_next = STOPPING;
            end else if (muting) begin
                state_next = MUTED;
            end else if (wait_over) begin
                state_next = PLAYING;
            end

            PLAYING: if (!enabled || muting) begin
                state_next = MUTE_WAIT;
                count_next = COUNT_BITS'(TIMEOUT_CYCLES - 1);
            end

            // Return to playing when both requests are withdrawn before the
            // crossing. Withdrawing only the mute request leaves a disable running.
            MUTE_WAIT: if (enabled && !muting) begin
                state_next = PLAYING;
            end else if (wait_over) begin
                state_next = MUTED;
            end

            MUTED: if (!enabled) begin
                state_next = STOPPING;
            end else if (!muting) begin
                state_next = UNMUTE_WAIT;
                count_next = COUNT_BITS'(TIMEOUT_CYCLES - 1);
            end

            STOPPING: state_next = OFF;

            default: state_next = OFF;
        endcase
    end

    assign wait_over = zc_edge || count_done;

    // Register the state and the outputs, so that no decode glitch reaches
    // the analog controls
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state     <= OFF;
            count     <= '0;
            en_bias   <= 1'b0;
            en_switch <= 1'b0;
            en_loop   <= 1'b0;
            unmute    <= 1'b0;
        end else begin
            state     <= state_next;
            count     <= count_next;
            en_bias   <= (state_next != OFF);
            en_switch <= (state_next != OFF) && (state_next != BIAS_WAIT) && (state_next != STOPPING);
            en_loop   <= (state_next != OFF) && (state_next != BIAS_WAIT) && (state_next != STOPPING);
            unmute    <= (state_next == PLAYING) || (state_next == MUTE_WAIT);
        end
    end

endmodule
