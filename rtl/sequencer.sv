// Mode control of the MDLL, clocked by clk_div. Out of reset the line is parked; it is then
// calibrated with the ring running free, by a binary search on the coarse code and then on F
// that counts reference edges over 2048 clk_div cycles, and enters tracking through a park
// and unpark, so the first injection finds the ring's edge near the reference. In tracking
// and lock it watches for skipped windows, a clamped F and a stopped reference, and recovers
// by a park and unpark from the frozen codes, a short recount, a band move, or a hold that
// waits parked for the reference's return; in lock it hops bands before F reaches an end.
module sequencer
  import mdll_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        parked,
  input  logic        early,
  input  logic        injected,
  input  logic [7:0]  delta,         // reference edges since the last clk_div edge
  input  logic        ref_stopped,
  input  logic        lock_hit,
  input  logic [8:0]  f_int,
  // registers
  input  logic        start_preset,
  input  logic [3:0]  preset_coarse,
  input  logic [8:0]  preset_fine,
  input  logic        rearm,
  input  logic        clear_sticky,
  // mode
  output state_t      state,
  output logic        park,
  output logic        inj,
  output logic        update,        // F integrates at this edge
  output logic        count_lock,
  // codes
  output logic [3:0]  coarse,
  output logic [3:0]  coarse_b,
  output logic        f_load,
  output logic [8:0]  f_load_value,
  output logic [7:0]  hop_mask,
  output logic [3:0]  c_hop,
  output logic [8:0]  f_hop,
  // status
  output logic        locked,
  output logic        lock_lost,
  output logic        ref_lost,
  output logic        calibrated,
  output logic        cal_failed
);

  // --- park and unpark -----------------------------------------------------------------
  logic [1:0] loaded;          // parked edges seen, up to 2: the codes set at the first reach
                               // the line (through its output flops) at the second, where a
                               // warm start unparks
  logic       preset_pending;  // reset's codes still to load
  logic       next_track;      // the unpark enters TRACK (else the search)
  logic       rearm_pending;

  // --- tracking ------------------------------------------------------------------------
  logic [1:0]  settling;       // unparked edges seen, up to 2
  logic        armed;
  logic [3:0]  since_unpark;   // updates since the unpark, up to UNPARK_CHECK
  logic [SKIP_HISTORY-2:0] skips;  // skipped windows of the updates before this one
  logic [4:0]  clamp_run;
  logic [16:0] retry_timer;

  // --- counts --------------------------------------------------------------------------
  logic        counting;
  logic [2:0]  count_wait;
  logic [11:0] count_cycles;
  logic [13:0] count_refs;
  logic [11:0] count_target;
  logic        count_done;
  logic [13:0] count_now;

  assign count_now  = count_refs + {6'd0, delta};
  assign count_done = counting && count_wait == 3'd0 && count_cycles == count_target - 12'd1;

  // --- search --------------------------------------------------------------------------
  logic [3:0]  bit_index;
  logic        band_retry;
  logic [13:0] count_256;      // the count at the fine search's first trial
  logic [7:0]  slope;          // counts of 2048 per 128 LSB
  logic        slope_valid;
  logic [3:0]  best_coarse;
  logic [8:0]  best_fine;
  logic [13:0] best_error;
  logic [8:0]  trial_fine;
  // the band step: the coarse search's last two trials are neighbouring bands at F_MID, so
  // their counts differ by one band's step; over the fine search's slope it gives the step
  // in LSB, the band hop's first F shift
  logic [13:0] count_bit1;     // the count of the bit-1 trial
  logic [13:0] band_counts;    // counts between the last two trials' bands
  logic        step_pending;
  logic        step_counting;  // the found band's neighbour counted at F 256 for its step
  logic [3:0]  cal_band;       // the codes the search found, while the neighbour counts
  logic [8:0]  cal_fine;
  logic        step_dividing;
  logic [8:0]  hop_base;       // a band's step in F, LSB (the hop's first shift, a recount's
                               // band move); HOP_SHIFT until a search measures it

  // --- recount -------------------------------------------------------------------------
  logic        dividing;
  logic        divider_start;
  logic        divider_busy;
  logic [15:0] quotient;
  logic        recount_slow;
  logic [1:0]  recount_moves;
  logic        recount_null;   // the last recount read within a count of its target: a
                               // recount again would find the same codes
  logic [15:0] numerator;

  // --- band hop ------------------------------------------------------------------------
  logic [1:0]         hop_level;
  logic signed [10:0] hop_shift;
  logic [2:0]         hop_changes;
  logic [8:0]         hop_windows;
  logic               hop_last_early;
  logic [12:0]        hop_holdoff;
  logic               hop_blocked;  // a trial failed: no other until the band changes or F
                                    // comes back to the middle half
  logic signed [11:0] hop_sum;
  logic [5:0]         hop_step;   // trim step, halved at each sign change

  assign hop_sum = $signed({3'b000, f_int}) + $signed({hop_shift[10], hop_shift});
  assign f_hop   = (hop_sum < 0) ? 9'd0 : (hop_sum > $signed(12'(F_MAX))) ? 9'(F_MAX) : hop_sum[8:0];
  assign hop_mask = (hop_level == 2'd1) ? 8'h01
                  : (hop_level == 2'd2) ? 8'h11
                  : (hop_level == 2'd3) ? 8'h55 : 8'h00;

  function automatic logic [4:0] ones(input logic [SKIP_HISTORY-1:0] bits);
    logic [4:0] sum;
    sum = 5'd0;
    for (int k = 0; k < SKIP_HISTORY; k++) sum = sum + {4'd0, bits[k]};
    return sum;
  endfunction

  function automatic logic [13:0] distance(input logic [13:0] a, input logic [13:0] b);
    return (a > b) ? a - b : b - a;
  endfunction

  function automatic logic [8:0] clamp_fine(input logic signed [11:0] value);
    return (value < 0) ? 9'd0 : (value > $signed(12'(F_MAX))) ? 9'(F_MAX) : value[8:0];
  endfunction

  logic [13:0] search_error;
  logic [13:0] recount_distance;
  logic [13:0] slope_distance;

  assign search_error     = distance(count_now, 14'(SEARCH_CYCLES));
  assign recount_distance = distance(count_now, 14'(RECOUNT_CYCLES));
  assign slope_distance   = distance(count_now, count_256);

  logic        skipped;
  logic [SKIP_HISTORY-1:0] skips_next;
  logic        at_clamp;
  logic        running;         // clk_div is the free or tracking ring's

  assign skipped    = !injected;
  assign skips_next = {skips, skipped};
  logic        clear_of_end;
  assign at_clamp     = (f_int == 9'd0) || (f_int >= 9'(F_MAX));
  assign clear_of_end = (f_int > 9'(2 * LOCK_WINDOW)) && (f_int < 9'(F_MAX - 2 * LOCK_WINDOW));
  assign running    = state == ACQ_COARSE || state == ACQ_FINE || state == TRACK
                   || state == LOCKED || state == RECOUNT;

  assign update     = armed && (state == TRACK || state == LOCKED) && hop_level == 2'd0;
  assign count_lock = armed && state == TRACK;

  // reset's codes are loaded at every parked edge until the unpark
  logic       f_set;
  logic [8:0] f_set_value;

  assign f_load       = f_set || (state == PARK && preset_pending);
  assign f_load_value = f_set ? f_set_value : (start_preset ? preset_fine : 9'(F_MID));

  divider u_divider (
    .clk         (clk),
    .rst_n       (rst_n),
    .start       (divider_start),
    .numerator   (numerator),
    .denominator (slope_valid ? slope : 8'(SLOPE_DEFAULT)),
    .busy        (divider_busy),
    .quotient    (quotient)
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= PARK;
      park           <= 1'b1;
      inj            <= 1'b0;
      coarse         <= COARSE_MID;
      coarse_b       <= ~COARSE_MID;
      f_set          <= 1'b0;
      f_set_value    <= 9'(F_MID);
      loaded         <= 2'd0;
      preset_pending <= 1'b1;
      next_track     <= 1'b0;
      rearm_pending  <= 1'b0;
      settling       <= 2'd0;
      armed          <= 1'b0;
      since_unpark   <= 4'd0;
      skips          <= '0;
      clamp_run      <= 5'd0;
      retry_timer    <= 17'd0;
      counting       <= 1'b0;
      count_wait     <= 3'd0;
      count_cycles   <= 12'd0;
      count_refs     <= 14'd0;
      count_target   <= 12'(SEARCH_CYCLES);
      bit_index      <= 4'd0;
      band_retry     <= 1'b0;
      count_256      <= 14'd0;
      slope          <= 8'd0;
      slope_valid    <= 1'b0;
      best_coarse    <= COARSE_MID;
      best_fine      <= 9'(F_MID);
      best_error     <= 14'h3fff;
      trial_fine     <= 9'(F_MID);
      dividing       <= 1'b0;
      divider_start  <= 1'b0;
      recount_slow   <= 1'b0;
      recount_moves  <= 2'd0;
      recount_null   <= 1'b0;
      numerator      <= 16'd0;
      hop_level      <= 2'd0;
      hop_shift      <= 11'sd0;
      hop_changes    <= 3'd0;
      hop_windows    <= 9'd0;
      hop_last_early <= 1'b0;
      hop_holdoff    <= 13'd0;
      hop_blocked    <= 1'b0;
      hop_step       <= 6'd0;
      count_bit1     <= 14'd0;
      band_counts    <= 14'd0;
      step_pending   <= 1'b0;
      step_counting  <= 1'b0;
      cal_band       <= COARSE_MID;
      cal_fine       <= 9'(F_MID);
      step_dividing  <= 1'b0;
      hop_base       <= 9'(HOP_SHIFT);
      c_hop          <= COARSE_MID;
      locked         <= 1'b0;
      lock_lost      <= 1'b0;
      ref_lost       <= 1'b0;
      calibrated     <= 1'b0;
      cal_failed     <= 1'b0;
    end else begin
      f_set         <= 1'b0;
      divider_start <= 1'b0;
      if (clear_sticky) begin
        lock_lost <= 1'b0;
        ref_lost  <= 1'b0;
      end
      if (rearm) rearm_pending <= 1'b1;
      // a failed calibration retries every RETRY_CYCLES clk_div cycles, whatever the state,
      // as a rearm does; the search clears the timer
      if (cal_failed && state != ACQ_COARSE && state != ACQ_FINE) begin
        retry_timer <= retry_timer + 17'd1;
        if (retry_timer == 17'(RETRY_CYCLES - 1)) rearm_pending <= 1'b1;
      end

      // the band step in LSB, divided once the slope is known (the search may end there);
      // a recount's count takes longer than the division
      if (step_pending && !dividing && !divider_busy) begin
        step_pending  <= 1'b0;
        step_dividing <= 1'b1;
        numerator     <= (band_counts > 14'd511) ? 16'd65535 : {band_counts[8:0], 7'd0};
        divider_start <= 1'b1;
      end else if (step_dividing && !divider_start && !divider_busy) begin
        step_dividing  <= 1'b0;
        hop_base       <= (quotient > 16'(F_MAX)) ? 9'(F_MAX) : quotient[8:0];
      end

      // counting
      if (counting) begin
        if (count_wait != 3'd0) begin
          count_wait <= count_wait - 3'd1;
        end else begin
          count_refs   <= count_now;
          count_cycles <= count_cycles + 12'd1;
          if (count_done) counting <= 1'b0;
        end
      end

      if (running && ref_stopped) begin
        // reference lost: freeze, park, wait for it parked
        state       <= HOLD;
        park        <= 1'b1;
        inj         <= 1'b0;
        armed       <= 1'b0;
        counting    <= 1'b0;
        dividing    <= 1'b0;
        count_refs  <= 14'd0;
        hop_level   <= 2'd0;
        ref_lost    <= 1'b1;
        if (locked) lock_lost <= 1'b1;
        locked      <= 1'b0;
      end else if (rearm_pending && running) begin
        rearm_pending <= 1'b0;
        start_search();
      end else begin
        case (state)
          PARK: begin
            if (parked && loaded != 2'd2) loaded <= loaded + 2'd1;
            if (parked && preset_pending) begin
              if (start_preset) begin
                coarse     <= preset_coarse;
                coarse_b   <= ~preset_coarse;
                next_track <= 1'b1;
                calibrated <= 1'b1;
              end else begin
                coarse     <= COARSE_MID;
                coarse_b   <= ~COARSE_MID;
                next_track <= 1'b0;
              end
            end
            // the warm start (reset's codes with start_preset) unparks at the second parked
            // edge, as its codes reach the line: the fewest parked cycles
            if (parked && (loaded == 2'd2 || (loaded == 2'd1 && preset_pending && start_preset))) begin
              preset_pending <= 1'b0;
              unpark(next_track);
            end
          end

          ACQ_COARSE: if (count_done) begin
            if (bit_index == 4'd1) count_bit1 <= count_now;
            if (bit_index == 4'd0) band_counts <= distance(count_now, count_bit1);
            if (search_error < best_error) begin
              best_error  <= search_error;
              best_coarse <= coarse;
              best_fine   <= 9'(F_MID);
            end
            if (bit_index != 4'd0) begin
              set_coarse(((count_now > 14'(SEARCH_CYCLES)) ? coarse & ~(4'd1 << bit_index) : coarse)
                         | (4'd1 << (bit_index - 4'd1)));
              bit_index <= bit_index - 4'd1;
              start_count(12'(SEARCH_CYCLES));
            end else begin
              set_coarse((count_now > 14'(SEARCH_CYCLES)) ? coarse & 4'b1110 : coarse);
              start_fine();
            end
          end

          ACQ_FINE: if (count_done && step_counting) begin
            // the neighbour's count at F 256 against the found band's: one band's step
            step_counting <= 1'b0;
            band_counts   <= distance(count_now, count_256);
            step_pending  <= 1'b1;
            enter_track(cal_band, cal_fine);
          end else if (count_done) begin
            if (search_error < best_error) begin
              best_error  <= search_error;
              best_coarse <= coarse;
              best_fine   <= trial_fine;
            end
            if (bit_index == 4'd8) count_256 <= count_now;
            if (bit_index == 4'd7) begin
              slope        <= (slope_distance > 14'd255) ? 8'd255
                            : (slope_distance == 14'd0) ? 8'd1 : slope_distance[7:0];
              slope_valid  <= 1'b1;
              step_pending <= 1'b1;
            end
            if (search_error <= 14'(SEARCH_TOL)) begin
              calibrated <= 1'b1;
              cal_failed <= 1'b0;
              // then the band a hop or a recount would move to first (up with F in the
              // upper half) is counted at F 256 for the step between the two
              step_counting <= 1'b1;
              cal_band      <= coarse;
              cal_fine      <= trial_fine;
              if ((trial_fine > 9'(F_MID) && coarse != 4'd15) || coarse == 4'd0)
                set_coarse(coarse + 4'd1);
              else
                set_coarse(coarse - 4'd1);
              set_trial(9'd256);
              start_count(12'(SEARCH_CYCLES));
            end else if (bit_index != 4'd0) begin
              set_trial(((count_now > 14'(SEARCH_CYCLES)) ? trial_fine & ~(9'd1 << bit_index) : trial_fine)
                        | (9'd1 << (bit_index - 4'd1)));
              bit_index <= bit_index - 4'd1;
              start_count(12'(SEARCH_CYCLES));
            end else if (!band_retry && count_now < 14'(SEARCH_CYCLES) && coarse != 4'd15
                         && trial_fine > 9'(F_MAX - HOP_EDGE)) begin
              // fast at the top of the band: the next band, slower
              band_retry <= 1'b1;
              set_coarse(coarse + 4'd1);
              start_fine_trials();
            end else if (!band_retry && count_now > 14'(SEARCH_CYCLES) && coarse != 4'd0
                         && trial_fine < 9'd64) begin
              band_retry <= 1'b1;
              set_coarse(coarse - 4'd1);
              start_fine_trials();
            end else begin
              // no band within 0.3 %: hold the best and track from it
              cal_failed  <= 1'b1;
              calibrated  <= 1'b0;
              retry_timer <= 17'd0;
              enter_track(best_coarse, best_fine);
            end
          end

          TRACK, LOCKED: begin
            if (!parked && settling != 2'd2) settling <= settling + 2'd1;
            if (!parked && settling == 2'd2) armed <= 1'b1;
            if (armed) begin
              // windows at the clamp, counted until F moves clear of its end (a limit cycle
              // that touches the clamp every few windows counts up too)
              if (at_clamp)     clamp_run <= (clamp_run == 5'(CLAMP_CYCLES)) ? clamp_run : clamp_run + 5'd1;
              else if (clear_of_end) clamp_run <= 5'd0;
              if (since_unpark != 4'(UNPARK_CHECK)) since_unpark <= since_unpark + 4'd1;
              else                                  skips <= skips_next[SKIP_HISTORY-2:0];

              if (since_unpark != 4'(UNPARK_CHECK) && skipped && !recount_null) begin
                // the ring drifted while parked
                start_recount(coarse, f_int, 1'b0);
              end else if (since_unpark == 4'(UNPARK_CHECK) && ones(skips_next) >= 5'(SKIP_LIMIT)
                           && delta != 8'd0) begin
                // with the reference counting; a stopped one is the monitor's to act on
                lose_lock();
                park_at_once();
              end else if (at_clamp && clamp_run == 5'(CLAMP_CYCLES - 1)) begin
                // clamped: a band toward the clamp, F set by a fresh count
                lose_lock();
                if (f_int == 9'd0 && coarse != 4'd0)
                  start_recount(coarse - 4'd1, 9'(F_MID), 1'b1);
                else if (f_int != 9'd0 && coarse != 4'd15)
                  start_recount(coarse + 4'd1, 9'(F_MID), 1'b1);
                else
                  start_recount(coarse, f_int, 1'b1);
              end else if (state == TRACK && lock_hit) begin
                state        <= LOCKED;
                locked       <= 1'b1;
                recount_null <= 1'b0;
              end else if (state == LOCKED) begin
                band_hop();
              end
            end
          end

          RECOUNT: begin
            if (count_done) begin
              recount_slow  <= count_now > 14'(RECOUNT_CYCLES);
              // a count within one of its target can't place F better than TRACK does: the
              // next unpark's skipped windows are left to TRACK (late ones lower F) and the
              // loss-of-lock rule, which parks and unparks from the codes TRACK reached
              recount_null  <= recount_distance <= 14'd1;
              numerator     <= (recount_distance > 14'd127) ? 16'd65024
                             : {recount_distance[6:0], 9'd0};
              divider_start <= 1'b1;
              dividing      <= 1'b1;
            end else if (dividing && !divider_start && !divider_busy) begin
              dividing <= 1'b0;
              finish_recount();
            end
          end

          HOLD: begin
            if (parked) begin
              count_refs <= (count_now > 14'd255) ? 14'd255 : count_now;
              if (count_now >= 14'(RETURN_COUNTS)) unpark(calibrated);
            end
          end

          default: state <= PARK;
        endcase
      end
    end

  // --- steps of the state machine (called from the clocked block) -----------------------

  task automatic start_count(input logic [11:0] cycles);
    counting     <= 1'b1;
    count_wait   <= 3'(COUNT_SETTLE);
    count_cycles <= 12'd0;
    count_refs   <= 14'd0;
    count_target <= cycles;
  endtask

  task automatic set_coarse(input logic [3:0] value);
    coarse      <= value;
    coarse_b    <= ~value;
    hop_blocked <= 1'b0;
  endtask

  task automatic set_trial(input logic [8:0] value);
    trial_fine  <= (value > 9'(F_MAX)) ? 9'(F_MAX) : value;
    f_set       <= 1'b1;
    f_set_value <= (value > 9'(F_MAX)) ? 9'(F_MAX) : value;
  endtask

  task automatic start_fine_trials();
    bit_index <= 4'd8;
    set_trial(9'd256);
    start_count(12'(SEARCH_CYCLES));
  endtask

  task automatic start_fine();
    state      <= ACQ_FINE;
    band_retry <= 1'b0;
    start_fine_trials();
  endtask

  // the ring runs free (no injection) from the codes of the coarse search's first trial
  task automatic start_search();
    state       <= ACQ_COARSE;
    inj         <= 1'b0;
    armed       <= 1'b0;
    locked      <= 1'b0;
    hop_level   <= 2'd0;
    calibrated  <= 1'b0;
    retry_timer <= 17'd0;
    best_error  <= 14'h3fff;
    slope_valid <= 1'b0;
    hop_base       <= 9'(HOP_SHIFT);
    recount_null   <= 1'b0;
    step_counting  <= 1'b0;
    step_pending   <= 1'b0;
    step_dividing  <= 1'b0;
    bit_index   <= 4'd3;
    set_coarse(COARSE_MID);
    f_set       <= 1'b1;
    f_set_value <= 9'(F_MID);
    start_count(12'(SEARCH_CYCLES));
  endtask

  // codes set, then park while the ring runs and unpark into TRACK
  // from a count's codes, TRACK starts FAST_SIDE LSB below them: the count leaves F within
  // its resolution either side, and the window takes an early own edge (up to its close) far
  // more readily than a late one (up to its lead, less the unpark's own delay), so the first
  // window injects and F walks up to the balance
  task automatic enter_track(input logic [3:0] band, input logic [8:0] fine);
    set_coarse(band);
    f_set       <= 1'b1;
    f_set_value <= (fine > 9'(FAST_SIDE)) ? fine - 9'(FAST_SIDE) : 9'd0;
    park_at_once();
  endtask

  task automatic park_at_once();
    state      <= PARK;
    park       <= 1'b1;
    loaded     <= 2'd0;
    next_track <= 1'b1;
    armed      <= 1'b0;
    hop_level  <= 2'd0;
  endtask

  // the line released: into TRACK from the codes at the line, or a new search (a rearm asked,
  // or no calibrated codes)
  task automatic unpark(input logic to_track);
    park <= 1'b0;
    if (to_track && !rearm_pending) begin
      state <= TRACK;
      inj   <= 1'b1;
      begin_tracking();
    end else begin
      rearm_pending <= 1'b0;
      start_search();
    end
  endtask

  task automatic begin_tracking();
    settling     <= 2'd0;
    armed        <= 1'b0;
    since_unpark <= 4'd0;
    skips        <= '0;
    clamp_run    <= 5'd0;
    hop_level    <= 2'd0;
  endtask

  task automatic lose_lock();
    if (locked) lock_lost <= 1'b1;
    locked <= 1'b0;
  endtask

  // free-running count of 512 at the given codes, injection off
  task automatic start_recount(input logic [3:0] band, input logic [8:0] fine, input logic moved);
    state     <= RECOUNT;
    inj       <= 1'b0;
    armed     <= 1'b0;
    hop_level <= 2'd0;
    if (!moved) recount_moves <= 2'd0;
    set_coarse(band);
    f_set       <= 1'b1;
    f_set_value <= fine;
    start_count(12'(RECOUNT_CYCLES));
  endtask

  // F moved by the counted error over the slope; past an end, one band over (two if one band's
  // step from the search does not bring F back into range) and count again there; past an
  // end again, one more band and into TRACK
  task automatic finish_recount();
    logic signed [11:0] target;
    logic signed [11:0] band_step;
    logic [8:0]         step;
    step      = (quotient > 16'(F_MAX)) ? 9'(F_MAX) : quotient[8:0];
    band_step = $signed({3'b000, hop_base});
    target    = recount_slow ? $signed({3'b000, f_int}) - $signed({3'b000, step})
                             : $signed({3'b000, f_int}) + $signed({3'b000, step});
    if (target < 0 && coarse != 4'd0 && recount_moves == 2'd1) begin
      // a second move: a band over and into TRACK (a skip there recounts again)
      recount_moves <= 2'd2;
      enter_track(coarse - 4'd1, clamp_fine(target + band_step));
    end else if (target > $signed(12'(F_MAX)) && coarse != 4'd15 && recount_moves == 2'd1) begin
      recount_moves <= 2'd2;
      enter_track(coarse + 4'd1, clamp_fine(target - band_step));
    end else if (target < 0 && coarse != 4'd0 && recount_moves == 2'd0) begin
      recount_moves <= 2'd1;
      if (target + band_step < 0 && coarse != 4'd1)
        start_recount(coarse - 4'd2, clamp_fine(target + band_step + band_step), 1'b1);
      else
        start_recount(coarse - 4'd1, clamp_fine(target + band_step), 1'b1);
    end else if (target > $signed(12'(F_MAX)) && coarse != 4'd15 && recount_moves == 2'd0) begin
      recount_moves <= 2'd1;
      if (target - band_step > $signed(12'(F_MAX)) && coarse != 4'd14)
        start_recount(coarse + 4'd2, clamp_fine(target - band_step - band_step), 1'b1);
      else
        start_recount(coarse + 4'd1, clamp_fine(target - band_step), 1'b1);
    end else begin
      enter_track(coarse, clamp_fine(target));
    end
  endtask

  // in lock, F in its outer eighth: the next band on trial in 1, 2 and 4 output cycles of
  // eight with F held, its F shift trimmed by the detector at each level, then the switch
  task automatic band_hop();
    if (hop_level == 2'd0) begin
      if (f_int >= 9'(2 * HOP_EDGE) && f_int <= 9'(F_MAX - 2 * HOP_EDGE)) hop_blocked <= 1'b0;
      if (hop_holdoff != 13'd0) begin
        hop_holdoff <= hop_holdoff - 13'd1;
      end else if (hop_blocked) begin
        // a failed trial is not repeated at this band and end
      end else if (f_int > 9'(F_MAX - HOP_EDGE) && coarse != 4'd15) begin
        hop_level   <= 2'd1;
        c_hop       <= coarse + 4'd1;
        hop_shift   <= -$signed({2'b00, hop_base});
        hop_step    <= 6'd32;
        hop_changes <= 3'd0;
        hop_windows <= 9'd0;
      end else if (f_int < 9'(HOP_EDGE) && coarse != 4'd0) begin
        hop_level   <= 2'd1;
        c_hop       <= coarse - 4'd1;
        hop_shift   <= $signed({2'b00, hop_base});
        hop_step    <= 6'd32;
        hop_changes <= 3'd0;
        hop_windows <= 9'd0;
      end
    end else if (!injected) begin
      // a trial that costs a window: given up at once
      hop_level   <= 2'd0;
      hop_blocked <= 1'b1;
    end else begin
      // early: the trial cycles run fast, so the new band wants a higher F
      hop_shift      <= early ? hop_shift + $signed({5'd0, hop_step})
                              : hop_shift - $signed({5'd0, hop_step});
      hop_last_early <= early;
      hop_windows    <= hop_windows + 9'd1;
      if (hop_windows != 9'd0 && early != hop_last_early) begin
        hop_changes <= hop_changes + 3'd1;
        if (hop_step != 6'd1) hop_step <= hop_step >> 1;
      end
      // given up: the shift ran to an end, a level took too long, or the first level's trim
      // went one way for HOP_ONE_WAY windows (no F of the new band matches: a gap)
      if (f_hop == 9'd0 || f_hop == 9'(F_MAX) || hop_windows == 9'(HOP_WINDOWS - 1)
          || (hop_level == 2'd1 && hop_changes == 3'd0 && hop_windows == 9'(HOP_ONE_WAY - 1))) begin
        hop_level   <= 2'd0;
        hop_blocked <= 1'b1;
      end else if (hop_changes == 3'(HOP_CHANGES)) begin
        hop_changes <= 3'd0;
        hop_windows <= 9'd0;
        if (hop_level == 2'd3) begin
          hop_level   <= 2'd0;
          hop_holdoff <= 13'(HOP_HOLDOFF);
          set_coarse(c_hop);
          f_set       <= 1'b1;
          f_set_value <= f_hop;
        end else begin
          hop_level <= hop_level + 2'd1;
          hop_step  <= 6'd2;
        end
      end
    end
  endtask

endmodule
