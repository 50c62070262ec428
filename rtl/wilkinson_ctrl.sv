// ----------------------------------------------------------------------------
// wilkinson_ctrl.sv  Wilkinson conversion control and Gray counter
// ----------------------------------------------------------------------------

// DISCHARGE_MAX ends a discharge that FOLLOW never closes. It admits the
// CSP return from about twelve times full scale (0.8 us each), so only a
// fault reaches it.
module wilkinson_ctrl #(
    parameter int DISCHARGE_MIN    = 100,
    parameter int DISCHARGE_MAX    = 1024,
    parameter int FOLLOW_CYCLES    = 8,
    parameter int FOLLOW_LOST      = 4,
    parameter int SETTLE           = 30,
    parameter int JOIN             = 8,
    parameter int THRESHOLD_STEPS  = 3,
    parameter int IGNORED_STEPS    = 1,
    parameter int WATCH            = 4,
    parameter int SPOIL_LIMIT      = 4,
    parameter int PEAK_WAIT        = 12,
    parameter int IDLE_ZERO_PERIOD = 256,
    parameter int RECENT_PERIOD    = 32,
    parameter int RECENT_WINDOW    = 512,
    parameter int RANGE_SETTLE     = 1000
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    input  logic       follow,
    input  logic       range_in,
    output logic [7:0] code,
    output logic       valid,
    output logic       busy,
    output logic       track,
    output logic       arm,
    output logic       discharge,
    output logic       hold_off_b,
    output logic       ramp_rst,
    output logic       ramp_en,
    output logic       comp_en,
    output logic       range_q,
    output logic       plate_release
);

    // ------------------------------------------------------------------------
    // States and controls
    // ------------------------------------------------------------------------
    typedef enum logic [3:0] {
        ZERO_DISCHARGE,
        ZERO_SETTLE,
        ZERO_JOIN,
        ZERO_STEP,
        ZERO_WATCH,
        RANGE_WAIT,
        IDLE,
        WAIT_PEAK,
        CONVERT,
        DONE
    } state_t;

    typedef struct packed {
        logic track;
        logic arm;
        logic discharge;
        logic hold_off_b;
        logic ramp_rst;
        logic ramp_en;
        logic comp_en;
        logic busy;
        logic valid;
    } controls_t;

    function automatic controls_t controls_of(input state_t s);
        case (s)
            //                      track arm discharge hold_off_b ramp_rst ramp_en comp_en busy valid
            ZERO_DISCHARGE,
            RANGE_WAIT:     return 9'b1_0_1_1_1_0_0_1_0;
            ZERO_SETTLE,
            ZERO_JOIN:      return 9'b1_0_0_1_1_0_0_1_0;
            ZERO_STEP:      return 9'b1_0_0_1_0_1_1_1_0;
            ZERO_WATCH:     return 9'b1_0_0_1_0_0_1_1_0;
            IDLE:           return 9'b1_1_0_1_0_0_1_0_0;
            WAIT_PEAK:      return 9'b0_0_0_1_0_0_1_1_0;
            CONVERT:        return 9'b0_0_0_0_0_1_1_1_0;
            DONE:           return 9'b0_0_0_0_0_0_0_1_1;
            default:        return 9'b1_0_1_1_1_0_0_1_0;
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Counter widths
    // ------------------------------------------------------------------------
    function automatic int larger(input int a, input int b);
        return a > b ? a : b;
    endfunction

    localparam int LONGEST_PHASE =
        larger(larger(larger(DISCHARGE_MAX, RANGE_SETTLE), larger(IDLE_ZERO_PERIOD, PEAK_WAIT)),
               larger(larger(SETTLE, JOIN), larger(THRESHOLD_STEPS, WATCH)));

    localparam int PHASE_WIDTH  = $clog2(LONGEST_PHASE + 1);
    localparam int FOLLOW_LIMIT = larger(FOLLOW_CYCLES, FOLLOW_LOST);
    localparam int FOLLOW_WIDTH = $clog2(FOLLOW_LIMIT + 1);
    localparam int WINDOW_WIDTH = $clog2(RECENT_WINDOW + 1);
    localparam int SPOIL_WIDTH  = $clog2(SPOIL_LIMIT + 1);

    localparam logic [7:0] GRAY_LAST = 8'b1000_0000;    // Gray code of 255

    // ------------------------------------------------------------------------
    // Gray count
    // ------------------------------------------------------------------------
    function automatic logic [7:0] gray_to_binary(input logic [7:0] g);
        logic [7:0] b;
        b[7] = g[7];
        for (int i = 6; i >= 0; i--) b[i] = b[i+1] ^ g[i];
        return b;
    endfunction

    function automatic logic [7:0] gray_next(input logic [7:0] g);
        logic [7:0] b;
        b = gray_to_binary(g) + 8'd1;
        return b ^ (b >> 1);
    endfunction

    // ------------------------------------------------------------------------
    // Input synchronisers
    // ------------------------------------------------------------------------
    // comp is not synchronised. The comparator decides on the falling edge
    // and holds its output through the rising edge that samples it.
    logic [1:0] follow_sync;
    logic [1:0] range_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            follow_sync <= '0;
            range_sync  <= '0;
        end else begin
            follow_sync <= {follow_sync[0], follow};
            range_sync  <= {range_sync[0], range_in};
        end
    end

    wire follow_synced = follow_sync[1];
    wire range_synced  = range_sync[1];
    wire range_change  = range_synced != range_q;

    // ------------------------------------------------------------------------
    // Phase conditions
    // ------------------------------------------------------------------------
    state_t                  state;
    state_t                  state_next;
    logic [PHASE_WIDTH-1:0]  phase_count;
    logic [FOLLOW_WIDTH-1:0] follow_high_run;
    logic [FOLLOW_WIDTH-1:0] follow_low_run;
    logic [WINDOW_WIDTH-1:0] window_count;
    logic [SPOIL_WIDTH-1:0]  spoil_count;
    logic                    spoiled;
    logic [7:0]              gray;

    function automatic logic phase_ends(input logic [PHASE_WIDTH-1:0] count, input int length);
        return int'(count) >= length - 1;
    endfunction

    // follow runs
    wire follow_settled = follow_synced && int'(follow_high_run) >= FOLLOW_CYCLES - 1;
    wire follow_lost    = !follow_synced && int'(follow_low_run) >= FOLLOW_LOST - 1;

    wire discharge_over = (phase_ends(phase_count, DISCHARGE_MIN) && follow_settled)
                        || phase_ends(phase_count, DISCHARGE_MAX);

    // follow low is not counted in a join, because the old threshold shared
    // onto HOLD cuts the PDH output device off for its first cycles.
    wire sample_watched = state == ZERO_SETTLE || state == ZERO_STEP || state == ZERO_WATCH;
    wire follow_watched = sample_watched || state == IDLE;

    // The first step decisions see RAMP within the comparator offset of
    // HOLD, so only decisions from step IGNORED_STEPS + 1 onward spoil.
    wire comp_counted = (state == ZERO_STEP && int'(phase_count) >= IGNORED_STEPS)
                      || state == ZERO_WATCH;

    // A sample is also spoiled when HOLD stops following the CSP before the
    // threshold is kept, as after a hit late in the discharge or in a join.
    wire spoil_seen = (comp && comp_counted) || (follow_lost && sample_watched);

    wire sample_spoiled = spoiled || spoil_seen;
    wire spoil_retry    = int'(spoil_count) < SPOIL_LIMIT - 1;
    wire watch_over     = state == ZERO_WATCH && phase_ends(phase_count, WATCH);

    // re-zero schedule
    wire recent     = window_count != '0;
    wire rezero_due = phase_ends(phase_count, recent ? RECENT_PERIOD : IDLE_ZERO_PERIOD);

    // ------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------
    always_comb begin
        state_next = state;
        case (state)
            RANGE_WAIT:
                if (!range_change && phase_ends(phase_count, RANGE_SETTLE))
                    state_next = ZERO_DISCHARGE;

            ZERO_DISCHARGE:
                if (range_change)        state_next = RANGE_WAIT;
                else if (discharge_over) state_next = ZERO_SETTLE;

            ZERO_SETTLE:
                if (range_change)                          state_next = RANGE_WAIT;
                else if (phase_ends(phase_count, SETTLE))  state_next = ZERO_STEP;

            ZERO_JOIN:
                if (range_change)                          state_next = RANGE_WAIT;
                else if (phase_ends(phase_count, JOIN))    state_next = ZERO_STEP;

            ZERO_STEP:
                if (range_change)                                   state_next = RANGE_WAIT;
                else if (phase_ends(phase_count, THRESHOLD_STEPS))  state_next = ZERO_WATCH;

            // After SPOIL_LIMIT spoiled samples in a row the last threshold
            // is kept, so that a stuck comparator cannot hold busy.
            ZERO_WATCH:
                if (range_change)                       state_next = RANGE_WAIT;
                else if (watch_over && sample_spoiled && spoil_retry)
                                                        state_next = ZERO_DISCHARGE;
                else if (watch_over)                    state_next = IDLE;

            IDLE:
                if (comp)              state_next = WAIT_PEAK;
                else if (range_change) state_next = RANGE_WAIT;
                else if (follow_lost)  state_next = ZERO_DISCHARGE;
                else if (rezero_due)   state_next = ZERO_JOIN;

            WAIT_PEAK:
                if (phase_ends(phase_count, PEAK_WAIT)) state_next = CONVERT;

            CONVERT:
                if (!comp || gray == GRAY_LAST) state_next = DONE;

            // A range change seen during a conversion waits for its DONE.
            DONE:
                if (range_change) state_next = RANGE_WAIT;
                else              state_next = ZERO_DISCHARGE;

            default:
                state_next = ZERO_DISCHARGE;
        endcase
    end

    wire new_phase = state_next != state || (state == RANGE_WAIT && range_change);

    // ------------------------------------------------------------------------
    // Sequencer registers
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= ZERO_DISCHARGE;
            phase_count     <= '0;
            follow_high_run <= '0;
            follow_low_run  <= '0;
            window_count    <= '0;
            spoil_count     <= '0;
            spoiled         <= 1'b0;
            gray            <= '0;
            code            <= '0;
            range_q         <= 1'b0;
        end else begin
            state <= state_next;

            // phase and follow counts
            if (new_phase)
                phase_count <= '0;
            else if (phase_count != '1)
                phase_count <= phase_count + 1'b1;

            if (new_phase || !(state == ZERO_DISCHARGE && follow_synced))
                follow_high_run <= '0;
            else if (int'(follow_high_run) < FOLLOW_LIMIT)
                follow_high_run <= follow_high_run + 1'b1;

            if (!(follow_watched && !follow_synced))
                follow_low_run <= '0;
            else if (int'(follow_low_run) < FOLLOW_LIMIT)
                follow_low_run <= follow_low_run + 1'b1;

            // spoiled samples and re-zero window
            if ((state_next == ZERO_SETTLE || state_next == ZERO_JOIN) && new_phase)
                spoiled <= 1'b0;
            else if (spoil_seen)
                spoiled <= 1'b1;

            if (state_next == RANGE_WAIT || state_next == IDLE)
                spoil_count <= '0;
            else if (watch_over && state_next == ZERO_DISCHARGE)
                spoil_count <= spoil_count + 1'b1;

            if (state == DONE || (watch_over && sample_spoiled))
                window_count <= WINDOW_WIDTH'(RECENT_WINDOW);
            else if (recent)
                window_count <= window_count - 1'b1;

            // Gray count and code
            if (state_next == CONVERT)
                gray <= state == CONVERT ? gray_next(gray) : '0;

            if (state == CONVERT && state_next == DONE)
                code <= gray_to_binary(gray);

            if (state_next == RANGE_WAIT && new_phase)
                range_q <= range_synced;
        end
    end

    // The floating plates of the low-gain capacitors stay grounded in reset,
    // so that they leave it with the charge of a settled front end.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) plate_release <= 1'b0;
        else        plate_release <= 1'b1;
    end

    // ------------------------------------------------------------------------
    // Registered controls
    // ------------------------------------------------------------------------
    // Every control is a flop output, so the analog switches never see a
    // decode glitch. comp_en changes only while clk is high, where the
    // comparator clock gate is closed.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            {track, arm, discharge, hold_off_b, ramp_rst, ramp_en, comp_en, busy, valid}
                <= controls_of(ZERO_DISCHARGE);
        else
            {track, arm, discharge, hold_off_b, ramp_rst, ramp_en, comp_en, busy, valid}
                <= controls_of(state_next);
    end

endmodule
