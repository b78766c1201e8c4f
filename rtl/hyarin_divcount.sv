// div_clk edge counter
`timescale 1ps/1ps

module hyarin_divcount (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       div_clk,
    output logic [1:0] fall_step,
    output logic [1:0] rise_step
);

    logic [5:0] count;
    logic [5:0] gray;
    logic [5:0] fall_capture;
    logic [5:0] fall_gray;
    logic [5:0] rise_capture;
    logic [5:0] rise_gray;
    logic [5:0] fall_last;
    logic [5:0] rise_last;
    logic [5:0] fall_now;
    logic [5:0] rise_now;
    logic [5:0] fall_diff;
    logic [5:0] rise_diff;

    function automatic logic [5:0] gray_to_binary(input logic [5:0] code);
        logic [5:0] value;
        value[5] = code[5];
        for (int i = 4; i >= 0; i--) value[i] = value[i+1] ^ code[i];
        return value;
    endfunction

    // Count in the divider's own domain, one Gray bit changing per edge
    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= count + 6'd1;
            gray  <= (count + 6'd1) ^ ((count + 6'd1) >> 1);
        end
    end

    // Capture on the falling edge, two nanoseconds from a locked div edge
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) fall_capture <= '0;
        else        fall_capture <= gray;
    end

    // Capture on the rising edge as well, for a div edge that sits near the falling edge
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            fall_gray    <= '0;
            rise_capture <= '0;
            rise_gray    <= '0;
        end else begin
            fall_gray    <= fall_capture;
            rise_capture <= gray;
            rise_gray    <= rise_capture;
        end
    end

    // Difference successive captures into edges per reference cycle
    assign fall_now  = gray_to_binary(fall_gray);
    assign rise_now  = gray_to_binary(rise_gray);
    assign fall_diff = fall_now - fall_last;
    assign rise_diff = rise_now - rise_last;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            fall_last <= '0;
            rise_last <= '0;
            fall_step <= '0;
            rise_step <= '0;
        end else begin
            fall_last <= fall_now;
            rise_last <= rise_now;
            fall_step <= (fall_diff > 6'd3) ? 2'd3 : fall_diff[1:0];
            rise_step <= (rise_diff > 6'd3) ? 2'd3 : rise_diff[1:0];
        end
    end

endmodule
