// Constants, state codes and calibration arithmetic shared by the SPORL logic.
package sporl_pkg;

  // SEQUENCE LENGTHS IN REFERENCE CYCLES
  localparam int BIAS_CYCLES    = 150;  // bgr's outputs and fbreg's vq12, 1.16 us at slow
  localparam int BAND_SETTLE    = 2;    // band switches settle in nanoseconds
  localparam int PRESET_SETTLE  = 50;   // first trial after the preset moved from another level
  localparam int KVCO_SETTLE    = 100;  // +-dV through bgr's levels, 1 mV in 0.98 us at slow
  localparam int MID_CYCLES     = 15;   // vd = 0 between the +dV and -dV counts
  localparam int RELEASE_SETTLE = 46;   // from the last count to vd = 0 at most, 0.43 us at slow
  localparam int WAKE_CYCLES    = 45;   // pd-switched blocks, then the preset
  localparam int RELOCK_CYCLES  = 400;  // 4 us from wake or release to lock
  localparam int SEARCH_WINDOW  = 32;
  localparam int KVCO_WINDOW    = 128;
  localparam int READ_CYCLES    = 2;    // ripple settles before q is taken
  localparam int LOCK_CYCLES    = 32;
  localparam int LOST_CYCLES    = 8;

  // PRESET LEVELS (sel)
  localparam logic [1:0] SEL_OFF   = 2'd0;
  localparam logic [1:0] SEL_ZERO  = 2'd1;
  localparam logic [1:0] SEL_PLUS  = 2'd2;
  localparam logic [1:0] SEL_MINUS = 2'd3;

  // REGISTER ADDRESSES
  localparam logic [2:0] ADDR_CTRL     = 3'd0;
  localparam logic [2:0] ADDR_BAND     = 3'd1;
  localparam logic [2:0] ADDR_TRIM     = 3'd2;
  localparam logic [2:0] ADDR_STATUS   = 3'd3;
  localparam logic [2:0] ADDR_STATE    = 3'd4;
  localparam logic [2:0] ADDR_KVCO     = 3'd5;
  localparam logic [2:0] ADDR_COUNT_LO = 3'd6;
  localparam logic [2:0] ADDR_COUNT_HI = 3'd7;

  typedef enum logic [3:0] {
    ST_BIAS     = 4'd0,
    ST_START    = 4'd1,
    ST_TRIAL    = 4'd2,
    ST_KVCO_UP  = 4'd3,
    ST_KVCO_MID = 4'd4,
    ST_KVCO_DN  = 4'd5,
    ST_CHECK    = 4'd6,
    ST_TRIM     = 4'd7,
    ST_PRESET   = 4'd8,
    ST_ACQUIRE  = 4'd9,
    ST_LOCKED   = 4'd10,
    ST_LOST     = 4'd11,
    ST_STANDBY  = 4'd12,
    ST_WAKE     = 4'd13,
    ST_ERROR    = 4'd14
  } state_t;

  typedef enum logic [1:0] {
    PH_SETTLE = 2'd0,
    PH_GAP    = 2'd1,
    PH_COUNT  = 2'd2,
    PH_READ   = 2'd3
  } phase_t;

  // TRIM LAW
  // Icp is proportional to (20 + code[2:0]) / width, width 28, 20, 14 or 10 by code[4:3].
  function automatic logic [4:0] trim_width(input logic [4:0] code);
    case (code[4:3])
      2'd0:    return 5'd28;
      2'd1:    return 5'd20;
      2'd2:    return 5'd14;
      default: return 5'd10;
    endcase
  endfunction

  function automatic logic [4:0] trim_units(input logic [4:0] code);
    return 5'd20 + {2'd0, code[2:0]};
  endfunction

  // COUNT TARGETS
  function automatic logic [11:0] search_target(input logic [1:0] msel);
    return 12'd32 * (12'd6 + {10'd0, msel});
  endfunction

  function automatic logic [11:0] kvco_target(input logic [1:0] msel);
    return 12'd128 * (12'd6 + {10'd0, msel});
  endfunction

  function automatic logic [11:0] distance(input logic [11:0] a, input logic [11:0] b);
    return (a > b) ? a - b : b - a;
  endfunction

  // RELEASE LEVEL
  // The lock point is interpolated on the straight lines through the three counts, all taken
  // over 128 cycles, and the nearest of -dV, 0 and +dV is returned. A tie goes to vd = 0.
  function automatic logic [1:0] release_level(input logic [11:0] minus, input logic [11:0] zero,
                                               input logic [11:0] plus, input logic [1:0] msel);
    logic [13:0] target, middle, low, high;
    target = {2'd0, kvco_target(msel)};
    middle = {zero, 2'b00};
    low    = {2'd0, minus};
    high   = {2'd0, plus};
    if (target >= middle) begin
      if ({target - middle, 1'b0} > {1'b0, high - middle}) return SEL_PLUS;
    end else begin
      if ({middle - target, 1'b0} > {1'b0, middle - low}) return SEL_MINUS;
    end
    return SEL_ZERO;
  endfunction

endpackage
