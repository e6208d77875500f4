// Reference watchdog, clocked by the divided clock. The reference domain counts its own edges
// in Gray code, and when the count has not moved for QUIET_CYCLES divided-clock edges we raise
// ref_lost, which drops en and LOCK at the top level without the stopped reference. ref_lost
// holds until the reference is back and the reference domain has acknowledged the loss
// (lost_seen), so the restart at precharge cannot be missed.
module ref_watchdog #(
    parameter int QUIET_CYCLES = 4
) (
    input  logic       fb,
    input  logic       rst_n,
    input  logic [3:0] ref_gray,
    input  logic       lost_seen,
    output logic       ref_lost
);

    localparam int QuietWidth = $clog2(QUIET_CYCLES + 1);
    localparam logic [QuietWidth-1:0] QuietLast = QuietWidth'(QUIET_CYCLES - 1);

    logic [3:0]            gray_sync;
    logic [3:0]            gray_last;
    logic                  acknowledged;
    logic                  armed;
    logic [QuietWidth-1:0] quiet;
    logic                  edge_seen;

    sync_bits #(.WIDTH(5)) inputs_sync (
        .clk  (fb),
        .rst_n(rst_n),
        .d    ({ref_gray, lost_seen}),
        .q    ({gray_sync, acknowledged})
    );

    // A single toggle would alias when fb runs below the reference, so we watch a count that
    // only looks frozen if 16 reference edges fall within one divided-clock period.
    assign edge_seen = gray_sync != gray_last;

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            gray_last <= '0;
            armed     <= 1'b0;
            quiet     <= '0;
            ref_lost  <= 1'b0;
        end else begin
            gray_last <= gray_sync;

            // Arm on the first reference edge, so a late reference only delays the sequence
            if (edge_seen) begin
                armed <= 1'b1;
                quiet <= '0;
            end else if (armed && quiet <= QuietLast) begin
                quiet <= quiet + 1'b1;
            end

            if (armed && !edge_seen && quiet == QuietLast) begin
                ref_lost <= 1'b1;
            end else if (edge_seen && acknowledged) begin
                ref_lost <= 1'b0;
            end
        end
    end

endmodule
