// Register map, state encoding and fixed counts of the simsplit logic.

package simsplit_logic_pkg;

    // Register map
    //   0x00 CTRL      enable, cancel_enable, lms_enable, band_override, trim_override
    //   0x04 FREQ      n_int[24:20], n_frac[19:0], 18.75 to 25 or the write is refused
    //   0x08 OVERRIDE  trim[7:3] and band[2:0], with trim reset to 16 and a written 0 kept as 1
    //   0x0C STATUS    state, locked, loss_of_lock, cal_out_of_range, search_timeout, bad_write, near_integer
    //   0x10 MEASURE   band, trim, last monitor count, gain count difference
    //   0x14 SEED      dither seed
    localparam logic [7:0] ADDR_CTRL     = 8'h00;
    localparam logic [7:0] ADDR_FREQ     = 8'h04;
    localparam logic [7:0] ADDR_OVERRIDE = 8'h08;
    localparam logic [7:0] ADDR_STATUS   = 8'h0C;
    localparam logic [7:0] ADDR_MEASURE  = 8'h10;
    localparam logic [7:0] ADDR_SEED     = 8'h14;

    // CTRL bits
    localparam int CTRL_ENABLE        = 0;
    localparam int CTRL_CANCEL_ENABLE = 1;
    localparam int CTRL_LMS_ENABLE    = 2;
    localparam int CTRL_BAND_OVERRIDE = 3;
    localparam int CTRL_TRIM_OVERRIDE = 4;

    // STATUS bits
    localparam int STATUS_LOCKED           = 3;
    localparam int STATUS_LOSS_OF_LOCK     = 4;
    localparam int STATUS_CAL_OUT_OF_RANGE = 5;
    localparam int STATUS_SEARCH_TIMEOUT   = 6;
    localparam int STATUS_BAD_WRITE        = 7;
    localparam int STATUS_NEAR_INTEGER     = 8;

    // Reset values
    localparam logic [4:0]  N_INT_RESET  = 5'd21;
    localparam logic [19:0] N_FRAC_RESET = 20'd943718;  // round(0.9 x 2^20)
    localparam logic [31:0] SEED_RESET   = 32'd1;
    localparam logic [4:0]  TRIM_OVERRIDE_RESET = 5'd16;

    // Sequencer states
    typedef enum logic [2:0] {
        STATE_RESET   = 3'd0,
        STATE_BIAS    = 3'd1,
        STATE_SEARCH  = 3'd2,
        STATE_GAIN    = 3'd3,
        STATE_ACQUIRE = 3'd4,
        STATE_CANCEL  = 3'd5,
        STATE_TRACK   = 3'd6
    } state_t;

    // Preset selections
    localparam logic [1:0] PRESET_MID  = 2'd0;
    localparam logic [1:0] PRESET_HIGH = 2'd1;
    localparam logic [1:0] PRESET_LOW  = 2'd2;

    // Gain measurement
    localparam int GAIN_COUNT_NOMINAL = 110;

endpackage
