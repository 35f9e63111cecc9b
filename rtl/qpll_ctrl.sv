module qpll_ctrl #(
    parameter int GAIN_TARGET = 352
) (
    input  logic       clk_ref,
    input  logic       rst_n,

    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    output logic [7:0] reg_rdata,
    output logic       lock,

    input  logic       fb_clk,
    input  logic       iq_late,

    output logic       en_bias,
    output logic       en_vco,
    output logic       cp_en,
    output logic       lf_preset,
    output logic       lf_preset_lo,
    output logic       lf_preset_hi,
    output logic       iq_chop,
    output logic [4:0] band,
    output logic [2:0] swallow,
    output logic [4:0] icp,
    output logic [5:0] trim_i,
    output logic [5:0] trim_q
);

    localparam int TARGET = 64;
    localparam int BIAS_CYCLES = 50;
    localparam int SETTLE_CYCLES = 8;
    localparam int WINDOW_CYCLES = 64;
    localparam int GAIN_WINDOW_CYCLES = 128;
    localparam int LOCK_WINDOWS = 8;
    localparam int TRIM_WAIT = 16;
    localparam int TRIM_VOTES = 8;

    // sequencer states, also the status code
    localparam logic [2:0] ST_IDLE = 3'd0;
    localparam logic [2:0] ST_BIAS = 3'd1;
    localparam logic [2:0] ST_SEARCH = 3'd2;
    localparam logic [2:0] ST_GAIN = 3'd3;
    localparam logic [2:0] ST_CLOSED = 3'd4;
    localparam logic [2:0] ST_FAIL = 3'd7;

    localparam logic [1:0] GAIN_LO = 2'd0;
    localparam logic [1:0] GAIN_HI = 2'd1;
    localparam logic [1:0] GAIN_PARK = 2'd2;

    // register addresses
    localparam logic [2:0] ADDR_CONTROL = 3'd0;
    localparam logic [2:0] ADDR_DIVIDE = 3'd1;
    localparam logic [2:0] ADDR_BAND = 3'd2;
    localparam logic [2:0] ADDR_TRIM = 3'd3;
    localparam logic [2:0] ADDR_STATUS = 3'd4;
    localparam logic [2:0] ADDR_COUNT = 3'd5;
    localparam logic [2:0] ADDR_PUMP = 3'd6;

    logic       run;
    logic       band_manual;
    logic       trim_manual;
    logic       relock_enable;
    logic       icp_manual;
    logic [4:0] icp_written;
    logic [4:0] divide;
    logic [4:0] band_written;
    logic [6:0] trim_written;

    logic       lost_lock;
    logic       band_fail;
    logic       trim_fail;
    logic       bad_write;

    logic [2:0] state;
    logic [1:0] gain_step;
    logic [7:0] timer;

    logic [4:0] band_search;
    logic [2:0] search_bit;
    logic       search_compare;
    logic [4:0] compare_band;
    logic [8:0] compare_count;
    logic [8:0] count_mid;

    logic [8:0] count_lo;
    logic [4:0] icp_measured;

    logic [8:0] last_count;
    logic [3:0] windows_open;
    logic       judge_lock;
    logic       prior_match;
    logic       prior_miss;
    logic signed [2:0] drift;

    logic       trim_active;
    logic [2:0] trim_step;
    logic [4:0] trim_timer;
    logic [3:0] votes;
    logic signed [6:0] trim_search;
    logic signed [6:0] trim_first;
    logic signed [6:0] trim_applied;
    logic       iq_late_q;

    // feedback counter, fb_clk domain
    logic [8:0] fb_binary;
    logic [8:0] fb_gray;

    always_ff @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            fb_binary <= '0;
            fb_gray <= '0;
        end else begin
            fb_binary <= fb_binary + 9'd1;
            fb_gray <= (fb_binary + 9'd1) ^ ((fb_binary + 9'd1) >> 1);
        end
    end

    // the gray count is taken on the falling edge of clk_ref, half a period away from the feedback
    // edges that a locked loop aligns with the rising edge, so a locked loop never samples a moving bit
    logic [8:0] fb_sample;
    logic [8:0] fb_count;

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            fb_sample <= '0;
        else
            fb_sample <= fb_gray;
    end

    function automatic logic [8:0] gray_to_binary(input logic [8:0] gray);
        logic [8:0] binary;
        binary[8] = gray[8];
        for (int i = 7; i >= 0; i--)
            binary[i] = binary[i + 1] ^ gray[i];
        return binary;
    endfunction

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            fb_count <= '0;
        else
            fb_count <= gray_to_binary(fb_sample);
    end

    // window count
    logic [8:0] window_start;
    logic [8:0] window_count;

    assign window_count = fb_count - window_start;

    // pump code from the gain measurement
    logic signed [9:0] gain_delta;
    logic [4:0]        icp_rule;

    assign gain_delta = $signed({1'b0, window_count}) - $signed({1'b0, count_lo});

    // round(GAIN_TARGET / D) - 5, clamped to 0..31, as the number of k in 6..36 with 2 GAIN_TARGET >= (2k - 1) D
    always_comb begin
        icp_rule = 5'd31;
        if (gain_delta > 0) begin
            icp_rule = 5'd0;
            for (int k = 6; k <= 36; k++)
                if (2 * GAIN_TARGET >= (2 * k - 1) * int'(gain_delta))
                    icp_rule = icp_rule + 5'd1;
        end
    end

    // the vctrl window (0.45 to 1.25 V) is four gain-preset steps wide, so the fine range reaches
    // two steps either side of vmid, which over a 64-cycle window is D of the 128-cycle gain windows
    logic signed [11:0] mid_error;
    logic signed [11:0] mid_reach;
    logic               out_of_reach;

    assign mid_error = $signed({3'b0, count_mid}) - TARGET;
    assign mid_reach = 12'(gain_delta);
    assign out_of_reach = (mid_error > mid_reach) || (-mid_error > mid_reach);

    // band search decisions
    logic [4:0] band_kept;
    logic [4:0] band_final;
    logic [8:0] count_final;
    logic [8:0] error_new;
    logic [8:0] error_old;

    always_comb begin
        band_kept = band_search;
        if (window_count > TARGET)
            band_kept[search_bit] = 1'b0;
    end

    function automatic logic [8:0] distance(input logic [8:0] count);
        return (count > TARGET) ? count - TARGET : TARGET - count;
    endfunction

    assign error_new = distance(window_count);
    assign error_old = distance(compare_count);

    always_comb begin
        if (band_search < compare_band) begin
            band_final = (error_new <= error_old) ? band_search : compare_band;
            count_final = (error_new <= error_old) ? window_count : compare_count;
        end else begin
            band_final = (error_old <= error_new) ? compare_band : band_search;
            count_final = (error_old <= error_new) ? compare_count : window_count;
        end
    end

    // lock detector
    logic              window_end;
    logic signed [9:0] window_error;
    logic signed [9:0] drift_next;
    logic              lock_gained;
    logic              lock_lost;

    assign window_end = (state == ST_CLOSED) && (timer == 8'(WINDOW_CYCLES - 1));
    assign window_error = $signed({1'b0, window_count}) - TARGET;
    assign drift_next = 10'(drift) + window_error;
    assign lock_gained = window_end && !lock && prior_match && (window_error == 0);
    assign lock_lost = window_end && lock
                       && ((prior_miss && window_error != 0) || drift_next >= 2 || drift_next <= -2);

    // register writes
    logic write_control;
    logic write_divide;
    logic divide_valid;
    logic divide_accepted;
    logic run_started;

    assign write_control = reg_write && (reg_addr == ADDR_CONTROL);
    assign write_divide = reg_write && (reg_addr == ADDR_DIVIDE);
    assign divide_valid = (reg_wdata >= 8'd12) && (reg_wdata <= 8'd16);
    assign divide_accepted = write_divide && divide_valid;
    assign run_started = write_control && reg_wdata[0] && !run;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            run <= 1'b1;
            band_manual <= 1'b0;
            trim_manual <= 1'b0;
            relock_enable <= 1'b1;
            icp_manual <= 1'b0;
            icp_written <= 5'd19;
            divide <= 5'd16;
            band_written <= 5'd0;
            trim_written <= 7'sd0;
            bad_write <= 1'b0;
        end else if (reg_write) begin
            case (reg_addr)
                ADDR_CONTROL: begin
                    run <= reg_wdata[0];
                    band_manual <= reg_wdata[1];
                    trim_manual <= reg_wdata[2];
                    relock_enable <= reg_wdata[3];
                end
                // the written pump code applies only while icp_manual is set, else the measured one
                ADDR_PUMP: begin
                    icp_manual <= reg_wdata[5];
                    icp_written <= reg_wdata[4:0];
                end
                ADDR_DIVIDE: begin
                    if (divide_valid)
                        divide <= reg_wdata[4:0];
                    bad_write <= !divide_valid;
                end
                ADDR_BAND: band_written <= reg_wdata[4:0];
                ADDR_TRIM: begin
                    if ($signed(reg_wdata) > 8'sd63)
                        trim_written <= 7'sd63;
                    else if ($signed(reg_wdata) < -8'sd63)
                        trim_written <= -7'sd63;
                    else
                        trim_written <= reg_wdata[6:0];
                end
                default: ;
            endcase
        end
    end

    // sequencer
    logic restart;

    assign restart = (state == ST_BIAS && timer == 8'(BIAS_CYCLES - 1))
                     || (state == ST_CLOSED && lock_lost && relock_enable)
                     || (divide_accepted && state != ST_IDLE && state != ST_BIAS);

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state <= ST_IDLE;
            gain_step <= GAIN_LO;
            timer <= '0;
            en_bias <= 1'b0;
            en_vco <= 1'b0;
            cp_en <= 1'b0;
            lf_preset <= 1'b1;
            lf_preset_lo <= 1'b0;
            lf_preset_hi <= 1'b0;
            band_search <= 5'b10000;
            search_bit <= 3'd4;
            search_compare <= 1'b0;
            compare_band <= '0;
            compare_count <= '0;
            count_mid <= '0;
            count_lo <= '0;
            icp_measured <= 5'd19;
            window_start <= '0;
            last_count <= '0;
            windows_open <= '0;
            judge_lock <= 1'b0;
            prior_match <= 1'b0;
            prior_miss <= 1'b0;
            drift <= '0;
            lock <= 1'b0;
            lost_lock <= 1'b0;
            band_fail <= 1'b0;
        end else begin
            timer <= timer + 8'd1;

            case (state)
                ST_IDLE: begin
                    timer <= '0;
                    if (run) begin
                        state <= ST_BIAS;
                        en_bias <= 1'b1;
                    end
                end

                ST_BIAS:
                    if (timer == 8'(BIAS_CYCLES - 1))
                        en_vco <= 1'b1;

                ST_SEARCH: begin
                    if (timer == 8'(SETTLE_CYCLES - 1))
                        window_start <= fb_count;
                    if (timer == 8'(SETTLE_CYCLES + WINDOW_CYCLES - 1)) begin
                        last_count <= window_count;
                        timer <= '0;
                        if (search_compare) begin
                            band_search <= band_final;
                            count_mid <= count_final;
                            state <= ST_GAIN;
                            lf_preset <= 1'b0;
                            lf_preset_lo <= 1'b1;
                        end else if (search_bit != 0) begin
                            band_search <= band_kept | (5'd1 << (search_bit - 3'd1));
                            search_bit <= search_bit - 3'd1;
                        end else if (window_count > TARGET) begin
                            // bit 0 cleared, so the band below the one just counted is the other candidate
                            compare_band <= band_search;
                            compare_count <= window_count;
                            band_search <= band_kept;
                            search_compare <= 1'b1;
                        end else if (band_search == 5'd31) begin
                            count_mid <= window_count;
                            state <= ST_GAIN;
                            lf_preset <= 1'b0;
                            lf_preset_lo <= 1'b1;
                        end else begin
                            compare_band <= band_search;
                            compare_count <= window_count;
                            band_search <= band_search + 5'd1;
                            search_compare <= 1'b1;
                        end
                    end
                end

                ST_GAIN: begin
                    if (timer == 8'(SETTLE_CYCLES - 1))
                        window_start <= fb_count;

                    if (gain_step == GAIN_PARK) begin
                        if (timer == 8'(SETTLE_CYCLES - 1)) begin
                            state <= ST_CLOSED;
                            lf_preset <= 1'b0;
                            cp_en <= 1'b1;
                            timer <= '0;
                            windows_open <= '0;
                            judge_lock <= 1'b1;
                            prior_match <= 1'b0;
                            prior_miss <= 1'b0;
                        end
                    end else if (timer == 8'(SETTLE_CYCLES + GAIN_WINDOW_CYCLES - 1)) begin
                        last_count <= window_count;
                        timer <= '0;
                        if (gain_step == GAIN_LO) begin
                            count_lo <= window_count;
                            gain_step <= GAIN_HI;
                            lf_preset_lo <= 1'b0;
                            lf_preset_hi <= 1'b1;
                        end else begin
                            // cp_en drops with the vmid preset held, so the divider returns to its start
                            // state before the loop closes on a re-phased count
                            icp_measured <= icp_rule;
                            lf_preset_hi <= 1'b0;
                            lf_preset <= 1'b1;
                            cp_en <= 1'b0;
                            gain_step <= GAIN_PARK;
                            if (!band_manual && out_of_reach) begin
                                band_fail <= 1'b1;
                                state <= ST_FAIL;
                            end
                        end
                    end
                end

                ST_CLOSED:
                    if (window_end) begin
                        last_count <= window_count;
                        window_start <= fb_count;
                        timer <= '0;
                        prior_match <= (window_error == 0);
                        prior_miss <= (window_error != 0);

                        if (lock_gained) begin
                            lock <= 1'b1;
                            drift <= '0;
                            judge_lock <= 1'b0;
                        end else if (lock_lost) begin
                            lock <= 1'b0;
                            lost_lock <= 1'b1;
                        end else if (lock) begin
                            drift <= 3'(drift_next);
                        end else if (judge_lock && windows_open == 4'(LOCK_WINDOWS - 1)) begin
                            band_fail <= 1'b1;
                            state <= ST_FAIL;
                            cp_en <= 1'b0;
                            lf_preset <= 1'b1;
                        end

                        if (!lock && windows_open != 4'hf)
                            windows_open <= windows_open + 4'd1;
                    end

                ST_FAIL:
                    timer <= '0;

                default:
                    state <= ST_IDLE;
            endcase

            // band search, or the gain measurement alone with a written band, runs with cp_en high so
            // that the divider counts, while the raised preset holds the pfd cleared and vctrl still
            if (restart) begin
                state <= band_manual ? ST_GAIN : ST_SEARCH;
                timer <= '0;
                band_search <= 5'b10000;
                search_bit <= 3'd4;
                search_compare <= 1'b0;
                gain_step <= GAIN_LO;
                band_fail <= 1'b0;
                cp_en <= 1'b1;
                lf_preset <= !band_manual;
                lf_preset_lo <= band_manual;
                lf_preset_hi <= 1'b0;
                lock <= 1'b0;
            end

            // a divide write drops lock like any other loss
            if (divide_accepted && lock)
                lost_lock <= 1'b1;

            if (!run) begin
                state <= ST_IDLE;
                en_bias <= 1'b0;
                en_vco <= 1'b0;
                cp_en <= 1'b0;
                lf_preset <= 1'b1;
                lf_preset_lo <= 1'b0;
                lf_preset_hi <= 1'b0;
                lock <= 1'b0;
            end
            if (run_started)
                lost_lock <= 1'b0;
        end
    end

    // quadrature trim
    logic signed [7:0] trim_moved;
    logic signed [6:0] trim_clamped;
    logic [3:0]        votes_final;
    logic [5:0]        trim_increment;

    assign votes_final = votes + {3'b0, iq_late_q};
    assign trim_increment = 6'd32 >> ((trim_step == 3'd6) ? 3'd5 : trim_step);
    assign trim_moved = (votes_final > 4'(TRIM_VOTES / 2))
                        ? 8'(trim_search) + $signed({2'b0, trim_increment})
                        : 8'(trim_search) - $signed({2'b0, trim_increment});
    assign trim_clamped = (trim_moved > 8'sd63) ? 7'sd63
                        : (trim_moved < -8'sd63) ? -7'sd63 : 7'(trim_moved);

    logic trim_start;
    logic trim_abort;

    assign trim_start = lock_gained && !trim_manual;
    assign trim_abort = !lock || trim_manual || state != ST_CLOSED;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            iq_late_q <= 1'b0;
            trim_active <= 1'b0;
            trim_step <= '0;
            trim_timer <= '0;
            votes <= '0;
            trim_search <= '0;
            trim_first <= '0;
            trim_applied <= '0;
            trim_fail <= 1'b0;
            iq_chop <= 1'b0;
        end else begin
            iq_late_q <= iq_late;

            if (trim_start) begin
                trim_active <= 1'b1;
                trim_fail <= 1'b0;
                trim_step <= '0;
                trim_timer <= '0;
                votes <= '0;
                trim_search <= '0;
                trim_applied <= '0;
                iq_chop <= 1'b0;
            end else if (trim_active && trim_abort) begin
                trim_active <= 1'b0;
                iq_chop <= 1'b0;
            end else if (trim_active) begin
                trim_timer <= trim_timer + 5'd1;
                if (trim_timer >= 5'(TRIM_WAIT) && iq_late_q)
                    votes <= votes + 4'd1;

                if (trim_timer == 5'(TRIM_WAIT + TRIM_VOTES - 1)) begin
                    trim_timer <= '0;
                    votes <= '0;
                    if (trim_step != 3'd6) begin
                        trim_step <= trim_step + 3'd1;
                        trim_search <= trim_clamped;
                        trim_applied <= trim_clamped;
                    end else if (!iq_chop) begin
                        trim_first <= trim_clamped;
                        trim_fail <= (trim_clamped == 7'sd63) || (trim_clamped == -7'sd63);
                        iq_chop <= 1'b1;
                        trim_step <= '0;
                        trim_search <= '0;
                        trim_applied <= '0;
                    end else begin
                        trim_applied <= 7'((8'(trim_first) + 8'(trim_clamped)) >>> 1);
                        trim_search <= trim_clamped;
                        if ((trim_clamped == 7'sd63) || (trim_clamped == -7'sd63))
                            trim_fail <= 1'b1;
                        iq_chop <= 1'b0;
                        trim_active <= 1'b0;
                    end
                end
            end
        end
    end

    // outputs
    logic signed [6:0] trim_code;
    logic [2:0]        status_state;

    assign band = band_manual ? band_written : band_search;
    assign swallow = 3'(divide - 5'd12);
    assign icp = icp_manual ? icp_written : icp_measured;
    assign trim_code = trim_manual ? trim_written : trim_applied;
    assign trim_i = (trim_code > 0) ? 6'(trim_code) : 6'd0;
    assign trim_q = (trim_code < 0) ? 6'(-trim_code) : 6'd0;

    always_comb begin
        status_state = state;
        if (state == ST_CLOSED && lock)
            status_state = trim_active ? 3'd5 : 3'd6;
    end

    always_comb begin
        case (reg_addr)
            ADDR_CONTROL: reg_rdata = {4'b0, relock_enable, trim_manual, band_manual, run};
            ADDR_PUMP: reg_rdata = {2'b0, icp_manual, icp};
            ADDR_DIVIDE: reg_rdata = {3'b0, divide};
            ADDR_BAND: reg_rdata = {3'b0, band};
            ADDR_TRIM: reg_rdata = {trim_code[6], trim_code};
            ADDR_STATUS: reg_rdata = {status_state, bad_write, trim_fail, band_fail, lost_lock, lock};
            ADDR_COUNT: reg_rdata = (last_count > 9'd255) ? 8'd255 : last_count[7:0];
            default: reg_rdata = 8'd0;
        endcase
    end

endmodule
