// Register block
`timescale 1ps/1ps

module hyarin_regs (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    input  logic [7:0] status,
    input  logic [3:0] state,
    input  logic [3:0] band,
    input  logic [5:0] code,
    input  logic [2:0] window,
    input  logic [2:0] itrim,
    output logic [7:0] reg_rdata,
    output logic       enable,
    output logic       override,
    output logic [3:0] override_band,
    output logic [4:0] ndiv,
    output logic       recalibrate,
    output logic       clear_loss,
    output logic       ndiv_written,
    output logic       refused
);

    localparam logic [3:0] ADDR_CTRL   = 4'd0;
    localparam logic [3:0] ADDR_NDIV   = 4'd1;
    localparam logic [3:0] ADDR_BAND   = 4'd2;
    localparam logic [3:0] ADDR_CODE   = 4'd3;
    localparam logic [3:0] ADDR_ITRIM  = 4'd4;
    localparam logic [3:0] ADDR_STATUS = 4'd5;
    localparam logic [3:0] ADDR_STATE  = 4'd6;

    // Accept a write only to a writable register with no reserved bit set and N within 14 to 18
    logic accepted;

    assign accepted = (reg_addr == ADDR_CTRL || reg_addr == ADDR_BAND) ? reg_wdata[7:4] == 4'd0
                    : (reg_addr == ADDR_NDIV) ? reg_wdata[7:5] == 3'd0 && reg_wdata[4:0] >= 5'd14
                                                && reg_wdata[4:0] <= 5'd18
                    : 1'b0;

    // Decode writes. A refused write changes nothing and sets refused until the next accepted one.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b1;
            override      <= 1'b0;
            override_band <= 4'd0;
            ndiv          <= 5'd16;
            recalibrate   <= 1'b0;
            clear_loss    <= 1'b0;
            ndiv_written  <= 1'b0;
            refused       <= 1'b0;
        end else begin
            recalibrate  <= 1'b0;
            clear_loss   <= 1'b0;
            ndiv_written <= 1'b0;
            if (reg_write) refused <= !accepted;
            if (reg_write && accepted) begin
                case (reg_addr)
                    ADDR_CTRL: begin
                        enable      <= reg_wdata[0];
                        recalibrate <= reg_wdata[1];
                        clear_loss  <= reg_wdata[2];
                        override    <= reg_wdata[3];
                    end
                    ADDR_NDIV: begin
                        ndiv         <= reg_wdata[4:0];
                        ndiv_written <= 1'b1;
                    end
                    ADDR_BAND: override_band <= reg_wdata[3:0];
                    default: ;
                endcase
            end
        end
    end

    // Return reads one cycle after the address
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) reg_rdata <= '0;
        else begin
            case (reg_addr)
                ADDR_CTRL:   reg_rdata <= {4'b0000, override, 2'b00, enable};
                ADDR_NDIV:   reg_rdata <= {3'b000, ndiv};
                ADDR_BAND:   reg_rdata <= {override_band, band};
                ADDR_CODE:   reg_rdata <= {2'b00, code};
                ADDR_ITRIM:  reg_rdata <= {1'b0, window, 1'b0, itrim};
                ADDR_STATUS: reg_rdata <= status;
                ADDR_STATE:  reg_rdata <= {4'b0000, state};
                default:     reg_rdata <= '0;
            endcase
        end
    end

endmodule
