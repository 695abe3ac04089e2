// pll_ctrl: bias sequencer, band search, lock detector and registers of the PLL, clocked by clk_ref
module pll_ctrl (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       clk_div,
  input  logic       vlo,
  input  logic       vhi,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic       en,
  output logic       pfd_en,
  output logic       hold,
  output logic [2:0] band,
  output logic       locked,
  output logic       cal_done,
  output logic       cal_fail
);

  import pll_ctrl_pkg::*;

  localparam logic [10:0] OFF_CYCLES   = 11'd32;
  localparam logic [10:0] COUNT_CYCLES = 11'd256;
  localparam logic [9:0]  TARGET       = 10'd256;

  typedef enum logic [1:0] {OFF, BIAS, SEARCH, TRACK} state_t;

  function automatic logic [3:0] gray_to_binary(input logic [3:0] gray);
    logic [3:0] binary;
    binary[3] = gray[3];
    for (int i = 2; i >= 0; i--) binary[i] = binary[i + 1] ^ gray[i];
    return binary;
  endfunction

  function automatic logic [3:0] gray_increment(input logic [3:0] gray);
    logic [3:0] binary;
    binary = gray_to_binary(gray) + 4'd1;
    return binary ^ (binary >> 1);
  endfunction

  // reset release
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // divided clock domain: one gray counter on each edge, nothing else
  // both take rst_n directly so that no clk_div edge is ever waited for; their release needs no
  // synchroniser because at the first edge only bit 0 differs from its reset value
  logic [3:0] gray_rise, gray_fall;

  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n) gray_rise <= 4'd0;
    else        gray_rise <= gray_increment(gray_rise);

  always_ff @(negedge clk_div or negedge rst_n)
    if (!rst_n) gray_fall <= 4'd0;
    else        gray_fall <= gray_increment(gray_fall);

  // synchronisers
  logic [3:0] rise_meta, rise_sync, fall_meta, fall_sync;
  logic [1:0] vlo_sync, vhi_sync;

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      rise_meta <= 4'd0;
      rise_sync <= 4'd0;
      fall_meta <= 4'd0;
      fall_sync <= 4'd0;
      vlo_sync  <= 2'b00;
      vhi_sync  <= 2'b00;
    end else begin
      rise_meta <= gray_rise;
      rise_sync <= rise_meta;
      fall_meta <= gray_fall;
      fall_sync <= fall_meta;
      vlo_sync  <= {vlo_sync[0], vlo};
      vhi_sync  <= {vhi_sync[0], vhi};
    end

  // divider edges since the previous reference cycle
  logic [3:0] rise_last, fall_last, rise_delta, fall_delta;
  logic [4:0] edge_delta;

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      rise_last <= 4'd0;
      fall_last <= 4'd0;
    end else begin
      rise_last <= gray_to_binary(rise_sync);
      fall_last <= gray_to_binary(fall_sync);
    end

  assign rise_delta = gray_to_binary(rise_sync) - rise_last;
  assign fall_delta = gray_to_binary(fall_sync) - fall_last;
  assign edge_delta = {1'b0, rise_delta} + {1'b0, fall_delta};

  // registers
  logic       enable, auto_recal, force_band;
  logic [2:0] band_set;
  logic [7:0] settle, lock_config, cal_tolerance;
  logic [9:0] last_count;
  logic [2:0] last_band;
  logic       restart;

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      enable        <= 1'b1;
      auto_recal    <= 1'b1;
      force_band    <= 1'b0;
      band_set      <= 3'd0;
      settle        <= 8'd100;
      lock_config   <= {5'd10, 3'd3};
      cal_tolerance <= {4'd4, 4'd4};
    end else if (reg_we) begin
      case (reg_addr)
        ADDR_CTRL:     {force_band, auto_recal, enable} <= reg_wdata[2:0];
        ADDR_BAND_SET: band_set <= reg_wdata[2:0];
        ADDR_SETTLE:   settle <= reg_wdata;
        ADDR_LOCK_CFG: lock_config <= reg_wdata;
        ADDR_CAL_TOL:  cal_tolerance <= reg_wdata;
        default: ;
      endcase
    end

  // a write to CTRL or BAND_SET, or any write after a failed calibration, starts again from OFF
  assign restart = reg_we && (reg_addr == ADDR_CTRL || reg_addr == ADDR_BAND_SET || cal_fail);

  state_t      state, state_next;
  logic [10:0] timer;

  logic [7:0] status, count_low, count_high;

  assign status     = {1'b0, band, state == SEARCH, cal_fail, cal_done, locked};
  assign count_low  = last_count[7:0];
  assign count_high = {1'b0, last_band, 2'd0, last_count[9:8]};

  always_comb
    case (reg_addr)
      ADDR_CTRL:       reg_rdata = {5'd0, force_band, auto_recal, enable};
      ADDR_BAND_SET:   reg_rdata = {5'd0, band_set};
      ADDR_STATUS:     reg_rdata = status;
      ADDR_COUNT_LOW:  reg_rdata = count_low;
      ADDR_COUNT_HIGH: reg_rdata = count_high;
      ADDR_SETTLE:     reg_rdata = settle;
      ADDR_LOCK_CFG:   reg_rdata = lock_config;
      ADDR_CAL_TOL:    reg_rdata = cal_tolerance;
      default:         reg_rdata = 8'd0;
    endcase

  // configured times in reference cycles
  logic [10:0] settle_cycles, acquisition_cycles;
  logic [8:0]  lock_cycles;
  logic [9:0]  count_floor;
  logic [3:0]  count_margin;

  assign settle_cycles      = {settle, 3'd0};
  assign lock_cycles        = {lock_config[2:0] + 4'd1, 5'd0};
  assign acquisition_cycles = {{1'b0, lock_config[7:3]} + {3'd0, lock_config[2:0]} + 6'd1, 5'd0};
  assign count_floor        = {2'd0, cal_tolerance[7:4], 4'd0};
  assign count_margin       = cal_tolerance[3:0];

  // band search
  logic       counting, previous_alive, retried;
  logic [9:0] edge_count, previous_count, best_error;
  logic [2:0] best_band;
  logic [10:0] count_wide;
  logic [9:0] count_sum, count_error;
  logic       count_done, count_above, count_stalled, below_nearer, best_here;
  logic       search_found, search_failed;
  logic [2:0] found_band, nearest_band;

  assign count_wide    = {1'b0, edge_count} + {7'd0, rise_delta};
  assign count_sum     = count_wide[10] ? 10'h3ff : count_wide[9:0];
  assign count_done    = state == SEARCH && counting && timer == COUNT_CYCLES - 11'd1;
  assign count_above   = count_sum > TARGET;
  assign count_stalled = previous_alive && {1'b0, count_sum} <= {1'b0, previous_count} + {7'd0, count_margin};
  assign count_error   = count_above ? count_sum - TARGET : TARGET - count_sum;
  assign below_nearer  = previous_alive && TARGET - previous_count <= count_sum - TARGET;
  assign best_here     = count_error < best_error;
  assign search_found  = count_done && !count_stalled && count_above;
  assign search_failed = count_done && (count_stalled || (!count_above && band == 3'd7));
  assign found_band    = below_nearer ? band - 3'd1 : band;
  assign nearest_band  = best_here ? band : best_band;

  // lock detector on D, the divider's edges less the reference's (both edges of each)
  logic signed [6:0] deviation, deviation_low, deviation_high, deviation_next, low_next, high_next;
  logic       [8:0] stable;
  logic             acquiring, moved, window_end, keep_lock, lock_next, acquisition_over, loss;
  logic       [1:0] failed_tracks;
  logic             give_up;

  assign deviation_next   = deviation + $signed({2'b00, edge_delta}) - 7'sd2;
  assign low_next         = deviation_next < deviation_low ? deviation_next : deviation_low;
  assign high_next        = deviation_next > deviation_high ? deviation_next : deviation_high;
  assign moved            = high_next - low_next >= 7'sd2;
  assign window_end       = vlo_sync[1] || vhi_sync[1];
  assign keep_lock        = !moved && (!window_end || (acquiring && !locked));
  assign lock_next        = keep_lock && (locked || (stable >= lock_cycles - 9'd1 && !window_end));
  assign acquisition_over = acquiring && timer >= acquisition_cycles - 11'd1;
  assign loss             = state == TRACK && (acquiring ? acquisition_over && !lock_next : locked && !lock_next);

  // the third TRACK in a row that ends its acquisition time without lock sets cal_fail
  assign give_up          = loss && acquiring && failed_tracks == 2'd2;

  // sequence
  always_comb begin
    state_next = state;
    case (state)
      OFF:    if (enable && timer >= OFF_CYCLES - 11'd1) state_next = BIAS;
      BIAS:   if (timer >= settle_cycles) begin
                if (force_band) state_next = TRACK;
                else            state_next = SEARCH;
              end
      SEARCH: if (search_found || (search_failed && retried)) state_next = TRACK;
              else if (search_failed)                         state_next = OFF;
      TRACK:  if (loss && auto_recal && !cal_fail && !give_up) state_next = BIAS;
    endcase
    if (restart || !enable) state_next = OFF;
  end

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      state          <= OFF;
      en             <= 1'b0;
      hold           <= 1'b1;
      pfd_en         <= 1'b0;
      band           <= 3'd0;
      timer          <= 11'd0;
      counting       <= 1'b0;
      edge_count     <= 10'd0;
      previous_count <= 10'd0;
      previous_alive <= 1'b0;
      best_error     <= 10'h3ff;
      best_band      <= 3'd0;
      retried        <= 1'b0;
      last_count     <= 10'd0;
      last_band      <= 3'd0;
      cal_done       <= 1'b0;
      cal_fail       <= 1'b0;
      locked         <= 1'b0;
      acquiring      <= 1'b0;
      deviation      <= 7'sd0;
      deviation_low  <= 7'sd0;
      deviation_high <= 7'sd0;
      stable         <= 9'd0;
      failed_tracks  <= 2'd0;
    end else begin
      state  <= state_next;
      en     <= state_next != OFF;
      hold   <= state_next != TRACK;
      pfd_en <= state_next == TRACK;

      // time in the present step
      if (state_next != state || count_done || (state == SEARCH && !counting && timer >= settle_cycles))
        timer <= 11'd0;
      else if (timer != 11'h7ff)
        timer <= timer + 11'd1;

      // entering a state
      if (state_next != state)
        case (state_next)
          OFF: begin
            band     <= 3'd0;
            cal_done <= 1'b0;
          end
          BIAS: begin
            band     <= force_band ? band_set : 3'd0;
            cal_done <= 1'b0;
          end
          SEARCH: begin
            band           <= 3'd0;
            counting       <= 1'b1;
            edge_count     <= 10'd0;
            previous_alive <= 1'b0;
            best_error     <= 10'h3ff;
          end
          TRACK: begin
            acquiring      <= 1'b1;
            deviation      <= 7'sd0;
            deviation_low  <= 7'sd0;
            deviation_high <= 7'sd0;
            stable         <= 9'd0;
          end
        endcase

      // band search
      if (state == SEARCH && state_next == SEARCH) begin
        if (!counting) begin
          if (timer >= settle_cycles) begin
            counting   <= 1'b1;
            edge_count <= 10'd0;
          end
        end else if (!count_done) begin
          edge_count <= count_sum;
        end else begin
          band           <= band + 3'd1;
          counting       <= 1'b0;
          previous_count <= count_sum;
          previous_alive <= count_sum >= count_floor;
          if (best_here) begin
            best_error <= count_error;
            best_band  <= band;
          end
        end
      end

      if (count_done) begin
        last_count <= count_sum;
        last_band  <= band;
      end

      if (state == SEARCH && search_failed)
        retried <= 1'b1;

      if (state == SEARCH && state_next == TRACK) begin
        band     <= search_found ? found_band : nearest_band;
        cal_done <= search_found;
        cal_fail <= !search_found;
        retried  <= 1'b0;
      end

      // lock detector
      locked <= state == TRACK && state_next == TRACK && lock_next;
      if (state == TRACK) begin
        if (acquisition_over)
          acquiring <= 1'b0;
        // the spread starts again when lock is declared, so that the pull-in's last step before
        // it is not taken for a move
        if (moved) begin
          deviation      <= 7'sd0;
          deviation_low  <= 7'sd0;
          deviation_high <= 7'sd0;
        end else if (lock_next && !locked) begin
          deviation      <= deviation_next;
          deviation_low  <= deviation_next;
          deviation_high <= deviation_next;
        end else begin
          deviation      <= deviation_next;
          deviation_low  <= low_next;
          deviation_high <= high_next;
        end
        if (!keep_lock)
          stable <= 9'd0;
        else if (stable != 9'h1ff)
          stable <= stable + 9'd1;

        // failed acquisitions
        if (locked && !acquiring)
          failed_tracks <= 2'd0;
        else if (loss && acquiring && failed_tracks != 2'd2)
          failed_tracks <= failed_tracks + 2'd1;
        if (give_up) begin
          cal_done <= 1'b0;
          cal_fail <= 1'b1;
        end
      end

      // a register write starts over
      if (restart) begin
        cal_done      <= 1'b0;
        cal_fail      <= 1'b0;
        retried       <= 1'b0;
        failed_tracks <= 2'd0;
      end
    end

endmodule
