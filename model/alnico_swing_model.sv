// ----------------------------------------------------------------------
// alnico_swing_model.sv  Real-number model of the class-E core
// ----------------------------------------------------------------------


module alnico_swing_model
  import alnico_swing_model_pkg::*;
(
  input  logic     clock,
  input  logic     reset,

  // table and parameter write port
  input  logic     write,
  input  table_t   select,
  input  int       address,
  input  real      value,

  // operating point
  input  logic     start,
  input  real      vpa,
  input  int       code,
  input  int       amplitude,

  // result, held while done
  output logic     done,
  output outcome_t outcome,
  output real      amplitude_v,
  output real      phase_deg,
  output real      pout_w,
  output real      psupply_w,
  output real      vpeak_v,
  output real      vres_v,
  output int       cycles
);

  localparam real PI = 3.14159265358979323846;

  // ------------------------------------------------------------------
  // Tables
  // ------------------------------------------------------------------
  real param      [0:P_COUNT-1];
  real wave_clk   [0:WAVE_MAX-1];
  real wave_drive [0:WAVE_MAX-1];
  real wave_gate  [0:WAVE_MAX-1];
  real switch_i   [0:SWITCH_MAX-1];
  real cap_dd     [0:CAP_MAX-1];
  real cap_dg     [0:CAP_MAX-1];
  real cap_gg     [0:CAP_MAX-1];
  real cap_gd     [0:CAP_MAX-1];
  real driver_i   [0:DRIVER_MAX-1];
  real driver_out [0:CAP_MAX-1];
  real driver_in  [0:CAP_MAX-1];
  real clamp_i    [0:CLAMP_MAX-1];
  real clamp_c    [0:CLAMP_MAX-1];
  real bank       [0:CODES*BANK_FIELDS-1];

  // A row of several columns takes consecutive addresses
  always_ff @(posedge clock) begin
    if (write) begin
      unique case (select)
        TABLE_PARAM:  param[address] <= value;
        TABLE_WAVE:
          unique case (address % 3)
            0:       wave_clk[address / 3]   <= value;
            1:       wave_drive[address / 3] <= value;
            default: wave_gate[address / 3]  <= value;
          endcase
        TABLE_SWITCH: switch_i[address] <= value;
        TABLE_SWITCH_CAP:
          unique case (address % 4)
            0:       cap_dd[address / 4] <= value;
            1:       cap_dg[address / 4] <= value;
            2:       cap_gg[address / 4] <= value;
            default: cap_gd[address / 4] <= value;
          endcase
        TABLE_DRIVER: driver_i[address] <= value;
        TABLE_DRIVER_CAP:
          if (address % 2 == 0) driver_out[address / 2] <= value;
          else                  driver_in[address / 2]  <= value;
        TABLE_CLAMP:
          if (address % 2 == 0) clamp_i[address / 2] <= value;
          else                  clamp_c[address / 2] <= value;
        TABLE_BANK:   bank[address] <= value;
        default: ;
      endcase
    end
  end

  // ------------------------------------------------------------------
  // Interpolation
  // ------------------------------------------------------------------
  // Position of x on a uniform grid, as cell index and fraction; a point
  // off the grid is held at its edge and flagged
  function automatic void locate(input real x, input real x_min, input real x_step,
                                 input real points, output int bin, output real fraction,
                                 inout logic off_grid);
    real position;
    position = (x - x_min) / x_step;
    if (position < 0.0 || position > points - 1.0) off_grid = 1'b1;
    if (position < 0.0) position = 0.0;
    if (position > points - 1.0) position = points - 1.0;
    bin = int'($floor(position));
    if (bin > int'(points) - 2) bin = int'(points) - 2;
    fraction = position - real'(bin);
  endfunction

  // First corner and weights of a point on a two-dimensional grid
  function automatic void locate2(input real x, input real y, input param_t x_grid,
                                  input param_t y_grid, output int corner, output int columns,
                                  output real u, output real w, inout logic off_grid);
    int row, column;
    locate(x, param[x_grid], param[x_grid + 1], param[x_grid + 2], row, u, off_grid);
    locate(y, param[y_grid], param[y_grid + 1], param[y_grid + 2], column, w, off_grid);
    columns = int'(param[y_grid + 2]);
    corner  = row * columns + column;
  endfunction

  function automatic real blend(input real a, input real b, input real c, input real d,
                                input real u, input real w);
    return (1.0 - u) * ((1.0 - w) * a + w * b) + u * ((1.0 - w) * c + w * d);
  endfunction

  // drv_last input and its slope at time t within the cycle
  function automatic void drive_at(input real t, output real v, output real slope);
    real position, fraction, points;
    int  index, next;
    points   = param[P_WAVE_POINTS];
    position = t * param[P_F0] * points;
    position = position - points * $floor(position / points);
    index    = int'($floor(position));
    if (index >= int'(points)) index = 0;
    next     = (index + 1 == int'(points)) ? 0 : index + 1;
    fraction = position - real'(index);
    v        = wave_drive[index] + fraction * (wave_drive[next] - wave_drive[index]);
    slope    = (wave_drive[next] - wave_drive[index]) * param[P_F0] * points;
  endfunction

  // Clamp diode current, its slope and capacitance at drain less reservoir
  function automatic void clamp_at(input real v, output real i, output real slope,
                                   output real c, inout logic off_grid);
    int  bin;
    real u;
    locate(v, param[P_VC_MIN], param[P_VC_STEP], param[P_VC_POINTS], bin, u, off_grid);
    i     = clamp_i[bin] + u * (clamp_i[bin + 1] - clamp_i[bin]);
    slope = (clamp_i[bin + 1] - clamp_i[bin]) / param[P_VC_STEP];
    c     = clamp_c[bin] + u * (clamp_c[bin + 1] - clamp_c[bin]);
  endfunction

  // ------------------------------------------------------------------
  // State equations
  // ------------------------------------------------------------------
  real  r_bank, c_bank, r_well, c_well, r_fix, c_fix, vres;
  real  share_driver, share_up, share_down;
  logic no_capacitance;

  function automatic state_t slope_of(input state_t x, input real t, inout logic off_grid);
    state_t dx;
    int   a, n;
    real  u, w;
    real  v_drive, drive_slope, i_driver, c_out, c_in;
    real  i_switch, c_dd, c_dg, c_gg, c_gd;
    real  i_clamp, g_clamp, c_clamp;
    real  i_feed, v_feed, v_center, i_drain, i_gate, c_drain, c_gate, det;

    // legs of the enabled slices, from their input waveform into the gate
    drive_at(t, v_drive, drive_slope);
    locate2(v_drive, x[V_GATE], P_VI_MIN, P_VO_MIN, a, n, u, w, off_grid);
    i_driver = blend(driver_i[a], driver_i[a + 1], driver_i[a + n], driver_i[a + n + 1], u, w);
    i_driver = (i_driver > 0.0 ? share_up : share_down) * i_driver;
    locate2(v_drive, x[V_GATE], P_CVI_MIN, P_CVO_MIN, a, n, u, w, off_grid);
    c_out    = share_driver * blend(driver_out[a], driver_out[a + 1], driver_out[a + n],
                                    driver_out[a + n + 1], u, w);
    c_in     = share_driver * blend(driver_in[a], driver_in[a + 1], driver_in[a + n],
                                    driver_in[a + n + 1], u, w);

    // switch at the amplitude code, the disabled slices' gates at vss
    // inside its tables
    locate2(x[V_GATE], x[V_DRAIN], P_VG_MIN, P_VD_MIN, a, n, u, w, off_grid);
    i_switch = blend(switch_i[a], switch_i[a + 1], switch_i[a + n], switch_i[a + n + 1], u, w);
    locate2(x[V_GATE], x[V_DRAIN], P_CVG_MIN, P_CVD_MIN, a, n, u, w, off_grid);
    c_dd     = blend(cap_dd[a], cap_dd[a + 1], cap_dd[a + n], cap_dd[a + n + 1], u, w);
    c_dg     = blend(cap_dg[a], cap_dg[a + 1], cap_dg[a + n], cap_dg[a + n + 1], u, w);
    c_gg     = blend(cap_gg[a], cap_gg[a + 1], cap_gg[a + n], cap_gg[a + n + 1], u, w);
    c_gd     = blend(cap_gd[a], cap_gd[a + 1], cap_gd[a + n], cap_gd[a + n + 1], u, w);

    clamp_at(x[V_DRAIN] - vres, i_clamp, g_clamp, c_clamp, off_grid);

    i_feed   = (x[I_CHOKE] + (vpa - x[V_DRAIN]) / param[P_R_CHOKE_Q])
             / (1.0 + param[P_R_CHOKE] / param[P_R_CHOKE_Q]);
    v_feed   = x[V_DRAIN] + param[P_R_CHOKE] * i_feed;
    v_center = x[V_WELL] + r_well * (x[I_SERIES] - x[I_MATCH]);

    // drain and gate couple through the switch, so their slopes solve
    //   c_drain dv_drain - c_dg dv_gate = i_drain
    //   c_gate  dv_gate  - c_gd dv_drain = i_gate
    i_drain  = i_feed - i_switch - i_clamp - x[I_SERIES];
    i_gate   = i_driver + c_in * drive_slope;
    c_drain  = c_dd + c_clamp;
    c_gate   = c_gg + c_out;
    det      = c_drain * c_gate - c_dg * c_gd;
    if (c_drain <= 0.0 || c_gate <= 0.0 || det <= 0.0) no_capacitance = 1'b1;

    dx[I_CHOKE]  = (vpa - v_feed) / param[P_L_CHOKE];
    dx[V_DRAIN]  = (i_drain * c_gate + c_dg * i_gate) / det;
    dx[V_GATE]   = (i_gate * c_drain + c_gd * i_drain) / det;
    dx[I_SERIES] = (x[V_DRAIN] - (param[P_R_SERIES] + r_bank) * x[I_SERIES] - x[V_BANK] - v_center)
                 / param[P_L_SERIES];
    dx[V_BANK]   = x[I_SERIES] / c_bank;
    dx[V_WELL]   = (x[I_SERIES] - x[I_MATCH]) / c_well;
    dx[V_FIX]    = x[I_MATCH] / c_fix;
    dx[I_MATCH]  = (v_center - x[V_FIX] - (r_fix + param[P_R_MATCH]) * x[I_MATCH] - x[V_OUT])
                 / param[P_L_MATCH];
    dx[V_OUT]    = (x[I_MATCH] - x[V_OUT] / param[P_R_LOAD]) / param[P_C_MATCH];
    return dx;
  endfunction

  // Feed current from VPA, clamp current and its slope, for the cycle's sums
  function automatic void currents_of(input state_t x, output real i_feed, output real i_clamp,
                                      output real g_clamp);
    real  c_clamp;
    logic off_grid;  // flagged by the step itself
    off_grid = 1'b0;
    i_feed = (x[I_CHOKE] + (vpa - x[V_DRAIN]) / param[P_R_CHOKE_Q])
           / (1.0 + param[P_R_CHOKE] / param[P_R_CHOKE_Q]);
    clamp_at(x[V_DRAIN] - vres, i_clamp, g_clamp, c_clamp, off_grid);
  endfunction

  // One fourth-order Runge-Kutta step; only the step's own state, not
  // its trial points, must lie on the tables
  function automatic state_t rk4_step(input state_t x, input real t, input real h,
                                      inout logic off_grid);
    state_t k1, k2, k3, k4, probe, next;
    logic   trial;
    trial = 1'b0;
    k1 = slope_of(x, t, off_grid);
    for (int n = 0; n < STATES; n++) probe[n] = x[n] + 0.5 * h * k1[n];
    k2 = slope_of(probe, t + 0.5 * h, trial);
    for (int n = 0; n < STATES; n++) probe[n] = x[n] + 0.5 * h * k2[n];
    k3 = slope_of(probe, t + 0.5 * h, trial);
    for (int n = 0; n < STATES; n++) probe[n] = x[n] + h * k3[n];
    k4 = slope_of(probe, t + h, trial);
    for (int n = 0; n < STATES; n++)
      next[n] = x[n] + h / 6.0 * (k1[n] + 2.0 * k2[n] + 2.0 * k3[n] + k4[n]);
    return next;
  endfunction

  // ------------------------------------------------------------------
  // Run over carrier cycles until the waveform repeats
  // ------------------------------------------------------------------
  state_t x, x_cycle_start;
  int     step;
  real    out_cos, out_sin, feed_sum, clamp_sum, slope_sum, drain_peak;
  real    clk_cos, clk_sin;
  real    legs_on, legs_all, down_on, down_all, up_on, up_all;
  logic   running;

  // Start of a cycle: its first state and empty sums
  function automatic void new_cycle();
    x_cycle_start = x;
    step          = 0;
    out_cos       = 0.0;
    out_sin       = 0.0;
    feed_sum      = 0.0;
    clamp_sum     = 0.0;
    slope_sum     = 0.0;
    drain_peak    = x[V_DRAIN];
  endfunction

  always_ff @(posedge clock) begin
    if (reset) begin
      running <= 1'b0;
      done    <= 1'b0;
      outcome <= RUN_BUSY;
    end else if (start && !running) begin
      // clock fundamental from its table, sampled uniformly over a cycle
      clk_cos = 0.0;
      clk_sin = 0.0;
      for (int j = 0; j < int'(param[P_WAVE_POINTS]); j++) begin
        clk_cos += wave_clk[j] * $cos(2.0 * PI * real'(j) / param[P_WAVE_POINTS]);
        clk_sin += wave_clk[j] * $sin(2.0 * PI * real'(j) / param[P_WAVE_POINTS]);
      end

      // share of the whole driver in the enabled slices' legs: their
      // widths for the capacitances, their pull-ups for the sourcing
      // current and their pull-downs for the sinking current
      legs_on  = 0.0;
      legs_all = 0.0;
      down_on  = 0.0;
      down_all = 0.0;
      up_on    = 0.0;
      up_all   = 0.0;
      for (int k = 0; k < SLICES; k++) begin
        legs_all += param[P_LEG0 + k];
        down_all += param[P_LEGN0 + k];
        up_all   += param[P_LEGP0 + k];
        if (((amplitude >> k) & 1) == 1) begin
          legs_on += param[P_LEG0 + k];
          down_on += param[P_LEGN0 + k];
          up_on   += param[P_LEGP0 + k];
        end
      end
      share_driver = legs_on / legs_all;
      share_down   = down_on / down_all;
      share_up     = up_on / up_all;

      r_bank = bank[code * BANK_FIELDS + B_R_BANK];
      c_bank = bank[code * BANK_FIELDS + B_C_BANK];
      r_well = bank[code * BANK_FIELDS + B_R_WELL];
      c_well = bank[code * BANK_FIELDS + B_C_WELL];
      r_fix  = bank[code * BANK_FIELDS + B_R_FIX];
      c_fix  = bank[code * BANK_FIELDS + B_C_FIX];

      // clock low for long: choke empty, drain at VPA, bank charged to it
      for (int n = 0; n < STATES; n++) x[n] = 0.0;
      x[V_DRAIN] = vpa;
      x[V_BANK]  = vpa;
      x[V_GATE]  = wave_gate[0];
      vres       = param[P_VCODE] + param[P_RES_START];
      cycles     = 0;
      new_cycle();
      running   <= 1'b1;
      done      <= 1'b0;
      outcome   <= RUN_BUSY;
    end else if (running) begin
      real  h, t, angle, i_feed, i_clamp, g_clamp, change, vres_step, i_bleed;
      logic off_grid, settled;

      h     = 1.0 / (param[P_F0] * param[P_STEPS]);
      t     = real'(step) * h;
      angle = 2.0 * PI * real'(step) / param[P_STEPS];

      // sums over the cycle, left point of each step
      currents_of(x, i_feed, i_clamp, g_clamp);
      out_cos   += x[V_OUT] * $cos(angle);
      out_sin   += x[V_OUT] * $sin(angle);
      feed_sum  += i_feed;
      clamp_sum += i_clamp;
      slope_sum += g_clamp;
      if (x[V_DRAIN] > drain_peak) drain_peak = x[V_DRAIN];

      off_grid = 1'b0;
      no_capacitance = 1'b0;
      x = rk4_step(x, t, h, off_grid);
      step = step + 1;

      if (off_grid) begin
        running <= 1'b0;
        done    <= 1'b1;
        outcome <= RUN_OFF_TABLE;
      end else if (no_capacitance) begin
        running <= 1'b0;
        done    <= 1'b1;
        outcome <= RUN_NO_CAPACITANCE;
      end else if (!is_finite(x[V_DRAIN]) || !is_finite(x[V_OUT])) begin
        running <= 1'b0;
        done    <= 1'b1;
        outcome <= RUN_NOT_FINITE;
      end else if (step == int'(param[P_STEPS])) begin
        // largest state change over the cycle, currents over 10 ohm
        change = 0.0;
        for (int n = 0; n < STATES; n++) begin
          real scale;
          scale = (n == I_CHOKE || n == I_SERIES || n == I_MATCH) ? 10.0 : 1.0;
          if (scale * magnitude(x[n] - x_cycle_start[n]) > change)
            change = scale * magnitude(x[n] - x_cycle_start[n]);
        end

        // Newton step of the reservoir toward the level where the clamp's
        // mean current feeds the bleed, the drain waveform held
        i_bleed = (vres - param[P_VCODE]) / param[P_R_BLEED];
        if (param[P_CLAMP] < 0.5)
          vres_step = 0.0;
        else
          vres_step = (clamp_sum / param[P_STEPS] - i_bleed)
                    / (slope_sum / param[P_STEPS] + 1.0 / param[P_R_BLEED]);
        if (vres_step >  0.1) vres_step =  0.1;
        if (vres_step < -0.1) vres_step = -0.1;
        settled = (change < param[P_TOLERANCE]) && (magnitude(vres_step) < param[P_TOLERANCE]);

        cycles = cycles + 1;
        if (settled) begin
          amplitude_v = 2.0 / param[P_STEPS] * $hypot(out_cos, out_sin);
          phase_deg   = ($atan2(-out_sin, out_cos) - $atan2(-clk_sin, clk_cos)) * 180.0 / PI;
          if (phase_deg >  180.0) phase_deg -= 360.0;
          if (phase_deg < -180.0) phase_deg += 360.0;
          pout_w      = amplitude_v * amplitude_v / (2.0 * param[P_R_LOAD]);
          psupply_w   = vpa * feed_sum / param[P_STEPS];
          vpeak_v     = drain_peak;
          vres_v      = vres;
          running    <= 1'b0;
          done       <= 1'b1;
          outcome    <= RUN_CONVERGED;
        end else if (cycles >= int'(param[P_CYCLES])) begin
          running    <= 1'b0;
          done       <= 1'b1;
          outcome    <= RUN_NOT_CONVERGED;
        end

        vres = vres + vres_step;
        new_cycle();
      end
    end
  end

endmodule
