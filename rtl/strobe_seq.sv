// Start-up, band and code search, lock detection and parking of the loop.
module strobe_seq
  import strobe_pkg::*;
(
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   loss_now,       // asserts asynchronously, releases on clk
    input  logic                   loss_held,      // a copy of loss_now for sampling
    input  logic [COUNT_WIDTH-1:0] sample,         // div count at the last falling edge
    input  logic [1:0]             channel,
    input  logic                   run,
    input  logic                   hold_request,
    input  logic                   output_enable,
    input  logic [2:0]             override_band,
    input  logic [2:0]             override_code,
    input  logic                   override_force,
    output logic [2:0]             band,
    output logic [2:0]             code,
    output logic                   inj_en,
    output logic [1:0]             active_channel,
    output logic                   pump_en,
    output logic                   hold,
    output logic                   gate_en,
    output logic                   gate_rst_n,
    output logic [3:0]             seg,
    output logic                   lock,
    output logic                   cal_fail,
    output state_t                 state,
    output logic                   safe            // outputs parked, for the div domain
);

  logic [1:0]                  loss_sync;
  logic                        loss_seen;
  logic [7:0]                  timer;
  logic [3:0]                  segment_timer;
  logic [1:0]                  trial;
  logic                        released;

  logic [COUNT_WIDTH-1:0]      base;
  logic [COUNT_WIDTH-1:0]      result;
  logic [COUNT_WIDTH-1:0]      free_count;
  logic [7:0][COUNT_WIDTH-1:0] counts;
  logic [7:0]                  known;
  logic                        full_scan;
  logic [2:0]                  last_code;

  logic [2:0]                  trial_band;     // last of the three trials
  logic [COUNT_WIDTH-1:0]      trial_count;
  logic [COUNT_WIDTH-1:0]      trial_free;

  logic                        flags_ready;
  logic                        lock_flag;
  logic [2:0]                  good_windows;
  logic [COUNT_WIDTH-1:0]      window_count;
  logic                        window_end;
  logic                        window_good;
  logic                        lock_next;

  logic                        next_valid;
  logic [2:0]                  next_code;
  logic                        last_accepted;
  logic                        run_found;
  logic [2:0]                  run_middle;

  logic                        measuring;
  logic                        final_band;
  logic                        window_close;
  logic                        count_ready;
  logic                        count_end;
  logic                        search_active;
  logic                        request;
  logic                        same_channel;
  logic [2:0]                  pick;
  logic [COUNT_WIDTH-1:0]      picked_count;
  logic [COUNT_WIDTH-1:0]      trial_distance;
  logic [COUNT_WIDTH-1:0]      picked_distance;
  logic [2:0]                  first_code;

  strobe_code_pick code_pick (
      .counts       (counts),
      .known        (known),
      .free_count   (free_count),
      .long_window  (final_band),
      .last_code    (last_code),
      .full_scan    (full_scan),
      .next_valid   (next_valid),
      .next_code    (next_code),
      .last_accepted(last_accepted),
      .run_found    (run_found),
      .run_middle   (run_middle)
  );

  function automatic logic [COUNT_WIDTH-1:0] distance(input logic [COUNT_WIDTH-1:0] count);
    return (count > TARGET_COUNT) ? count - TARGET_COUNT : TARGET_COUNT - count;
  endfunction

  function automatic state_t resume(input logic running, input logic holding,
                                    input logic was_released, input logic same);
    if (!running)            return ST_PARK;
    if (holding)             return ST_HOLD;
    if (was_released && same) return ST_RELEASED;
    return ST_START;
  endfunction

  // LOSS SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) loss_sync <= '0;
    else        loss_sync <= {loss_sync[0], loss_held};
  end

  assign loss_seen = loss_sync[1];

  // DECODES
  assign measuring     = (state == ST_FREE) || (state == ST_TRIAL) || (state == ST_NEIGHBOUR)
                      || (state == ST_FINAL);
  assign search_active = measuring || (state == ST_START) || (state == ST_RELEASED)
                      || (state == ST_LOCKED);
  assign same_channel  = channel == active_channel;
  assign request       = !run || !same_channel || hold_request;

  // The final band decides the release, so it counts over 128 cycles. A divider that is pulled
  // towards lock but not locked then moves by twice as many counts a code step, while a locked
  // one still reads the floor or ceiling of one count.
  assign final_band   = state == ST_FINAL;
  assign window_close = timer == (final_band ? 8'(SETTLE + FINAL_WINDOW) : 8'(SETTLE + WINDOW));
  assign count_ready  = timer == (final_band ? 8'(SETTLE + FINAL_WINDOW + 1)
                                             : 8'(SETTLE + WINDOW + 1));
  assign count_end    = timer == (final_band ? 8'(FINAL_MEASURE - 1) : 8'(MEASURE - 1));

  assign pick            = last_accepted ? last_code : run_middle;
  assign picked_count    = counts[pick];
  assign trial_distance  = distance(trial_count);
  assign picked_distance = distance(picked_count);

  // A later trial starts one below the last accepted code, which lies in 1..6.
  assign first_code = (trial == 2'd0) ? 3'd0
                    : (last_code == 3'd0) ? 3'd0
                    : (last_code == 3'd7) ? 3'd5 : last_code - 1'b1;

  assign window_count = sample - base;
  assign window_end   = timer[4:0] == 5'(LOCK_WINDOW - 1);
  assign window_good  = window_count == LOCK_COUNT;

  always_comb begin
    lock_next = 1'b0;
    if ((state == ST_RELEASED) || (state == ST_LOCKED)) begin
      lock_next = lock;
      if (window_end) lock_next = window_good && (good_windows >= 3'(LOCK_WINDOWS - 1));
    end
  end

  // LOCK FLAG
  // A loss of ref clears lock at once, while the sequencer itself has no clock. The flag flop
  // has loss_now as its only asynchronous control, and flags_ready masks it until it has seen
  // a clock edge after reset.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) flags_ready <= 1'b0;
    else        flags_ready <= 1'b1;
  end

  always_ff @(posedge clk or posedge loss_now) begin
    if (loss_now) lock_flag <= 1'b0;
    else          lock_flag <= flags_ready && lock_next;
  end

  assign lock = flags_ready && lock_flag;

  // SOFT START
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      seg           <= '0;
      segment_timer <= '0;
    end else if (seg != 4'hF) begin
      segment_timer <= (segment_timer == 4'(SEGMENT_STEP - 1)) ? 4'd0 : segment_timer + 1'b1;
      if (segment_timer == 4'd0) seg <= {seg[2:0], 1'b1};
    end
  end

  // SEQUENCER
  always_ff @(posedge clk or negedge rst_n) begin : sequencer
    state_t target;
    logic   enter;

    enter  = 1'b0;
    target = state;
    if (!rst_n) begin
      state          <= ST_START;
      timer          <= '0;
      trial          <= '0;
      released       <= 1'b0;
      band           <= '0;
      code           <= '0;
      inj_en         <= 1'b0;
      active_channel <= RESET_CHANNEL;
      pump_en        <= 1'b0;
      hold           <= 1'b1;
      gate_en        <= 1'b0;
      gate_rst_n     <= 1'b0;
      cal_fail       <= 1'b0;
      safe           <= 1'b1;
      base           <= '0;
      result         <= '0;
      free_count     <= '0;
      counts         <= '0;
      known          <= '0;
      full_scan      <= 1'b1;
      last_code      <= MIDDLE_CODE;
      trial_band     <= '0;
      trial_count    <= '0;
      trial_free     <= '0;
      good_windows   <= '0;
    end else begin
      timer  <= timer + 1'b1;
      safe   <= hold && !pump_en && !gate_en && !gate_rst_n;

      // Counts taken across a loss of ref are used no sooner than two edges after their window
      // closes, and by then loss_seen has moved the sequencer to ST_LOST.
      if (loss_seen && (search_active || (state == ST_DRAIN) || (state == ST_HOLD))) begin
        enter  = 1'b1;
        target = ST_LOST;
      end else if (search_active && request) begin
        enter  = 1'b1;
        target = ST_DRAIN;
      end else begin
        case (state)

          ST_START: begin
            if (timer == 8'(PRECHARGE - 1)) begin
              enter = 1'b1;
              if (override_force) begin
                band     <= override_band;
                code     <= override_code;
                released <= 1'b1;
                target   = ST_RELEASED;
              end else begin
                band   <= FIRST_BAND;
                trial  <= '0;
                target = ST_FREE;
              end
            end
          end

          // COUNTS
          ST_FREE, ST_TRIAL, ST_NEIGHBOUR, ST_FINAL: begin
            if (timer == 8'(SETTLE)) base <= sample;
            if (window_close) result <= sample - base;

            if (count_ready) begin
              if (state == ST_FREE) begin
                free_count <= result;
              end else begin
                counts[code] <= result;
                known[code]  <= 1'b1;
              end
            end

            if (count_end) begin
              if (state == ST_FREE) begin
                known     <= '0;
                full_scan <= trial == 2'd0;
                code      <= first_code;
                inj_en    <= 1'b1;
                timer     <= '0;
                if (trial == 2'd3) state <= ST_NEIGHBOUR;
                else               state <= ST_TRIAL;
              end else if (!last_accepted && next_valid) begin
                code  <= next_code;
                timer <= '0;
              end else if (!last_accepted && !run_found) begin
                // The neighbour band may not divide at all, and the trial band is kept then.
                enter = 1'b1;
                if (state == ST_NEIGHBOUR) begin
                  band       <= trial_band;
                  free_count <= trial_free;
                  target     = ST_FINAL;
                end else begin
                  target = ST_FAIL;
                end
              end else begin
                enter = 1'b1;
                case (state)
                  ST_TRIAL: begin
                    last_code <= pick;
                    if (trial != 2'd2) begin
                      trial  <= trial + 1'b1;
                      band   <= (picked_count < TARGET_COUNT) ? band + (3'd2 >> trial)
                                                              : band - (3'd2 >> trial);
                      target = ST_FREE;
                    end else begin
                      trial_band  <= band;
                      trial_count <= picked_count;
                      trial_free  <= free_count;
                      if ((picked_count == TARGET_COUNT)
                          || ((picked_count < TARGET_COUNT) && (band == 3'd7))) begin
                        target = ST_FINAL;
                      end else begin
                        trial  <= 2'd3;
                        band   <= (picked_count < TARGET_COUNT) ? band + 1'b1 : band - 1'b1;
                        target = ST_FREE;
                      end
                    end
                  end
                  ST_NEIGHBOUR: begin
                    if (picked_distance >= trial_distance) begin
                      band       <= trial_band;
                      free_count <= trial_free;
                    end
                    target = ST_FINAL;
                  end
                  default: begin
                    code     <= run_middle;
                    released <= 1'b1;
                    target   = ST_RELEASED;
                  end
                endcase
              end
            end
          end

          // LOCK WINDOWS
          ST_RELEASED, ST_LOCKED: begin
            if (window_end) begin
              timer <= '0;
              base  <= sample;
              if (!window_good) good_windows <= '0;
              else if (good_windows != 3'(LOCK_WINDOWS)) good_windows <= good_windows + 1'b1;
              if ((state == ST_RELEASED) && lock_next) begin
                enter  = 1'b1;
                target = ST_LOCKED;
              end
            end
            if (state == ST_LOCKED) begin
              gate_en <= output_enable;
              if (output_enable) gate_rst_n <= 1'b1;
            end
          end

          // PARKING
          ST_DRAIN: begin
            if (timer == 8'(DRAIN_CYCLES - 1)) begin
              enter  = 1'b1;
              target = resume(run, hold_request, released, same_channel);
            end
          end

          ST_HOLD: begin
            if (!run || !hold_request) begin
              enter  = 1'b1;
              target = resume(run, hold_request, released, same_channel);
            end
          end

          ST_PARK: begin
            if (run) begin
              enter  = 1'b1;
              target = resume(run, hold_request, released, same_channel);
            end
          end

          ST_FAIL: begin
            if (!run || !same_channel) begin
              enter  = 1'b1;
              target = resume(run, hold_request, released, same_channel);
            end
          end

          ST_LOST: begin
            if (loss_seen) begin
              timer <= '0;
            end else if (timer == 8'(LOST_GUARD - 1)) begin
              enter  = 1'b1;
              target = resume(run, hold_request, released, same_channel);
            end
          end

          default: begin
            enter  = 1'b1;
            target = ST_START;
          end

        endcase
      end

      // STATE ENTRY
      if (enter) begin
        state <= target;
        timer <= '0;
        case (target)
          ST_START: begin
            active_channel <= channel;
            released       <= 1'b0;
            cal_fail       <= 1'b0;
            inj_en         <= 1'b0;
          end
          ST_FREE: begin
            code   <= MIDDLE_CODE;
            inj_en <= 1'b0;
          end
          ST_FINAL: begin
            known     <= '0;
            full_scan <= 1'b1;
            code      <= 3'd0;
            inj_en    <= 1'b1;
          end
          ST_RELEASED: begin
            inj_en       <= 1'b1;
            base         <= sample;
            good_windows <= '0;
          end
          ST_LOCKED: begin
            gate_en   <= output_enable;
          end
          ST_DRAIN: begin
            gate_en <= 1'b0;
            pump_en <= 1'b0;
          end
          ST_PARK: begin
            released <= 1'b0;
          end
          ST_FAIL: begin
            cal_fail <= 1'b1;
          end
          default: ;
        endcase

        // Hold opens with the pump enabled, and closes only after the gate has been drained.
        case (target)
          ST_RELEASED: begin
            hold       <= 1'b0;
            pump_en    <= 1'b1;
            gate_en    <= 1'b0;
            gate_rst_n <= 1'b0;
          end
          ST_LOCKED: begin
            gate_rst_n <= output_enable;
          end
          ST_DRAIN: ;
          default: begin
            hold       <= 1'b1;
            pump_en    <= 1'b0;
            gate_en    <= 1'b0;
            gate_rst_n <= 1'b0;
          end
        endcase
      end
    end
  end

endmodule
