// Bring-up sequencer
`default_nettype none

`include "hilock_regs.svh"

module seq (
  input  logic        clk,
  input  logic        rst_n,

  // Settings
  input  logic        start,
  input  logic [15:0] dwell,
  input  logic [15:0] discard,
  input  logic [15:0] settle,
  input  logic [15:0] preset_words,
  input  logic [15:0] timeout_edges,
  input  logic [15:0] timeout_band,
  input  logic [15:0] timeout_lock,
  input  logic [15:0] band_window,
  input  logic [15:0] band_target,
  input  logic [15:0] lock_window,
  input  logic [15:0] lock_target,
  input  logic [15:0] lock_tolerance,
  input  logic        rate_select,
  input  logic        watch_retrain,
  input  logic [15:0] watch_window,
  input  logic [15:0] watch_target,
  input  logic [15:0] watch_offset,
  input  logic        clear_loss,
  input  logic        centre_write,
  input  logic [5:0]  centre,

  // Signal detect, synchronised to the word clock
  input  logic        signal,

  // Frequency detector
  input  logic        tick,
  input  logic        measured,
  input  logic [15:0] measured_count,
  output logic        measure,
  output logic [15:0] measure_window,

  // Checker
  input  logic        synced,
  input  logic        error_free,
  output logic        resync,

  // Analog controls
  output logic [2:0]  band,
  output logic        rate,
  output logic [62:0] th,
  output logic        preset,
  output logic        ref_en,
  output logic        data_en,

  // Results
  output logic [3:0]  state,
  output logic [2:0]  result,
  output logic        edge_flag,
  output logic        lost_lock,
  output logic        lost_signal,
  output logic [5:0]  code,
  output logic [5:0]  target_code,
  output logic [5:0]  window_first,
  output logic [5:0]  window_last,
  output logic [63:0] clean_map,
  output logic [15:0] freq_count
);

  import hilock_regs::*;

  logic [15:0] wait_count;
  logic [15:0] edge_watch;
  logic [15:0] phase_timer;
  logic [15:0] previous_count;
  logic        band_final;
  logic [2:0]  band_other;
  logic        have_other;
  logic        lock_good;
  logic [5:0]  run_first;
  logic [4:0]  run_length;
  logic [5:0]  best_first;
  logic [4:0]  best_length;
  logic [5:0]  best_last;
  logic [5:0]  fine_limit;
  logic        centre_set;
  logic        sync_in_time;

  logic        stepping;
  logic        step_up;
  logic        step_down;
  logic        at_target;
  logic        searching;
  logic        dwell_done;
  logic        code_clean;
  logic [5:0]  next_run_first;
  logic [4:0]  next_run_length;
  logic        next_is_best;
  logic [5:0]  final_first;
  logic [4:0]  final_length;
  logic [5:0]  final_last;
  logic [5:0]  fine_first;
  logic [5:0]  fine_last;
  logic        above;
  logic [15:0] lock_error;
  logic        counted;
  logic        count_above;
  logic        lower_nearer;
  logic        lock_near;
  logic        measuring;
  logic [15:0] watch_error;
  logic        watch_beyond;
  logic        checked;
  logic        beyond_once;
  logic        lose_lock;
  logic        lose_signal;
  logic        edges_late;
  logic        band_late;
  logic        lock_late;

  // Check the code at the end of each dwell, once it has reached its target
  assign at_target  = code == target_code;
  assign searching  = (state == STATE_SCAN) || (state == STATE_FINE_HIGH) || (state == STATE_FINE_LOW);
  assign dwell_done = at_target && (wait_count + 16'd1) >= dwell;
  assign code_clean = sync_in_time && synced && error_free;

  // Extend the error-free run of coarse codes
  always_comb begin
    next_run_first  = (run_length == 5'd0) ? code : run_first;
    next_run_length = code_clean ? run_length + 5'd1 : 5'd0;
    next_is_best    = code_clean && (next_run_length > best_length);
    final_first     = next_is_best ? next_run_first : best_first;
    final_length    = next_is_best ? next_run_length : best_length;
    final_last      = next_is_best ? code : best_last;
  end

  // Window edges with the fine code just checked
  assign fine_first = (state == STATE_FINE_LOW && code_clean) ? code : window_first;
  assign fine_last  = (state == STATE_FINE_HIGH && code_clean) ? code : window_last;

  // Compare the frequency counts
  assign above      = measured_count > band_target;
  assign lock_error = (measured_count > lock_target) ? measured_count - lock_target
                                                     : lock_target - measured_count;
  assign measuring  = (state == STATE_BAND) || (state == STATE_REF_LOCK) || (state == STATE_LOCKED);
  assign measure_window = (state == STATE_REF_LOCK) ? lock_window
                        : (state == STATE_LOCKED) ? watch_window : band_window;

  // Watch for a lost signal or a reference that stopped or moved
  assign lose_signal = !signal;
  assign lose_lock   = edges_late || (checked && watch_beyond && beyond_once);

  // Hold the checker until the discarded words have passed
  assign resync = !((state == STATE_LOCKED) || (searching && at_target && wait_count >= discard));

  // Sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= STATE_IDLE;
      result         <= RESULT_IDLE;
      edge_flag      <= 1'b0;
      band           <= 3'd0;
      rate           <= 1'b0;
      th             <= 63'((64'd1 << CODE_RESET) - 64'd1);
      code           <= 6'(CODE_RESET);
      preset         <= 1'b1;
      ref_en         <= 1'b0;
      data_en        <= 1'b0;
      measure        <= 1'b0;
      wait_count     <= 16'd0;
      edge_watch     <= 16'd0;
      phase_timer    <= 16'd0;
      previous_count <= 16'd0;
      band_final     <= 1'b0;
      band_other     <= 3'd0;
      have_other     <= 1'b0;
      lock_good      <= 1'b0;
      target_code    <= 6'(CODE_RESET);
      run_first      <= 6'd0;
      run_length     <= 5'd0;
      best_first     <= 6'd0;
      best_length    <= 5'd0;
      best_last      <= 6'd0;
      fine_limit     <= 6'd0;
      centre_set     <= 1'b0;
      sync_in_time   <= 1'b0;
      window_first   <= 6'd0;
      window_last    <= 6'd0;
      clean_map      <= 64'd0;
      lost_lock      <= 1'b0;
      lost_signal    <= 1'b0;
      watch_error    <= 16'd0;
      watch_beyond   <= 1'b0;
      checked        <= 1'b0;
      edges_late     <= 1'b0;
      band_late      <= 1'b0;
      lock_late      <= 1'b0;
      beyond_once    <= 1'b0;
      freq_count     <= 16'd0;
      counted        <= 1'b0;
      count_above    <= 1'b0;
      lower_nearer   <= 1'b0;
      lock_near      <= 1'b0;
    end else begin
      measure <= 1'b0;

      // Compare a new count a word after it arrives
      // The count holds until the next measurement, and comparing it in the same word clock as the state
      // update misses setup at the slow corner.
      counted      <= measured;
      count_above  <= above;
      lower_nearer <= (measured_count - band_target) >= (band_target - previous_count);
      lock_near    <= lock_error <= lock_tolerance;

      // Compare a watch count two words after it arrives, in two steps to keep the path short
      checked      <= counted;
      watch_error  <= (measured_count > watch_target) ? measured_count - watch_target
                                                      : watch_target - measured_count;
      watch_beyond <= watch_error > watch_offset;

      if (clear_loss) begin
        lost_lock   <= 1'b0;
        lost_signal <= 1'b0;
      end

      // Compare the time-outs a word ahead, to keep the counters' compares off the state's path
      // Each measuring state is entered from one that holds both counters at zero, so a stale compare reads false.
      edges_late <= edge_watch >= timeout_edges;
      band_late  <= phase_timer >= timeout_band;
      lock_late  <= phase_timer >= timeout_lock;

      // Watch the reference edges and the phase time-out while measuring
      if (measuring) begin
        edge_watch  <= tick ? 16'd0 : (edge_watch == 16'hFFFF ? edge_watch : edge_watch + 16'd1);
        phase_timer <= (phase_timer == 16'hFFFF) ? phase_timer : phase_timer + 16'd1;
      end else begin
        edge_watch  <= 16'd0;
        phase_timer <= 16'd0;
      end

      // Count the dwell only at the target code
      if (searching && !at_target) wait_count <= 16'd0;
      else wait_count <= (wait_count == 16'hFFFF) ? wait_count : wait_count + 16'd1;

      case (state)
        STATE_IDLE, STATE_FAILED: begin
          if (start) begin
            state       <= STATE_RETRY;
            result      <= RESULT_BUSY;
            target_code <= 6'(CODE_RESET);
          end
        end

        // Watch the signal and the frequency, and move to a new centre when told
        STATE_LOCKED: begin
          if (centre_write) target_code <= centre;
          if (counted) measure <= 1'b1;
          if (checked) beyond_once <= watch_beyond;
          if (start || lose_signal || lose_lock) begin
            lost_signal <= lost_signal || (!start && lose_signal);
            lost_lock   <= lost_lock || (!start && !lose_signal && lose_lock);
            if (start || watch_retrain) begin
              state       <= STATE_RETRY;
              result      <= RESULT_BUSY;
              target_code <= 6'(CODE_RESET);
            end else begin
              state  <= STATE_FAILED;
              result <= lose_signal ? RESULT_LOST_SIGNAL : RESULT_LOST_LOCK;
            end
          end
        end

        // Stop the pumps, then walk the code back to its reset value
        STATE_RETRY: begin
          if (data_en || ref_en) begin
            data_en <= 1'b0;
            ref_en  <= 1'b0;
          end else if (code == 6'(CODE_RESET)) begin
            state      <= STATE_PRESET;
            preset     <= 1'b1;
            wait_count <= 16'd0;
            edge_flag  <= 1'b0;
          end
        end

        // Hold vctrl at vmid from the lowest band, and take the rate
        STATE_PRESET: begin
          if (preset) begin
            band <= 3'd0;
            rate <= rate_select;
          end
          if (preset && wait_count + 16'd1 >= preset_words) begin
            state      <= STATE_BAND;
            band_final <= 1'b0;
            measure    <= 1'b1;
          end
        end

        // Measure bands upward and stop at the first above 625 MHz
        STATE_BAND: begin
          if (edges_late || band_late) begin
            state  <= STATE_FAILED;
            result <= RESULT_NO_REF_EDGES;
          end else if (counted) begin
            freq_count     <= measured_count;
            previous_count <= measured_count;
            state          <= STATE_BAND_STEP;
            wait_count     <= 16'd0;
            have_other     <= 1'b0;
            if (count_above) begin
              band_final <= 1'b1;
              if (band != 3'd0) begin
                have_other <= 1'b1;
                if (lower_nearer) begin
                  band       <= band - 3'd1;
                  band_other <= band;
                end else begin
                  band_other <= band - 3'd1;
                end
              end
            end else if (band == 3'(BANDS - 1)) begin
              band_final <= 1'b1;
            end else begin
              band <= band + 3'd1;
            end
          end
        end

        // Let the ring settle in its new band
        STATE_BAND_STEP: begin
          if (wait_count + 16'd1 >= 16'(BAND_STEP_WORDS)) begin
            measure <= 1'b1;
            if (band_final) begin
              state     <= STATE_REF_LOCK;
              preset    <= 1'b0;
              ref_en    <= 1'b1;
              lock_good <= 1'b0;
            end else begin
              state <= STATE_BAND;
            end
          end
        end

        // Lock to the reference within the tolerance for two windows
        STATE_REF_LOCK: begin
          if (edges_late) begin
            state  <= STATE_FAILED;
            result <= RESULT_NO_REF_EDGES;
            ref_en <= 1'b0;
            preset <= 1'b1;
          end else if (lock_late) begin
            state      <= have_other ? STATE_REPRESET : STATE_FAILED;
            result     <= have_other ? RESULT_BUSY : RESULT_NO_REF_LOCK;
            have_other <= 1'b0;
            ref_en     <= 1'b0;
            preset     <= 1'b1;
            wait_count <= 16'd0;
          end else if (counted) begin
            freq_count <= measured_count;
            if (lock_near) begin
              lock_good <= 1'b1;
              if (lock_good) begin
                state  <= STATE_HANDOVER;
                ref_en <= 1'b0;
              end else begin
                measure <= 1'b1;
              end
            end else begin
              lock_good <= 1'b0;
              measure   <= 1'b1;
            end
          end
        end

        // Try the other band of the two, from vmid again
        // The nearer band at vmid can still miss 625 MHz within the control range, so the other one
        // is tried before the lock is given up.
        STATE_REPRESET: begin
          if (preset) band <= band_other;
          if (preset && wait_count + 16'd1 >= preset_words) begin
            state     <= STATE_REF_LOCK;
            preset    <= 1'b0;
            ref_en    <= 1'b1;
            lock_good <= 1'b0;
            measure   <= 1'b1;
          end
        end

        // Enable the data pump one word after the reference pump stops
        STATE_HANDOVER: begin
          data_en     <= 1'b1;
          state       <= STATE_SETTLE;
          wait_count  <= 16'd0;
          target_code <= 6'd0;
        end

        // Let the data loop settle while the code walks to 0, and clear the last search
        STATE_SETTLE: begin
          clean_map    <= 64'd0;
          window_first <= 6'd0;
          window_last  <= 6'd0;
          if (code == 6'd0 && wait_count + 16'd1 >= settle) begin
            state       <= STATE_SCAN;
            wait_count  <= 16'd0;
            run_first   <= 6'd0;
            run_length  <= 5'd0;
            best_first  <= 6'd0;
            best_length <= 5'd0;
            best_last   <= 6'd0;
          end
        end

        // Dwell at every coarse code and keep the longest error-free run of them
        // A code counts as errored unless the checker has synchronised within SYNC_ALLOWANCE words
        // of the discarded ones, so that a sync near the end of the dwell cannot pass it unchecked.
        STATE_SCAN: begin
          if (wait_count == discard + 16'(SYNC_ALLOWANCE)) sync_in_time <= synced;
          if (dwell_done) begin
            sync_in_time    <= 1'b0;
            clean_map[code] <= code_clean;
            run_first       <= next_run_first;
            run_length      <= next_run_length;
            best_first      <= final_first;
            best_length     <= final_length;
            best_last       <= final_last;
            wait_count      <= 16'd0;
            if (code != 6'(CODES - COARSE_STEP)) begin
              target_code <= code + 6'(COARSE_STEP);
            end else if (final_length == 5'd0) begin
              state  <= STATE_FAILED;
              result <= RESULT_NO_ERROR_FREE;
            end else begin
              state        <= STATE_EDGES;
              window_first <= final_first;
              window_last  <= final_last;
            end
          end
        end

        // Aim the fine search above the coarse window, a word later to keep the scan's path short
        STATE_EDGES: begin
          state       <= STATE_FINE_HIGH;
          target_code <= window_last + 6'd1;
          fine_limit  <= window_last + 6'(COARSE_STEP - 1);
        end

        // Step up from the last clean coarse code to the first errored one
        STATE_FINE_HIGH: begin
          if (wait_count == discard + 16'(SYNC_ALLOWANCE)) sync_in_time <= synced;
          if (dwell_done) begin
            sync_in_time    <= 1'b0;
            clean_map[code] <= code_clean;
            window_last     <= fine_last;
            wait_count      <= 16'd0;
            if (code_clean && code != fine_limit) begin
              target_code <= code + 6'd1;
            end else if (window_first != 6'd0) begin
              state       <= STATE_FINE_LOW;
              target_code <= window_first - 6'd1;
              fine_limit  <= window_first - 6'(COARSE_STEP - 1);
            end else begin
              state      <= STATE_CENTRE;
              centre_set <= 1'b0;
            end
          end
        end

        // Step down from the first clean coarse code to the last errored one
        STATE_FINE_LOW: begin
          if (wait_count == discard + 16'(SYNC_ALLOWANCE)) sync_in_time <= synced;
          if (dwell_done) begin
            sync_in_time    <= 1'b0;
            clean_map[code] <= code_clean;
            window_first    <= fine_first;
            wait_count      <= 16'd0;
            if (code_clean && code != fine_limit) begin
              target_code <= code - 6'd1;
            end else begin
              state      <= STATE_CENTRE;
              centre_set <= 1'b0;
            end
          end
        end

        // Walk to the centre of the window in codes, where the training can move it on
        STATE_CENTRE: begin
          if (!centre_set) begin
            centre_set  <= 1'b1;
            edge_flag   <= (window_first == 6'd0) || (window_last == 6'(CODES - 1));
            target_code <= window_first + ((window_last - window_first) >> 1);
          end else if (code == target_code) begin
            state       <= STATE_LOCKED;
            result      <= RESULT_LOCKED;
            measure     <= 1'b1;
            beyond_once <= 1'b0;
          end
        end

        default: begin
          state  <= STATE_IDLE;
          result <= RESULT_IDLE;
        end
      endcase

      // Move the code one step a word toward its target
      if (step_up) begin
        code <= code + 6'd1;
        th   <= {th[61:0], 1'b1};
      end else if (step_down) begin
        code <= code - 6'd1;
        th   <= {1'b0, th[62:1]};
      end
    end
  end

  // Step only with the pumps settled for the state
  assign stepping  = (state == STATE_RETRY && !data_en && !ref_en) || state == STATE_SETTLE
                     || searching || state == STATE_CENTRE || state == STATE_LOCKED;
  assign step_up   = stepping && code < target_code;
  assign step_down = stepping && code > target_code;

`ifndef SYNTHESIS
  logic [62:0] th_last;
  logic [2:0]  band_last;
  logic        rate_last;
  logic        preset_last;
  logic        checking;

  // Check every change of the code, the band and the rate
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      checking    <= 1'b0;
      th_last     <= 63'd0;
      band_last   <= 3'd0;
      rate_last   <= 1'b0;
      preset_last <= 1'b0;
    end else begin
      checking    <= 1'b1;
      th_last     <= th;
      band_last   <= band;
      rate_last   <= rate;
      preset_last <= preset;
      if ({1'b0, th} != (64'd1 << code) - 64'd1) begin
        $fatal(1, "th %h is not the thermometer of code %0d", th, code);
      end
      if (checking && $countones(th ^ th_last) > 1) begin
        $fatal(1, "th moved from %h to %h, more than one step", th_last, th);
      end
      if (checking && band != band_last && !(preset && preset_last)) begin
        $fatal(1, "band moved from %0d to %0d without preset", band_last, band);
      end
      if (checking && rate != rate_last && !(preset && preset_last)) begin
        $fatal(1, "rate moved to %0d without preset", rate);
      end
      if (ref_en && data_en) begin
        $fatal(1, "both pumps enabled");
      end
    end
  end
`endif

endmodule

`default_nettype wire
