// Reference activity check
`timescale 1ps/1ps

module hyarin_ref_check #(
    parameter int IDLE_CYCLES = 16
) (
    input  logic ref_clk,
    input  logic div_clk,
    input  logic rst_n,
    input  logic armed,
    output logic lost
);

    localparam int IDLE_BITS = $clog2(IDLE_CYCLES + 1);

    // Toggle on the falling edge of ref_clk, which in lock is 2 ns from every div edge. A toggle on
    // the rising edge could look still to a div edge that dithers across it at the chopper's rate.
    logic toggle;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) toggle <= 1'b0;
        else        toggle <= !toggle;
    end

    // Bring the toggle and the arm into the divider's domain
    logic toggle_synced, armed_synced, toggle_last;
    logic [IDLE_BITS-1:0] idle;

    hyarin_sync #(.WIDTH(2)) into_div (
        .clk(div_clk), .rst_n(rst_n),
        .d({toggle, armed}),
        .q({toggle_synced, armed_synced})
    );

    // Count div cycles without a reference edge. lost stays set until the reference domain has
    // seen it and disarmed the check.
    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            toggle_last <= 1'b0;
            idle        <= '0;
            lost        <= 1'b0;
        end else begin
            toggle_last <= toggle_synced;
            if (toggle_synced != toggle_last) idle <= '0;
            else if (idle != IDLE_CYCLES)     idle <= idle + 1'b1;

            if (!armed_synced)                lost <= 1'b0;
            else if (idle == IDLE_CYCLES)     lost <= 1'b1;
        end
    end

endmodule
