// Start-up sequencer with band search, flag retries, lock watchdog and relock.
`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       restart,
    input  logic       relock,
    input  logic       force_band,
    input  logic [1:0] forced_band,
    input  logic       slow,         // raw pcmp result
    input  logic       vfast,        // raw
    input  logic       vslow,        // raw
    input  logic       lock,         // lock pin
    output logic [1:0] band,
    output logic       start_req,
    output logic       arm,
    output logic       released,     // holds the lock detector in reset while low
    output logic [1:0] err
);

  typedef enum logic [2:0] {
    START,
    SETTLE,
    MEASURE,
    RUN,
    HALT
  } state_t;

  localparam logic [1:0] ERR_ABOVE = 2'b01;
  localparam logic [1:0] ERR_BELOW = 2'b10;
  localparam logic [1:0] ERR_CALIBRATION = 2'b11;

  // Lock must be declared within 128 clk_div cycles of a release. The longest normal
  // wait is 86 cycles (lockcnt 64, any corner, duty or vmon offset), and the longest
  // search of 123 cycles plus 128 still ends inside 3 us at 400 MHz.
  localparam logic [6:0] WATCHDOG_LAST = 7'd127;

  state_t     state;
  logic [2:0] settle_count;
  logic       measure_next;    // settle ends in a measurement, else in a release
  logic       searching;       // the measurement is a search trial
  logic       forced;          // force bits taken at the last reset or restart
  logic [1:0] forced_choice;
  logic [1:0] retries;
  logic       moved_slower;
  logic       locked_once;
  logic [1:0] fast_count;
  logic [1:0] slow_count;
  logic [2:0] lost_count;
  logic [6:0] watchdog_count;  // cycles since the release, held at the last
  logic [6:0] lock_held;       // cycles of lock in a row, held at the last

  logic       slow_sync, vfast_sync, vslow_sync, lock_sync;
  logic       check_start, check_done, check_slow;
  logic       fast_held, slow_held, lost, timeout, calibrating;

  // SYNCHRONISERS
  sync2 #(.WIDTH(4)) u_sync (
      .clk  (clk),
      .rst_n(rst_n),
      .d    ({slow, vfast, vslow, lock}),
      .q    ({slow_sync, vfast_sync, vslow_sync, lock_sync})
  );

  // PCMP MEASUREMENTS
  assign check_start = state == SETTLE && settle_count == 3'd7 && measure_next;

  period_check u_check (
      .clk      (clk),
      .rst_n    (rst_n),
      .start    (check_start),
      .abort    (restart),
      .slow     (slow_sync),
      .arm      (arm),
      .done     (check_done),
      .read_slow(check_slow)
  );

  // FLAG AND LOSS FILTERS
  assign fast_held = vfast_sync && fast_count == 2'd3;
  assign slow_held = vslow_sync && slow_count == 2'd3;

  // The detector shows only its lock pin, which also drops for a raw flag pulse too
  // short to fail the window. Such a drop lasts under 4 cycles, while a real loss holds
  // the pin low for at least the shortest lock count of 16, so 8 low cycles mark a loss.
  assign lost = locked_once && !lock_sync && lost_count == 3'd7;

  assign timeout = !locked_once && !lock_sync && watchdog_count == WATCHDOG_LAST;

  // A loop declared locked early can still creep past a flag while it settles. Flags
  // therefore act as calibration flags until lock and the watchdog time have both passed.
  assign calibrating = !locked_once || watchdog_count != WATCHDOG_LAST;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fast_count     <= '0;
      slow_count     <= '0;
      lost_count     <= '0;
      watchdog_count <= '0;
      lock_held      <= '0;
    end else if (state != RUN) begin
      fast_count     <= '0;
      slow_count     <= '0;
      lost_count     <= '0;
      watchdog_count <= '0;
      lock_held      <= '0;
    end else begin
      if (!vfast_sync) fast_count <= '0;
      else if (fast_count != 2'd3) fast_count <= fast_count + 2'd1;
      if (!vslow_sync) slow_count <= '0;
      else if (slow_count != 2'd3) slow_count <= slow_count + 2'd1;
      if (lock_sync || !locked_once) lost_count <= '0;
      else if (lost_count != 3'd7) lost_count <= lost_count + 3'd1;
      if (watchdog_count != WATCHDOG_LAST) watchdog_count <= watchdog_count + 7'd1;
      if (!lock_sync) lock_held <= '0;
      else if (lock_held != WATCHDOG_LAST) lock_held <= lock_held + 7'd1;
    end
  end

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= START;
      band          <= 2'd3;
      start_req     <= 1'b1;
      released      <= 1'b0;
      err           <= 2'b00;
      settle_count  <= '0;
      measure_next  <= 1'b0;
      searching     <= 1'b0;
      forced        <= 1'b0;
      forced_choice <= 2'd0;
      retries       <= '0;
      moved_slower  <= 1'b0;
      locked_once   <= 1'b0;
    end else if (restart) begin
      state         <= START;
      band          <= 2'd3;
      start_req     <= 1'b1;
      released      <= 1'b0;
      err           <= 2'b00;
      forced        <= force_band;
      forced_choice <= forced_band;
      retries       <= '0;
    end else begin
      case (state)

        // Relocks come through here as well and keep the force bits and retry count.
        // The count is cleared only by a reset, a restart or a lock held for the watchdog time.
        START: begin
          band         <= forced ? forced_choice : 2'd2;
          searching    <= !forced;
          measure_next <= 1'b1;
          settle_count <= '0;
          moved_slower <= 1'b0;
          locked_once  <= 1'b0;
          state        <= SETTLE;
        end

        SETTLE: begin
          settle_count <= settle_count + 3'd1;
          if (settle_count == 3'd7) begin
            if (measure_next) begin
              state <= MEASURE;
            end else begin
              start_req <= 1'b0;
              released  <= 1'b1;
              state     <= RUN;
            end
          end
        end

        MEASURE: begin
          if (check_done) begin
            settle_count <= '0;
            if (!searching) begin
              // forced band or a move to a slower band
              if (check_slow) begin
                err   <= ERR_CALIBRATION;
                state <= HALT;
              end else begin
                start_req <= 1'b0;
                released  <= 1'b1;
                state     <= RUN;
              end
            end else begin
              // successive approximation, 2 then 3 or 1, then 0
              case (band)
                2'd2: begin
                  band  <= check_slow ? 2'd1 : 2'd3;
                  state <= SETTLE;
                end
                // Band 2 is released after its own 8-cycle settle, as after any band change.
                2'd3: begin
                  if (check_slow) begin
                    band         <= 2'd2;
                    measure_next <= 1'b0;
                    state        <= SETTLE;
                  end else begin
                    start_req <= 1'b0;
                    released  <= 1'b1;
                    state     <= RUN;
                  end
                end
                2'd1: begin
                  if (check_slow) begin
                    band  <= 2'd0;
                    state <= SETTLE;
                  end else begin
                    start_req <= 1'b0;
                    released  <= 1'b1;
                    state     <= RUN;
                  end
                end
                default: begin
                  if (check_slow) begin
                    err   <= ERR_ABOVE;
                    state <= HALT;
                  end else begin
                    start_req <= 1'b0;
                    released  <= 1'b1;
                    state     <= RUN;
                  end
                end
              endcase
            end
          end
        end

        // In a searched band a flag after calibration is a loss of lock, which restarts
        // only with relock set, so a stopped reference with relock clear comes back in the
        // same band rather than ending in err 11. A forced band can't move, so its flags
        // end the sequence at any time.
        RUN: begin
          if (lock_sync) locked_once <= 1'b1;

          // A lock that held this long was a calibrated loop, so a later loss gets every retry again.
          if (lock_held == WATCHDOG_LAST) retries <= '0;

          if (fast_held && (forced || calibrating)) begin
            start_req <= 1'b1;
            released  <= 1'b0;
            if (band == 2'd0 || forced) begin
              err   <= ERR_ABOVE;
              state <= HALT;
            end else if (moved_slower || retries == 2'd2) begin
              err   <= ERR_CALIBRATION;
              state <= HALT;
            end else begin
              band         <= band - 2'd1;
              retries      <= retries + 2'd1;
              measure_next <= 1'b0;
              settle_count <= '0;
              state        <= SETTLE;
            end
          end else if (slow_held && (forced || calibrating)) begin
            start_req <= 1'b1;
            released  <= 1'b0;
            if (band == 2'd3 || forced) begin
              err   <= ERR_BELOW;
              state <= HALT;
            end else if (retries == 2'd2) begin
              err   <= ERR_CALIBRATION;
              state <= HALT;
            end else begin
              band         <= band + 2'd1;
              retries      <= retries + 2'd1;
              moved_slower <= 1'b1;
              measure_next <= 1'b1;
              searching    <= 1'b0;
              settle_count <= '0;
              state        <= SETTLE;
            end
          end else if (lost && relock) begin
            band      <= 2'd3;
            start_req <= 1'b1;
            released  <= 1'b0;
            state     <= START;
          end else if (timeout) begin
            // No lock after the release, as on a harmonic: clamp and start again as a retry
            start_req <= 1'b1;
            released  <= 1'b0;
            if (retries == 2'd2) begin
              err   <= ERR_CALIBRATION;
              state <= HALT;
            end else begin
              band    <= 2'd3;
              retries <= retries + 2'd1;
              state   <= START;
            end
          end
        end

        // HALT holds the clamp and err until a reset or restart
        default: ;

      endcase
    end
  end

endmodule
