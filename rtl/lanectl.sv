// Lane PLL controller

module lanectl (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       clk_fb,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic       ring_en,
    output logic       div_en,
    output logic       cp_en,
    output logic       fb_rstn,
    output logic [2:0] band,
    output logic [2:0] trim,
    output logic       preset,
    output logic       tap_low,
    output logic       tap_high,
    input  logic       qorder,
    output logic       qswap,
    output logic [2:0] divbias,
    output logic       m4,
    output logic [1:0] a,
    output logic [4:0] ladder_code,
    output logic       cmp_clk,
    output logic       chop,
    input  logic       cmp_out,
    output logic       lock,
    output logic       lol,
    output logic       cal_fail
);

  // Supply wait after reset, in clk_ref cycles
  // The clock buffers' filtered supply charges through 370 kOhm into 0.8 pF (0.35 to 0.45 us) and needs about 2 us
  // after vdd is good. 64 cycles (2.56 us) are over five of its time constants, so rst_n may rise as soon as vdd is good.
  localparam logic [7:0] SUPPLY_LAST = 8'd63;

  // Divider restart times at the start of every search
  // div_en stays low for 8 cycles (320 ns), eight of the start kick's 40 ns time constants (400 fF into 100 kOhm), so
  // nbias has fallen and the kick's capacitor has recovered before the bias rises again, with margin for the spread
  // of the kit's resistor and capacitor. The divider then has 8 cycles to start, against about 60 ns from the enable
  // in the clock-path runs, before the counters are released, and the feedback divider 20 more before the first
  // window opens.
  localparam logic [7:0] DIVIDER_ON = 8'd7;
  localparam logic [7:0] COUNTER_ON = 8'd15;
  localparam logic [7:0] RESTART_LAST = 8'd19;

  // Channel change times after the write
  localparam logic [7:0] RATIO_TIME = 8'd4;
  localparam logic [7:0] CHANGE_DONE = 8'd8;

  // Search and lock timing
  localparam logic [7:0] SETTLE_LAST = 8'd15;
  localparam logic [7:0] WINDOW_LAST = 8'd255;
  localparam logic [7:0] TRIM_LAST = 8'd3;
  localparam logic [4:0] ACQUIRE_WINDOWS = 5'd16;
  localparam logic [11:0] TARGET = 12'd256;

  localparam logic [2:0] TRIM_RESET = 3'd4;
  localparam logic [2:0] DIVBIAS_DEFAULT = 3'd4;

  // Gain count and the trim rule
  // The trim is the number of midpoints between adjacent codes' cell counts (4, 5, 6, 7, 8, 10, 12, 15) that lie
  // below GAIN_AIM / d, compared as twice each midpoint times d against twice the aim.
  localparam logic [11:0] GAIN_FLOOR = 12'd8;

  // Settling cycles of a gain tap
  // The tap output follows the state one cycle late and the count reaches clk_ref through two synchroniser flops, so
  // 19 cycles here hold the tap for 16 cycles (0.64 us) before the first counted feedback edge, the time over which
  // the pump's tap settling is judged.
  localparam logic [7:0] TAP_SETTLE_LAST = 8'd18;
  localparam logic [34:0] TWICE_MIDPOINTS = {5'd27, 5'd22, 5'd18, 5'd15, 5'd13, 5'd11, 5'd9};

  typedef enum logic [3:0] {
    STARTUP,
    RESTART,
    SETTLE,
    WINDOW,
    SEARCH_DECIDE,
    GAIN_DECIDE,
    LOAD_TRIM,
    ACQUIRE,
    LOCKED,
    CAL_FAILED,
    REFERENCE_WAIT,
    CHANGE
  } state_t;

  logic        rst_ref_n;
  logic        rst_fb_n;
  logic [11:0] count;
  logic        ref_ok;
  logic        qorder_sync;

  logic        hold_on_lol;
  logic        band_override;
  logic        trim_override;
  logic        divbias_override;
  logic        swap_override;
  logic        swap_value;
  logic [4:0]  ratio;
  logic        ratio_m4;
  logic [1:0]  ratio_a;
  logic [2:0]  band_set;
  logic [2:0]  trim_set;
  logic [2:0]  divbias_set;
  logic [11:0] gain_aim;
  logic        restart_request;
  logic        ratio_change;
  logic        monitor_start;
  logic [5:0]  monitor_result;
  logic        monitor_done;

  state_t      state;
  logic [7:0]  timer;
  logic [2:0]  band_reg;
  logic [2:0]  trim_reg;
  logic        gain_count;
  logic        slow_tap;
  logic [11:0] count_fast;
  logic [11:0] gain_diff;
  logic        gain_fail;
  logic [11:0] previous_count;
  logic [4:0]  windows;
  logic        preset_reg;
  logic        tap_low_reg;
  logic        tap_high_reg;
  logic        lock_reg;
  logic        lol_reg;
  logic        loop_closed;
  logic        searching;
  logic        searching_status;
  logic        relock;
  logic        resume_loop;
  logic        qorder_latched;
  logic        order_read;
  logic        change_pending;
  logic        restart_pending;

  logic [11:0] window_count;
  logic        done;
  logic        lock_met;
  logic        lol_met;
  logic        mark_start;
  logic        mark_end;
  logic        history_clear;
  logic        track;

  logic        loop_running;
  logic        accepts_command;
  logic        reference_lost;
  logic        change_now;
  logic        restart_now;
  logic        search_now;
  logic        close_now;
  logic        resume_now;
  logic        reached;
  logic        nearer_below;
  logic        measuring_gain;
  logic        settled;
  logic [12:0] fast_minus_slow;
  logic [11:0] measured_diff;
  logic        gain_short;
  logic [2:0]  gain_trim;

  // Synchronise resets and inputs
  lanectl_resetsync ref_reset (
      .clk       (clk_ref),
      .rst_n     (rst_n),
      .rst_sync_n(rst_ref_n)
  );

  lanectl_resetsync fb_reset (
      .clk       (clk_fb),
      .rst_n     (rst_n),
      .rst_sync_n(rst_fb_n)
  );

  lanectl_sync qorder_synchroniser (
      .clk  (clk_ref),
      .rst_n(rst_ref_n),
      .d    (qorder),
      .q    (qorder_sync)
  );

  // Count feedback edges and watch the reference
  lanectl_fbcount fbcount (
      .clk_fb   (clk_fb),
      .rst_fb_n (rst_fb_n),
      .clk_ref  (clk_ref),
      .rst_ref_n(rst_ref_n),
      .count    (count)
  );

  lanectl_refwatch refwatch (
      .clk_ref    (clk_ref),
      .rst_ref_n  (rst_ref_n),
      .clk_fb     (clk_fb),
      .rst_fb_n   (rst_fb_n),
      .ref_ok     (ref_ok)
  );

  // Hold the registers and run the monitor
  lanectl_regs regs (
      .clk_ref         (clk_ref),
      .rst_ref_n       (rst_ref_n),
      .reg_addr        (reg_addr),
      .reg_wdata       (reg_wdata),
      .reg_we          (reg_we),
      .reg_rdata       (reg_rdata),
      .hold_on_lol     (hold_on_lol),
      .band_override   (band_override),
      .trim_override   (trim_override),
      .divbias_override(divbias_override),
      .swap_override   (swap_override),
      .swap_value      (swap_value),
      .ratio           (ratio),
      .band_set        (band_set),
      .trim_set        (trim_set),
      .divbias_set     (divbias_set),
      .gain_aim        (gain_aim),
      .restart_request (restart_request),
      .ratio_change    (ratio_change),
      .monitor_start   (monitor_start),
      .lock            (lock),
      .lol             (lol),
      .cal_fail        (cal_fail),
      .qswap           (qswap),
      .qorder_latched  (qorder_latched),
      .preset          (preset),
      .searching       (searching_status),
      .band            (band),
      .trim            (trim),
      .gain_diff       (gain_diff),
      .gain_fail       (gain_fail),
      .monitor_result  (monitor_result),
      .monitor_done    (monitor_done)
  );

  lanectl_sar sar (
      .clk_ref    (clk_ref),
      .rst_ref_n  (rst_ref_n),
      .start      (monitor_start),
      .decision   (cmp_out),
      .ladder_code(ladder_code),
      .cmp_clk    (cmp_clk),
      .chop       (chop),
      .result     (monitor_result),
      .done       (monitor_done)
  );

  // Count windows and judge lock
  lanectl_lock lock_detector (
      .clk_ref     (clk_ref),
      .rst_ref_n   (rst_ref_n),
      .count       (count),
      .mark_start  (mark_start),
      .mark_end    (mark_end),
      .clear       (history_clear),
      .track       (track),
      .window_count(window_count),
      .done        (done),
      .lock_met    (lock_met),
      .lol_met     (lol_met)
  );

  // Decode N into M and A
  always_comb begin
    case (ratio)
      5'd12: {ratio_m4, ratio_a} = 3'b0_00;
      5'd13: {ratio_m4, ratio_a} = 3'b0_01;
      5'd15: {ratio_m4, ratio_a} = 3'b0_11;
      5'd16: {ratio_m4, ratio_a} = 3'b1_00;
      default: {ratio_m4, ratio_a} = 3'b0_10;
    endcase
  end

  // Compare a band that reaches the target with the band below
  assign reached = window_count >= TARGET;
  assign nearer_below = (TARGET - previous_count) < (window_count - TARGET);

  // Take the count difference of the two taps, the slow tap's count being the window just ended
  assign fast_minus_slow = {1'b0, count_fast} - {1'b0, window_count};
  assign measured_diff = fast_minus_slow[12] ? '0 : fast_minus_slow[11:0];
  assign gain_short = window_count == '0 || measured_diff < GAIN_FLOOR;

  // Count the midpoints below the aim
  always_comb begin
    gain_trim = '0;
    for (int k = 0; k < 7; k++)
      if (17'(TWICE_MIDPOINTS[5*k+:5]) * 17'(measured_diff) < 17'({gain_aim, 1'b0})) gain_trim = gain_trim + 3'd1;
  end

  // Decide the transitions shared by several states
  always_comb begin
    case (state)
      RESTART, SETTLE, WINDOW, SEARCH_DECIDE, GAIN_DECIDE, LOAD_TRIM, ACQUIRE, LOCKED: loop_running = 1'b1;
      default: loop_running = 1'b0;
    endcase
    measuring_gain = gain_count && (state == SETTLE || state == WINDOW || state == GAIN_DECIDE);
    settled = state == SETTLE && timer == (gain_count ? TAP_SETTLE_LAST : SETTLE_LAST);

    // A command waits for the restart to end, which takes a channel change written before div_en rises
    accepts_command = ref_ok && state != RESTART
        && (loop_running || state == CAL_FAILED || state == REFERENCE_WAIT);
    reference_lost = loop_running && !ref_ok;
    change_now = accepts_command && change_pending;
    restart_now = accepts_command && restart_pending && !change_pending;
    close_now = state == LOAD_TRIM && timer == TRIM_LAST;
    resume_now = state == REFERENCE_WAIT && ref_ok && resume_loop;

    search_now = restart_now
        || (state == STARTUP && timer == SUPPLY_LAST)
        || (state == CHANGE && timer == CHANGE_DONE)
        || (state == REFERENCE_WAIT && ref_ok && !resume_loop)
        || (state == LOCKED && done && lol_met && !hold_on_lol);

    mark_start = close_now || resume_now || settled;
    mark_end = timer == WINDOW_LAST && (state == WINDOW || state == ACQUIRE || state == LOCKED);
    track = state == LOCKED;
    history_clear = close_now || resume_now
        || (state == ACQUIRE && done && lock_met)
        || (state == LOCKED && done && lol_met);
  end

  // Step the sequencer
  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      state           <= STARTUP;
      timer           <= '0;
      ring_en         <= 1'b0;
      div_en          <= 1'b0;
      cp_en           <= 1'b0;
      fb_rstn         <= 1'b0;
      preset_reg      <= 1'b1;
      lock_reg        <= 1'b0;
      lol_reg         <= 1'b0;
      cal_fail        <= 1'b0;
      loop_closed     <= 1'b0;
      searching       <= 1'b0;
      relock          <= 1'b0;
      resume_loop     <= 1'b0;
      band_reg        <= '0;
      trim_reg        <= TRIM_RESET;
      gain_count      <= 1'b0;
      slow_tap        <= 1'b0;
      count_fast      <= '0;
      gain_diff       <= '0;
      gain_fail       <= 1'b0;
      previous_count  <= '0;
      windows         <= '0;
      m4              <= 1'b0;
      a               <= 2'd2;
      qorder_latched  <= 1'b0;
      order_read      <= 1'b0;
      change_pending  <= 1'b0;
      restart_pending <= 1'b0;
    end else begin
      timer <= timer + 8'd1;
      if (ratio_change) change_pending <= 1'b1;
      if (restart_request) restart_pending <= 1'b1;

      case (state)
        // Wait for the buffers' supply with every enable low
        STARTUP: ;

        // Raise div_en, then release the counters, and read the order detector once after reset
        RESTART: begin
          if (timer == DIVIDER_ON) begin
            div_en         <= 1'b1;
            m4             <= ratio_m4;
            a              <= ratio_a;
            change_pending <= 1'b0;
          end
          if (timer == COUNTER_ON) fb_rstn <= 1'b1;
          if (timer == RESTART_LAST) begin
            // The detector reads the spine, after the swap, so the swap in use is taken out
            if (!order_read) begin
              qorder_latched <= qorder_sync ^ qswap;
              order_read     <= 1'b1;
            end
            timer <= '0;
            slow_tap <= 1'b0;
            state    <= SETTLE;
            if (band_override) begin
              band_reg   <= band_set;
              gain_count <= 1'b1;
            end else begin
              band_reg   <= '0;
              gain_count <= 1'b0;
            end
          end
        end

        // Let the trial band or the gain tap settle, then count one window
        SETTLE: begin
          if (settled) begin
            state <= WINDOW;
            timer <= '0;
          end
        end

        WINDOW: begin
          if (timer == WINDOW_LAST) begin
            if (gain_count) state <= GAIN_DECIDE;
            else state <= SEARCH_DECIDE;
          end
        end

        // Keep the nearer band, or climb one band
        SEARCH_DECIDE: begin
          if (done) begin
            timer <= '0;
            state <= SETTLE;
            if (reached || band_reg == 3'd7) begin
              if (reached && band_reg != 3'd0 && nearer_below) band_reg <= band_reg - 3'd1;
              gain_count <= 1'b1;
            end else begin
              previous_count <= window_count;
              band_reg       <= band_reg + 3'd1;
            end
          end
        end

        // Count the fast tap, then the slow tap, and pick the trim from the difference
        // A stopped ring, a lost divider or too small a difference falls back to TRIM_SET.
        GAIN_DECIDE: begin
          if (done) begin
            timer <= '0;
            if (!slow_tap) begin
              count_fast <= window_count;
              slow_tap   <= 1'b1;
              state      <= SETTLE;
            end else begin
              gain_diff  <= measured_diff;
              gain_fail  <= gain_short;
              trim_reg   <= gain_short ? trim_set : gain_trim;
              gain_count <= 1'b0;
              state      <= LOAD_TRIM;
            end
          end
        end

        // Release the taps with preset still held, then release preset and enable the pump
        LOAD_TRIM: begin
          if (close_now) begin
            preset_reg  <= 1'b0;
            cp_en       <= 1'b1;
            loop_closed <= 1'b1;
            searching   <= 1'b0;
            relock      <= 1'b0;
            windows     <= '0;
            timer       <= '0;
            state       <= ACQUIRE;
          end
        end

        // Wait for lock, or give up after the last window
        ACQUIRE: begin
          if (mark_end && windows != ACQUIRE_WINDOWS) windows <= windows + 5'd1;
          if (done) begin
            if (lock_met) begin
              lock_reg <= 1'b1;
              lol_reg  <= 1'b0;
              state    <= LOCKED;
            end else if (!relock && windows == ACQUIRE_WINDOWS) begin
              cal_fail    <= 1'b1;
              preset_reg  <= 1'b1;
              cp_en       <= 1'b0;
              loop_closed <= 1'b0;
              state       <= CAL_FAILED;
            end
          end
        end

        // Watch the accumulated error
        LOCKED: begin
          if (done && lol_met) begin
            lock_reg <= 1'b0;
            lol_reg  <= 1'b1;
            if (hold_on_lol) begin
              relock  <= 1'b1;
              windows <= '0;
              state   <= ACQUIRE;
            end
          end
        end

        // Hold until a restart or a channel change
        CAL_FAILED: ;

        // Resume the held loop once the reference is back
        REFERENCE_WAIT: begin
          if (resume_now) begin
            relock  <= 1'b1;
            windows <= '0;
            timer   <= '0;
            state   <= ACQUIRE;
          end
        end

        // Change m4 and a with the counters held, which the restart then releases
        CHANGE: begin
          if (timer == RATIO_TIME) begin
            m4             <= ratio_m4;
            a              <= ratio_a;
            change_pending <= 1'b0;
          end
        end

        // Leave an unused state through a new search
        default: begin
          resume_loop <= 1'b0;
          state       <= REFERENCE_WAIT;
        end
      endcase

      // Apply the shared transitions, which take priority over the state's own
      if (reference_lost) begin
        state       <= REFERENCE_WAIT;
        lock_reg    <= 1'b0;
        searching   <= 1'b0;
        resume_loop <= loop_closed && hold_on_lol;
        if (loop_closed) lol_reg <= 1'b1;
        if (!(loop_closed && hold_on_lol)) begin
          preset_reg  <= 1'b1;
          cp_en       <= 1'b0;
          loop_closed <= 1'b0;
        end
      end else if (change_now) begin
        state       <= CHANGE;
        timer       <= '0;
        lock_reg    <= 1'b0;
        lol_reg     <= 1'b0;
        cal_fail    <= 1'b0;
        preset_reg  <= 1'b1;
        cp_en       <= 1'b0;
        fb_rstn     <= 1'b0;
        loop_closed <= 1'b0;
        searching   <= 1'b0;
      end else if (search_now) begin
        // Stop the divider and hold the counters, so every search restarts both
        state           <= RESTART;
        timer           <= '0;
        ring_en         <= 1'b1;
        div_en          <= 1'b0;
        fb_rstn         <= 1'b0;
        searching       <= 1'b1;
        preset_reg      <= 1'b1;
        cp_en           <= 1'b0;
        lock_reg        <= 1'b0;
        cal_fail        <= 1'b0;
        loop_closed     <= 1'b0;
        restart_pending <= 1'b0;
        if (restart_now) lol_reg <= 1'b0;
        band_reg        <= band_override ? band_set : '0;
      end
    end
  end

  // Register the analog controls
  // The searching flag is delayed with them, so STATUS matches the band in use.
  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      band             <= '0;
      trim             <= TRIM_RESET;
      tap_low_reg      <= 1'b0;
      tap_high_reg     <= 1'b0;
      divbias          <= DIVBIAS_DEFAULT;
      qswap            <= 1'b0;
      searching_status <= 1'b0;
    end else begin
      band             <= band_override ? band_set : band_reg;
      trim             <= trim_override ? trim_set : trim_reg;
      tap_low_reg      <= measuring_gain && !slow_tap;
      tap_high_reg     <= measuring_gain && slow_tap;
      divbias          <= divbias_override ? divbias_set : DIVBIAS_DEFAULT;
      qswap            <= swap_override ? swap_value : qorder_latched;
      searching_status <= searching;
    end
  end

  // Apply the reference loss at once
  // ref_ok falls with ref_missing while clk_ref may be stopped, and rises only on clk_ref. The taps fall with it, so
  // the pump holds vctrl at the preset tap.
  assign preset = preset_reg || !ref_ok;
  assign tap_low = tap_low_reg && ref_ok;
  assign tap_high = tap_high_reg && ref_ok;
  assign lock = lock_reg && ref_ok;
  assign lol = lol_reg || (loop_closed && !ref_ok);

endmodule
