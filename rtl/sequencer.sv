// Start-up and mode sequencer on ref_clk. From reset it turns the bias and ring
// on, searches the band with the loop open, measures the oscillator gain at two
// preset control voltages to set the pump trim, closes the loop until two
// 256-cycle windows agree with the channel, turns cancellation on and then
// frees the LMS. In track it retries the calibration after range trips, holds
// it on near-integer and integer channels and whenever cancel_enable is low,
// and drops lock on a monitor flag or on a drift of the divider-minus-reference
// count.

`timescale 1ps / 1ps

module sequencer
    import simsplit_logic_pkg::*;
(
    input  logic        ref_clk,
    input  logic        rst_n,

    input  logic        enable,
    input  logic        cancel_enable,
    input  logic        lms_enable,
    input  logic        band_override,
    input  logic        trim_override,
    input  logic [2:0]  band_override_value,
    input  logic [4:0]  trim_override_value,
    input  logic        integer_mode,
    input  logic        freq_written,

    input  logic [11:0] divider_count,
    input  logic        near_integer,
    input  logic        cal_high,
    input  logic        cal_low,
    input  logic        monitor_flag,

    output state_t      state,
    output logic        bias_en,
    output logic        ring_en,
    output logic        pfd_rst_n,
    output logic        tie,
    output logic        hold,
    output logic        lms_reset,
    output logic        preset_en,
    output logic [1:0]  preset_sel,
    output logic [2:0]  band,
    output logic [4:0]  trim,
    output logic        cancel_active,
    output logic        locked,
    output logic        monitor_restart,
    output logic        loss_of_lock_set,
    output logic        search_timeout_set,
    output logic        cal_out_of_range,
    output logic [9:0]  gain_difference
);

    localparam int BIAS_CYCLES             = 128;
    localparam int SEARCH_SETTLE           = 4;
    localparam int SEARCH_WINDOW           = 128;
    localparam int GAIN_SETTLE             = 16;
    localparam int GAIN_WINDOW             = 1024;
    localparam int LOCK_WINDOW             = 256;
    localparam int ACQUIRE_LIMIT           = 1024;
    localparam int CANCEL_CYCLES           = 64;
    localparam int TRIP_PERSISTENCE        = 64;
    localparam int RETRY_HOLD              = 1024;
    localparam int INTEGRATOR_RESET_CYCLES = 128;
    localparam int DRIFT_LIMIT             = 2;
    localparam int TRIPS_TO_FLAG           = 3;
    localparam logic [4:0] TRIM_NOMINAL    = 5'd16;

    // Gain steps
    localparam logic [2:0] GAIN_SETTLE_HIGH = 3'd0;
    localparam logic [2:0] GAIN_COUNT_HIGH  = 3'd1;
    localparam logic [2:0] GAIN_SETTLE_LOW  = 3'd2;
    localparam logic [2:0] GAIN_COUNT_LOW   = 3'd3;
    localparam logic [2:0] GAIN_RETURN      = 3'd4;

    // trim = round(16 GAIN_COUNT_NOMINAL / d), halves rounded up, clamped to 1..31.
    // That is the largest t with (2t - 1) d <= 32 GAIN_COUNT_NOMINAL, so we
    // compare d with one constant per code instead of dividing.
    function automatic logic [4:0] trim_from_difference(input logic [11:0] difference);
        logic [4:0] result;
        result = 5'd1;
        for (int t = 2; t <= 31; t++)
            if (difference <= 12'((32 * GAIN_COUNT_NOMINAL) / (2 * t - 1)))
                result = 5'(t);
        return result;
    endfunction

    state_t      state_next;
    logic [10:0] timer;
    logic [2:0]  step;
    logic        counting;
    logic [11:0] window_start, window_count;
    logic [11:0] reference_count, drift_reference, drift;
    logic [2:0]  band_trial, last_trial, band_found;
    logic [11:0] trial_count;
    logic [4:0]  trim_found;
    logic [11:0] count_high;
    logic        good_previous;
    logic [1:0]  trip_count;
    logic [6:0]  persistence;
    logic [10:0] retry_timer;
    logic [7:0]  reset_timer;
    logic        integer_mode_last, near_integer_last;

    logic entering, restart, lock_now, timeout_now, loss_now;
    logic window_good, slow, drifted, lock_window_end;
    logic search_window_end, search_done;
    logic cal_any, lms_free, trip_now;
    logic signed [12:0] gain_signed;
    logic [11:0] gain_positive;
    logic [9:0]  gain_saturated;
    logic [11:0] distance_trial, distance_neighbour;
    state_t search_entry, gain_entry;

    // Window counts
    assign window_count = divider_count - window_start;
    assign window_good = (window_count >= 12'(LOCK_WINDOW - 1)) && (window_count <= 12'(LOCK_WINDOW + 1));
    assign lock_window_end = (timer[7:0] == 8'(LOCK_WINDOW - 1));
    assign slow = (window_count <= 12'(SEARCH_WINDOW));
    assign drift = divider_count - reference_count - drift_reference;
    assign drifted = ($signed(drift) > DRIFT_LIMIT) || ($signed(drift) < -DRIFT_LIMIT);

    // Band search decisions
    assign search_window_end = (state == STATE_SEARCH) && counting && (timer == 11'(SEARCH_WINDOW - 1));
    assign search_done = search_window_end && (step == 3'd3 || (step == 3'd2 && slow && band_trial == 3'd7));
    assign distance_trial = (trial_count > 12'(SEARCH_WINDOW)) ? trial_count - 12'(SEARCH_WINDOW)
                                                               : 12'(SEARCH_WINDOW) - trial_count;
    assign distance_neighbour = (window_count > 12'(SEARCH_WINDOW)) ? window_count - 12'(SEARCH_WINDOW)
                                                                    : 12'(SEARCH_WINDOW) - window_count;

    // Gain difference
    assign gain_signed = $signed({1'b0, count_high}) - $signed({1'b0, window_count});
    assign gain_positive = (gain_signed <= 0) ? 12'd0 : 12'(gain_signed);
    assign gain_saturated = (gain_positive > 12'd1023) ? 10'd1023 : 10'(gain_positive);

    // LMS freedom and range trips
    assign cal_any = cal_high || cal_low;
    // With cancel_enable low the DAC is off, so the LMS has nothing to learn
    // from and would only run to a rail. We keep it held and the halves tied.
    assign lms_free = (state == STATE_TRACK) && cancel_enable && lms_enable && !integer_mode && !near_integer
                   && retry_timer == '0 && reset_timer == '0 && !cal_out_of_range;
    assign trip_now = lms_free && cal_any && persistence == 7'(TRIP_PERSISTENCE - 1);

    // Next state
    always_comb begin
        if (trim_override)
            gain_entry = STATE_ACQUIRE;
        else
            gain_entry = STATE_GAIN;
        if (band_override)
            search_entry = gain_entry;
        else
            search_entry = STATE_SEARCH;
    end

    always_comb begin
        state_next  = state;
        lock_now    = 1'b0;
        timeout_now = 1'b0;
        loss_now    = 1'b0;
        restart     = 1'b0;
        case (state)
            STATE_RESET:
                if (enable) state_next = STATE_BIAS;
            STATE_BIAS:
                if (timer == 11'(BIAS_CYCLES - 1)) state_next = search_entry;
            STATE_SEARCH:
                if (search_done) state_next = gain_entry;
            STATE_GAIN:
                if (step == GAIN_RETURN && timer == 11'(GAIN_SETTLE - 1)) state_next = STATE_ACQUIRE;
            STATE_ACQUIRE:
                if (lock_window_end && window_good && good_previous) begin
                    lock_now   = 1'b1;
                    state_next = STATE_CANCEL;
                end else if (timer == 11'(ACQUIRE_LIMIT - 1)) begin
                    timeout_now = 1'b1;
                    state_next  = search_entry;
                end
            STATE_CANCEL:
                if (timer == 11'(CANCEL_CYCLES - 1)) state_next = STATE_TRACK;
            default: ;
        endcase
        if ((state == STATE_CANCEL || state == STATE_TRACK) && locked && (monitor_flag || drifted)) begin
            loss_now   = 1'b1;
            state_next = search_entry;
        end
        if (freq_written && state != STATE_RESET && state != STATE_BIAS) begin
            lock_now   = 1'b0;
            state_next = search_entry;
        end
        restart = timeout_now || loss_now || (freq_written && state != STATE_RESET && state != STATE_BIAS);
        if (!enable) begin
            lock_now   = 1'b0;
            restart    = 1'b0;
            state_next = STATE_RESET;
        end
    end

    assign entering = (state_next != state) || restart;
    assign monitor_restart = entering || lock_now;
    assign loss_of_lock_set = loss_now && enable;
    assign search_timeout_set = timeout_now && enable;

    // State, steps and measurements
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= STATE_RESET;
            timer           <= '0;
            step            <= '0;
            counting        <= 1'b0;
            window_start    <= '0;
            reference_count <= '0;
            drift_reference <= '0;
            band_trial      <= 3'b100;
            last_trial      <= '0;
            band_found      <= '0;
            trial_count     <= '0;
            trim_found      <= TRIM_NOMINAL;
            count_high      <= '0;
            gain_difference <= '0;
            good_previous   <= 1'b0;
            locked          <= 1'b0;
        end else begin
            reference_count <= reference_count + 1'b1;
            timer <= timer + 1'b1;
            case (state)
                STATE_SEARCH:
                    if (!counting && timer == 11'(SEARCH_SETTLE - 1)) begin
                        counting     <= 1'b1;
                        timer        <= '0;
                        window_start <= divider_count;
                    end else if (search_window_end) begin
                        counting <= 1'b0;
                        timer    <= '0;
                        step     <= step + 1'b1;
                        case (step)
                            3'd0, 3'd1: begin
                                // Keep the trial bit when the band is slow, then try the next bit.
                                if (slow)
                                    band_trial <= band_trial | (3'b010 >> step);
                                else
                                    band_trial <= (band_trial & ~(3'b100 >> step)) | (3'b010 >> step);
                            end
                            3'd2: begin
                                trial_count <= window_count;
                                last_trial  <= band_trial;
                                if (slow && band_trial == 3'd7)
                                    band_found <= 3'd7;
                                else if (slow)
                                    band_trial <= band_trial + 1'b1;
                                else
                                    band_trial <= band_trial - 1'b1;
                            end
                            default:
                                band_found <= (distance_neighbour < distance_trial) ? band_trial : last_trial;
                        endcase
                    end
                STATE_GAIN:
                    if (!step[0] && timer == 11'(GAIN_SETTLE - 1) && step != GAIN_RETURN) begin
                        step         <= step + 1'b1;
                        timer        <= '0;
                        window_start <= divider_count;
                    end else if (step[0] && timer == 11'(GAIN_WINDOW - 1)) begin
                        step  <= step + 1'b1;
                        timer <= '0;
                        if (step == GAIN_COUNT_HIGH) begin
                            count_high <= window_count;
                        end else begin
                            gain_difference <= gain_saturated;
                            trim_found      <= trim_from_difference(gain_positive);
                        end
                    end
                STATE_ACQUIRE:
                    if (lock_window_end) begin
                        window_start  <= divider_count;
                        good_previous <= window_good;
                    end
                default: ;
            endcase

            // Entering a state, or restarting one, overrides the step updates above.
            if (entering) begin
                state         <= state_next;
                timer         <= '0;
                step          <= '0;
                counting      <= 1'b0;
                window_start  <= divider_count;
                good_previous <= 1'b0;
                band_trial    <= 3'b100;
                locked        <= lock_now || (locked && (state_next == STATE_TRACK));
                if (lock_now)
                    drift_reference <= divider_count - reference_count;
            end
        end
    end

    // Range trips and retries
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            trip_count       <= '0;
            persistence      <= '0;
            retry_timer      <= '0;
            cal_out_of_range <= 1'b0;
        end else if (entering) begin
            persistence <= '0;
            retry_timer <= '0;
            if (state_next != STATE_TRACK) begin
                trip_count       <= '0;
                cal_out_of_range <= 1'b0;
            end
        end else if (trip_now) begin
            persistence <= '0;
            retry_timer <= 11'(RETRY_HOLD);
            trip_count  <= trip_count + 1'b1;
            if (trip_count == 2'(TRIPS_TO_FLAG - 1))
                cal_out_of_range <= 1'b1;
        end else begin
            persistence <= (lms_free && cal_any) ? persistence + 1'b1 : '0;
            if (retry_timer != '0)
                retry_timer <= retry_timer - 1'b1;
        end
    end

    // Integrator reset pulses
    // The integrator goes back to vmid after a range trip, on leaving integer
    // mode and when a near-integer hold ends, because its held value was set
    // for a channel that no longer applies.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_timer       <= '0;
            integer_mode_last <= 1'b0;
            near_integer_last <= 1'b0;
        end else begin
            integer_mode_last <= integer_mode;
            near_integer_last <= near_integer;
            if (state == STATE_RESET)
                reset_timer <= '0;
            else if (trip_now || (integer_mode_last && !integer_mode) || (near_integer_last && !near_integer))
                reset_timer <= 8'(INTEGRATOR_RESET_CYCLES);
            else if (reset_timer != '0)
                reset_timer <= reset_timer - 1'b1;
        end
    end

    // Outputs
    // Every control to the analog side leaves a flop, so none glitches.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_en       <= 1'b0;
            ring_en       <= 1'b0;
            pfd_rst_n     <= 1'b0;
            tie           <= 1'b1;
            hold          <= 1'b1;
            lms_reset     <= 1'b1;
            preset_en     <= 1'b0;
            preset_sel    <= PRESET_MID;
            band          <= '0;
            trim          <= TRIM_NOMINAL;
            cancel_active <= 1'b0;
        end else begin
            bias_en       <= (state != STATE_RESET);
            ring_en       <= (state != STATE_RESET);
            pfd_rst_n     <= (state == STATE_ACQUIRE) || (state == STATE_CANCEL) || (state == STATE_TRACK);
            tie           <= !lms_free;
            hold          <= !lms_free;
            lms_reset     <= (state == STATE_RESET) || (state == STATE_BIAS) || (reset_timer != '0);
            preset_en     <= (state == STATE_BIAS) || (state == STATE_SEARCH) || (state == STATE_GAIN);
            if (state == STATE_GAIN && (step == GAIN_SETTLE_HIGH || step == GAIN_COUNT_HIGH))
                preset_sel <= PRESET_HIGH;
            else if (state == STATE_GAIN && (step == GAIN_SETTLE_LOW || step == GAIN_COUNT_LOW))
                preset_sel <= PRESET_LOW;
            else
                preset_sel <= PRESET_MID;
            band          <= (state == STATE_SEARCH) ? band_trial
                           : band_override ? band_override_value : band_found;
            trim          <= trim_override ? trim_override_value : trim_found;
            cancel_active <= cancel_enable && !integer_mode
                          && ((state == STATE_CANCEL) || (state == STATE_TRACK));
        end
    end

endmodule
