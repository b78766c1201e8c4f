// hyarin control logic
`timescale 1ps/1ps

module hyarin_ctrl #(
    // Highest ring rate at which the divider is checked (MHz), the bank's steepest code step, and
    // the first band probed, which must stay under RING_MAX_MHZ at the preset at every corner
    parameter int RING_MAX_MHZ  = 5500,
    parameter int BANK_STEP_PCT = 8,
    parameter int FIRST_PROBE   = 1,
    parameter int BIAS_START    = 13,
    parameter int REG_START     = 13,
    parameter int DAC_SETTLE    = 10,
    parameter int BAND_SETTLE   = 4,
    parameter int WINDOW_CYCLES = 32,
    parameter int BOOST_CYCLES  = 50,
    parameter int QUIET_CYCLES  = 64,
    parameter int LOSS_CYCLES   = 8,
    parameter int ACQUIRE_LIMIT = 1024,
    parameter int TRACK_GAP     = 16,
    parameter int FORCE_LIMIT   = 48,
    parameter int PRESET_STEP   = 8,
    parameter int WAKE_STEP     = 1,
    parameter int VOTES         = 9,
    parameter logic [2:0] WINDOW_MID = 3'd4,
    // Lock after a wake, counted from the divider's release, and the reference check's limit in
    // div_clk cycles
    parameter int WAKE_LOCK_CYCLES  = 40,
    parameter int WAKE_QUIET_CYCLES = 32,
    parameter int REF_IDLE_CYCLES   = 16
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       standby,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    input  logic       div_clk,
    input  logic       pe_large,
    input  logic       cmp,
    output logic [7:0] reg_rdata,
    output logic       lock,
    output logic       loss_of_lock,
    output logic       cal_done,
    output logic       cal_fail,
    output logic [3:0] band,
    output logic [4:0] ndiv,
    output logic [2:0] itrim,
    output logic       boost,
    output logic       en_bias,
    output logic       en_reg,
    output logic       en_ref,
    output logic       en_out,
    output logic       div_rst,
    output logic       pfd_rst,
    output logic       hold,
    output logic       force_up,
    output logic       force_dn,
    output logic       coarse,
    output logic       isolate,
    output logic       dac_rst,
    output logic [5:0] dac,
    output logic [2:0] window,
    output logic       cmp_clk
);

    `include "rtl/itrim_table.svh"

    typedef enum logic [3:0] {
        OFF     = 4'd0,
        POWER   = 4'd1,
        PRESET  = 4'd2,
        PROBE   = 4'd3,
        ACQUIRE = 4'd4,
        LOCKED  = 4'd5,
        STANDBY = 4'd6,
        WAKE    = 4'd7,
        FAIL    = 4'd8
    } state_t;

    typedef enum logic [2:0] {
        F_IDLE, F_PAUSE, F_VOTE, F_BURST
    } force_t;

    localparam logic [6:0] WINDOW_COUNT = 7'(WINDOW_CYCLES);

    // Bound each probe above a slow band by that band's measured rate, so that band search never
    // runs the divider above RING_MAX_MHZ. A slow count c at N bounds the ring below
    // (c + 1) * N * 250 / 32 MHz, and k bank steps raise it at most by (1 + BANK_STEP_PCT / 100)^k.
    function automatic logic [3:0] safe_steps(input logic [9:0] load);
        int limit;
        logic [3:0] steps;
        limit = RING_MAX_MHZ * 32 * 100 / 250;
        steps = '0;
        for (int k = 1; k < 16; k++) begin
            limit = limit * 100 / (100 + BANK_STEP_PCT);
            if (100 * int'(load) <= limit) steps = 4'(k);
        end
        return steps;
    endfunction

    // Synchronise reset and inputs
    logic rst_meta, rst_sync_n;
    logic standby_synced, pe_synced, cmp_synced;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) {rst_sync_n, rst_meta} <= 2'b00;
        else        {rst_sync_n, rst_meta} <= {rst_meta, 1'b1};
    end

    hyarin_sync #(.WIDTH(3)) inputs_sync (
        .clk(ref_clk), .rst_n(rst_sync_n),
        .d({standby, pe_large, cmp}),
        .q({standby_synced, pe_synced, cmp_synced})
    );

    // Count div_clk on both reference edges
    logic [1:0] fall_step, rise_step;

    hyarin_divcount divcount (
        .ref_clk(ref_clk), .rst_n(rst_sync_n), .div_clk(div_clk),
        .fall_step(fall_step), .rise_step(rise_step)
    );

    // Watch the reference from div_clk while locked
    logic ref_armed, ref_lost, ref_lost_synced;

    hyarin_ref_check #(.IDLE_CYCLES(REF_IDLE_CYCLES)) ref_check (
        .ref_clk(ref_clk), .div_clk(div_clk), .rst_n(rst_sync_n), .armed(ref_armed),
        .lost(ref_lost)
    );

    hyarin_sync #(.WIDTH(1)) lost_sync (
        .clk(ref_clk), .rst_n(rst_sync_n), .d(ref_lost), .q(ref_lost_synced)
    );

    // Vote on comparator decisions
    logic vote_start, vote_gate, vote_busy, vote_done, vote_above, vote_unanimous;

    hyarin_vote #(.VOTES(VOTES)) vote (
        .ref_clk(ref_clk), .rst_n(rst_sync_n), .start(vote_start), .cmp_synced(cmp_synced),
        .gate(vote_gate), .busy(vote_busy), .done(vote_done), .above(vote_above),
        .unanimous(vote_unanimous)
    );

    hyarin_clock_gate cmp_gate (.clk(ref_clk), .enable(vote_gate), .gated(cmp_clk));

    // Map status and registers
    state_t     state;
    logic [3:0] band_now;
    logic [5:0] code;
    logic [2:0] window_now;
    logic       codes_valid;
    logic       enable, override, recalibrate, clear_loss, ndiv_written, refused;
    logic [3:0] override_band;
    logic [1:0] phase;
    logic [7:0] status;

    always_comb begin
        case (state)
            POWER, PRESET, PROBE:  phase = 2'd1;
            ACQUIRE, LOCKED, WAKE: phase = 2'd2;
            STANDBY:               phase = 2'd3;
            default:               phase = 2'd0;
        endcase
    end

    assign status = {phase, refused, codes_valid, cal_fail, cal_done, loss_of_lock, lock};

    hyarin_regs regs (
        .ref_clk(ref_clk), .rst_n(rst_sync_n),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_write(reg_write),
        .status(status), .state(state), .band(band_now), .code(code), .window(window_now),
        .itrim(itrim),
        .reg_rdata(reg_rdata), .enable(enable), .override(override),
        .override_band(override_band), .ndiv(ndiv), .recalibrate(recalibrate),
        .clear_loss(clear_loss), .ndiv_written(ndiv_written), .refused(refused)
    );

    // Look up itrim by band and N
    logic [2:0] itrim_next;

    assign itrim_next = itrim_lookup(band_now, ndiv);

    // Sequencer state
    logic [2:0]  step;
    logic [10:0] timer;
    logic [10:0] acquire_timer;
    logic [5:0]  boost_timer;
    logic [5:0]  dac_code;
    logic        dac_reset;
    logic        wake_above;

    // Band search state
    logic [4:0] search_low;
    logic [4:0] search_high;
    logic [4:0] slow_top;
    logic       fast_found;
    logic [3:0] probe;
    logic [6:0] probe_count;
    logic [6:0] slow_count;
    logic [6:0] fast_count;
    logic [4:0] search_mid;
    logic [4:0] search_cap;
    logic [4:0] search_next;
    logic [9:0] slow_load;

    assign slow_load   = 10'(slow_count + 7'd1) * 10'(ndiv);
    assign search_mid  = (search_low + search_high - 5'd1) >> 1;
    assign search_cap  = (slow_top == '0) ? 5'(FIRST_PROBE)
                                          : slow_top - 5'd1 + 5'(safe_steps(slow_load));
    assign search_next = (search_mid < search_cap) ? search_mid : search_cap;

    // Restore force state
    force_t     force_phase;
    logic       force_go;
    logic [5:0] force_first_step;
    logic       force_first_coarse;
    logic [5:0] force_step;
    logic       force_coarse_mode;
    logic       force_dir_up;
    logic       force_first;
    logic       force_reversed;
    logic [5:0] force_decisions;
    logic [5:0] force_timer;
    logic       force_finished;
    logic       force_reversal;
    logic       force_allowed;

    assign force_reversal = !force_first && (!vote_above != force_dir_up);
    assign force_allowed  = (state == PRESET || state == WAKE)
                            && !ndiv_written && !recalibrate;

    // Lock detector state
    logic [4:0] window_timer;
    logic [6:0] fall_sum, rise_sum;
    logic       fall_clean, rise_clean;
    logic       window_skip;
    logic       window_end, window_exact, window_wrong;
    logic [1:0] exact_run;
    logic [6:0] quiet;
    logic [3:0] pe_run;
    logic       detect_on;
    logic       release_fall_clean, release_rise_clean;
    logic       after_wake;
    logic       cold_lock, wake_lock, lose_lock, leave_loop, lock_next;

    // Code tracking state
    logic [2:0] track_bit;
    logic       track_sar;
    logic [4:0] track_timer;
    logic [1:0] track_phase;
    logic [1:0] track_count;

    // Force c1 to the DAC voltage in bursts, doubling the burst until the first reversal and
    // halving it after, and stop at a reversal on a single-cycle burst
    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            force_phase       <= F_IDLE;
            force_step        <= '0;
            force_coarse_mode <= 1'b0;
            force_dir_up      <= 1'b0;
            force_first       <= 1'b0;
            force_reversed    <= 1'b0;
            force_decisions   <= '0;
            force_timer       <= '0;
            force_finished    <= 1'b0;
        end else begin
            force_finished <= 1'b0;
            case (force_phase)
                F_IDLE: begin
                    if (force_go) begin
                        force_phase       <= F_PAUSE;
                        force_step        <= force_first_step;
                        force_coarse_mode <= force_first_coarse;
                        force_first       <= 1'b1;
                        force_reversed    <= 1'b0;
                        force_decisions   <= '0;
                    end
                end
                F_PAUSE: force_phase <= F_VOTE;
                F_VOTE: begin
                    if (vote_done) begin
                        force_decisions <= force_decisions + 6'd1;
                        if ((force_reversal && force_step == 6'd1)
                                || force_decisions == 6'(FORCE_LIMIT - 1)) begin
                            force_phase    <= F_IDLE;
                            force_finished <= 1'b1;
                        end else begin
                            force_phase  <= F_BURST;
                            force_dir_up <= !vote_above;
                            force_first  <= 1'b0;
                            if (force_reversal || (!force_first && force_reversed)) begin
                                force_reversed <= 1'b1;
                                force_step     <= (force_step > 6'd1) ? force_step >> 1 : 6'd1;
                                force_timer    <= (force_step > 6'd1) ? force_step >> 1 : 6'd1;
                            end else if (!force_first) begin
                                force_step  <= (force_step >= 6'd16) ? 6'd32 : force_step << 1;
                                force_timer <= (force_step >= 6'd16) ? 6'd32 : force_step << 1;
                            end else begin
                                force_timer <= force_step;
                            end
                        end
                    end
                end
                F_BURST: begin
                    if (force_timer <= 6'd1) force_phase <= F_PAUSE;
                    force_timer <= force_timer - 6'd1;
                end
                default: force_phase <= F_IDLE;
            endcase

            // Drop a restore left running by a restart or a change of state
            if (!force_allowed) force_phase <= F_IDLE;
        end
    end

    // Judge each count window: exact when either capture saw one edge in every cycle, and wrong
    // only when neither capture counted the full window
    assign detect_on    = (state == ACQUIRE && step == 3'd1) || state == LOCKED;
    assign window_end   = detect_on && window_timer == 5'(WINDOW_CYCLES - 1);
    assign window_exact = window_end && !window_skip
                          && ((fall_clean && fall_step == 2'd1)
                              || (rise_clean && rise_step == 2'd1));
    assign window_wrong = window_end && !window_skip
                          && (fall_sum + 7'(fall_step) != WINDOW_COUNT)
                          && (rise_sum + 7'(rise_step) != WINDOW_COUNT);

    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            window_timer <= '0;
            fall_sum     <= '0;
            rise_sum     <= '0;
            fall_clean   <= 1'b1;
            rise_clean   <= 1'b1;
            window_skip  <= 1'b1;
            exact_run    <= '0;
            quiet        <= '0;
            pe_run       <= '0;
            release_fall_clean <= 1'b1;
            release_rise_clean <= 1'b1;
        end else if (!detect_on) begin
            window_timer <= '0;
            fall_sum     <= '0;
            rise_sum     <= '0;
            fall_clean   <= 1'b1;
            rise_clean   <= 1'b1;
            window_skip  <= 1'b1;
            exact_run    <= '0;
            quiet        <= '0;
            pe_run       <= '0;
            release_fall_clean <= 1'b1;
            release_rise_clean <= 1'b1;
        end else begin
            // Check every cycle after the release from the first one in which each capture can
            // hold the first div edge (acquire_timer 4 for the falling edge, 5 for the rising)
            if (state == ACQUIRE && acquire_timer >= 11'd4 && fall_step != 2'd1)
                release_fall_clean <= 1'b0;
            if (state == ACQUIRE && acquire_timer >= 11'd5 && rise_step != 2'd1)
                release_rise_clean <= 1'b0;

            if (window_end) begin
                window_timer <= '0;
                fall_sum     <= '0;
                rise_sum     <= '0;
                fall_clean   <= 1'b1;
                rise_clean   <= 1'b1;
                window_skip  <= 1'b0;
                if (window_exact)      exact_run <= (exact_run == 2'd2) ? 2'd2 : exact_run + 2'd1;
                else if (!window_skip) exact_run <= '0;
            end else begin
                window_timer <= window_timer + 5'd1;
                fall_sum     <= fall_sum + 7'(fall_step);
                rise_sum     <= rise_sum + 7'(rise_step);
                fall_clean   <= fall_clean && fall_step == 2'd1;
                rise_clean   <= rise_clean && rise_step == 2'd1;
            end

            if (pe_synced) begin
                quiet  <= '0;
                pe_run <= (pe_run == 4'(LOSS_CYCLES)) ? pe_run : pe_run + 4'd1;
            end else begin
                quiet  <= (quiet == 7'(QUIET_CYCLES)) ? quiet : quiet + 7'd1;
                pe_run <= '0;
            end
        end
    end

    // Request votes
    always_comb begin
        vote_start = 1'b0;
        if (force_phase == F_VOTE && !vote_busy && !vote_done) vote_start = 1'b1;
        if (state == WAKE && (step == 3'd1 || step == 3'd2) && timer == '0 && !vote_busy
                && !vote_done)
            vote_start = 1'b1;
        if (state == LOCKED && track_phase == 2'd2 && timer == '0 && !vote_busy && !vote_done)
            vote_start = 1'b1;
    end

    // Lock after a cold start or a loss of lock on two exact windows and a long quiet run. After a
    // wake, lock at a fixed time from the release with an exact count since it and a shorter quiet
    // run, because pe_large clears only at the handover's midpoint and cannot show the last 10 ps.
    assign cold_lock = exact_run == 2'd2 && quiet == 7'(QUIET_CYCLES);
    assign wake_lock = after_wake && acquire_timer >= 11'(WAKE_LOCK_CYCLES)
                       && (release_fall_clean || release_rise_clean)
                       && quiet >= 7'(WAKE_QUIET_CYCLES);
    assign lose_lock = state == LOCKED
                       && (window_wrong || pe_run == 4'(LOSS_CYCLES) || ref_lost_synced);

    // Step the sequencer
    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state              <= OFF;
            step               <= '0;
            timer              <= '0;
            acquire_timer      <= '0;
            boost_timer        <= '0;
            band_now           <= '0;
            code               <= 6'd32;
            window_now         <= WINDOW_MID;
            codes_valid        <= 1'b0;
            dac_code           <= '0;
            dac_reset          <= 1'b1;
            wake_above         <= 1'b0;
            cal_done           <= 1'b0;
            cal_fail           <= 1'b0;
            after_wake         <= 1'b0;
            search_low         <= '0;
            search_high        <= 5'd16;
            slow_top           <= '0;
            fast_found         <= 1'b0;
            probe              <= '0;
            probe_count        <= '0;
            slow_count         <= '0;
            fast_count         <= '0;
            force_go           <= 1'b0;
            force_first_step   <= '0;
            force_first_coarse <= 1'b0;
            track_bit          <= '0;
            track_sar          <= 1'b0;
            track_timer        <= '0;
            track_phase        <= '0;
            track_count        <= '0;
        end else begin
            force_go <= 1'b0;
            if (timer != '0) timer <= timer - 11'd1;
            if (boost_timer != '0) boost_timer <= boost_timer - 6'd1;
            if (state != ACQUIRE) after_wake <= 1'b0;

            case (state)
                // Wait for enable
                OFF: begin
                    dac_reset <= 1'b1;
                    dac_code  <= '0;
                    if (enable) begin
                        state <= state_t'(standby_synced ? STANDBY : POWER);
                        timer <= 11'(BIAS_START + REG_START);
                    end
                end

                // Start bias, regulator and ring, then the divider
                POWER: begin
                    cal_done <= 1'b0;
                    cal_fail <= 1'b0;
                    if (timer == '0) begin
                        state <= PRESET;
                        step  <= '0;
                    end
                end

                // Preset c1 to the DAC's mid code
                PRESET: begin
                    case (step)
                        3'd0: begin
                            cal_done   <= 1'b0;
                            cal_fail   <= 1'b0;
                            dac_reset  <= 1'b1;
                            dac_code   <= '0;
                            window_now <= WINDOW_MID;
                            step       <= 3'd1;
                        end
                        3'd1: begin
                            dac_reset <= 1'b0;
                            dac_code  <= 6'd32;
                            timer     <= 11'(DAC_SETTLE);
                            step      <= 3'd2;
                        end
                        3'd2: begin
                            if (timer == '0) begin
                                force_go           <= 1'b1;
                                force_first_step   <= 6'(PRESET_STEP);
                                force_first_coarse <= 1'b1;
                                step               <= 3'd3;
                            end
                        end
                        default: begin
                            if (force_finished) begin
                                state       <= state_t'(override ? ACQUIRE : PROBE);
                                timer       <= 11'd2;
                                band_now    <= override ? override_band : band_now;
                                step        <= '0;
                                search_low  <= '0;
                                search_high <= 5'd16;
                                slow_top    <= '0;
                                fast_found  <= 1'b0;
                            end
                        end
                    endcase
                end

                // Search the bands in binary steps, each probe bounded by the last slow band.
                // An end band goes to acquire unchecked: its loop locks only if the lock point lies
                // inside the control range, and the acquire limit gives cal_fail otherwise.
                PROBE: begin
                    case (step)
                        3'd0: begin
                            if (search_low < search_high) begin
                                probe    <= search_next[3:0];
                                band_now <= search_next[3:0];
                                timer    <= 11'(BAND_SETTLE);
                                step     <= 3'd1;
                            end else begin
                                state <= ACQUIRE;
                                step  <= '0;
                                timer <= 11'd2;
                                if (slow_top == '0)
                                    band_now <= 4'd0;
                                else if (!fast_found)
                                    band_now <= 4'd15;
                                else if (fast_count - WINDOW_COUNT <= WINDOW_COUNT - slow_count)
                                    band_now <= 4'(slow_top);
                                else
                                    band_now <= 4'(slow_top - 5'd1);
                            end
                        end

                        // Settle, then count div edges over the window
                        3'd1: begin
                            if (timer == '0) begin
                                timer       <= 11'(WINDOW_CYCLES);
                                probe_count <= '0;
                                step        <= 3'd2;
                            end
                        end
                        default: begin
                            if (timer != '0) begin
                                probe_count <= probe_count + 7'(fall_step);
                            end else begin
                                step <= '0;
                                if (probe_count < WINDOW_COUNT) begin
                                    search_low <= 5'(probe) + 5'd1;
                                    slow_top   <= 5'(probe) + 5'd1;
                                    slow_count <= probe_count;
                                end else begin
                                    search_high <= 5'(probe);
                                    fast_found  <= 1'b1;
                                    fast_count  <= probe_count;
                                end
                            end
                        end
                    endcase
                end

                // Release divider and PFD together, boost, wait for lock
                ACQUIRE: begin
                    case (step)
                        3'd0: begin
                            dac_reset     <= 1'b1;
                            dac_code      <= '0;
                            acquire_timer <= '0;
                            if (timer == '0) begin
                                step        <= 3'd1;
                                boost_timer <= 6'(BOOST_CYCLES);
                            end
                        end
                        default: begin
                            acquire_timer <= acquire_timer + 11'd1;
                            if (cold_lock || wake_lock) begin
                                state       <= LOCKED;
                                after_wake  <= 1'b0;
                                cal_done    <= 1'b1;
                                track_sar   <= !codes_valid;
                                track_bit   <= 3'd5;
                                track_phase <= 2'd0;
                                track_timer <= '0;
                                if (!codes_valid) code <= '0;
                            end else if (acquire_timer == 11'(ACQUIRE_LIMIT - 1)) begin
                                state    <= FAIL;
                                cal_fail <= 1'b1;
                                cal_done <= 1'b0;
                            end
                        end
                    endcase
                end

                // Track c1 into the code, watch for loss of lock
                LOCKED: begin
                    if (lose_lock) begin
                        state         <= ACQUIRE;
                        step          <= 3'd1;
                        acquire_timer <= '0;
                        dac_reset     <= 1'b1;
                        dac_code      <= '0;
                    end else begin
                        case (track_phase)
                            // Reset the DAC before each decision
                            2'd0: begin
                                dac_reset <= 1'b1;
                                dac_code  <= '0;
                                if (track_timer == '0) track_phase <= 2'd1;
                                else track_timer <= track_timer - 5'd1;
                            end

                            // Set the trial code and let the DAC settle
                            2'd1: begin
                                dac_reset   <= 1'b0;
                                dac_code    <= track_sar ? (code | (6'd1 << track_bit)) : code;
                                timer       <= 11'(DAC_SETTLE);
                                track_phase <= 2'd2;
                            end

                            // Take the vote. Tracking moves the code only on nine equal
                            // decisions, so that it settles on the code nearest c1.
                            2'd2: begin
                                if (vote_done) begin
                                    track_phase <= 2'd3;
                                    if (track_sar) begin
                                        if (vote_above) code <= code | (6'd1 << track_bit);
                                    end else if (vote_unanimous) begin
                                        if (vote_above && code != 6'd63) code <= code + 6'd1;
                                        if (!vote_above && code != 6'd0) code <= code - 6'd1;
                                    end
                                end
                            end

                            // Step the window at an end of the span, or store the code
                            default: begin
                                track_phase <= 2'd0;
                                track_timer <= 5'(TRACK_GAP);
                                if (track_sar && track_bit != 3'd0) begin
                                    track_bit   <= track_bit - 3'd1;
                                    track_timer <= '0;
                                end else if ((code == 6'd0 && window_now != 3'd0)
                                             || (code == 6'd63 && window_now != 3'd7)) begin
                                    window_now  <= (code == 6'd0) ? window_now - 3'd1
                                                                  : window_now + 3'd1;
                                    codes_valid <= 1'b0;
                                    track_sar   <= 1'b1;
                                    track_bit   <= 3'd5;
                                    code        <= '0;
                                end else begin
                                    // Store the code after two tracking decisions past the search
                                    track_sar   <= 1'b0;
                                    if (track_sar)               track_count <= '0;
                                    else if (track_count != 2'd2) track_count <= track_count + 2'd1;
                                    codes_valid <= !track_sar && track_count != 2'd0
                                                   && code != 6'd0 && code != 6'd63;
                                end
                            end
                        endcase
                    end
                end

                // Hold the code with C1 isolated
                STANDBY: begin
                    dac_reset <= 1'b1;
                    dac_code  <= '0;
                    if (!standby_synced) begin
                        state <= state_t'(codes_valid ? WAKE : POWER);
                        step  <= '0;
                        timer <= codes_valid ? 11'(BIAS_START) : 11'(BIAS_START + REG_START);
                    end
                end

                // Wake with valid codes: reconnect C1 once the bias is up, compare c1 with the
                // code and correct a drift beyond one LSB. Nine equal decisions at the code must be
                // confirmed by nine equal decisions one LSB further out before any force is
                // applied, the same rule by which tracking moves the code, because c1 can sit up
                // to an LSB from the code's level in lock and a majority there calls a drift that
                // is not there.
                WAKE: begin
                    case (step)
                        3'd0: begin
                            if (timer == '0) begin
                                dac_reset <= 1'b0;
                                dac_code  <= code;
                                timer     <= 11'(DAC_SETTLE);
                                step      <= 3'd1;
                            end
                        end
                        3'd1: begin
                            if (vote_done && vote_unanimous) begin
                                wake_above <= vote_above;
                                if (vote_above) dac_code <= (code == 6'd63) ? code : code + 6'd1;
                                else            dac_code <= (code == 6'd0) ? code : code - 6'd1;
                                timer      <= 11'd2;
                                step       <= 3'd2;
                            end
                        end
                        3'd2: begin
                            if (vote_done && vote_unanimous && vote_above == wake_above) begin
                                dac_code           <= code;
                                force_go           <= 1'b1;
                                force_first_step   <= 6'(WAKE_STEP);
                                force_first_coarse <= 1'b0;
                                step               <= 3'd3;
                            end
                        end
                        default: ;
                    endcase

                    // Release the divider and PFD straight after the check
                    if ((step == 3'd1 && vote_done && !vote_unanimous)
                            || (step == 3'd2 && vote_done && !(vote_unanimous && vote_above == wake_above))
                            || (step == 3'd3 && force_finished)) begin
                        state         <= ACQUIRE;
                        step          <= 3'd1;
                        acquire_timer <= '0;
                        boost_timer   <= 6'(BOOST_CYCLES);
                        after_wake    <= 1'b1;
                        dac_reset     <= 1'b1;
                        dac_code      <= '0;
                    end
                end

                // Stay off after a failed calibration until a new N, a recalibrate or a reset
                FAIL: begin
                    dac_reset <= 1'b1;
                    dac_code  <= '0;
                end

                default: state <= OFF;
            endcase

            // Restart band search on a new N or a recalibrate
            if (ndiv_written || recalibrate) begin
                codes_valid <= 1'b0;
                case (state)
                    PRESET, PROBE, ACQUIRE, LOCKED, WAKE: begin
                        state <= PRESET;
                        step  <= '0;
                    end
                    FAIL: begin
                        state <= POWER;
                        timer <= 11'(BIAS_START + REG_START);
                    end
                    default: ;
                endcase
            end

            // Enter standby from any running state
            if (standby_synced && state != OFF && state != STANDBY && state != FAIL) begin
                state <= STANDBY;
                step  <= '0;
            end

            // Stop when disabled
            if (!enable) begin
                state       <= OFF;
                codes_valid <= 1'b0;
            end
        end
    end

    // Drive lock from a flop that is high exactly while the sequencer is in locked, so lock_next
    // must follow every way in and out of that state. The reference check clears the flop
    // asynchronously, because a stopped ref_clk cannot. The clear is released only after the
    // sequencer has left locked, so the flop's input is then low and cannot go metastable.
    logic lock_clear_n;

    assign leave_loop   = ndiv_written || recalibrate || standby_synced || !enable;
    assign lock_next    = !leave_loop
                          && ((state == ACQUIRE && step != 3'd0 && (cold_lock || wake_lock))
                              || (state == LOCKED && !lose_lock));
    assign lock_clear_n = rst_sync_n && !ref_lost;

    always_ff @(posedge ref_clk or negedge lock_clear_n) begin
        if (!lock_clear_n) lock <= 1'b0;
        else               lock <= lock_next;
    end

    // Set loss_of_lock asynchronously on a stopped reference, through the same load as the reset.
    // A clear through CTRL is ignored while the synchronised flag is high, so the set is always
    // released with the flop's input high.
    logic loss_load;

    assign loss_load = !rst_sync_n || ref_lost;

    always_ff @(posedge ref_clk or posedge loss_load) begin
        if (loss_load)                           loss_of_lock <= rst_sync_n;
        else if (lose_lock)                      loss_of_lock <= 1'b1;
        else if (clear_loss && !ref_lost_synced) loss_of_lock <= 1'b0;
    end

    // Arm the reference check while locked
    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) ref_armed <= 1'b0;
        else             ref_armed <= state == LOCKED;
    end

    // Register every block control so that it changes just after a reference edge
    logic       running, bias_on, reg_on, divider_run, loop_closed, forcing;
    logic [5:0] dac_next;

    assign running     = state == POWER || state == PRESET || state == PROBE || state == ACQUIRE
                         || state == LOCKED || state == WAKE;
    assign bias_on     = running;
    assign reg_on      = running && !(state == POWER && timer > 11'(REG_START));
    assign divider_run = state == PRESET || state == PROBE || (state == ACQUIRE && step != 3'd0)
                         || state == LOCKED;
    assign loop_closed = (state == ACQUIRE && step != 3'd0) || state == LOCKED;
    assign forcing     = force_phase == F_BURST;
    assign dac_next    = dac_reset ? 6'd0 : dac_code;

    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            band     <= '0;
            itrim    <= 3'd4;
            boost    <= 1'b0;
            en_bias  <= 1'b0;
            en_reg   <= 1'b0;
            en_ref   <= 1'b0;
            en_out   <= 1'b0;
            div_rst  <= 1'b1;
            pfd_rst  <= 1'b1;
            hold     <= 1'b1;
            force_up <= 1'b0;
            force_dn <= 1'b0;
            coarse   <= 1'b0;
            isolate  <= 1'b0;
            dac_rst  <= 1'b1;
            dac      <= '0;
            window   <= WINDOW_MID;
        end else begin
            band     <= band_now;
            itrim    <= itrim_next;
            boost    <= loop_closed && boost_timer != '0;
            en_bias  <= bias_on;
            en_reg   <= reg_on;
            en_ref   <= reg_on;
            en_out   <= loop_closed;
            div_rst  <= !divider_run;
            pfd_rst  <= !divider_run;
            hold     <= !loop_closed;
            force_up <= forcing && force_dir_up;
            force_dn <= forcing && !force_dir_up;
            coarse   <= forcing && force_coarse_mode;
            isolate  <= state == STANDBY || (state == WAKE && step == 3'd0);
            dac_rst  <= dac_reset;
            dac      <= dac_next;
            window   <= window_now;
        end
    end

endmodule
