// Controller of the rovringclock PLL. It takes the loop from reset through precharge, band search
// and acquisition to lock, then tracks the band with slewed one-unit steps and runs the duty-cycle
// monitor, all on the reference clock. Only the divided-clock counter and the reference watchdog
// run on fb. When the reference stops, the watchdog drops en and LOCK and raises LOL by itself, and
// the sequence starts again at precharge once the reference is back.
module pll_ctrl #(
    parameter int TRACK_HOLDOFF_CYCLES = 1_000_000,   // 20 ms from a step's decision to the next sample
    parameter int PRESET_CYCLES        = 45_000,      // 0.9 ms of dir ahead of slew
    parameter int HANDBACK_CYCLES      = 100_000,     // 2 ms from at_rail to the hand-back
    parameter int RAMP_TIMEOUT_CYCLES  = 1_500_000,   // 30 ms of ramp without at_rail
    parameter int SETTLE_CYCLES        = 50_000       // 1 ms from the hand-back to the next sample
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        fb,
    input  logic        early,
    input  logic        late,
    input  logic        dout,
    input  logic        vi_hi,
    input  logic        vi_lo,
    input  logic        at_rail,
    input  logic [3:0]  addr,
    input  logic [7:0]  wdata,
    input  logic        we,
    output logic [7:0]  rdata,
    output logic [15:1] therm,
    output logic [15:1] slew,
    output logic        dir,
    output logic [4:0]  icp_p,
    output logic [4:0]  icp_i,
    output logic [1:0]  nsel,
    output logic        en,
    output logic        hold,
    output logic        cal,
    output logic [4:0]  dac,
    output logic        dclk,
    output logic        wclk,
    output logic        lock,
    output logic        lol
);

    // Register addresses
    localparam logic [3:0] AddrNSelect  = 4'h0;
    localparam logic [3:0] AddrIcpBase  = 4'h1;
    localparam logic [3:0] AddrOverride = 4'h2;
    localparam logic [3:0] AddrControl  = 4'h3;
    localparam logic [3:0] AddrStatus   = 4'h4;
    localparam logic [3:0] AddrBand     = 4'h5;
    localparam logic [3:0] AddrCalCode  = 4'h6;
    localparam logic [3:0] AddrDutyCode = 4'h7;
    localparam logic [3:0] AddrState    = 4'h8;

    logic        rst_ref_n;
    logic        rst_fb_n;

    logic [3:0]  ref_count;
    logic [3:0]  ref_gray;
    logic        ref_lost_fb;
    logic        ref_lost_sync;
    logic        lost_seen;
    logic [9:0]  fb_gray;
    logic [9:0]  fb_gray_sync;
    logic [9:0]  fb_count;

    logic [1:0]  n_select;
    logic [4:0]  icp_base;
    logic        override_en;
    logic [3:0]  override_band;
    logic        track_en;
    logic        monitor_en;
    logic        restart;
    logic        lol_flag;
    logic        ref_lost_flag;

    logic [2:0]  state_code;
    logic [3:0]  band;
    logic [4:0]  icp;
    logic        en_seq;
    logic        lock_seq;
    logic        lock_next;
    logic        lock_lost;
    logic        at_rail_sync;
    logic        step_up;
    logic        step_down;
    logic [15:1] held;
    logic        at_limit;
    logic [4:0]  cal_code;
    logic [4:0]  duty_code;
    logic        cal_fail;
    logic        range_high;
    logic        range_low;
    logic        unused_wdata;

    // Resets
    reset_sync ref_reset (
        .clk       (clk_ref),
        .rst_n     (rst_n),
        .rst_sync_n(rst_ref_n)
    );

    reset_sync fb_reset (
        .clk       (fb),
        .rst_n     (rst_n),
        .rst_sync_n(rst_fb_n)
    );

    // Divided-clock domain
    fb_counter #(.WIDTH(10)) counter (
        .fb   (fb),
        .rst_n(rst_fb_n),
        .gray (fb_gray)
    );

    ref_watchdog watchdog (
        .fb        (fb),
        .rst_n     (rst_fb_n),
        .ref_gray  (ref_gray),
        .lost_seen (lost_seen),
        .ref_lost  (ref_lost_fb)
    );

    // Crossings into the reference domain
    sync_bits #(.WIDTH(10)) gray_sync (
        .clk  (clk_ref),
        .rst_n(rst_ref_n),
        .d    (fb_gray),
        .q    (fb_gray_sync)
    );

    sync_bits #(.WIDTH(1)) lost_sync (
        .clk  (clk_ref),
        .rst_n(rst_ref_n),
        .d    (ref_lost_fb),
        .q    (ref_lost_sync)
    );

    sync_bits #(.WIDTH(1)) rail_sync (
        .clk  (clk_ref),
        .rst_n(rst_ref_n),
        .d    (at_rail),
        .q    (at_rail_sync)
    );

    always_comb begin
        for (int i = 0; i < 10; i++) begin
            fb_count[i] = ^(fb_gray_sync >> i);
        end
    end

    // Reference edge count for the watchdog
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            ref_count <= '0;
            ref_gray  <= '0;
            lost_seen <= 1'b0;
        end else begin
            ref_count <= ref_count + 1'b1;
            ref_gray  <= (ref_count + 1'b1) ^ ((ref_count + 1'b1) >> 1);
            lost_seen <= ref_lost_sync;
        end
    end

    // Sequencer, tracking and monitor
    pll_sequencer sequencer (
        .clk          (clk_ref),
        .rst_n        (rst_ref_n),
        .fb_count     (fb_count),
        .early        (early),
        .late         (late),
        .ref_lost     (ref_lost_sync),
        .restart      (restart),
        .n_select     (n_select),
        .icp_base     (icp_base),
        .override_en  (override_en),
        .override_band(override_band),
        .step_up      (step_up),
        .step_down    (step_down),
        .held         (held),
        .state_code   (state_code),
        .band         (band),
        .therm        (therm),
        .icp          (icp),
        .nsel         (nsel),
        .en           (en_seq),
        .hold         (hold),
        .lock         (lock_seq),
        .lock_next    (lock_next),
        .lock_lost    (lock_lost)
    );

    band_tracker #(
        .HOLDOFF_CYCLES     (TRACK_HOLDOFF_CYCLES),
        .PRESET_CYCLES      (PRESET_CYCLES),
        .HANDBACK_CYCLES    (HANDBACK_CYCLES),
        .RAMP_TIMEOUT_CYCLES(RAMP_TIMEOUT_CYCLES),
        .SETTLE_CYCLES      (SETTLE_CYCLES)
    ) tracker (
        .clk       (clk_ref),
        .rst_n     (rst_ref_n),
        .locked    (lock_seq),
        .lock_next (lock_next),
        .enable    (track_en),
        .band      (band),
        .vi_hi     (vi_hi),
        .vi_lo     (vi_lo),
        .at_rail   (at_rail_sync),
        .wclk      (wclk),
        .step_up   (step_up),
        .step_down (step_down),
        .held      (held),
        .slew      (slew),
        .dir       (dir),
        .at_limit  (at_limit)
    );

    duty_monitor monitor (
        .clk       (clk_ref),
        .rst_n     (rst_ref_n),
        .active    (lock_seq && monitor_en),
        .dout      (dout),
        .cal       (cal),
        .dclk      (dclk),
        .dac       (dac),
        .cal_code  (cal_code),
        .duty_code (duty_code),
        .cal_fail  (cal_fail),
        .range_high(range_high),
        .range_low (range_low)
    );

    // Registers
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            n_select      <= 2'd3;
            icp_base      <= 5'd6;
            override_en   <= 1'b0;
            override_band <= 4'd0;
            track_en      <= 1'b1;
            monitor_en    <= 1'b1;
            restart       <= 1'b0;
            lol_flag      <= 1'b0;
            ref_lost_flag <= 1'b0;
        end else begin
            restart <= 1'b0;

            if (we) begin
                case (addr)
                    AddrNSelect: n_select <= wdata[1:0];
                    AddrIcpBase: icp_base <= wdata[4:0];
                    AddrOverride: begin
                        override_en   <= wdata[4];
                        override_band <= wdata[3:0];
                    end
                    AddrControl: begin
                        track_en   <= wdata[0];
                        monitor_en <= wdata[1];
                        restart    <= wdata[2];
                    end
                    AddrStatus: begin
                        if (wdata[1]) lol_flag <= 1'b0;
                        if (wdata[2]) ref_lost_flag <= 1'b0;
                    end
                    default: ;
                endcase
            end

            // A new event wins over a clear in the same cycle
            if (lock_lost || ref_lost_sync) begin
                lol_flag <= 1'b1;
            end
            if (ref_lost_sync) begin
                ref_lost_flag <= 1'b1;
            end
        end
    end

    always_comb begin
        case (addr)
            AddrNSelect:  rdata = {6'd0, n_select};
            AddrIcpBase:  rdata = {3'd0, icp_base};
            AddrOverride: rdata = {3'd0, override_en, override_band};
            AddrControl:  rdata = {6'd0, monitor_en, track_en};
            AddrStatus:   rdata = {1'b0, range_low, range_high, cal_fail, at_limit,
                                   ref_lost_flag, lol_flag, lock_seq};
            AddrBand:     rdata = {4'd0, band};
            AddrCalCode:  rdata = {3'd0, cal_code};
            AddrDutyCode: rdata = {3'd0, duty_code};
            AddrState:    rdata = {5'd0, state_code};
            default:      rdata = 8'd0;
        endcase
    end

    assign unused_wdata = &{1'b0, wdata[7:5]};

    // Outputs. The watchdog terms act without the reference clock.
    assign en    = en_seq && !ref_lost_fb;
    assign lock  = lock_seq && !ref_lost_fb;
    assign lol   = lol_flag || ref_lost_fb;
    assign icp_p = icp;
    assign icp_i = icp;

endmodule
