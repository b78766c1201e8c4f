// Comparator majority vote
`timescale 1ps/1ps

module hyarin_vote #(
    parameter int VOTES = 9
) (
    input  logic ref_clk,
    input  logic rst_n,
    input  logic start,
    input  logic cmp_synced,
    output logic gate,
    output logic busy,
    output logic done,
    output logic above,
    output logic unanimous
);

    localparam int LATENCY = 3;

    logic [4:0]         issued;
    logic [4:0]         counted;
    logic [4:0]         tally;
    logic [LATENCY-1:0] pending;

    // Issue one comparison a cycle, then count each result once it has crossed the synchroniser.
    // A comparison issued by gate at edge e is taken at e + 1 and reaches cmp_synced at e + 3.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            issued    <= '0;
            counted   <= '0;
            tally     <= '0;
            pending   <= '0;
            gate      <= 1'b0;
            busy      <= 1'b0;
            done      <= 1'b0;
            above     <= 1'b0;
            unanimous <= 1'b0;
        end else begin
            done    <= 1'b0;
            pending <= {pending[LATENCY-2:0], gate};

            if (start && !busy) begin
                busy    <= 1'b1;
                gate    <= 1'b1;
                issued  <= 5'd1;
                counted <= '0;
                tally   <= '0;
            end else if (busy) begin
                if (issued == 5'(VOTES)) gate <= 1'b0;
                else if (gate) issued <= issued + 5'd1;

                if (pending[LATENCY-1]) begin
                    counted <= counted + 5'd1;
                    tally   <= tally + 5'(cmp_synced);
                    if (counted == 5'(VOTES - 1)) begin
                        busy  <= 1'b0;
                        done  <= 1'b1;
                        above     <= (tally + 5'(cmp_synced)) > 5'(VOTES / 2);
                        unanimous <= (tally + 5'(cmp_synced)) == 5'(VOTES * cmp_synced);
                    end
                end
            end
        end
    end

endmodule
