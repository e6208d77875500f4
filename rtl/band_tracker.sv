// Band tracking in lock. We clock vi_window once every 16 reference cycles, and sixteen equal
// samples beyond VT_HI or VT_LO ask for the next faster or slower band, while a request past band 0
// or 15 only raises at_limit. A step sets dir at once, then after the preset time writes BAND and
// hands the moving line to bank_driver's ramp on slew, with that line's t kept at its old level
// until the ramp has reached the far rail. No sample is taken until the hold-off from the decision
// has run out and the loop has settled after the hand-back.
module band_tracker #(
    parameter int HOLDOFF_CYCLES      = 1_000_000,
    parameter int PRESET_CYCLES       = 45_000,
    parameter int HANDBACK_CYCLES     = 100_000,
    parameter int RAMP_TIMEOUT_CYCLES = 1_500_000,
    parameter int SETTLE_CYCLES       = 50_000
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        locked,
    input  logic        lock_next,
    input  logic        enable,
    input  logic [3:0]  band,
    input  logic        vi_hi,
    input  logic        vi_lo,
    input  logic        at_rail,
    output logic        wclk,
    output logic        step_up,
    output logic        step_down,
    output logic [15:1] held,
    output logic [15:1] slew,
    output logic        dir,
    output logic        at_limit
);

    // One timer serves the four waits of a step, so it is sized for all of them together
    localparam int TimerWidth   = $clog2(PRESET_CYCLES + HANDBACK_CYCLES + RAMP_TIMEOUT_CYCLES + SETTLE_CYCLES);
    localparam int HoldoffWidth = $clog2(HOLDOFF_CYCLES);
    localparam logic [TimerWidth-1:0]   PresetLast   = TimerWidth'(PRESET_CYCLES - 1);
    localparam logic [TimerWidth-1:0]   HandbackLast = TimerWidth'(HANDBACK_CYCLES - 1);
    localparam logic [TimerWidth-1:0]   TimeoutLast  = TimerWidth'(RAMP_TIMEOUT_CYCLES - 1);
    localparam logic [TimerWidth-1:0]   SettleLast   = TimerWidth'(SETTLE_CYCLES - 1);
    localparam logic [HoldoffWidth-1:0] HoldoffLast  = HoldoffWidth'(HOLDOFF_CYCLES - 1);
    localparam logic [4:0] RunLast = 5'd15;
    localparam logic [TimerWidth-1:0] SyncCycles = TimerWidth'(2);

    // vi_window answers, {vi_hi, vi_lo}
    localparam logic [1:0] ViHigh   = 2'b10;
    localparam logic [1:0] ViLow    = 2'b01;
    localparam logic [1:0] ViInside = 2'b00;

    typedef enum logic [2:0] {
        IDLE     = 3'd0,
        PRESET   = 3'd1,
        RAMP     = 3'd2,
        HANDBACK = 3'd3,
        RELEASE  = 3'd4,
        SETTLE   = 3'd5
    } phase_t;

    phase_t                  phase;
    logic [TimerWidth-1:0]   timer;
    logic                    holding;
    logic [HoldoffWidth-1:0] holdoff;
    logic                    seen_low;
    logic                    sampling;
    logic [3:0]              sample_phase;
    logic                    sample_valid;
    logic [1:0]              flags;
    logic [1:0]              last_flags;
    logic [4:0]              run;
    logic                    decide;
    logic                    step_request;
    logic                    stepping;
    logic                    arrived;
    logic                    handing_back;
    logic [3:0]              moving_line;
    logic [15:1]             moving_mask;

    assign sampling = locked && enable && phase == IDLE && !holding;
    assign decide   = sample_valid && sampling && flags == last_flags && run == RunLast;

    always_comb begin
        step_request = 1'b0;
        if (decide) begin
            step_request = (flags == ViHigh && band != 4'd0) || (flags == ViLow && band != 4'd15);
        end
    end

    // The line that moves: unit band + 1 turns on going up, unit band turns off going down
    assign moving_line = dir ? band + 4'd1 : band;
    assign moving_mask = 15'd1 << (moving_line - 4'd1);

    assign stepping     = phase == PRESET && timer == PresetLast;
    assign arrived      = phase == RAMP && seen_low && at_rail;
    assign handing_back = (phase == HANDBACK && timer == HandbackLast) ||
                          (phase == RAMP && timer == TimeoutLast && !arrived);
    assign step_up      = stepping && dir;
    assign step_down    = stepping && !dir;

    always_comb begin
        held = '0;
        if (stepping) begin
            held = moving_mask;
        end else if ((phase == RAMP || phase == HANDBACK) && !handing_back) begin
            held = slew;
        end
    end

    // Comparator clock and sampling
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sample_phase <= '0;
            wclk         <= 1'b0;
            sample_valid <= 1'b0;
            flags        <= ViInside;
        end else begin
            sample_phase <= sampling ? sample_phase + 1'b1 : 4'd0;
            wclk         <= sampling && sample_phase == 4'd15;
            sample_valid <= wclk;
            if (wclk) begin
                flags <= {vi_hi, vi_lo};
            end
        end
    end

    // Runs of equal samples and the limit flag
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run        <= '0;
            last_flags <= ViInside;
            at_limit   <= 1'b0;
        end else begin
            if (!sampling) begin
                run <= '0;
            end else if (sample_valid) begin
                last_flags <= flags;
                if (decide) begin
                    run <= '0;
                end else if (flags == last_flags && run != 5'd0) begin
                    run <= run + 1'b1;
                end else begin
                    run <= 5'd1;
                end
            end

            if (decide) begin
                if (flags == ViInside || step_request) begin
                    at_limit <= 1'b0;
                end else if (flags == ViHigh || flags == ViLow) begin
                    at_limit <= 1'b1;
                end
            end

            if (!locked || !enable) begin
                at_limit <= 1'b0;
            end
        end
    end

    // Hold-off from the decision. It runs on through a loss of lock, so a relock takes no sample
    // before the interrupted step's hold-off is over.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            holding <= 1'b0;
            holdoff <= '0;
        end else if (step_request) begin
            holding <= 1'b1;
            holdoff <= '0;
        end else if (holding) begin
            holdoff <= holdoff + 1'b1;
            if (holdoff == HoldoffLast) begin
                holding <= 1'b0;
            end
        end
    end

    // Preset, ramp and hand-back of the moving line
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase    <= IDLE;
            timer    <= '0;
            seen_low <= 1'b0;
            slew     <= '0;
            dir      <= 1'b1;
        end else begin
            timer <= timer + 1'b1;

            case (phase)
                IDLE: begin
                    timer <= '0;
                    if (step_request) begin
                        dir   <= flags == ViLow;
                        phase <= PRESET;
                    end
                end

                PRESET: begin
                    if (stepping) begin
                        timer    <= '0;
                        seen_low <= 1'b0;
                        slew     <= moving_mask;
                        phase    <= RAMP;
                    end
                end

                // The flag is still high from the rest when slew rises, so only a high after a low
                // says the ramp has reached the far rail. For its first two cycles the synchronizer
                // still shows the flag from before slew rose, so a low then does not count.
                RAMP: begin
                    if (!at_rail && timer >= SyncCycles) begin
                        seen_low <= 1'b1;
                    end
                    if (arrived) begin
                        timer <= '0;
                        phase <= HANDBACK;
                    end else if (handing_back) begin
                        phase <= RELEASE;
                    end
                end

                HANDBACK: begin
                    if (handing_back) begin
                        phase <= RELEASE;
                    end
                end

                // t moved on the last edge. Clearing slew on the same edge could let the line
                // dip to its old level for the skew between the two.
                RELEASE: begin
                    timer <= '0;
                    slew  <= '0;
                    phase <= SETTLE;
                end

                SETTLE: begin
                    if (timer == SettleLast) begin
                        phase <= IDLE;
                    end
                end

                default: begin
                    slew  <= '0;
                    phase <= IDLE;
                end
            endcase

            // Leaving lock takes the line back to its t, which the sequencer sets from BAND
            // on the same edge.
            if (!lock_next) begin
                slew <= '0;
                if (phase == PRESET) begin
                    phase <= IDLE;
                end else if (phase == RAMP || phase == HANDBACK || phase == RELEASE) begin
                    timer <= '0;
                    phase <= SETTLE;
                end
            end
        end
    end

endmodule
