// Reset test of pll_ctrl: no output bit may be x or z once reset is asserted
`timescale 1ns / 1ps

module reset_tb;

    localparam int OutputBits = 63;
    localparam int StartBand  = 8;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b1;
    logic        fb = 1'b0;
    logic        early = 1'b0;
    logic        late = 1'b0;
    logic        dout = 1'b0;
    logic        vi_hi = 1'b0;
    logic        vi_lo = 1'b0;
    logic        at_rail = 1'b1;
    logic [3:0]  addr = 4'd0;
    logic [7:0]  wdata = 8'd0;
    logic        we = 1'b0;

    logic [7:0]  rdata;
    logic [15:1] therm;
    logic [15:1] slew;
    logic        dir;
    logic [4:0]  icp_p;
    logic [4:0]  icp_i;
    logic [1:0]  nsel;
    logic        en;
    logic        hold;
    logic        cal;
    logic [4:0]  dac;
    logic        dclk;
    logic        wclk;
    logic        lock;
    logic        lol;

    logic                  clocks_on = 1'b0;
    logic [OutputBits-1:0] outputs;
    logic [OutputBits-1:0] unknown = '0;
    int                    value_errors = 0;

    pll_ctrl dut (
        .clk_ref(clk_ref),
        .rst_n  (rst_n),
        .fb     (fb),
        .early  (early),
        .late   (late),
        .dout   (dout),
        .vi_hi  (vi_hi),
        .vi_lo  (vi_lo),
        .at_rail(at_rail),
        .addr   (addr),
        .wdata  (wdata),
        .we     (we),
        .rdata  (rdata),
        .therm  (therm),
        .slew   (slew),
        .dir    (dir),
        .icp_p  (icp_p),
        .icp_i  (icp_i),
        .nsel   (nsel),
        .en     (en),
        .hold   (hold),
        .cal    (cal),
        .dac    (dac),
        .dclk   (dclk),
        .wclk   (wclk),
        .lock   (lock),
        .lol    (lol)
    );

    assign outputs = {rdata, therm, slew, dir, icp_p, icp_i, nsel, en, hold, cal, dac, dclk, wclk,
                      lock, lol};

    // Clocks: fb runs at an unrelated 38 MHz
    always #10 if (clocks_on) clk_ref = ~clk_ref;
    always #13.1 if (clocks_on) fb = ~fb;

    function automatic string bit_name(input int index);
        int offset;
        offset = index;
        if (offset < 1) return "lol";
        offset -= 1;
        if (offset < 1) return "lock";
        offset -= 1;
        if (offset < 1) return "wclk";
        offset -= 1;
        if (offset < 1) return "dclk";
        offset -= 1;
        if (offset < 5) return $sformatf("dac[%0d]", offset);
        offset -= 5;
        if (offset < 1) return "cal";
        offset -= 1;
        if (offset < 1) return "hold";
        offset -= 1;
        if (offset < 1) return "en";
        offset -= 1;
        if (offset < 2) return $sformatf("nsel[%0d]", offset);
        offset -= 2;
        if (offset < 5) return $sformatf("icp_i[%0d]", offset);
        offset -= 5;
        if (offset < 5) return $sformatf("icp_p[%0d]", offset);
        offset -= 5;
        if (offset < 1) return "dir";
        offset -= 1;
        if (offset < 15) return $sformatf("slew[%0d]", offset + 1);
        offset -= 15;
        if (offset < 15) return $sformatf("therm[%0d]", offset + 1);
        offset -= 15;
        return $sformatf("rdata[%0d]", offset);
    endfunction

    task automatic check_outputs(input string where);
        for (int i = 0; i < OutputBits; i++) begin
            if ((outputs[i] === 1'bx || outputs[i] === 1'bz) && !unknown[i]) begin
                unknown[i] = 1'b1;
                $display("unknown %s %s", bit_name(i), where);
            end
        end
    endtask

    // rdata depends on addr, so every address is read
    task automatic check_all_addresses(input string where);
        logic [3:0] saved;
        saved = addr;
        for (int a = 0; a < 16; a++) begin
            addr = 4'(a);
            #0.1;
            check_outputs($sformatf("%s, addr %0d", where, a));
        end
        addr = saved;
        #0.1;
    endtask

    task automatic expect_bit(input logic value, input logic expected, input string name);
        if (value !== expected) begin
            value_errors++;
            $display("reset value of %s is %b, must be %b", name, value, expected);
        end
    endtask

    task automatic check_reset_values(input string where);
        $display("reset values %s", where);
        expect_bit(en, 1'b0, "en");
        expect_bit(hold, 1'b1, "hold");
        expect_bit(cal, 1'b0, "cal");
        expect_bit(dir, 1'b1, "dir");
        for (int k = 1; k <= 15; k++) begin
            expect_bit(slew[k], 1'b0, $sformatf("slew[%0d]", k));
            expect_bit(therm[k], k <= StartBand, $sformatf("therm[%0d]", k));
        end
        expect_bit(wclk, 1'b0, "wclk");
        expect_bit(dclk, 1'b0, "dclk");
        expect_bit(lock, 1'b0, "lock");
        expect_bit(lol, 1'b0, "lol");
    endtask

    // Checks on every reference cycle after release
    always @(negedge clk_ref) begin
        if (clocks_on && rst_n) check_outputs($sformatf("at %0t after release", $time));
    end

    initial begin
        // reset asserted with both clocks stopped
        #10 rst_n = 1'b0;
        #5 check_all_addresses("in reset, clocks stopped");
        check_reset_values("with clocks stopped");

        // reset held with both clocks running
        clocks_on = 1'b1;
        #400 check_all_addresses("in reset, clocks running");
        check_reset_values("with clocks running");

        // release and run through precharge, band search, acquisition and the monitor
        #3.7 rst_n = 1'b1;
        #60000 check_all_addresses("after 60 us of operation");

        // reset again in mid-sequence, checked before any clock edge
        @(posedge clk_ref);
        #3 rst_n = 1'b0;
        #1 check_all_addresses("after a reset in mid-sequence");
        check_reset_values("after a reset in mid-sequence");

        $display("reset test done: %0d unknown output bits, %0d reset value errors",
                 $countones(unknown), value_errors);
        $finish;
    end

endmodule
