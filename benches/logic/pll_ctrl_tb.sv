// pll_ctrl_tb: self-checking testbench of pll_ctrl, its loops closed through pll_plant
`timescale 1ns / 1ps

module pll_ctrl_tb;

  import pll_ctrl_pkg::*;

  // reset values and what follows from them, in reference cycles
  localparam int SETTLE_CYCLES      = 800;
  localparam int ACQUISITION_CYCLES = 448;
  localparam int COUNT_CYCLES       = 256;
  localparam int OFF_CYCLES         = 32;
  localparam int SEARCH_CYCLES      = OFF_CYCLES + SETTLE_CYCLES + 8 * (SETTLE_CYCLES + COUNT_CYCLES);
  localparam int COUNT_FLOOR        = 64;
  localparam int COUNT_MARGIN       = 4;
  localparam real F_TARGET          = 640e6;

  // a ramp across -40 to 125 C, slow against the loop (crossover near 1 MHz)
  localparam int FULL_RANGE_RAMP_CYCLES = 8000;

  logic       clk_ref = 1'b0;
  logic       rst_n;
  logic [3:0] reg_addr = ADDR_STATUS;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic       en, pfd_en, hold, locked, cal_done, cal_fail, clk_div, vlo, vhi;
  logic [2:0] band;

  pll_ctrl dut (
    .clk_ref, .rst_n, .clk_div, .vlo, .vhi, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .en, .pfd_en, .hold, .band, .locked, .cal_done, .cal_fail
  );

  pll_plant plant (.clk_ref, .en, .pfd_en, .hold, .band, .clk_div, .vlo, .vhi);

  always #25 clk_ref = !clk_ref;

  // events since the case began, seen at the ports (reg_addr rests on STATUS)
  int  searches, en_falls, lock_rises, lock_falls, track_entries, track_exits;
  int  vlo_cycles, vhi_cycles, band_changes_in_track;
  real t_track, t_track_exit, t_lock_rise, t_lock_fall;
  real vctrl_at_fall;
  bit  vlo_at_fall, vhi_at_fall;
  bit  searching_last;
  logic [2:0] band_last;

  task automatic clear_events();
    searches = 0;
    en_falls = 0;
    lock_rises = 0;
    lock_falls = 0;
    track_entries = 0;
    track_exits = 0;
    vlo_cycles = 0;
    vhi_cycles = 0;
    band_changes_in_track = 0;
    t_track = -1.0;
    t_track_exit = -1.0;
    t_lock_rise = -1.0;
    t_lock_fall = -1.0;
  endtask

  always @(posedge clk_ref) begin
    if (reg_addr == ADDR_STATUS && reg_rdata[3] === 1'b1 && !searching_last) searches++;
    if (reg_addr == ADDR_STATUS) searching_last = reg_rdata[3] === 1'b1;
    if (vlo === 1'b1) vlo_cycles++;
    if (vhi === 1'b1) vhi_cycles++;
    if (pfd_en === 1'b1 && band !== band_last) band_changes_in_track++;
    band_last = band;
  end

  always @(negedge en) en_falls++;
  always @(posedge locked) begin lock_rises++; t_lock_rise = $realtime; end
  always @(negedge locked) begin
    lock_falls++;
    t_lock_fall = $realtime;
    vctrl_at_fall = plant.vctrl;
    vlo_at_fall = vlo === 1'b1;
    vhi_at_fall = vhi === 1'b1;
  end
  always @(posedge pfd_en) begin track_entries++; t_track = $realtime; end
  always @(negedge pfd_en) begin track_exits++; t_track_exit = $realtime; end

  // register bus, driven away from the sampling edge
  task automatic write_register(logic [3:0] address, logic [7:0] data);
    @(negedge clk_ref);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge clk_ref);
    reg_we = 1'b0;
    reg_addr = ADDR_STATUS;
  endtask

  task automatic read_register(logic [3:0] address, output logic [7:0] data);
    @(negedge clk_ref);
    reg_addr = address;
    #1 data = reg_rdata;
    reg_addr = ADDR_STATUS;
  endtask

  // cases
  string case_name;
  real   t_release;
  int    failures = 0;
  int    misses = 0;
  int    cases = 0;

  // cases expected to miss, each with its reason; the ring, not the logic, is short there
  function automatic string listed_miss(string name);
    if (name == "warm_up_full_range_ss")
      return "ring short, band 7 at 580.5 MHz at Vmid at -40 C and hold_margin -48.9 mV at ss_hot_1v71 on the hold bench";
    if (name == "cool_down_full_range_ss")
      return "ring short, hold_margin -195.8 mV at ss_cold_1v71 on the hold bench";
    return "";
  endfunction

  task automatic begin_case(string name, int corner);
    case_name = name;
    rst_n = 1'b0;
    reg_we = 1'b0;
    reg_addr = ADDR_STATUS;
    #200;
    plant.corner = corner;
    plant.restart();
    clear_events();
    searching_last = 1'b0;
    band_last = band;
    #213 rst_n = 1'b1;
    t_release = $realtime;
  endtask

  task automatic end_case(bit pass, string detail);
    string reason;
    reason = listed_miss(case_name);
    cases++;
    if (reason == "") begin
      if (!pass) failures++;
      $display("case %s: %s (%s)", case_name, pass ? "pass" : "FAIL", detail);
    end else if (!pass) begin
      misses++;
      $display("case %s: miss (listed: %s; %s)", case_name, reason, detail);
    end else begin
      failures++;
      $display("case %s: FAIL (listed as a miss but passed, so the list must be updated; %s)", case_name, detail);
    end
  endtask

  function automatic real us();
    return $realtime * 1e-3;
  endfunction

  task automatic run_us(real time_us);
    #(time_us * 1e3);
  endtask

  task automatic wait_lock(int max_cycles, output bit seen);
    seen = 1'b0;
    for (int i = 0; i < max_cycles && !seen; i++) begin
      @(posedge clk_ref);
      seen = locked === 1'b1;
    end
  endtask

  // the first lock of a case, or the case ends failed with why
  task automatic first_lock(string why, output bit seen);
    wait_lock(2 * SEARCH_CYCLES, seen);
    if (!seen) end_case(1'b0, why);
  endtask

  task automatic wait_unlock(int max_cycles, output bit seen);
    seen = 1'b0;
    for (int i = 0; i < max_cycles && !seen; i++) begin
      @(posedge clk_ref);
      seen = locked !== 1'b1;
    end
  endtask

  task automatic wait_fail(int max_cycles, output bit seen);
    seen = 1'b0;
    for (int i = 0; i < max_cycles && !seen; i++) begin
      @(posedge clk_ref);
      seen = cal_fail === 1'b1;
    end
  endtask

  task automatic wait_searches(int count, int max_cycles, output bit seen);
    seen = 1'b0;
    for (int i = 0; i < max_cycles && !seen; i++) begin
      @(posedge clk_ref);
      seen = searches >= count;
    end
  endtask

  // the band the search must pick, by its rule, from the plant's own curves at vmid
  function automatic real search_hz(int b);
    real f;
    f = plant.band_hz(b, plant.vmid()) * plant.ring_scale;
    return f > plant.drop_above_hz ? 0.5 * f : f;
  endfunction

  function automatic real search_count(int b);
    return search_hz(b) / 32.0 * COUNT_CYCLES * 50e-9;
  endfunction

  // the ring's scale at which band b needs vctrl v for 640 MHz
  function automatic real scale_for(int b, real v);
    return F_TARGET / plant.band_hz(b, v);
  endfunction

  // vctrl where vmon asserts vhi or vlo
  function automatic real trip_v(string window_end);
    return (window_end == "vhi" ? plant.VMON_HIGH_SHARE : plant.VMON_LOW_SHARE) * plant.vdd();
  endfunction

  // -1: the search must fail; bands_ok marks the bands that a count off by one could give
  task automatic expected_band(output int expected, output logic [7:0] bands_ok);
    real count, previous;
    bands_ok = 8'd0;
    expected = -1;
    previous = -1.0;
    for (int b = 0; b < 8 && expected < 0; b++) begin
      count = search_count(b);
      if (previous >= COUNT_FLOOR && count <= previous + COUNT_MARGIN)
        break;
      if (count > 256.0) begin
        if (b == 0 || previous < COUNT_FLOOR) begin
          expected = b;
        end else if (256.0 - previous <= count - 256.0) begin
          expected = b - 1;
          if ((count - 256.0) - (256.0 - previous) < 3.0) bands_ok[b] = 1'b1;
        end else begin
          expected = b;
          if ((256.0 - previous) - (count - 256.0) < 3.0) bands_ok[b - 1] = 1'b1;
        end
        bands_ok[expected] = 1'b1;
      end
      previous = count;
    end
  endtask

  // a healthy lock: locked held, band by the rule, the plant's phase error small, vctrl inside vmon
  task automatic check_lock(input logic [7:0] bands_ok, input int hold_cycles, output bit pass,
                            output string detail);
    int div_start, ref_start, falls_start;
    pass = 1'b1;
    detail = "";
    if (locked !== 1'b1) begin
      pass = 1'b0;
      detail = "locked is 0";
      return;
    end
    if (!bands_ok[band]) begin
      pass = 1'b0;
      $sformat(detail, "band %0d, expected mask %b", band, bands_ok);
    end
    falls_start = lock_falls;
    repeat (hold_cycles / 2) @(posedge clk_ref);
    plant.phase_error_max = 0.0;
    div_start = plant.div_rises;
    ref_start = plant.ref_rises;
    repeat (hold_cycles / 2) @(posedge clk_ref);
    if (lock_falls != falls_start || locked !== 1'b1) begin
      pass = 1'b0;
      $sformat(detail, "%s locked fell in lock", detail);
    end
    if (plant.phase_error_max > 0.2e-9) begin
      pass = 1'b0;
      $sformat(detail, "%s phase error %.3f ns", detail, plant.phase_error_max * 1e9);
    end
    if (plant.div_rises - div_start - (plant.ref_rises - ref_start) > 1 ||
        plant.div_rises - div_start - (plant.ref_rises - ref_start) < -1) begin
      pass = 1'b0;
      $sformat(detail, "%s %0d div against %0d ref edges", detail, plant.div_rises - div_start,
               plant.ref_rises - ref_start);
    end
    if (vlo !== 1'b0 || vhi !== 1'b0) begin
      pass = 1'b0;
      $sformat(detail, "%s vctrl %.3f V at a window end", detail, plant.vctrl);
    end
    if (cal_fail !== 1'b0) begin
      pass = 1'b0;
      $sformat(detail, "%s cal_fail", detail);
    end
    if (pass)
      $sformat(detail, "band %0d, vctrl %.3f V, phase error at most %.2f ps over the last %0d cycles", band,
               plant.vctrl, plant.phase_error_max * 1e12, hold_cycles / 2);
  endtask

  // from reset with no register write
  task automatic case_reset_lock(int corner);
    logic [7:0] bands_ok;
    int expected;
    bit seen, pass;
    string detail;
    begin_case({"lock_after_reset_", plant.corner_name[corner]}, corner);
    expected_band(expected, bands_ok);
    wait_lock(2 * SEARCH_CYCLES, seen);
    if (!seen || expected < 0) begin
      end_case(1'b0, $sformatf("no lock by %.1f us, expected band %0d", us(), expected));
      return;
    end
    check_lock(bands_ok, 4000, pass, detail);
    pass = pass && cal_done === 1'b1 && searches == 1 && en_falls == 0;
    end_case(pass, $sformatf("%s; locked %.1f us after reset, %.1f us after the search, %0d search",
                             detail, (t_lock_rise - t_release) * 1e-3, (t_lock_rise - t_track) * 1e-3,
                             searches));
  endtask

  // register reset values, read and write, enable off and on
  task automatic case_registers();
    logic [7:0] value, status_locked;
    bit pass, seen;
    int searches_before, falls_before;
    string detail;
    logic [7:0] reset_values [0:15];
    pass = 1'b1;
    detail = "";
    begin_case("registers", 0);
    reset_values = '{8'h03, 8'h00, 8'h00, 8'h00, 8'h00, 8'd100, 8'h53, 8'h44,
                     8'h00, 8'h00, 8'h00, 8'h00, 8'h00, 8'h00, 8'h00, 8'h00};
    for (int a = 0; a < 16; a++) begin
      read_register(4'(a), value);
      if (value !== reset_values[a]) begin
        pass = 1'b0;
        $sformat(detail, "%s reg %0d reads %h after reset;", detail, a, value);
      end
    end
    for (int a = 5; a <= 7; a++) begin
      write_register(4'(a), 8'h5a + 8'(a));
      read_register(4'(a), value);
      if (value !== 8'h5a + 8'(a)) begin
        pass = 1'b0;
        $sformat(detail, "%s reg %0d reads %h after a write;", detail, a, value);
      end
      write_register(4'(a), reset_values[a]);
    end
    write_register(ADDR_BAND_SET, 8'hfd);
    read_register(ADDR_BAND_SET, value);
    if (value !== 8'h05) begin
      pass = 1'b0;
      $sformat(detail, "%s BAND_SET reads %h;", detail, value);
    end
    write_register(ADDR_BAND_SET, 8'h00);

    // enable off: en falls and stays low
    run_us(100.0);
    write_register(ADDR_CTRL, 8'h02);
    repeat (3) @(posedge clk_ref);
    if (en !== 1'b0) begin
      pass = 1'b0;
      $sformat(detail, "%s en still %b after enable = 0;", detail, en);
    end
    for (int i = 0; i < 4000; i++) begin
      @(posedge clk_ref);
      if (en !== 1'b0 && pass) begin
        pass = 1'b0;
        $sformat(detail, "%s en rose with enable = 0;", detail);
      end
    end
    write_register(ADDR_CTRL, 8'h03);
    wait_lock(2 * SEARCH_CYCLES, seen);
    if (!seen) begin
      pass = 1'b0;
      $sformat(detail, "%s no lock after enable = 1;", detail);
    end
    read_register(ADDR_STATUS, value);
    if (value !== {1'b0, band, 1'b0, 1'b0, 1'b1, 1'b1}) begin
      pass = 1'b0;
      $sformat(detail, "%s STATUS %h in lock;", detail, value);
    end
    read_register(ADDR_COUNT_HIGH, value);
    if (value[6:4] != band && value[6:4] != band + 3'd1) begin
      pass = 1'b0;
      $sformat(detail, "%s last count's band %0d with band %0d;", detail, value[6:4], band);
    end

    // in lock, writes to STATUS and to 8-15 change no register and start nothing
    read_register(ADDR_STATUS, status_locked);
    searches_before = searches;
    falls_before = en_falls;
    write_register(ADDR_STATUS, 8'hff);
    for (int a = 8; a < 16; a++) write_register(4'(a), 8'hff);
    for (int a = 0; a < 16; a++) begin
      read_register(4'(a), value);
      if (a != ADDR_COUNT_LOW && a != ADDR_COUNT_HIGH &&
          value !== (a == ADDR_STATUS ? status_locked : reset_values[a])) begin
        pass = 1'b0;
        $sformat(detail, "%s reg %0d reads %h after writes to STATUS and 8-15;", detail, a, value);
      end
    end
    run_us(100.0);
    if (searches != searches_before || en_falls != falls_before || locked !== 1'b1) begin
      pass = 1'b0;
      $sformat(detail, "%s %0d searches and %0d en falls after writes to STATUS and 8-15, locked %b;", detail,
               searches - searches_before, en_falls - falls_before, locked);
    end
    if (pass) detail = "reset values, read and write, enable off and on; in lock, 0xff to STATUS and 8-15 changed no register and started no search or en fall in 100 us";
    end_case(pass, detail);
  endtask

  // every band below 640 MHz; cal_fail sticks in TRACK until a register write
  task automatic case_unreachable(int corner);
    bit seen, pass;
    string detail;
    logic [2:0] failed_band;
    begin_case({"calibration_cannot_succeed_", plant.corner_name[corner]}, corner);
    plant.ring_scale = 0.5;
    wait_fail(3 * SEARCH_CYCLES, seen);
    if (!seen) begin
      end_case(1'b0, $sformatf("no cal_fail by %.1f us", us()));
      return;
    end
    repeat (4) @(posedge clk_ref);
    failed_band = band;
    pass = searches == 2 && en_falls == 1 && band == 3'd7 && pfd_en === 1'b1 && hold === 1'b0 &&
           en === 1'b1 && cal_done === 1'b0;
    detail = $sformatf("cal_fail %.1f us after reset, after %0d searches and %0d en cycle, band %0d",
                       us() - t_release * 1e-3, searches, en_falls, band);

    // nothing moves for 1 ms; without a sticky cal_fail a search would start 63 us into TRACK
    clear_events();
    run_us(1000.0);
    if (searches != 0 || en_falls != 0 || track_exits != 0 || band_changes_in_track != 0 ||
        band !== failed_band || cal_fail !== 1'b1 || locked !== 1'b0) begin
      pass = 1'b0;
      detail = $sformatf("%s; then %0d searches, %0d en falls, %0d exits from TRACK, band %0d, cal_fail %b",
                         detail, searches, en_falls, track_exits, band, cal_fail);
    end else begin
      detail = {detail, "; no search, en cycle or band change in the next 1 ms"};
    end

    // a register write releases it
    write_register(ADDR_SETTLE, 8'd100);
    wait_searches(1, 2000, seen);
    if (!seen || cal_fail !== 1'b0) begin
      pass = 1'b0;
      detail = {detail, "; a register write did not start a new search"};
    end else begin
      detail = {detail, "; a register write cleared cal_fail and searched again"};
    end
    end_case(pass, detail);
  endtask

  // no divider edge at all
  task automatic case_dead_oscillator();
    bit seen, pass;
    begin_case("dead_oscillator", 0);
    plant.ring_dead = 1;
    wait_fail(3 * SEARCH_CYCLES, seen);
    repeat (4) @(posedge clk_ref);
    pass = seen && searches == 2 && en_falls == 1 && pfd_en === 1'b1 && locked === 1'b0;
    end_case(pass, $sformatf("cal_fail %b %.1f us after reset, after %0d searches and %0d en cycle, band %0d",
                             cal_fail, us() - t_release * 1e-3, searches, en_falls, band));
  endtask

  // a bias that fails to start on the first en is restarted by the retry through OFF
  task automatic case_bias_retry();
    logic [7:0] bands_ok;
    int expected;
    bit seen, pass;
    string detail;
    begin_case("bias_start_retry", 0);
    plant.failed_starts = 1;
    expected_band(expected, bands_ok);
    wait_lock(3 * SEARCH_CYCLES, seen);
    if (!seen) begin
      end_case(1'b0, $sformatf("no lock by %.1f us", us()));
      return;
    end
    check_lock(bands_ok, 1000, pass, detail);
    pass = pass && searches == 2 && en_falls == 1 && cal_fail === 1'b0;
    end_case(pass, $sformatf("%s; %0d searches, %0d en cycle", detail, searches, en_falls));
  endtask

  // clk_div stops in TRACK
  task automatic case_divider_stops();
    bit seen, pass;
    real t_stop;
    int fall_cycles;
    begin_case("clk_div_stops_in_track", 0);
    first_lock("no lock before the divider stopped", seen);
    if (!seen) return;
    run_us(50.0);
    @(negedge clk_ref);
    t_stop = $realtime;
    plant.divider_stopped = 1;
    wait_unlock(100, seen);
    fall_cycles = int'(($realtime - t_stop) / 50.0);
    wait_fail(3 * SEARCH_CYCLES, pass);
    pass = pass && seen && fall_cycles <= 5 && searches == 3;
    end_case(pass, $sformatf("locked fell %0d cycles after the stop; cal_fail %b %.1f us after the stop, after %0d searches",
                             fall_cycles, cal_fail, ($realtime - t_stop) * 1e-3, searches));
  endtask

  // the ring's scale moves from from_scale to to_scale over seconds, starting now
  task automatic ramp_ring(real from_scale, real to_scale, real seconds);
    plant.advance();
    plant.scale_end = to_scale;
    plant.scale_rate = (to_scale - from_scale) / seconds;
  endtask

  // a drift of the ring walks the lock point to beyond_v past vmon's trip point at window_end
  // ("vhi" or "vlo"); past it lock is lost and a new search finds a band that holds, or, when no
  // band of the drifted ring is above 640 MHz at vmid, cal_fail rises after the retry with band 7
  // kept; short of it (beyond_v < 0) lock holds
  task automatic case_drift(string name, int corner, string window_end, real beyond_v, real ramp_us);
    logic [7:0] bands_ok;
    int first_band, expected;
    bit seen, pass, flag_at_fall;
    real v_at_fall, scale_end;
    string detail;
    begin_case(name, corner);
    first_lock("no first lock", seen);
    if (!seen) return;
    run_us(30.0);
    first_band = band;
    scale_end = scale_for(band, window_end == "vhi" ? trip_v("vhi") + beyond_v : trip_v("vlo") - beyond_v);
    ramp_ring(1.0, scale_end, ramp_us * 1e-6);
    if (beyond_v < 0.0) begin
      while (plant.scale_rate != 0.0) @(posedge clk_ref);
      run_us(30.0);
      check_lock(8'hff, 2000, pass, detail);
      pass = pass && lock_falls == 0 && searches == 1;
      end_case(pass, $sformatf("ring %+.1f %% over %.0f us, to %.0f mV inside %s: %0d loss of lock, %0d search; %s",
                               100.0 * (scale_end - 1.0), ramp_us, -beyond_v * 1e3, window_end, lock_falls,
                               searches, detail));
      return;
    end
    wait_unlock(int'(ramp_us * 40.0), seen);
    if (!seen) begin
      end_case(1'b0, $sformatf("locked held through the drift, vctrl %.3f V", plant.vctrl));
      return;
    end
    flag_at_fall = window_end == "vhi" ? vhi_at_fall : vlo_at_fall;
    v_at_fall = vctrl_at_fall;
    wait_searches(2, 2 * SETTLE_CYCLES, pass);
    while (plant.scale_rate != 0.0) @(posedge clk_ref);
    expected_band(expected, bands_ok);
    if (expected < 0) begin
      wait_fail(3 * SEARCH_CYCLES, seen);
      repeat (4) @(posedge clk_ref);
      pass = pass && seen && flag_at_fall && searches == 3 && band == 3'd7 && pfd_en === 1'b1;
      end_case(pass, $sformatf("ring %+.1f %% over %.0f us: lock lost at vctrl %.3f V with %s = %b; band %0d, then no band above 640 MHz at vmid: cal_fail %b after %0d searches, band %0d",
                               100.0 * (scale_end - 1.0), ramp_us, v_at_fall, window_end, flag_at_fall,
                               first_band, cal_fail, searches, band));
      return;
    end
    if (locked !== 1'b1) wait_lock(2 * SEARCH_CYCLES, seen);
    run_us(30.0);
    check_lock(8'hff, 2000, seen, detail);
    pass = pass && seen && flag_at_fall && band != first_band;
    end_case(pass, $sformatf("ring %+.1f %% over %.0f us: lock lost at vctrl %.3f V with %s = %b; band %0d, then %s; %0d searches",
                             100.0 * (scale_end - 1.0), ramp_us, v_at_fall, window_end, flag_at_fall,
                             first_band, detail, searches));
  endtask

  // the ring's drift over -40 to 125 C, the hold bench's drift_vmid_pct (make hold20 at 80a614b,
  // schematic, pump extracted): the band searched at one end, its f at Vmid at the other over its f at
  // the first, less 1. The plant scales every band and every vctrl by one factor, while the hold
  // bench measures the searched band at Vmid alone, and the cases inherit that approximation.
  localparam real SS_WARMING_PCT = 27.046;   // ss_hot_1v71, searched at -40 C
  localparam real SS_COOLING_PCT = -23.0033;  // ss_cold_1v71, searched at 125 C
  localparam real FF_WARMING_PCT = 5.00469;   // ff_hot_1v89, searched at -40 C
  localparam real FF_COOLING_PCT = -4.7777;   // ff_cold_1v89, searched at 125 C

  // one calibration with the ring at start_scale, then a ramp to end_scale: lock holds throughout,
  // with no second search
  task automatic case_full_range(string name, int corner, real start_scale, real end_scale);
    logic [7:0] bands_ok;
    int expected, first_band;
    bit seen, pass;
    real v_start;
    string detail;
    begin_case(name, corner);
    plant.ring_scale = start_scale;
    expected_band(expected, bands_ok);
    first_lock("no first lock", seen);
    if (!seen) return;
    run_us(30.0);
    first_band = band;
    v_start = plant.vctrl;
    ramp_ring(start_scale, end_scale, FULL_RANGE_RAMP_CYCLES * 50e-9);
    while (plant.scale_rate != 0.0) @(posedge clk_ref);
    run_us(30.0);
    check_lock(bands_ok, 2000, pass, detail);
    pass = pass && lock_falls == 0 && searches == 1;
    if (lock_falls > 0)
      detail = $sformatf("first loss of lock at vctrl %.3f V with vlo = %b, vhi = %b; %s", vctrl_at_fall,
                         vlo_at_fall, vhi_at_fall, detail);
    end_case(pass, $sformatf("ring %+.2f %% over %0d cycles from band %0d (by the search rule %0d) at vctrl %.3f V: %0d loss of lock, %0d search, cal_fail %b; %s",
                             100.0 * (end_scale / start_scale - 1.0), FULL_RANGE_RAMP_CYCLES, first_band, expected,
                             v_start, lock_falls, searches, cal_fail, detail));
  endtask

  // a loop railed before its first lock is left alone for the whole acquisition time; the ring
  // slows on entering TRACK so that the picked band stays 10 % short of 640 MHz at the rail, and
  // then no band reaches 640 MHz at vmid: band 7, kept with cal_fail, settles past vhi and is
  // never declared locked
  task automatic case_rail_before_lock();
    logic [7:0] bands_ok;
    int expected;
    bit seen, pass;
    real track_us;
    begin_case("rail_before_first_lock", 0);
    expected_band(expected, bands_ok);
    plant.scale_on_track = 0.9 * scale_for(expected, plant.vdd());
    wait_searches(1, SEARCH_CYCLES, seen);
    @(negedge pfd_en);
    #1 track_us = (t_track_exit - t_track) * 1e-3;
    wait_fail(2 * SEARCH_CYCLES, seen);
    run_us(100.0);
    pass = seen && vhi_cycles > 0 && lock_rises == 0 && searches == 3 && band == 3'd7 && vhi === 1'b1 &&
           pfd_en === 1'b1 && track_us >= ACQUISITION_CYCLES * 0.05 && track_us <= (ACQUISITION_CYCLES + 3) * 0.05;
    end_case(pass, $sformatf("TRACK left after %.2f us (acquisition %.1f us), then cal_fail %b after %0d searches, band %0d, vctrl %.3f V with vhi = %b 100 us on, rises of locked %0d",
                             track_us, ACQUISITION_CYCLES * 0.05, cal_fail, searches, band, plant.vctrl, vhi,
                             lock_rises));
  endtask

  // vmon's flag window_end ("vhi" or "vlo") stuck high 30 us after the first lock: lock falls, and
  // every later TRACK ends its acquisition time without lock, so the third of them sets cal_fail and
  // the logic stays in TRACK
  task automatic case_stuck_flag(int corner, string window_end);
    logic [7:0] bands_ok;
    int expected, stuck_band;
    bit seen, pass;
    real t_stuck;
    string detail;
    begin_case({window_end, "_stuck_", plant.corner_name[corner]}, corner);
    expected_band(expected, bands_ok);
    first_lock("no first lock", seen);
    if (!seen) return;
    run_us(30.0);
    @(negedge clk_ref);
    t_stuck = $realtime;
    if (window_end == "vhi") plant.vhi_stuck = 1;
    else                     plant.vlo_stuck = 1;

    // one loss of lock, then three TRACKs without lock
    wait_fail(3 * (SEARCH_CYCLES + ACQUISITION_CYCLES), seen);
    repeat (4) @(posedge clk_ref);
    stuck_band = band;
    pass = seen && searches == 4 && lock_rises == 1 && lock_falls == 1 && track_entries == 4 && en_falls == 0 &&
           bands_ok[band] && locked === 1'b0 && cal_done === 1'b0 && pfd_en === 1'b1 && hold === 1'b0;
    detail = $sformatf("cal_fail %b %.1f us after the flag stuck; searches %0d, rises of locked %0d, entries into TRACK %0d; band %0d",
                       cal_fail, ($realtime - t_stuck) * 1e-3, searches, lock_rises, track_entries, band);

    // nothing moves for 1 ms
    clear_events();
    run_us(1000.0);
    if (searches != 0 || en_falls != 0 || track_exits != 0 || lock_rises != 0 || band_changes_in_track != 0 ||
        band !== stuck_band || cal_fail !== 1'b1 || locked !== 1'b0) begin
      pass = 1'b0;
      detail = $sformatf("%s; then searches %0d, rises of locked %0d, exits from TRACK %0d, band %0d, cal_fail %b",
                         detail, searches, lock_rises, track_exits, band, cal_fail);
    end else begin
      detail = {detail, "; no search, rise of locked or exit from TRACK in the next 1 ms"};
    end

    // the flag released, a register write starts again and the loop locks
    plant.vhi_stuck = 0;
    plant.vlo_stuck = 0;
    write_register(ADDR_SETTLE, 8'd100);
    wait_lock(2 * SEARCH_CYCLES, seen);
    if (!seen || cal_fail !== 1'b0 || searches != 1) begin
      pass = 1'b0;
      detail = {detail, "; no lock after the flag was released and a register written"};
    end else begin
      detail = {detail, "; released, a register write searched once and locked"};
    end
    end_case(pass, detail);
  endtask

  // the first comparison a deep DN, the ring scaled so that the picked band locks 30 mV inside
  // vlo's release point: the pull-in takes vctrl below vlo whatever the filter, and acquisition
  // goes on to lock
  task automatic case_deep_first_dn();
    logic [7:0] bands_ok;
    int expected, landing_band;
    real landing_v;
    bit seen, pass;
    string detail;
    begin_case("deep_first_dn", 0);
    landing_v = plant.VMON_LOW_SHARE * plant.vdd() + plant.VMON_HYSTERESIS_V + 0.03;
    expected_band(landing_band, bands_ok);
    for (int i = 0; i < 3; i++) begin
      plant.ring_scale = F_TARGET / plant.band_hz(landing_band, landing_v);
      expected_band(landing_band, bands_ok);
    end
    expected_band(expected, bands_ok);
    plant.rephase_on_track = 1;
    first_lock("no lock", seen);
    if (!seen) return;
    check_lock(bands_ok, 1000, pass, detail);
    pass = pass && vlo_cycles > 0 && searches == 1 && track_exits == 0;
    end_case(pass, $sformatf("vlo high %0d cycles in acquisition; locked %.1f us into TRACK; %s",
                             vlo_cycles, (t_lock_rise - t_track) * 1e-3, detail));
  endtask

  // a steady frequency error with the loop open, vctrl still
  task automatic case_frequency_error(real error_pct);
    bit seen, pass;
    real t_open, bound_us;
    begin_case($sformatf("frequency_error_%.1f_pct", error_pct), 0);
    first_lock("no lock", seen);
    if (!seen) return;
    run_us(30.0);
    vlo_cycles = 0;
    vhi_cycles = 0;
    t_open = $realtime;
    plant.advance();
    plant.pump_open = 1;
    plant.fixed_hz = F_TARGET * (1.0 + error_pct / 100.0);
    bound_us = 2.0 / (error_pct / 100.0 * 20.0) + 1.0;
    wait_unlock(int'(bound_us * 20.0), seen);
    pass = seen && vlo_cycles == 0 && vhi_cycles == 0;
    end_case(pass, $sformatf("locked fell %.2f us after the error (bound %.1f us), vlo and vhi quiet",
                             ($realtime - t_open) * 1e-3, bound_us));
  endtask

  // one slipped cycle, loop open at exactly 640 MHz so that nothing else moves D
  task automatic case_single_slip();
    bit seen, pass;
    real t_slip;
    begin_case("single_slip", 0);
    first_lock("no lock", seen);
    if (!seen) return;
    run_us(30.0);
    plant.advance();
    plant.pump_open = 1;
    plant.fixed_hz = F_TARGET;
    // a quarter of a divider period later, away from the reference edge, the count reads cleanly
    plant.phase_left = plant.phase_left + 4.0;
    run_us(100.0);
    if (locked !== 1'b1 || lock_falls != 0) begin
      end_case(1'b0, "locked fell with the loop open and no slip");
      return;
    end
    plant.advance();
    plant.fixed_hz = F_TARGET * 1.05;
    t_slip = $realtime;
    run_us(1.0);
    plant.advance();
    plant.fixed_hz = F_TARGET;
    if (locked === 1'b1)
      wait_unlock(100, seen);
    else
      seen = 1'b1;
    if (seen)
      end_case(1'b1, $sformatf("locked held 100 us open, fell %.2f us after the slip began (1 us at +5 %%: one cycle of div)",
                               (t_lock_fall - t_slip) * 1e-3));
    else
      end_case(1'b0, "locked held after one slipped cycle");
  endtask

  // the slowest band above 640 MHz at vmid, at the plant's corner
  function automatic real first_band_above_hz();
    for (int b = 0; b < 8; b++)
      if (plant.band_hz(b, plant.vmid()) > F_TARGET)
        return plant.band_hz(b, plant.vmid());
    $fatal(1, "no band of the plant runs above 640 MHz at vmid");
  endfunction

  // the divider's first stage skips above drop_hz; at drop_hz 0 the skip point lies midway between
  // 640 MHz and the slowest band above it, so that it falls inside the search whatever the tables
  task automatic case_divider_drops(string name, int corner, real drop_hz, bit expect_lock);
    logic [7:0] bands_ok;
    int expected;
    bit seen, pass;
    string detail;
    begin_case(name, corner);
    plant.drop_above_hz = drop_hz > 0.0 ? drop_hz : 0.5 * (F_TARGET + first_band_above_hz());
    expected_band(expected, bands_ok);
    if (expect_lock) begin
      wait_lock(2 * SEARCH_CYCLES, seen);
      if (!seen) begin
        end_case(1'b0, "no lock");
        return;
      end
      check_lock(bands_ok, 1000, pass, detail);
      pass = pass && expected >= 0 && searches == 1;
      end_case(pass, $sformatf("skips above %.0f MHz: %s", plant.drop_above_hz * 1e-6, detail));
    end else begin
      wait_fail(3 * SEARCH_CYCLES, seen);
      repeat (4) @(posedge clk_ref);
      pass = seen && expected < 0 && cal_done === 1'b0 && searches == 2;
      end_case(pass, $sformatf("skips above %.0f MHz: count not above the band below, cal_fail %b after %0d searches, band %0d",
                               plant.drop_above_hz * 1e-6, cal_fail, searches, band));
    end
  endtask

  // rst_n asserted while the search counts
  task automatic case_reset_mid_search();
    logic [7:0] bands_ok, status;
    int expected;
    bit seen, pass, quiet;
    string detail;
    begin_case("rst_n_mid_search", 0);
    expected_band(expected, bands_ok);
    while (!(searches == 1 && band == 3'd1)) @(posedge clk_ref);
    run_us(3.0);
    #13 rst_n = 1'b0;
    #1 quiet = en === 1'b0 && hold === 1'b1 && pfd_en === 1'b0 && band === 3'd0 &&
               locked === 1'b0 && cal_done === 1'b0 && cal_fail === 1'b0;
    status = reg_rdata;
    run_us(3.0);
    rst_n = 1'b1;
    first_lock("no lock after the reset", seen);
    if (!seen) return;
    check_lock(bands_ok, 1000, pass, detail);
    pass = pass && quiet && status === 8'h00 && searches == 2;
    end_case(pass, $sformatf("outputs at reset values 1 ns after rst_n fell (%b); %s after %0d searches",
                             quiet, detail, searches));
  endtask

  // force_band: no search; a band that can't reach 640 MHz is kept, never searched away, and the
  // third acquisition time without lock sets cal_fail
  task automatic case_force_band();
    logic [7:0] bands_ok;
    int expected;
    bit seen, pass;
    string detail;
    begin_case("force_band", 0);
    expected_band(expected, bands_ok);
    run_us(1.0);
    write_register(ADDR_BAND_SET, 8'(expected));
    write_register(ADDR_CTRL, 8'h07);
    first_lock("no lock in the forced band", seen);
    if (!seen) return;
    check_lock(bands_ok, 1000, pass, detail);
    pass = pass && searches == 0;
    // band 7 slowed so that it stays 10 % short of 640 MHz at the rail
    plant.advance();
    plant.ring_scale = 0.9 * scale_for(7, plant.vdd());
    write_register(ADDR_BAND_SET, 8'd7);
    clear_events();
    run_us(1000.0);
    pass = pass && searches == 0 && lock_rises == 0 && band == 3'd7 && track_entries == 3 && cal_fail === 1'b1 &&
           pfd_en === 1'b1;
    end_case(pass, $sformatf("%s; band 7 forced: %0d searches, %0d entries into TRACK in 1 ms, locked %b, cal_fail %b",
                             detail, searches, track_entries, locked, cal_fail));
  endtask

  // auto_recal = 0: loss of lock leaves the band alone and the detector locks again
  task automatic case_no_auto_recal();
    bit seen, pass;
    int first_band;
    begin_case("auto_recal_off", 0);
    run_us(1.0);
    write_register(ADDR_CTRL, 8'h01);
    first_lock("no lock", seen);
    if (!seen) return;
    run_us(30.0);
    first_band = band;
    ramp_ring(1.0, scale_for(band, trip_v("vhi") + 0.03), 100e-6);
    wait_unlock(4000, seen);
    pass = seen;
    run_us(100.0);
    ramp_ring(plant.ring_scale, 1.0, 100e-6);
    wait_lock(4000, seen);
    pass = pass && seen && searches == 1 && band == first_band && lock_falls == 1;
    end_case(pass, $sformatf("lost at vctrl window end, stayed in band %0d, locked again %b, %0d search",
                             band, locked, searches));
  endtask

  // +only=NAME runs one case
  string only = "";

  function automatic bit wanted(string name);
    return only == "" || only == name;
  endfunction

  initial begin
    void'($value$plusargs("only=%s", only));
    if (wanted("registers")) case_registers();
    if (wanted("lock_after_reset_tt")) case_reset_lock(0);
    if (wanted("lock_after_reset_ss")) case_reset_lock(1);
    if (wanted("lock_after_reset_ff")) case_reset_lock(2);
    if (wanted("calibration_cannot_succeed_tt")) case_unreachable(0);
    if (wanted("calibration_cannot_succeed_ss")) case_unreachable(1);
    if (wanted("dead_oscillator")) case_dead_oscillator();
    if (wanted("bias_start_retry")) case_bias_retry();
    if (wanted("clk_div_stops_in_track")) case_divider_stops();
    if (wanted("recalibration_from_vhi")) case_drift("recalibration_from_vhi", 0, "vhi", 0.03, 100.0);
    if (wanted("recalibration_from_vlo")) case_drift("recalibration_from_vlo", 0, "vlo", 0.03, 100.0);
    if (wanted("warm_up_ss")) case_drift("warm_up_ss", 1, "vhi", 0.03, 600.0);
    if (wanted("cool_down_ss")) case_drift("cool_down_ss", 1, "vlo", 0.03, 600.0);
    if (wanted("warm_up_ff")) case_drift("warm_up_ff", 2, "vhi", -0.03, 600.0);
    if (wanted("warm_up_full_range_ss"))
      case_full_range("warm_up_full_range_ss", 1, 1.0 / (1.0 + SS_WARMING_PCT / 100.0), 1.0);
    if (wanted("cool_down_full_range_ss"))
      case_full_range("cool_down_full_range_ss", 1, 1.0, 1.0 + SS_COOLING_PCT / 100.0);
    if (wanted("warm_up_full_range_ff"))
      case_full_range("warm_up_full_range_ff", 2, 1.0, 1.0 + FF_WARMING_PCT / 100.0);
    if (wanted("cool_down_full_range_ff"))
      case_full_range("cool_down_full_range_ff", 2, 1.0 / (1.0 + FF_COOLING_PCT / 100.0), 1.0);
    if (wanted("rail_before_first_lock")) case_rail_before_lock();
    if (wanted("deep_first_dn")) case_deep_first_dn();
    if (wanted("vhi_stuck_tt")) case_stuck_flag(0, "vhi");
    if (wanted("vlo_stuck_tt")) case_stuck_flag(0, "vlo");
    if (wanted("vhi_stuck_ss")) case_stuck_flag(1, "vhi");
    if (wanted("vlo_stuck_ss")) case_stuck_flag(1, "vlo");
    if (wanted("vhi_stuck_ff")) case_stuck_flag(2, "vhi");
    if (wanted("vlo_stuck_ff")) case_stuck_flag(2, "vlo");
    if (wanted("frequency_error_0.5_pct")) case_frequency_error(0.5);
    if (wanted("frequency_error_2.0_pct")) case_frequency_error(2.0);
    if (wanted("frequency_error_5.0_pct")) case_frequency_error(5.0);
    if (wanted("single_slip")) case_single_slip();
    if (wanted("divider_skips_above_search_ff")) case_divider_drops("divider_skips_above_search_ff", 2, 1.1e9, 1'b1);
    if (wanted("divider_skips_in_search")) case_divider_drops("divider_skips_in_search", 0, 0.0, 1'b0);
    if (wanted("rst_n_mid_search")) case_reset_mid_search();
    if (wanted("force_band")) case_force_band();
    if (wanted("auto_recal_off")) case_no_auto_recal();
    $display("failures = %0d", failures);
    $display("misses = %0d", misses);
    $display("cases = %0d", cases);
    $finish;
  end

  initial begin
    #500ms;
    $fatal(1, "testbench did not finish in 500 ms of simulated time (case %s)", case_name);
  end

endmodule
