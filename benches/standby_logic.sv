// Standby bench logic
`timescale 1ps/1ps

module standby_logic #(
    parameter int BAND   = 8,
    parameter int CODE   = 32,
    parameter int WINDOW = 4,
    parameter int NDIV   = 16
) (
    input  logic ref_clk,
    input  logic standby,
    input  logic div_clk,
    input  logic pe_large,
    input  logic cmp,
    output logic band0, band1, band2, band3,
    output logic ndiv0, ndiv1, ndiv2, ndiv3, ndiv4,
    output logic t0, t1, t2,
    output logic boost,
    output logic en_bias, en_reg, en_ref, en_out,
    output logic div_rst, pfd_rst, hold,
    output logic force_up, force_dn, coarse, isolate,
    output logic dac_rst,
    output logic d0, d1, d2, d3, d4, d5,
    output logic w0, w1, w2,
    output logic cmp_clk,
    output logic lock,
    output logic state0, state1, state2, state3,
    output logic code0, code1, code2, code3, code4, code5,
    output logic codes_valid,
    output logic vote_done, vote_above, vote_unanimous,
    output logic closed
);

    `include "rtl/itrim_table.svh"


    logic       rst_n;
    logic [3:0] band, state;
    logic [4:0] ndiv;
    logic [2:0] itrim, window;
    logic [5:0] dac, code;
    logic [7:0] reg_rdata;
    logic       loss_of_lock, cal_done, cal_fail;

    hyarin_ctrl ctrl (
        .ref_clk(ref_clk), .rst_n(rst_n), .standby(standby),
        .reg_addr(4'd0), .reg_wdata(8'd0), .reg_write(1'b0),
        .div_clk(div_clk), .pe_large(pe_large), .cmp(cmp),
        .reg_rdata(reg_rdata), .lock(lock), .loss_of_lock(loss_of_lock),
        .cal_done(cal_done), .cal_fail(cal_fail),
        .band(band), .ndiv(ndiv), .itrim(itrim), .boost(boost),
        .en_bias(en_bias), .en_reg(en_reg), .en_ref(en_ref), .en_out(en_out),
        .div_rst(div_rst), .pfd_rst(pfd_rst), .hold(hold),
        .force_up(force_up), .force_dn(force_dn), .coarse(coarse), .isolate(isolate),
        .dac_rst(dac_rst), .dac(dac), .window(window), .cmp_clk(cmp_clk)
    );

    assign {band3, band2, band1, band0} = band;
    assign {ndiv4, ndiv3, ndiv2, ndiv1, ndiv0} = ndiv;
    assign {t2, t1, t0} = itrim;
    assign {d5, d4, d3, d2, d1, d0} = dac;
    assign {w2, w1, w0} = window;
    assign state = ctrl.state;
    assign {state3, state2, state1, state0} = state;
    assign code = ctrl.code;
    assign {code5, code4, code3, code2, code1, code0} = code;
    assign codes_valid = ctrl.codes_valid;
    assign vote_done = ctrl.vote_done;
    assign vote_above = ctrl.vote_above;
    assign vote_unanimous = ctrl.vote_unanimous;

    // Flag loop closure after a wake
    // closed rises one reference cycle after hold falls, so a run that stops on it holds the
    // whole closing edge.
    initial closed = 1'b0;

    always @(posedge ref_clk) closed <= closed || (ctrl.after_wake && !ctrl.hold);

    // Load a locked loop's state
    // The reset clears every register at time zero, and the forces then hold the state of a loop
    // that has tracked its code, from before the operating point until well before the first
    // reference edge. Each forced register keeps its value after the release until the logic
    // next assigns it.
    initial begin
        rst_n = 1'b0;
        force ctrl.state = ctrl.LOCKED;
        force ctrl.step = 3'd0;
        force ctrl.band_now = 4'(BAND);
        force ctrl.code = 6'(CODE);
        force ctrl.window_now = 3'(WINDOW);
        force ctrl.codes_valid = 1'b1;
        force ctrl.cal_done = 1'b1;
        force ctrl.dac_reset = 1'b1;
        force ctrl.dac_code = 6'd0;
        force ctrl.track_sar = 1'b0;
        force ctrl.track_bit = 3'd0;
        force ctrl.track_phase = 2'd0;
        force ctrl.track_timer = 5'd0;
        force ctrl.track_count = 2'd2;
        force ctrl.exact_run = 2'd2;
        force ctrl.quiet = 7'd64;
        force ctrl.window_skip = 1'b1;

        // Outputs as the locked state drives them
        force ctrl.band = 4'(BAND);
        force ctrl.itrim = itrim_lookup(4'(BAND), 5'(NDIV));
        force ctrl.en_bias = 1'b1;
        force ctrl.en_reg = 1'b1;
        force ctrl.en_ref = 1'b1;
        force ctrl.en_out = 1'b1;
        force ctrl.div_rst = 1'b0;
        force ctrl.pfd_rst = 1'b0;
        force ctrl.hold = 1'b0;
        force ctrl.isolate = 1'b0;
        force ctrl.dac_rst = 1'b1;
        force ctrl.dac = 6'd0;
        force ctrl.window = 3'(WINDOW);
        force ctrl.lock = 1'b1;
        #1 rst_n = 1'b1;
        force ctrl.rst_meta = 1'b1;
        force ctrl.rst_sync_n = 1'b1;
        #99;
        release ctrl.rst_meta;
        release ctrl.rst_sync_n;
        release ctrl.state;
        release ctrl.step;
        release ctrl.band_now;
        release ctrl.code;
        release ctrl.window_now;
        release ctrl.codes_valid;
        release ctrl.cal_done;
        release ctrl.dac_reset;
        release ctrl.dac_code;
        release ctrl.track_sar;
        release ctrl.track_bit;
        release ctrl.track_phase;
        release ctrl.track_timer;
        release ctrl.track_count;
        release ctrl.exact_run;
        release ctrl.quiet;
        release ctrl.window_skip;
        release ctrl.band;
        release ctrl.itrim;
        release ctrl.en_bias;
        release ctrl.en_reg;
        release ctrl.en_ref;
        release ctrl.en_out;
        release ctrl.div_rst;
        release ctrl.pfd_rst;
        release ctrl.hold;
        release ctrl.isolate;
        release ctrl.dac_rst;
        release ctrl.dac;
        release ctrl.window;
        release ctrl.lock;
    end

endmodule
