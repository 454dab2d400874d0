// ----------------------------------------------------------------------
// alnico_swing_model_pkg.sv  Tables, states and helpers of the model
// ----------------------------------------------------------------------

package alnico_swing_model_pkg;

  // ------------------------------------------------------------------
  // Table sizes
  // ------------------------------------------------------------------
  localparam int WAVE_MAX    = 2048;
  localparam int SWITCH_MAX  = 16384;
  localparam int CAP_MAX     = 4096;
  localparam int DRIVER_MAX  = 8192;
  localparam int CLAMP_MAX   = 1024;
  localparam int CODES       = 16;
  localparam int AMPLITUDES  = 16;
  localparam int SLICES      = 4;
  localparam int BANK_FIELDS = 6;

  // Tables behind the write port
  typedef enum logic [3:0] {
    TABLE_PARAM,
    TABLE_WAVE,          // clock, drv_last input and gate, 3 a row
    TABLE_SWITCH,        // switch drain current
    TABLE_SWITCH_CAP,    // c_dd c_dg c_gg c_gd, 4 a row
    TABLE_DRIVER,        // drv_last output current
    TABLE_DRIVER_CAP,    // c_out c_in, 2 a row
    TABLE_CLAMP,         // current and capacitance, 2 a row
    TABLE_BANK
  } table_t;

  // Scalars of TABLE_PARAM, by address
  typedef enum int {
    P_F0,              // carrier, Hz
    P_VCODE,           // clamp return, V
    P_L_CHOKE,         // DC feed choke, H
    P_R_CHOKE_Q,       // its parallel Q resistance, ohm
    P_R_CHOKE,         // its DC resistance, ohm
    P_L_SERIES,        // series coil, H
    P_R_SERIES,        // its loss, ohm
    P_L_MATCH,         // match coil, H
    P_R_MATCH,         // its loss, ohm
    P_C_MATCH,         // match shunt capacitor C_m, F
    P_R_LOAD,          // load, ohm
    P_R_BLEED,         // clamp bleed, ohm
    P_STEPS,           // integration steps a carrier cycle
    P_CYCLES,          // most cycles before the run fails
    P_TOLERANCE,       // state change a cycle at convergence, V (A over 10 ohm)
    P_RES_START,       // reservoir start above vcode, V
    P_CLAMP,           // 1 with the drain clamp, 0 without
    P_LEG0,            // drv_last leg widths of slices 0 to 3, um
    P_LEG1,
    P_LEG2,
    P_LEG3,
    P_LEGN0,           // their pull-down widths, um
    P_LEGN1,
    P_LEGN2,
    P_LEGN3,
    P_LEGP0,           // their pull-up widths, the series pfets as one, um
    P_LEGP1,
    P_LEGP2,
    P_LEGP3,
    P_WAVE_POINTS,     // drive samples over one cycle
    P_VG_MIN, P_VG_STEP, P_VG_POINTS,          // switch current grid
    P_VD_MIN, P_VD_STEP, P_VD_POINTS,
    P_CVG_MIN, P_CVG_STEP, P_CVG_POINTS,       // switch capacitance grid
    P_CVD_MIN, P_CVD_STEP, P_CVD_POINTS,
    P_VI_MIN, P_VI_STEP, P_VI_POINTS,          // driver current grid, input
    P_VO_MIN, P_VO_STEP, P_VO_POINTS,          // and output
    P_CVI_MIN, P_CVI_STEP, P_CVI_POINTS,       // driver capacitance grid
    P_CVO_MIN, P_CVO_STEP, P_CVO_POINTS,
    P_VC_MIN, P_VC_STEP, P_VC_POINTS,          // clamp grid, drain less reservoir
    P_COUNT
  } param_t;

  // Fields of a TABLE_BANK row, T network of the bank at the carrier
  typedef enum int {
    B_R_BANK, B_C_BANK,   // xin arm
    B_R_WELL, B_C_WELL,   // shunt arm to vss
    B_R_FIX,  B_C_FIX     // xout arm
  } bank_field_t;

  // Run outcome
  typedef enum logic [2:0] {
    RUN_BUSY,
    RUN_CONVERGED,
    RUN_NOT_CONVERGED,
    RUN_OFF_TABLE,
    RUN_NOT_FINITE,
    RUN_NO_CAPACITANCE
  } outcome_t;

  // ------------------------------------------------------------------
  // Load network state
  // ------------------------------------------------------------------
  localparam int STATES = 9;
  typedef real state_t [0:STATES-1];

  localparam int I_CHOKE  = 0;
  localparam int V_DRAIN  = 1;
  localparam int I_SERIES = 2;
  localparam int V_BANK   = 3;
  localparam int V_WELL   = 4;
  localparam int V_FIX    = 5;
  localparam int I_MATCH  = 6;
  localparam int V_OUT    = 7;
  localparam int V_GATE   = 8;

  // ------------------------------------------------------------------
  // Real helpers
  // ------------------------------------------------------------------
  function automatic real magnitude(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  function automatic logic is_finite(input real x);
    return (x == x) && (x - x == 0.0);
  endfunction

endpackage
