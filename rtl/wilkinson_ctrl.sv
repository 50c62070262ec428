// ----------------------------------------------------------------------------
// wilkinson_ctrl.sv  Wilkinson conversion control and Gray counter
// ----------------------------------------------------------------------------

module wilkinson_ctrl #(
    parameter int THRESHOLD_STEPS  = 3,
    parameter int PEAK_WAIT        = 12,
    parameter int IDLE_ZERO_PERIOD = 256,
    parameter int RECENT_PERIOD    = 32,
    parameter int RECENT_WINDOW    = 512,
    parameter int RANGE_SETTLE     = 1000,
    parameter int DIRTY_WAIT       = 128,
    parameter int DIRTY_RETRIES    = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    input  logic       range_in,
    output logic [7:0] code,
    output logic       valid,
    output logic       busy,
    output logic       hold_rst,
    output logic       hold_off_b,
    output logic       ramp_rst,
    output logic       ramp_en,
    output logic       range_q
);

    // ------------------------------------------------------------------------
    // Zeroing steps
    // ------------------------------------------------------------------------
    // Steps 0 to 3 compare the re-settled HOLD with the threshold still held
    // on RAMP, so a hit that lands here is converted against the old
    // threshold instead of being sampled as baseline.  A zeroing without a
    // valid threshold (after reset, a conversion or a range change) starts
    // at JOIN_STEP, where HOLD and RAMP are reset together.
    localparam int JOIN_STEP   = 4;
    localparam int SAMPLE_END  = JOIN_STEP + 4;
    localparam int STEP_END    = SAMPLE_END + THRESHOLD_STEPS;
    localparam int CHECK_STEP  = STEP_END + 1;

    typedef enum logic [2:0] {
        ZERO, IDLE, WAIT_PEAK, CONVERT, DONE, DIRTY
    } state_t;

    state_t      state;
    logic [4:0]  step;
    logic [8:0]  idle_count;
    logic [9:0]  recent_count;
    logic [9:0]  settle_count;
    logic [7:0]  wait_count;
    logic [7:0]  gray;
    logic [2:0]  dirty_count;
    logic        have_threshold;
    logic        ignore_comp;
    logic [1:0]  range_sync;

    // ------------------------------------------------------------------------
    // Gray count
    // ------------------------------------------------------------------------
    function automatic logic [7:0] gray_next(input logic [7:0] g);
        logic [7:0] b;
        b[7] = g[7];
        for (int i = 6; i >= 0; i--) b[i] = b[i+1] ^ g[i];
        b = b + 8'd1;
        return b ^ (b >> 1);
    endfunction

    function automatic logic [7:0] gray_to_binary(input logic [7:0] g);
        logic [7:0] b;
        b[7] = g[7];
        for (int i = 6; i >= 0; i--) b[i] = b[i+1] ^ g[i];
        return b;
    endfunction

    // ------------------------------------------------------------------------
    // Range synchroniser
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) range_sync <= 2'b00;
        else        range_sync <= {range_sync[0], range_in};
    end

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    wire idle_reset_due = idle_count[2:0] == 3'd7;
    wire recent         = recent_count != '0;
    wire rezero_due     = (idle_count == 9'(IDLE_ZERO_PERIOD - 1))
                        || (recent && idle_count[4:0] == 5'(RECENT_PERIOD - 1));
    wire range_change   = range_sync[1] != range_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= ZERO;
            step           <= 5'(JOIN_STEP);
            idle_count     <= '0;
            recent_count   <= '0;
            settle_count   <= '0;
            wait_count     <= '0;
            gray           <= '0;
            dirty_count    <= '0;
            have_threshold <= 1'b0;
            ignore_comp    <= 1'b1;
            range_q        <= 1'b0;
            code           <= '0;
            valid          <= 1'b0;
            busy           <= 1'b1;
            hold_rst       <= 1'b1;
            hold_off_b     <= 1'b0;
            ramp_rst       <= 1'b1;
            ramp_en        <= 1'b0;
        end else begin
            valid <= 1'b0;
            if (recent) recent_count <= recent_count - 10'd1;

            unique case (state)

                ZERO: begin
                    busy <= 1'b1;
                    step <= step + 5'd1;
                    if (have_threshold && (step == 5'd2 || step == 5'd3) && comp) begin
                        // hit during the comparison steps: convert it
                        state      <= WAIT_PEAK;
                        wait_count <= '0;
                        hold_rst   <= 1'b0;
                        hold_off_b <= 1'b1;
                        ramp_rst   <= 1'b0;
                        ramp_en    <= 1'b0;
                    end else if (step == 5'(CHECK_STEP)) begin
                        hold_rst   <= 1'b0;
                        hold_off_b <= 1'b1;
                        ramp_rst   <= 1'b0;
                        ramp_en    <= 1'b0;
                        if (settle_count != '0) begin
                            settle_count   <= settle_count - 10'd1;
                            have_threshold <= 1'b0;
                            step           <= 5'(JOIN_STEP);
                            hold_rst       <= 1'b1;
                            hold_off_b     <= 1'b0;
                            ramp_rst       <= 1'b1;
                        end else if (comp && dirty_count != 3'(DIRTY_RETRIES)) begin
                            // HOLD kept rising after the sample: a hit spoilt it
                            state       <= DIRTY;
                            wait_count  <= '0;
                            dirty_count <= dirty_count + 3'd1;
                        end else begin
                            state          <= IDLE;
                            busy           <= 1'b0;
                            have_threshold <= 1'b1;
                            dirty_count    <= '0;
                            idle_count     <= '0;
                            ignore_comp    <= 1'b0;
                        end
                    end else begin
                        hold_rst   <= step == 5'(JOIN_STEP - 1);
                        hold_off_b <= !(step == 5'(JOIN_STEP - 1));
                        ramp_rst   <= step >= 5'(JOIN_STEP - 1) && step < 5'(SAMPLE_END);
                        ramp_en    <= step >= 5'(SAMPLE_END) && step < 5'(STEP_END);
                        if (settle_count != '0) settle_count <= settle_count - 10'd1;
                    end
                end

                IDLE: begin
                    idle_count  <= idle_count + 9'd1;
                    hold_rst    <= idle_reset_due;
                    hold_off_b  <= !idle_reset_due;
                    ignore_comp <= hold_rst;
                    if (range_change) begin
                        range_q        <= range_sync[1];
                        settle_count   <= 10'(RANGE_SETTLE);
                        have_threshold <= 1'b0;
                        state          <= ZERO;
                        step           <= 5'(JOIN_STEP);
                        busy           <= 1'b1;
                        hold_rst       <= 1'b1;
                        hold_off_b     <= 1'b0;
                        ramp_rst       <= 1'b1;
                    end else if (comp && !hold_rst && !ignore_comp) begin
                        state      <= WAIT_PEAK;
                        wait_count <= '0;
                        busy       <= 1'b1;
                        hold_rst   <= 1'b0;
                        hold_off_b <= 1'b1;
                    end else if (rezero_due) begin
                        state      <= ZERO;
                        step       <= '0;
                        busy       <= 1'b1;
                        hold_rst   <= 1'b1;
                        hold_off_b <= 1'b0;
                    end
                end

                WAIT_PEAK: begin
                    wait_count <= wait_count + 8'd1;
                    if (wait_count == 8'(PEAK_WAIT - 1)) begin
                        state      <= CONVERT;
                        gray       <= '0;
                        hold_off_b <= 1'b0;
                        ramp_en    <= 1'b1;
                    end
                end

                CONVERT: begin
                    if (!comp || gray == 8'b1000_0000) begin
                        state   <= DONE;
                        ramp_en <= 1'b0;
                        code    <= gray_to_binary(gray);
                        valid   <= 1'b1;
                    end else begin
                        gray <= gray_next(gray);
                    end
                end

                DONE: begin
                    state          <= ZERO;
                    step           <= 5'(JOIN_STEP);
                    have_threshold <= 1'b0;
                    recent_count   <= 10'(RECENT_WINDOW);
                    hold_rst       <= 1'b1;
                    hold_off_b     <= 1'b0;
                    ramp_rst       <= 1'b1;
                end

                DIRTY: begin
                    wait_count <= wait_count + 8'd1;
                    if (wait_count == 8'(DIRTY_WAIT - 1)) begin
                        state          <= ZERO;
                        step           <= 5'(JOIN_STEP);
                        have_threshold <= 1'b0;
                        hold_rst       <= 1'b1;
                        hold_off_b     <= 1'b0;
                        ramp_rst       <= 1'b1;
                    end
                end

                default: state <= ZERO;
            endcase
        end
    end

endmodule
