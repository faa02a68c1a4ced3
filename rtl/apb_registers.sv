// APB slave on ref_clk with zero wait states. It holds CTRL, FREQ, OVERRIDE
// and SEED, keeps the sticky STATUS bits, and refuses a FREQ write whose N.F
// lies outside 18.75 to 25, keeping the old channel and setting bad_write.
// OVERRIDE's trim resets to the nominal 16 and a trim of 0 is stored as 1, so
// an override never turns the pump off. An accepted FREQ write gives a
// one-cycle pulse that restarts the sequencer.

`timescale 1ps / 1ps

module apb_registers
    import simsplit_logic_pkg::*;
(
    input  logic        ref_clk,
    input  logic        rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic [4:0]  control,
    output logic [4:0]  n_int,
    output logic [19:0] n_frac,
    output logic [2:0]  band_override_value,
    output logic [4:0]  trim_override_value,
    output logic [31:0] seed,
    output logic        freq_written,

    input  state_t      state,
    input  logic        locked,
    input  logic        loss_of_lock_set,
    input  logic        cal_out_of_range,
    input  logic        search_timeout_set,
    input  logic        near_integer,
    input  logic [2:0]  band,
    input  logic [4:0]  trim,
    input  logic [10:0] monitor_count,
    input  logic [9:0]  gain_difference
);

    localparam logic [19:0] FRAC_THREE_QUARTERS = 20'd786432;

    logic access, write, read;
    logic mapped, freq_in_range, refused;
    logic loss_of_lock, search_timeout, bad_write;
    logic [31:0] status, measure;
    logic [4:0]  trim_written;

    assign access = psel && penable;
    assign write = access && pwrite;
    assign read = psel && !pwrite;
    assign pready = 1'b1;

    assign mapped = (paddr == ADDR_CTRL) || (paddr == ADDR_FREQ) || (paddr == ADDR_OVERRIDE)
                 || (paddr == ADDR_STATUS) || (paddr == ADDR_MEASURE) || (paddr == ADDR_SEED);

    // FREQ range check, 18.75 to 25 inclusive
    assign freq_in_range = (pwdata[24:20] > 5'd18 && pwdata[24:20] < 5'd25)
                        || (pwdata[24:20] == 5'd18 && pwdata[19:0] >= FRAC_THREE_QUARTERS)
                        || (pwdata[24:20] == 5'd25 && pwdata[19:0] == 20'd0);
    assign refused = write && paddr == ADDR_FREQ && !freq_in_range;
    assign pslverr = access && (!mapped || refused);

    // OVERRIDE trim clamp, 1 to 31
    assign trim_written = (pwdata[7:3] == 5'd0) ? 5'd1 : pwdata[7:3];

    // Writable registers
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            control             <= '0;
            n_int               <= N_INT_RESET;
            n_frac              <= N_FRAC_RESET;
            band_override_value <= '0;
            trim_override_value <= TRIM_OVERRIDE_RESET;
            seed                <= SEED_RESET;
            freq_written        <= 1'b0;
        end else begin
            freq_written <= 1'b0;
            if (write) begin
                case (paddr)
                    ADDR_CTRL: control <= pwdata[4:0];
                    ADDR_FREQ:
                        if (freq_in_range) begin
                            n_int        <= pwdata[24:20];
                            n_frac       <= pwdata[19:0];
                            freq_written <= 1'b1;
                        end
                    ADDR_OVERRIDE: begin
                        trim_override_value <= trim_written;
                        band_override_value <= pwdata[2:0];
                    end
                    ADDR_SEED: seed <= pwdata;
                    default: ;
                endcase
            end
        end
    end

    // Sticky status bits
    // A set in the same cycle as a clearing write wins, so no event is lost.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            loss_of_lock   <= 1'b0;
            search_timeout <= 1'b0;
            bad_write      <= 1'b0;
        end else begin
            if (write && paddr == ADDR_STATUS) begin
                if (pwdata[STATUS_LOSS_OF_LOCK])   loss_of_lock   <= 1'b0;
                if (pwdata[STATUS_SEARCH_TIMEOUT]) search_timeout <= 1'b0;
                if (pwdata[STATUS_BAD_WRITE])      bad_write      <= 1'b0;
            end
            if (loss_of_lock_set)   loss_of_lock   <= 1'b1;
            if (search_timeout_set) search_timeout <= 1'b1;
            if (refused)            bad_write      <= 1'b1;
        end
    end

    // Read data
    assign status = {23'd0, near_integer, bad_write, search_timeout, cal_out_of_range,
                     loss_of_lock, locked, state};
    assign measure = {3'd0, gain_difference, monitor_count, trim, band};

    always_comb begin
        prdata = '0;
        if (read) begin
            case (paddr)
                ADDR_CTRL:     prdata = {27'd0, control};
                ADDR_FREQ:     prdata = {7'd0, n_int, n_frac};
                ADDR_OVERRIDE: prdata = {24'd0, trim_override_value, band_override_value};
                ADDR_STATUS:   prdata = status;
                ADDR_MEASURE:  prdata = measure;
                ADDR_SEED:     prdata = seed;
                default:       prdata = '0;
            endcase
        end
    end

endmodule
