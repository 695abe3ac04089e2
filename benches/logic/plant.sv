// pll_plant: the PLL's analog blocks in reals, the plant that pll_ctrl_tb closes its loops through
`timescale 1ns / 1ps

module pll_plant (
  input  logic       clk_ref,
  input  logic       en,
  input  logic       pfd_en,
  input  logic       hold,
  input  logic [2:0] band,
  output logic       clk_div,
  output logic       vlo,
  output logic       vhi
);

  `include "bands.svh"

  // set by the testbench
  int  corner;
  real ring_scale;
  real scale_rate;
  real scale_end;
  real fixed_hz;
  bit  pump_open;
  bit  ring_dead;
  int  failed_starts;
  real drop_above_hz;
  bit  divider_stopped;
  bit  rephase_on_track;
  real scale_on_track;
  bit  vlo_stuck;
  bit  vhi_stuck;

  // state
  real vctrl, vzero, phase_left, t_last, t_running;
  bit  up, dn, running, start_failed;
  bit  en_now, pfd_now, hold_now;
  int  band_now;
  bit  below_low, above_high;

  // the corner's and the band's constants, set by restart() and on a change of band, so that the
  // step reads no table
  real vdd_now, vmid_now, pump_slope_now, pump_threshold_now, pump_floor;
  real vlo_set, vlo_clear, vhi_set, vhi_clear;
  real low_now, high_now, band_low_now, band_high_now, slope_now, curve_now, slope_below, slope_above;

  // the filter's constants: C1 + C2 and the time constant of vctrl - vzero; with vhold in shunt,
  // the state matrix A and its eigenvalues l1, l2
  localparam real TOTAL_C  = LOOP_C1 + LOOP_C2;
  localparam real TAU_C    = LOOP_R * LOOP_C1 * LOOP_C2 / TOTAL_C;
  localparam real C1_SHARE = LOOP_C1 / TOTAL_C;
  localparam real G_R      = 1.0 / LOOP_R;
  localparam real G_HOLD   = (LOOP_C1 + LOOP_C2) / HOLD_TAU_S;
  localparam real A11      = -(G_R + G_HOLD) / LOOP_C2;
  localparam real A12      = G_R / LOOP_C2;
  localparam real A21      = G_R / LOOP_C1;
  localparam real A22      = -G_R / LOOP_C1;
  localparam real TRACE    = A11 + A22;
  localparam real ROOT     = $sqrt(TRACE * TRACE / 4.0 - (A11 * A22 - A12 * A21));
  localparam real L1       = TRACE / 2.0 + ROOT;
  localparam real L2       = TRACE / 2.0 - ROOT;

  // observations
  real t_ref_rise, phase_error, phase_error_max;
  int  ref_rises, div_rises;

  event pfd_reset;

  assign #(VMON_DELAY_S * 1e9) vlo = below_low || vlo_stuck;
  assign #(VMON_DELAY_S * 1e9) vhi = above_high || vhi_stuck;

  function automatic real vdd();
    return corner_vdd[corner];
  endfunction

  function automatic real vmid();
    return VMID_SHARE * vdd();
  endfunction

  // f(band, vctrl): quadratic inside the window, straight beyond it
  function automatic real band_hz(int b, real v);
    real low, high, slope, curve, x;
    low   = window_low_v[corner];
    high  = window_high_v[corner];
    slope = (band_high_hz[corner][b] - band_low_hz[corner][b]) / (high - low);
    curve = band_curve[corner][b];
    x = v < 0.0 ? 0.0 : (v > vdd() ? vdd() : v);
    if (x < low)
      return band_low_hz[corner][b] + (slope - curve * (high - low)) * (x - low);
    else if (x > high)
      return band_high_hz[corner][b] + (slope + curve * (high - low)) * (x - high);
    else
      return band_low_hz[corner][b] + slope * (x - low) + curve * (x - low) * (x - high);
  endfunction

  // ring cycles that reach the divider's count, band_hz of the present band times scale; the
  // divider's first stage skips above drop_above_hz
  function real counted_hz(real v, real scale);
    real f, x;
    if (!running) begin
      f = 0.0;
    end else if (fixed_hz > 0.0) begin
      f = fixed_hz;
    end else begin
      x = v < 0.0 ? 0.0 : (v > vdd_now ? vdd_now : v);
      if (x < low_now)
        f = band_low_now + slope_below * (x - low_now);
      else if (x > high_now)
        f = band_high_now + slope_above * (x - high_now);
      else
        f = band_low_now + slope_now * (x - low_now) + curve_now * (x - low_now) * (x - high_now);
      f = f * scale;
      f = f > 0.0 ? f : 0.0;
    end
    return f > drop_above_hz ? 0.5 * f : f;
  endfunction

  task take_band();
    low_now = window_low_v[corner];
    high_now = window_high_v[corner];
    band_low_now = band_low_hz[corner][band_now];
    band_high_now = band_high_hz[corner][band_now];
    slope_now = (band_high_now - band_low_now) / (high_now - low_now);
    curve_now = band_curve[corner][band_now];
    slope_below = slope_now - curve_now * (high_now - low_now);
    slope_above = slope_now + curve_now * (high_now - low_now);
  endtask

  // Icp follows vco_vi's control current: a straight line in vctrl at each corner
  function automatic real pump_a(real v);
    real current;
    current = pump_slope[corner] * (v - pump_threshold_v[corner]);
    return current > 0.0 ? current : 0.0;
  endfunction

  // the pump's current fades to 0 over the last 0.1 V before PUMP_HEADROOM_V from either rail
  function real pump_current();
    real current, room;
    current = 0.0;
    if (pfd_now && !pump_open) begin
      current = pump_slope_now * (vctrl - pump_threshold_now);
      current = (current > 0.0 ? current : 0.0) * (real'(up) - real'(dn));
    end
    room = (current > 0.0 ? vdd_now - vctrl : vctrl) - PUMP_HEADROOM_V;
    if (room < 0.1)
      current = room > 0.0 ? current * room / 0.1 : 0.0;
    return current;
  endfunction

  // from t_last to now: the filter's exact update with the pump's current held, the drift, then
  // the ring's phase from vctrl's mean, and vmon
  task integrate();
    real now, dt, current, mean_v, mean_scale;
    real e1, e2, x1, x2, target, i1, i2, charge, diff, diff_end, decay;
    now = $realtime * 1e-9;
    dt = now - t_last;
    if (dt > 0.0) begin
      current = pump_current();
      if (hold_now) begin
        // vhold's switch in shunt: both nodes relax to vmid, plus the pump's drop across it
        target = vmid_now + current / G_HOLD;
        e1 = $exp(L1 * dt);
        e2 = $exp(L2 * dt);
        i1 = (e1 - 1.0) / (L1 * dt);
        i2 = (e2 - 1.0) / (L2 * dt);
        x1 = vctrl - target;
        x2 = vzero - target;
        mean_v = target + (i1 * ((A11 - L2) * x1 + A12 * x2) - i2 * ((A11 - L1) * x1 + A12 * x2)) / (L1 - L2);
        vctrl = target + (e1 * ((A11 - L2) * x1 + A12 * x2) - e2 * ((A11 - L1) * x1 + A12 * x2)) / (L1 - L2);
        vzero = target + (e1 * (A21 * x1 + (A22 - L2) * x2) - e2 * (A21 * x1 + (A22 - L1) * x2)) / (L1 - L2);
      end else begin
        // charge on C1 + C2 grows with the current; vctrl - vzero relaxes with R C1 C2 / (C1 + C2)
        charge = LOOP_C1 * vzero + LOOP_C2 * vctrl;
        diff_end = current * LOOP_R * LOOP_C1 / TOTAL_C;
        decay = $exp(-dt / TAU_C);
        mean_v = (charge + 0.5 * current * dt) / TOTAL_C
               + C1_SHARE * (diff_end + (vctrl - vzero - diff_end) * TAU_C / dt * (1.0 - decay));
        charge = charge + current * dt;
        diff = diff_end + (vctrl - vzero - diff_end) * decay;
        vctrl = (charge + LOOP_C1 * diff) / TOTAL_C;
        vzero = (charge - LOOP_C2 * diff) / TOTAL_C;
      end
      if (vctrl > vdd_now) vctrl = vdd_now;
      if (vctrl < 0.0) vctrl = 0.0;
      if (vzero > vdd_now) vzero = vdd_now;
      if (vzero < 0.0) vzero = 0.0;

      mean_scale = ring_scale;
      if (scale_rate != 0.0) begin
        ring_scale = ring_scale + scale_rate * dt;
        if ((scale_rate > 0.0) == (ring_scale > scale_end)) begin
          ring_scale = scale_end;
          scale_rate = 0.0;
        end
        mean_scale = 0.5 * (mean_scale + ring_scale);
      end
      phase_left = phase_left - counted_hz(mean_v, mean_scale) * dt;
      if (en_now && !running && !ring_dead && !start_failed && now >= t_running)
        running = 1;
      t_last = now;

      if (vctrl < vlo_set) below_low = 1;
      else if (vctrl > vlo_clear) below_low = 0;
      if (vctrl > vhi_set) above_high = 1;
      else if (vctrl < vhi_clear) above_high = 0;
    end
  endtask

  // the same, for a change made from outside the step, which must end the step early
  task advance();
    integrate();
    disable divider.step_wait;
  endtask

  task automatic restart();
    vdd_now = vdd();
    vmid_now = vmid();
    pump_slope_now = pump_slope[corner];
    pump_threshold_now = pump_threshold_v[corner];
    pump_floor = 0.01 * pump_a(vmid());
    vlo_set = VMON_LOW_SHARE * vdd();
    vlo_clear = VMON_LOW_SHARE * vdd() + VMON_HYSTERESIS_V;
    vhi_set = VMON_HIGH_SHARE * vdd();
    vhi_clear = VMON_HIGH_SHARE * vdd() - VMON_HYSTERESIS_V;
    take_band();
    vctrl = vmid();
    vzero = vmid();
    phase_left = 16.0;
    t_last = $realtime * 1e-9;
    running = 0;
    start_failed = 0;
    up = 0;
    dn = 0;
    clk_div = 0;
    below_low = 0;
    above_high = 0;
    ring_scale = 1.0;
    scale_rate = 0.0;
    scale_end = 1.0;
    fixed_hz = 0.0;
    pump_open = 0;
    ring_dead = 0;
    failed_starts = 0;
    drop_above_hz = 1e12;
    divider_stopped = 0;
    rephase_on_track = 0;
    scale_on_track = 0.0;
    vlo_stuck = 0;
    vhi_stuck = 0;
    phase_error = 0.0;
    phase_error_max = 0.0;
    ref_rises = 0;
    div_rises = 0;
  endtask

  initial begin
    load_bands();
    corner = 0;
    en_now = 0;
    pfd_now = 0;
    hold_now = 1;
    band_now = 0;
    t_ref_rise = 0.0;
    restart();
  end

  // control inputs take effect after the interval that ran under the old ones
  always @(en, pfd_en, hold, band) begin
    advance();
    if (en === 1'b1 && !en_now) begin
      t_running = t_last + START_DELAY_S;
      start_failed = failed_starts > 0;
      if (start_failed)
        failed_starts = failed_starts - 1;
    end
    if (en !== 1'b1)
      running = 0;
    if (pfd_en === 1'b1 && !pfd_now && scale_on_track > 0.0) begin
      ring_scale = scale_on_track;
      scale_on_track = 0.0;
    end
    if (pfd_en === 1'b1 && !pfd_now && rephase_on_track && running) begin
      clk_div = 0;
      phase_left = 5e-9 * counted_hz(vctrl, ring_scale);
    end
    if (pfd_en !== 1'b1) begin
      up = 0;
      dn = 0;
    end
    en_now = en === 1'b1;
    pfd_now = pfd_en === 1'b1;
    hold_now = hold !== 1'b0;
    if (band_now != ($isunknown(band) ? 0 : int'(band))) begin
      band_now = $isunknown(band) ? 0 : int'(band);
      take_band();
    end
  end

  // ring and /32 divider: step to the next divider edge, in short steps while the pump drives
  // or vctrl moves fast, so that f(vctrl) stays close to straight over a step; every other
  // update of the plant ends the step early (advance), because it may move the next edge
  initial begin : divider
    real rate, step, current, error;
    #0;
    forever begin
      rate = counted_hz(vctrl, ring_scale);
      current = pump_current();
      if (current > pump_floor || current < -pump_floor)
        step = PUMP_STEP_S;
      else if (vctrl - vzero > 0.01 || vzero - vctrl > 0.01)
        step = MOVING_STEP_S;
      else
        step = IDLE_STEP_S;
      if (rate > 0.0 && phase_left / rate < step)
        step = phase_left / rate;
      if (step < 1e-12)
        step = 1e-12;
      begin : step_wait
        #(step * 1e9);
      end
      integrate();
      if (phase_left <= 0.5e-12 * rate) begin
        phase_left = phase_left + 16.0;
        if (!divider_stopped) begin
          clk_div = !clk_div;

          // the detector's divider input, taken here so that the next step already sees dn
          if (clk_div) begin
            div_rises = div_rises + 1;
            error = t_last - t_ref_rise;
            if (error > 0.5 * REF_PERIOD_S) error = error - REF_PERIOD_S;
            phase_error = error;
            if (error < 0.0) error = -error;
            if (error > phase_error_max) phase_error_max = error;
            if (pfd_now) begin
              dn = 1;
              if (up) -> pfd_reset;
            end
          end
        end
      end
    end
  end

  // tri-state PFD with a reset delay
  // with the detector off a reference edge moves nothing in the loop, so the plant is brought up
  // to date there only while the ring waits to start, because its start is taken at an update
  always @(posedge clk_ref) begin
    if (pfd_now || !running) advance();
    t_ref_rise = $realtime * 1e-9;
    ref_rises = ref_rises + 1;
    if (pfd_now) begin
      up = 1;
      if (dn) -> pfd_reset;
    end
  end

  always @(pfd_reset) begin
    #(PFD_RESET_S * 1e9);
    advance();
    up = 0;
    dn = 0;
  end

endmodule
