// Behavioural model of the whole simsplit IP for system-on-chip simulation, not
// for synthesis. It keeps the APB registers of rtl/apb_registers.sv bit for bit
// and steps through the sequencer's states with the RTL's cycle counts, taking
// band, gain count and trim from a table of ring bands. Once locked, clk_out runs
// at N.F times the measured ref_in frequency, with no noise, LMS or loss of lock.

`timescale 1ps / 1fs

module simsplit_ip #(
    // Ring bands at vmid and their gains in kHz, band 0 in the lowest word. The
    // defaults are the logic bench's nominal table, not the transistor ring's tuning.
    parameter logic [255:0] BAND_FREQUENCY_KHZ = {32'd967000, 32'd912000, 32'd857000, 32'd802000,
                                                  32'd747000, 32'd692000, 32'd637000, 32'd582000},
    parameter logic [255:0] BAND_GAIN_KHZ_PER_V = {32'd270000, 32'd290000, 32'd300000, 32'd295000,
                                                   32'd285000, 32'd270000, 32'd255000, 32'd240000}
) (
    input  logic        ref_in,
    input  logic        rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic        clk_out,
    output logic        locked
);

    // Register map and counts shared with the RTL
    import simsplit_logic_pkg::*;

    localparam logic [19:0] FRAC_THREE_QUARTERS = 20'd786432;

    // Sequencer states and counts, as in rtl/sequencer.sv
    localparam logic [2:0] STATE_RESET   = 3'd0;
    localparam logic [2:0] STATE_BIAS    = 3'd1;
    localparam logic [2:0] STATE_SEARCH  = 3'd2;
    localparam logic [2:0] STATE_GAIN    = 3'd3;
    localparam logic [2:0] STATE_ACQUIRE = 3'd4;
    localparam logic [2:0] STATE_CANCEL  = 3'd5;
    localparam logic [2:0] STATE_TRACK   = 3'd6;
    localparam int BIAS_CYCLES    = 128;
    localparam int SEARCH_SETTLE  = 4;
    localparam int SEARCH_WINDOW  = 128;
    localparam int GAIN_SETTLE    = 16;
    localparam int GAIN_WINDOW    = 1024;
    localparam int LOCK_WINDOW    = 256;
    localparam int ACQUIRE_LIMIT  = 1024;
    localparam int CANCEL_CYCLES  = 64;
    localparam int MONITOR_WINDOW = 1024;

    // Analog figures of the plan
    localparam real VMID = 0.9;
    localparam real PRESET_STEP = 0.15;
    localparam real CONTROL_LOW = 0.45;
    localparam real CONTROL_HIGH = 1.35;

    // The RTL flags a near-integer channel when the mean of |e_cp| over 1024
    // divider cycles falls below 1/16 of a VCO period. The logic's golden model
    // at seed 1 crosses that mean between 6 and 8 LSBs of fraction from an
    // integer, so we flag 6 or fewer, one block after the loop starts.
    localparam int NEAR_INTEGER_LSBS = 6;
    localparam int NEAR_INTEGER_DELAY = 1024 + 8;

    // Registers
    logic [4:0]  control;
    logic [4:0]  n_int;
    logic [19:0] n_frac;
    logic [2:0]  band_override_value;
    logic [4:0]  trim_override_value;
    logic [31:0] seed;
    logic        loss_of_lock, search_timeout, bad_write;
    logic        access, write, read, mapped, freq_in_range, refused, freq_written;

    // Sequencer
    logic [2:0]  state;
    int          timer, step;
    logic [2:0]  band, band_trial, last_trial, band_found;
    logic [4:0]  trim, trim_found;
    int          trial_count, count_high;
    logic [9:0]  gain_difference;
    logic [10:0] monitor_count;
    int          monitor_timer, loop_cycles;
    real         monitor_start;
    logic        near_integer;
    int          count;
    logic        slow;
    logic [2:0]  state_before;

    // Frequencies
    realtime     ref_rise, ref_period;
    real         f_ref, f_vco, divider_edges;

    assign pready = 1'b1;
    assign access = psel && penable;
    assign write = access && pwrite;
    assign read = psel && !pwrite;
    assign mapped = (paddr == ADDR_CTRL) || (paddr == ADDR_FREQ) || (paddr == ADDR_OVERRIDE)
                 || (paddr == ADDR_STATUS) || (paddr == ADDR_MEASURE) || (paddr == ADDR_SEED);
    assign freq_in_range = (pwdata[24:20] > 5'd18 && pwdata[24:20] < 5'd25)
                        || (pwdata[24:20] == 5'd18 && pwdata[19:0] >= FRAC_THREE_QUARTERS)
                        || (pwdata[24:20] == 5'd25 && pwdata[19:0] == 20'd0);
    assign refused = write && paddr == ADDR_FREQ && !freq_in_range;
    assign pslverr = access && (!mapped || refused);

    always_comb begin
        prdata = '0;
        if (read)
            case (paddr)
                ADDR_CTRL:     prdata = {27'd0, control};
                ADDR_FREQ:     prdata = {7'd0, n_int, n_frac};
                ADDR_OVERRIDE: prdata = {24'd0, trim_override_value, band_override_value};
                ADDR_STATUS:   prdata = {23'd0, near_integer, bad_write, search_timeout, 1'b0,
                                         loss_of_lock, locked, state};
                ADDR_MEASURE:  prdata = {3'd0, gain_difference, monitor_count, trim, band};
                ADDR_SEED:     prdata = seed;
                default:       prdata = '0;
            endcase
    end

    // Channel arithmetic
    function automatic real n_div();
        return n_int + n_frac / 1048576.0;
    endfunction

    function automatic real band_frequency(input logic [2:0] index, input real control_voltage);
        real v;
        v = control_voltage < CONTROL_LOW ? CONTROL_LOW : control_voltage > CONTROL_HIGH ? CONTROL_HIGH
                                                                                        : control_voltage;
        return 1e3 * (BAND_FREQUENCY_KHZ[32 * index +: 32] + BAND_GAIN_KHZ_PER_V[32 * index +: 32] * (v - VMID));
    endfunction

    // Divider edges over a window at a fixed ring frequency, nearest count
    function automatic int window_count(input real f, input int cycles);
        return $rtoi(cycles * f / (n_div() * f_ref) + 0.5);
    endfunction

    // trim = round(16 GAIN_COUNT_NOMINAL / d), halves up, clamped to 1..31
    function automatic logic [4:0] trim_from_difference(input int difference);
        logic [4:0] result;
        result = 5'd1;
        for (int t = 2; t <= 31; t++)
            if (difference <= (32 * GAIN_COUNT_NOMINAL) / (2 * t - 1))
                result = 5'(t);
        return result;
    endfunction

    function automatic int distance(input int count);
        return count > SEARCH_WINDOW ? count - SEARCH_WINDOW : SEARCH_WINDOW - count;
    endfunction

    function automatic logic reachable(input logic [2:0] index);
        real f_channel;
        f_channel = n_div() * f_ref;
        return f_channel >= band_frequency(index, CONTROL_LOW) && f_channel <= band_frequency(index, CONTROL_HIGH);
    endfunction

    function automatic logic [2:0] search_entry();
        if (control[3])
            return control[4] ? STATE_ACQUIRE : STATE_GAIN;
        return STATE_SEARCH;
    endfunction

    function automatic logic [2:0] gain_entry();
        return control[4] ? STATE_ACQUIRE : STATE_GAIN;
    endfunction

    // Reference period
    // The channel follows the measured reference, so a 32 MHz source that is
    // slightly off moves clk_out exactly as silicon would.
    initial begin
        ref_rise = 0;
        ref_period = 31250ps;
        f_ref = 32e6;
    end

    always @(posedge ref_in) begin
        if (ref_rise > 0 && $realtime > ref_rise) begin
            ref_period = $realtime - ref_rise;
            f_ref = 1.0e12 / ref_period;
        end
        ref_rise = $realtime;
    end

    // Register writes and sticky bits
    always_ff @(posedge ref_in or negedge rst_n) begin
        if (!rst_n) begin
            control             <= '0;
            n_int               <= 5'd21;
            n_frac              <= 20'd943718;
            band_override_value <= '0;
            trim_override_value <= '0;
            seed                <= 32'd1;
            freq_written        <= 1'b0;
            loss_of_lock        <= 1'b0;
            bad_write           <= 1'b0;
        end else begin
            freq_written <= 1'b0;
            if (write)
                case (paddr)
                    ADDR_CTRL: control <= pwdata[4:0];
                    ADDR_FREQ:
                        if (freq_in_range) begin
                            n_int        <= pwdata[24:20];
                            n_frac       <= pwdata[19:0];
                            freq_written <= 1'b1;
                        end
                    ADDR_OVERRIDE: {trim_override_value, band_override_value} <= pwdata[7:0];
                    ADDR_SEED: seed <= pwdata;
                    default: ;
                endcase
            if (write && paddr == ADDR_STATUS) begin
                if (pwdata[STATUS_LOSS_OF_LOCK]) loss_of_lock <= 1'b0;
                if (pwdata[STATUS_BAD_WRITE])    bad_write    <= 1'b0;
            end
            if (refused) bad_write <= 1'b1;
        end
    end

    // Sequencer
    // Counts run on the reference, and each decision takes the count that the
    // ring table gives, so band, gain difference and trim follow the RTL's rules.
    task automatic enter(input logic [2:0] next);
        state         = next;
        timer         = 0;
        step          = 0;
        band_trial    = 3'b100;
        monitor_timer = 0;
        monitor_start = divider_edges;
    endtask

    always @(posedge ref_in or negedge rst_n) begin
        if (!rst_n) begin
            state           = STATE_RESET;
            timer           = 0;
            step            = 0;
            band_trial      = 3'b100;
            last_trial      = '0;
            band_found      = '0;
            trim_found      = 5'd16;
            trial_count     = 0;
            count_high      = 0;
            gain_difference = '0;
            monitor_count   = '0;
            monitor_timer   = 0;
            monitor_start   = 0;
            divider_edges   = 0;
            loop_cycles     = 0;
            locked          = 1'b0;
            search_timeout  = 1'b0;
            band            = '0;
            trim            = 5'd16;
            near_integer    = 1'b0;
        end else begin
            state_before = state;
            if (write && paddr == ADDR_STATUS && pwdata[STATUS_SEARCH_TIMEOUT])
                search_timeout = 1'b0;
            divider_edges += f_vco / (n_div() * f_ref);
            timer++;

            // Monitor window
            monitor_timer++;
            if (monitor_timer == MONITOR_WINDOW) begin
                count = $rtoi(divider_edges - monitor_start + 0.5);
                monitor_count = count > 2047 ? 11'd2047 : 11'(count);
                monitor_timer = 0;
                monitor_start = divider_edges;
            end

            case (state)
                STATE_RESET:
                    if (control[0]) enter(STATE_BIAS);
                STATE_BIAS:
                    if (timer == BIAS_CYCLES) enter(search_entry());
                STATE_SEARCH:
                    if (timer == SEARCH_SETTLE + SEARCH_WINDOW) begin
                        count = window_count(band_frequency(band_trial, VMID), SEARCH_WINDOW);
                        slow = count <= SEARCH_WINDOW;
                        timer = 0;
                        case (step)
                            0, 1:
                                if (slow) band_trial = band_trial | (3'b010 >> step);
                                else band_trial = (band_trial & ~(3'b100 >> step)) | (3'b010 >> step);
                            2: begin
                                trial_count = count;
                                last_trial = band_trial;
                                if (slow && band_trial == 3'd7) band_found = 3'd7;
                                else if (slow) band_trial = band_trial + 1'b1;
                                else band_trial = band_trial - 1'b1;
                            end
                            default:
                                band_found = (distance(count) < distance(trial_count)) ? band_trial : last_trial;
                        endcase
                        step++;
                        if (step == 4 || (step == 3 && slow && last_trial == 3'd7))
                            enter(gain_entry());
                    end
                STATE_GAIN:
                    if (timer == 3 * GAIN_SETTLE + 2 * GAIN_WINDOW) begin
                        count_high = window_count(band_frequency(band, VMID + PRESET_STEP), GAIN_WINDOW);
                        count = $rtoi(GAIN_WINDOW * (band_frequency(band, VMID + PRESET_STEP)
                                     - band_frequency(band, VMID - PRESET_STEP)) / (n_div() * f_ref) + 0.5);
                        count = count < 0 ? 0 : count;
                        gain_difference = count > 1023 ? 10'd1023 : 10'(count);
                        trim_found = trim_from_difference(count);
                        enter(STATE_ACQUIRE);
                    end
                STATE_ACQUIRE:
                    if (reachable(band) && timer == 2 * LOCK_WINDOW) begin
                        enter(STATE_CANCEL);
                        locked = 1'b1;
                    end else if (timer == ACQUIRE_LIMIT) begin
                        search_timeout = 1'b1;
                        enter(search_entry());
                    end
                STATE_CANCEL:
                    if (timer == CANCEL_CYCLES) enter(STATE_TRACK);
                default: ;
            endcase

            if (freq_written && state_before != STATE_RESET && state_before != STATE_BIAS) begin
                enter(search_entry());
                locked = 1'b0;
                loop_cycles = 0;
            end
            if (!control[0]) begin
                if (state != STATE_RESET) enter(STATE_RESET);
                locked = 1'b0;
            end

            // Controls the analog side would see
            band = (state == STATE_SEARCH) ? band_trial : control[3] ? band_override_value : band_found;
            trim = control[4] ? trim_override_value : trim_found;
            loop_cycles = (state == STATE_RESET) ? 0 : loop_cycles + 1;
            near_integer = loop_cycles >= NEAR_INTEGER_DELAY
                        && (n_frac <= NEAR_INTEGER_LSBS || {1'b0, n_frac} >= 21'd1048576 - NEAR_INTEGER_LSBS);
            f_vco = ring_frequency();
        end
    end

    function automatic real ring_frequency();
        case (state)
            STATE_RESET: return 0.0;
            STATE_GAIN:
                if (timer < GAIN_SETTLE + GAIN_WINDOW) return band_frequency(band, VMID + PRESET_STEP);
                else if (timer < 2 * GAIN_SETTLE + 2 * GAIN_WINDOW) return band_frequency(band, VMID - PRESET_STEP);
                else return band_frequency(band, VMID);
            STATE_ACQUIRE, STATE_CANCEL, STATE_TRACK:
                if (reachable(band)) return n_div() * f_ref;
                else if (n_div() * f_ref < band_frequency(band, VMID)) return band_frequency(band, CONTROL_LOW);
                else return band_frequency(band, CONTROL_HIGH);
            default: return band_frequency(band, VMID);
        endcase
    endfunction

    // Output clock
    // Edges are placed from a running phase, not by adding rounded half
    // periods, so the mean frequency holds to the femtosecond grid over any run.
    realtime clock_start, clock_next;
    longint  clock_edges;
    real     clock_frequency;

    initial begin
        clk_out = 1'b0;
        forever begin
            wait (f_vco > 0.0);
            clock_start = $realtime;
            clock_edges = 0;
            clk_out = 1'b0;
            while (f_vco > 0.0) begin
                clock_frequency = f_vco;
                clock_next = clock_start + (clock_edges + 1) * 0.5e12 / clock_frequency;
                #(clock_next - $realtime);
                if (f_vco != clock_frequency) begin
                    clock_start = $realtime;
                    clock_edges = 0;
                end else begin
                    clock_edges++;
                end
                clk_out = ~clk_out;
            end
            clk_out = 1'b0;
        end
    end

endmodule
