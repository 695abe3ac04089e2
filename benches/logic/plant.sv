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

  // observations
  real t_ref_rise, phase_error, phase_error_max;
  int  ref_rises, div_rises;

  event pfd_reset, wake;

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

  function automatic real ring_hz(real v, real scale);
    real f;
    if (!running)
      return 0.0;
    if (fixed_hz > 0.0)
      return fixed_hz;
    f = band_hz(band_now, v) * scale;
    return f > 0.0 ? f : 0.0;
  endfunction

  // ring cycles that reach the divider's count: its first stage skips above drop_above_hz
  function automatic real counted_hz(real v, real scale);
    real f;
    f = ring_hz(v, scale);
    return f > drop_above_hz ? 0.5 * f : f;
  endfunction

  // Icp follows vco_vi's control current: a straight line in vctrl at each corner
  function automatic real pump_a(real v);
    real current;
    current = pump_slope[corner] * (v - pump_threshold_v[corner]);
    return current > 0.0 ? current : 0.0;
  endfunction

  // the pump's current fades to 0 over the last 0.1 V before PUMP_HEADROOM_V from either rail
  function automatic real pump_current();
    real current, room;
    current = (pfd_now && !pump_open) ? pump_a(vctrl) * (real'(up) - real'(dn)) : 0.0;
    room = (current > 0.0 ? vdd() - vctrl : vctrl) - PUMP_HEADROOM_V;
    if (room < 0.1)
      current = room > 0.0 ? current * room / 0.1 : 0.0;
    return current;
  endfunction

  // exact update of the filter over dt with a constant pump current; mean_v is vctrl's mean
  task automatic filter_step(real dt, real current, output real mean_v);
    real g, gh, a11, a12, a21, a22, trace, det, root, l1, l2, e1, e2, x1, x2, target;
    real i1, i2, total, tau, charge, diff, diff_end, decay;
    g = 1.0 / LOOP_R;
    if (hold_now) begin
      // vhold's switch in shunt: both nodes relax to vmid, plus the pump's drop across it
      gh = (LOOP_C1 + LOOP_C2) / HOLD_TAU_S;
      target = vmid() + current / gh;
      a11 = -(g + gh) / LOOP_C2;
      a12 = g / LOOP_C2;
      a21 = g / LOOP_C1;
      a22 = -g / LOOP_C1;
      trace = a11 + a22;
      det = a11 * a22 - a12 * a21;
      root = $sqrt(trace * trace / 4.0 - det);
      l1 = trace / 2.0 + root;
      l2 = trace / 2.0 - root;
      e1 = $exp(l1 * dt);
      e2 = $exp(l2 * dt);
      i1 = (e1 - 1.0) / (l1 * dt);
      i2 = (e2 - 1.0) / (l2 * dt);
      x1 = vctrl - target;
      x2 = vzero - target;
      mean_v = target + (i1 * ((a11 - l2) * x1 + a12 * x2) - i2 * ((a11 - l1) * x1 + a12 * x2)) / (l1 - l2);
      vctrl = target + (e1 * ((a11 - l2) * x1 + a12 * x2) - e2 * ((a11 - l1) * x1 + a12 * x2)) / (l1 - l2);
      vzero = target + (e1 * (a21 * x1 + (a22 - l2) * x2) - e2 * (a21 * x1 + (a22 - l1) * x2)) / (l1 - l2);
    end else begin
      // charge on C1 + C2 grows with the current; vctrl - vzero relaxes with R C1 C2 / (C1 + C2)
      total = LOOP_C1 + LOOP_C2;
      tau = LOOP_R * LOOP_C1 * LOOP_C2 / total;
      charge = LOOP_C1 * vzero + LOOP_C2 * vctrl;
      diff_end = current * LOOP_R * LOOP_C1 / total;
      decay = $exp(-dt / tau);
      mean_v = (charge + 0.5 * current * dt) / total
             + LOOP_C1 / total * (diff_end + (vctrl - vzero - diff_end) * tau / dt * (1.0 - decay));
      charge = charge + current * dt;
      diff = diff_end + (vctrl - vzero - diff_end) * decay;
      vctrl = (charge + LOOP_C1 * diff) / total;
      vzero = (charge - LOOP_C2 * diff) / total;
    end
    if (vctrl > vdd()) vctrl = vdd();
    if (vctrl < 0.0) vctrl = 0.0;
    if (vzero > vdd()) vzero = vdd();
    if (vzero < 0.0) vzero = 0.0;
  endtask

  // from t_last to now: filter, drift, then the ring's phase from vctrl's mean
  task automatic advance();
    real now, dt, current, mean_v, mean_scale;
    now = $realtime * 1e-9;
    dt = now - t_last;
    if (dt > 0.0) begin
      current = pump_current();
      filter_step(dt, current, mean_v);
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
    end
    -> wake;

    // vmon
    if (vctrl < VMON_LOW_SHARE * vdd()) below_low = 1;
    else if (vctrl > VMON_LOW_SHARE * vdd() + VMON_HYSTERESIS_V) below_low = 0;
    if (vctrl > VMON_HIGH_SHARE * vdd()) above_high = 1;
    else if (vctrl < VMON_HIGH_SHARE * vdd() - VMON_HYSTERESIS_V) above_high = 0;
  endtask

  task automatic restart();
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
    band_now = $isunknown(band) ? 0 : int'(band);
  end

  // ring and /32 divider: step to the next divider edge, in short steps while the pump drives
  // or vctrl moves fast, so that f(vctrl) stays close to straight over a step; every other
  // update of the plant wakes the step early, because it may move the next edge
  initial begin
    real rate, step;
    #0;
    forever begin
      rate = counted_hz(vctrl, ring_scale);
      if (pump_current() > 0.01 * pump_a(vmid()) || pump_current() < -0.01 * pump_a(vmid()))
        step = PUMP_STEP_S;
      else if (vctrl - vzero > 0.01 || vzero - vctrl > 0.01)
        step = MOVING_STEP_S;
      else
        step = IDLE_STEP_S;
      if (rate > 0.0 && phase_left / rate < step)
        step = phase_left / rate;
      if (step < 1e-12)
        step = 1e-12;
      fork
        #(step * 1e9);
        @(wake);
      join_any
      disable fork;
      advance();
      if (phase_left <= 0.5e-12 * rate) begin
        phase_left = phase_left + 16.0;
        if (!divider_stopped)
          clk_div = !clk_div;
      end
    end
  end

  // tri-state PFD with a reset delay
  always @(posedge clk_ref) begin
    advance();
    t_ref_rise = t_last;
    ref_rises = ref_rises + 1;
    if (pfd_now) begin
      up = 1;
      if (dn) -> pfd_reset;
    end
  end

  always @(posedge clk_div) begin
    real error;
    advance();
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

  always @(pfd_reset) begin
    #(PFD_RESET_S * 1e9);
    advance();
    up = 0;
    dn = 0;
  end

endmodule
