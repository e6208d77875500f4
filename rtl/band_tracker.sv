// Band tracking in lock. We clock vi_window once every 16 reference cycles and count how many
// samples in a row give the same answer. Sixteen samples with vi above VT_HI ask for the next
// faster band, sixteen below VT_LO for the next slower one, and a request past band 0 or 15 only
// raises at_limit. After a step no sample is taken until the slewed ramp has ended and the loop
// has settled.
module band_tracker #(
    parameter int HOLDOFF_CYCLES = 1_000_000
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       locked,
    input  logic       enable,
    input  logic [3:0] band,
    input  logic       vi_hi,
    input  logic       vi_lo,
    output logic       wclk,
    output logic       step_up,
    output logic       step_down,
    output logic       at_limit
);

    localparam int TimerWidth = $clog2(HOLDOFF_CYCLES);
    localparam logic [TimerWidth-1:0] HoldoffLast = TimerWidth'(HOLDOFF_CYCLES - 1);
    localparam logic [4:0] RunLast = 5'd15;

    // vi_window answers, {vi_hi, vi_lo}
    localparam logic [1:0] ViHigh   = 2'b10;
    localparam logic [1:0] ViLow    = 2'b01;
    localparam logic [1:0] ViInside = 2'b00;

    logic                  settling;
    logic [TimerWidth-1:0] timer;
    logic                  sampling;
    logic [3:0]            phase;
    logic                  sample_valid;
    logic [1:0]            flags;
    logic [1:0]            last_flags;
    logic [4:0]            run;
    logic                  decide;
    logic                  step_request;

    assign sampling = locked && enable && !settling;
    assign decide   = sample_valid && sampling && flags == last_flags && run == RunLast;

    always_comb begin
        step_request = 1'b0;
        if (decide) begin
            step_request = (flags == ViHigh && band != 4'd0) || (flags == ViLow && band != 4'd15);
        end
    end

    // Comparator clock and sampling
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= '0;
            wclk         <= 1'b0;
            sample_valid <= 1'b0;
            flags        <= ViInside;
        end else begin
            phase        <= sampling ? phase + 1'b1 : 4'd0;
            wclk         <= sampling && phase == 4'd15;
            sample_valid <= wclk;
            if (wclk) begin
                flags <= {vi_hi, vi_lo};
            end
        end
    end

    // Runs of equal samples and the step decision
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run        <= '0;
            last_flags <= ViInside;
            step_up    <= 1'b0;
            step_down  <= 1'b0;
            at_limit   <= 1'b0;
        end else begin
            step_up   <= 1'b0;
            step_down <= 1'b0;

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
                case (flags)
                    ViHigh:   step_down <= band != 4'd0;
                    ViLow:    step_up   <= band != 4'd15;
                    default:  ;
                endcase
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

    // Ramp and settling after a step
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            settling <= 1'b0;
            timer    <= '0;
        end else begin
            if (!locked) begin
                settling <= 1'b0;
                timer    <= '0;
            end else if (step_request) begin
                settling <= 1'b1;
                timer    <= '0;
            end else if (settling) begin
                timer <= timer + 1'b1;
                if (timer == HoldoffLast) begin
                    settling <= 1'b0;
                end
            end
        end
    end

endmodule
