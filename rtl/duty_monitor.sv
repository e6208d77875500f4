// Duty-cycle monitor control. Once started we short the filter inputs to vmid (cal), let them
// settle and sweep the DAC code up from 0 until the comparator first says 0, which gives k_cal.
// Then we release cal, settle again and repeat the sweep for as long as we run, each sweep
// giving k_read. The comparator is clocked at fref/4, and the code moves between decisions.
module duty_monitor (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       active,
    input  logic       dout,
    output logic       cal,
    output logic       dclk,
    output logic [4:0] dac,
    output logic [4:0] cal_code,
    output logic [4:0] duty_code,
    output logic       cal_fail,
    output logic       range_high,
    output logic       range_low
);

    typedef enum logic [2:0] {
        IDLE         = 3'd0,
        CAL_SETTLE   = 3'd1,
        CAL_SWEEP    = 3'd2,
        READ_SETTLE  = 3'd3,
        READ_SWEEP   = 3'd4,
        HALTED       = 3'd5
    } state_t;

    // Two RC sections of about 52 ns each, so 1 us is ample
    localparam logic [5:0] SettleLast = 6'd49;
    localparam logic [4:0] CodeLast   = 5'd31;

    state_t     state;
    logic [5:0] timer;
    logic [1:0] phase;
    logic       decision;
    logic       sweeping;

    assign sweeping = state == CAL_SWEEP || state == READ_SWEEP;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            timer      <= '0;
            phase      <= '0;
            decision   <= 1'b0;
            cal        <= 1'b0;
            dclk       <= 1'b0;
            dac        <= '0;
            cal_code   <= '0;
            duty_code  <= '0;
            cal_fail   <= 1'b0;
            range_high <= 1'b0;
            range_low  <= 1'b0;
        end else if (!active) begin
            state <= IDLE;
            timer <= '0;
            phase <= '0;
            cal   <= 1'b0;
            dclk  <= 1'b0;
            dac   <= '0;
        end else begin
            // Comparator clock, high for phases 0 and 1
            if (sweeping) begin
                phase <= phase + 1'b1;
                dclk  <= phase == 2'd3 || phase == 2'd0;
            end else begin
                phase <= '0;
                dclk  <= 1'b0;
            end

            // dout is latched by the comparator, so one cycle after the rising dclk it is settled
            if (sweeping && phase == 2'd0) begin
                decision <= dout;
            end

            case (state)
                IDLE: begin
                    state      <= CAL_SETTLE;
                    timer      <= '0;
                    cal        <= 1'b1;
                    cal_fail   <= 1'b0;
                    range_high <= 1'b0;
                    range_low  <= 1'b0;
                end

                CAL_SETTLE, READ_SETTLE: begin
                    timer <= timer + 1'b1;
                    if (timer == SettleLast) begin
                        if (state == CAL_SETTLE) begin
                            state <= CAL_SWEEP;
                        end else begin
                            state <= READ_SWEEP;
                        end
                        dac   <= '0;
                        phase <= '0;
                        dclk  <= 1'b1;
                    end
                end

                // The code moves with the falling dclk, leaving two cycles before the next decision
                CAL_SWEEP: begin
                    if (phase == 2'd1) begin
                        if (!decision && dac != 5'd0) begin
                            cal_code <= dac;
                            state    <= READ_SETTLE;
                            timer    <= '0;
                            cal      <= 1'b0;
                            dac      <= '0;
                        end else if (!decision || dac == CodeLast) begin
                            // no flip anywhere in 0..31
                            cal_fail <= 1'b1;
                            state    <= HALTED;
                            cal      <= 1'b0;
                            dac      <= '0;
                        end else begin
                            dac <= dac + 1'b1;
                        end
                    end
                end

                READ_SWEEP: begin
                    if (phase == 2'd1) begin
                        if (!decision) begin
                            duty_code  <= dac;
                            range_high <= 1'b0;
                            range_low  <= dac == 5'd0;
                            dac        <= '0;
                        end else if (dac == CodeLast) begin
                            duty_code  <= CodeLast;
                            range_high <= 1'b1;
                            range_low  <= 1'b0;
                            dac        <= '0;
                        end else begin
                            dac <= dac + 1'b1;
                        end
                    end
                end

                HALTED: ;

                default: state <= IDLE;
            endcase
        end
    end

endmodule
