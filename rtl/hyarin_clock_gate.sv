// Comparator clock gate
`timescale 1ps/1ps

module hyarin_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

    logic enable_latched;

    // Latch while the clock is low so that the gated clock never gives a runt pulse
    always_latch begin
        if (!clk) enable_latched = enable;
    end

    assign gated = clk & enable_latched;

endmodule
