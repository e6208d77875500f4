// Start-up sequencer and lock detector. After reset or a restart we precharge the loop filter with
// the pumps off, find the band by successive approximation on divided-clock counts, then enable
// the pumps and assert LOCK after 32 in-window cycles. In lock we watch the lock window and the
// frequency, fall back to acquisition on a loss of lock, and apply the tracker's band steps with the
// moving line's t held at its old level while bank_driver ramps it.
module pll_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [9:0]  fb_count,
    input  logic        early,
    input  logic        late,
    input  logic        ref_lost,
    input  logic        restart,
    input  logic [1:0]  n_select,
    input  logic [4:0]  icp_base,
    input  logic        override_en,
    input  logic [3:0]  override_band,
    input  logic        step_up,
    input  logic        step_down,
    input  logic [15:1] held,
    output logic [2:0]  state_code,
    output logic [3:0]  band,
    output logic [15:1] therm,
    output logic [4:0]  icp,
    output logic [1:0]  nsel,
    output logic        en,
    output logic        hold,
    output logic        lock,
    output logic        lock_next,
    output logic        lock_lost
);

    typedef enum logic [2:0] {
        PRECHARGE = 3'd0,
        SEARCH    = 3'd1,
        PAIR      = 3'd2,
        ACQUIRE   = 3'd3,
        LOCKED    = 3'd4
    } state_t;

    // Timing in reference cycles
    localparam logic [9:0] PrechargeLast = 10'd49;
    localparam logic [9:0] BandWaitLast  = 10'd3;
    localparam logic [9:0] SearchLast    = 10'd67;     // wait 4, count 64
    localparam logic [9:0] PairLast      = 10'd131;    // wait 4, count 128
    localparam logic [9:0] WindowLast    = 10'd63;
    localparam logic [9:0] AcquireLast   = 10'd1023;    // 20.48 us without lock restarts the sequence
    localparam logic [5:0] LockRunLast   = 6'd31;
    localparam logic [2:0] LossRunLast   = 3'd3;

    localparam logic [9:0] SearchTarget = 10'd64;
    localparam logic [9:0] PairTarget   = 10'd128;
    localparam logic [9:0] LockTarget   = 10'd64;
    localparam logic [9:0] LockSlack    = 10'd1;
    localparam logic [3:0] StartBand    = 4'd8;

    state_t     state, state_next;
    logic [9:0] timer, timer_next;
    logic [3:0] band_next;
    logic [9:0] count_start, count_start_next;
    logic [1:0] bit_index, bit_index_next;
    logic       pair_second, pair_second_next;
    logic [9:0] first_error, first_error_next;
    logic       in_window;
    logic [5:0] good_run;
    logic [2:0] bad_run;
    logic [9:0] measured;
    logic [3:0] trial_kept;
    logic [5:0] icp_sum;
    logic [4:0] icp_target;
    logic [15:1] held_next;

    function automatic logic [9:0] distance(input logic [9:0] a, input logic [9:0] b);
        return (a > b) ? a - b : b - a;
    endfunction

    function automatic logic [15:1] thermometer(input logic [3:0] code);
        logic [15:1] lines;
        for (int unit = 1; unit <= 15; unit++) begin
            lines[unit] = (code >= 4'(unit));
        end
        return lines;
    endfunction

    assign measured = fb_count - count_start;

    // Trial band with the current bit cleared when the count says the band is too slow
    assign trial_kept = (measured > SearchTarget) ? band : band & ~(4'd1 << bit_index);

    assign icp_sum    = {1'b0, icp_base} + {2'b00, band_next};
    assign icp_target = icp_sum[5] ? 5'd31 : icp_sum[4:0];

    assign state_code = state;
    assign lock_next  = state_next == LOCKED;
    assign held_next  = lock_next ? held : '0;

    // Next state
    always_comb begin
        state_next       = state;
        timer_next       = timer + 1'b1;
        band_next        = band;
        count_start_next = count_start;
        bit_index_next   = bit_index;
        pair_second_next = pair_second;
        first_error_next = first_error;
        lock_lost        = 1'b0;

        case (state)
            PRECHARGE: begin
                band_next = override_en ? override_band : StartBand;
                if (timer == PrechargeLast) begin
                    timer_next     = '0;
                    bit_index_next = 2'd3;
                    if (override_en) begin
                        state_next = ACQUIRE;
                    end else begin
                        state_next = SEARCH;
                    end
                end
            end

            SEARCH: begin
                if (timer == BandWaitLast) begin
                    count_start_next = fb_count;
                end
                if (timer == SearchLast) begin
                    timer_next = '0;
                    if (bit_index == 2'd0) begin
                        // band 15 has no slower neighbour, so the pair is 14 and 15
                        band_next        = (trial_kept == 4'd15) ? 4'd14 : trial_kept;
                        pair_second_next = 1'b0;
                        state_next       = PAIR;
                    end else begin
                        band_next      = trial_kept | (4'd1 << (bit_index - 2'd1));
                        bit_index_next = bit_index - 2'd1;
                    end
                end
            end

            PAIR: begin
                if (timer == BandWaitLast) begin
                    count_start_next = fb_count;
                end
                if (timer == PairLast) begin
                    timer_next = '0;
                    if (!pair_second) begin
                        first_error_next = distance(measured, PairTarget);
                        pair_second_next = 1'b1;
                        band_next        = band + 1'b1;
                    end else begin
                        // a tie keeps the faster band of the pair
                        if (first_error <= distance(measured, PairTarget)) begin
                            band_next = band - 1'b1;
                        end
                        state_next = ACQUIRE;
                    end
                end
            end

            ACQUIRE: begin
                if (in_window && good_run == LockRunLast) begin
                    timer_next       = '0;
                    count_start_next = fb_count;
                    state_next       = LOCKED;
                end else if (timer == AcquireLast) begin
                    timer_next = '0;
                    state_next = PRECHARGE;
                end
            end

            LOCKED: begin
                if (timer == WindowLast) begin
                    timer_next       = '0;
                    count_start_next = fb_count;
                end

                // A step in the cycle that loses lock is dropped, as the tracker drops it too
                if ((!in_window && bad_run == LossRunLast) ||
                    (timer == WindowLast && distance(measured, LockTarget) > LockSlack)) begin
                    timer_next = '0;
                    lock_lost  = 1'b1;
                    state_next = ACQUIRE;
                end else if (step_down) begin
                    band_next = band - 1'b1;
                end else if (step_up) begin
                    band_next = band + 1'b1;
                end
            end

            default: begin
                timer_next = '0;
                state_next = PRECHARGE;
            end
        endcase

        // The watchdog flag holds us at the start of precharge until the reference is back
        if (ref_lost || restart) begin
            timer_next = '0;
            lock_lost  = 1'b0;
            state_next = PRECHARGE;
        end
    end

    // State and search registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= PRECHARGE;
            timer       <= '0;
            band        <= StartBand;
            count_start <= '0;
            bit_index   <= 2'd3;
            pair_second <= 1'b0;
            first_error <= '0;
        end else begin
            state       <= state_next;
            timer       <= timer_next;
            band        <= band_next;
            count_start <= count_start_next;
            bit_index   <= bit_index_next;
            pair_second <= pair_second_next;
            first_error <= first_error_next;
        end
    end

    // Lock window runs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            in_window <= 1'b0;
            good_run  <= '0;
            bad_run   <= '0;
        end else begin
            in_window <= !early && !late;

            if (state == ACQUIRE && state_next == ACQUIRE && in_window) begin
                good_run <= good_run + 1'b1;
            end else begin
                good_run <= '0;
            end

            if (state == LOCKED && state_next == LOCKED && !in_window) begin
                bad_run <= bad_run + 1'b1;
            end else begin
                bad_run <= '0;
            end
        end
    end

    // Outputs, registered from the next state so that none of them glitches
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            therm <= thermometer(StartBand);
            icp   <= '0;
            nsel  <= 2'd3;
            hold  <= 1'b1;
            en    <= 1'b0;
            lock  <= 1'b0;
        end else begin
            therm <= (thermometer(band_next) & ~held_next) | (therm & held_next);
            hold  <= state_next == PRECHARGE || state_next == SEARCH || state_next == PAIR;
            en    <= state_next == ACQUIRE || state_next == LOCKED;
            lock  <= lock_next;

            if (state_next == PRECHARGE) begin
                nsel <= n_select;
            end

            // The codes are held through tracking steps. Changing them in lock moves the
            // static phase by the pumps' switching charge over the new current, and the
            // loop overshoots on the way there.
            if (state_next == ACQUIRE) begin
                icp <= icp_target;
            end
        end
    end

endmodule
