// Start-up sequencer, lock detector, tap reader and register block of leanlock.
// After the DLL wait the loop is preset, swept (at a quarter rate once the codes agree) until
// the main held voltage shows six equal window codes, and pulled in until lock_threshold zero
// codes in a row declare lock. A pull-in from a sweep stop that does not lock moves the code up
// one and presets again. The aux sampler then reads taps 15 down to 0, and the generated table
// turns the pattern into the harmonic offset i, which either ends calibration or moves the bank
// code for another attempt. Lock is reported only once a read has decoded i = 0, because a loop
// parked at a half harmonic also gives long runs of zero codes.
`timescale 1ns / 1ps

module leanlock_ctrl
  import afc_table_pkg::*;
#(
  parameter int DLL_WAIT = 128,
  parameter int STEP_WAIT = 3,
  parameter int ARM_WAIT = 5,
  parameter int PRESET_CYCLES = 16,
  parameter int SWEEP_STOP = 6,
  parameter int SWEEP_BLANK = 32,
  parameter int SLOW_RUN = 3,
  parameter int SLOW_DIVIDE = 4,
  parameter int SWEEP_LIMIT = 400,
  parameter int PULL_IN_LIMIT = 200,
  parameter int LOSS_RUN = 4,
  parameter int MAX_ATTEMPTS = 8,
  parameter int CAL_LIMIT = 8192,
  parameter int GEAR_HOLD = 24,
  parameter logic [3:0] START_CODE = 4'd8
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       hi,
  input  logic       lo,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic [3:0] band,
  output logic       step,
  output logic       arm,
  output logic       mode,
  output logic       ring_rst,
  output logic       sweep,
  output logic       preset,
  output logic       gear,
  output logic       pol,
  output logic       dll_start,
  output logic       locked,
  output logic       cal_done,
  output logic       cal_fail
);

  typedef enum logic [3:0] {
    DLL_SETTLE,
    PRESET,
    SWEEP,
    PULL_IN,
    TRACK,
    RING_RESET,
    TAP_SELECT,
    TAP_ARM,
    TAP_CAPTURE,
    DECODE,
    FAIL
  } state_t;

  localparam int ADDR_OVERRIDE = 0;
  localparam int ADDR_LOCK_THRESHOLD = 1;
  localparam int ADDR_POLARITY = 2;
  localparam int ADDR_CODES_PER_HARMONIC = 3;
  localparam int ADDR_RECHECK_PERIOD = 4;
  localparam int ADDR_STATUS = 5;
  localparam int ADDR_WARM_START = 6;
  localparam int ADDR_HARMONIC = 7;

  // Registers
  logic       override_enable;
  logic [3:0] override_code;
  logic [7:0] lock_threshold;
  logic       edge_polarity;
  logic [2:0] codes_per_harmonic;
  logic [4:0] recheck_period;
  logic       warm_enable;
  logic [3:0] warm_code;
  logic [3:0] harmonic;
  logic       decode_done;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      override_enable    <= 1'b0;
      override_code      <= 4'd8;
      lock_threshold     <= 8'd64;
      edge_polarity      <= 1'b0;
      codes_per_harmonic <= 3'd4;
      recheck_period     <= 5'd16;
      warm_enable        <= 1'b0;
      warm_code          <= 4'd0;
    end else if (reg_we) begin
      case (reg_addr)
        ADDR_OVERRIDE:           {override_enable, override_code} <= reg_wdata[4:0];
        ADDR_LOCK_THRESHOLD:     lock_threshold <= reg_wdata;
        ADDR_POLARITY:           edge_polarity <= reg_wdata[0];
        ADDR_CODES_PER_HARMONIC: codes_per_harmonic <= reg_wdata[2:0];
        ADDR_RECHECK_PERIOD:     recheck_period <= reg_wdata[4:0];
        ADDR_WARM_START:         {warm_enable, warm_code} <= reg_wdata[4:0];
        default: ;
      endcase
    end
  end

  always_comb begin
    case (reg_addr)
      ADDR_OVERRIDE:           reg_rdata = {3'b000, override_enable, override_code};
      ADDR_LOCK_THRESHOLD:     reg_rdata = lock_threshold;
      ADDR_POLARITY:           reg_rdata = {7'b0, edge_polarity};
      ADDR_CODES_PER_HARMONIC: reg_rdata = {5'b0, codes_per_harmonic};
      ADDR_RECHECK_PERIOD:     reg_rdata = {3'b000, recheck_period};
      ADDR_STATUS:             reg_rdata = {locked, cal_done, cal_fail, 1'b0, band};
      ADDR_WARM_START:         reg_rdata = {3'b000, warm_enable, warm_code};
      ADDR_HARMONIC:           reg_rdata = {decode_done, 3'b000, harmonic};
      default:                 reg_rdata = 8'h00;
    endcase
  end

  // Window comparator inputs
  // hi and lo settle at tap 8, half a cycle before this edge, so one flop stage is enough.
  logic hi_q, lo_q;
  logic window_zero;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hi_q <= 1'b0;
      lo_q <= 1'b0;
    end else begin
      hi_q <= hi;
      lo_q <= lo;
    end
  end

  assign window_zero = !hi_q && !lo_q;

  // Sequencer state
  state_t      state, state_next;
  logic [15:0] state_cycles;
  logic [8:0]  sweep_time;
  logic [2:0]  sweep_run;
  logic [5:0]  sweep_blank;
  logic [3:0]  sweep_tick;
  logic        sweep_sign;
  logic        sweep_slow;
  logic        last_hi, last_lo;
  logic        swept;
  logic [7:0]  zero_run;
  logic [2:0]  loss_run;
  logic [3:0]  tap;
  logic [15:0] high_pattern, low_pattern;
  logic [31:0] recheck_timer;
  logic        recheck_due;
  logic [3:0]  attempts;
  logic [1:0]  low_end_hits, high_end_hits;
  logic [13:0] cal_timer;
  logic [3:0]  code;
  logic [5:0]  gear_hold;

  // Decode and correction
  logic              decode_valid;
  logic [3:0]        decode_value;
  logic signed [7:0] harmonic_wide, codes_step, target;
  logic              attempts_spent;

  assign {decode_valid, decode_value} = decode_harmonic(edge_polarity, high_pattern, low_pattern);
  assign harmonic_wide = {{4{decode_value[3]}}, decode_value};
  assign codes_step = {5'b0, codes_per_harmonic};
  assign target = $signed({4'b0, code}) - harmonic_wide * codes_step - 8'sd1;
  assign attempts_spent = attempts + 4'd1 >= 4'(MAX_ATTEMPTS);

  // Lock and sweep stop
  logic lock_seen, loss_seen, sweep_stop, sweep_expired, pull_in_expired;
  logic calibrating, cal_expired;

  assign lock_seen = window_zero && zero_run + 8'd1 >= lock_threshold;
  assign loss_seen = !window_zero && loss_run + 3'd1 >= 3'(LOSS_RUN);
  assign sweep_stop = !window_zero && sweep_sign == hi_q && sweep_run + 3'd1 >= 3'(SWEEP_STOP)
                      && sweep_blank == '0;
  assign sweep_expired = sweep_time >= 9'(SWEEP_LIMIT - 1);
  // A run of zero codes under way is let finish, so PULL_IN lasts at most PULL_IN_LIMIT plus
  // lock_threshold cycles. A fixed limit from the stop cut short pull-ins that lock late.
  assign pull_in_expired = state_cycles >= 16'(PULL_IN_LIMIT) && !window_zero;
  assign calibrating = !cal_done && !cal_fail && !override_enable && state != DLL_SETTLE;
  assign cal_expired = calibrating && cal_timer >= 14'(CAL_LIMIT - 1);

  always_comb begin
    state_next = state;

    if (cal_expired && state != FAIL) begin
      state_next = FAIL;
    end else begin
      case (state)
        DLL_SETTLE:
          if (state_cycles >= 16'(DLL_WAIT - 1)) begin
            if (warm_enable && !override_enable)
              state_next = PULL_IN;
            else
              state_next = PRESET;
          end

        PRESET:
          if (state_cycles >= 16'(PRESET_CYCLES - 1))
            state_next = SWEEP;

        SWEEP:
          if (sweep_stop)
            state_next = PULL_IN;
          else if (sweep_expired && !override_enable && code == 4'd15 && high_end_hits != 2'd0)
            state_next = FAIL;
          else if (sweep_expired)
            state_next = PRESET;

        // A pull-in from a sweep stop that fails moves the code up one with a preset, so the
        // harmonic is met lower on the next code's curve, where the oscillator gain is higher.
        // Resuming the sweep left the loop parked a few MHz off the harmonic where the curve
        // flattens. A relock after loss or a warm start resumes the sweep as before.
        PULL_IN:
          if (lock_seen)
            state_next = TRACK;
          else if (pull_in_expired && swept && code != 4'd15 && !override_enable)
            state_next = PRESET;
          else if (pull_in_expired)
            state_next = SWEEP;

        TRACK:
          if (loss_seen)
            state_next = PULL_IN;
          else if (!override_enable && (!cal_done || recheck_due || recheck_timer[recheck_period]))
            state_next = RING_RESET;

        RING_RESET:
          if (state_cycles >= 16'd1)
            state_next = TAP_SELECT;

        TAP_SELECT:
          if (state_cycles >= 16'(STEP_WAIT - 1))
            state_next = TAP_ARM;

        // Taps are sampled STEP_WAIT + ARM_WAIT + 1 cycles apart, and that count must stay odd.
        // At a half harmonic the phase turns half a cycle per reference cycle, so an even spacing
        // reads every tap on one side of the sine, a one-sided pattern that decodes as true lock.
        TAP_ARM:
          if (state_cycles >= 16'(ARM_WAIT - 1))
            state_next = TAP_CAPTURE;

        TAP_CAPTURE:
          if (tap == 4'd0)
            state_next = DECODE;
          else
            state_next = TAP_SELECT;

        DECODE:
          if (decode_valid && decode_value == 4'd0)
            state_next = TRACK;
          else if (attempts_spent)
            state_next = FAIL;
          else if (decode_valid && target < 0 && low_end_hits != 2'd0)
            state_next = FAIL;
          else if (decode_valid && target > 15 && high_end_hits != 2'd0)
            state_next = FAIL;
          else
            state_next = SWEEP;

        FAIL: ;

        default:
          state_next = FAIL;
      endcase
    end
  end

  // Sequencer registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= DLL_SETTLE;
      state_cycles  <= '0;
      sweep_time    <= '0;
      sweep_run     <= '0;
      sweep_blank   <= '0;
      sweep_tick    <= '0;
      sweep_sign    <= 1'b0;
      sweep_slow    <= 1'b0;
      last_hi       <= 1'b0;
      last_lo       <= 1'b0;
      swept         <= 1'b0;
      zero_run      <= '0;
      loss_run      <= '0;
      tap           <= 4'd15;
      high_pattern  <= '0;
      low_pattern   <= '0;
      recheck_timer <= '0;
      recheck_due   <= 1'b0;
      attempts      <= '0;
      low_end_hits  <= '0;
      high_end_hits <= '0;
      cal_timer     <= '0;
      code          <= START_CODE;
      gear_hold     <= '0;
      harmonic      <= '0;
      decode_done   <= 1'b0;
      locked        <= 1'b0;
      cal_done      <= 1'b0;
      cal_fail      <= 1'b0;
    end else begin
      state <= state_next;
      state_cycles <= (state_next == state) ? state_cycles + 16'd1 : 16'd0;
      cal_timer <= calibrating ? cal_timer + 14'd1 : 14'd0;

      // Window code runs
      zero_run <= (state == PULL_IN && state_next == PULL_IN && window_zero) ? zero_run + 8'd1 : 8'd0;
      loss_run <= (state == TRACK && state_next == TRACK && !window_zero) ? loss_run + 3'd1 : 3'd0;
      if (state != SWEEP || state_next != SWEEP) begin
        sweep_run <= '0;
      end else if (!window_zero) begin
        sweep_run  <= (sweep_run != 3'd0 && sweep_sign == hi_q) ? sweep_run + 3'd1 : 3'd1;
        sweep_sign <= hi_q;
      end

      // A sweep that resumes after a failed pull-in ignores stops for SWEEP_BLANK cycles. A loop
      // held at the end of the control range shows one code for ever and would stop it at once.
      if (state == PULL_IN && state_next == SWEEP)
        sweep_blank <= 6'(SWEEP_BLANK);
      else if (state == SWEEP && sweep_blank != '0)
        sweep_blank <= sweep_blank - 6'd1;
      else if (state != SWEEP)
        sweep_blank <= '0;

      // The slow rate holds through zero codes and ends when opposite codes follow each other,
      // which needs a beat above about 17 MHz. Dropping back to full rate whenever a run broke
      // carried the sweep through the harmonic, and the stop came up to 11 MHz past it.
      last_hi <= hi_q;
      last_lo <= lo_q;
      if (state != SWEEP || state_next != SWEEP)
        sweep_slow <= 1'b0;
      else if ((hi_q && last_lo) || (lo_q && last_hi))
        sweep_slow <= 1'b0;
      else if (sweep_run >= 3'(SLOW_RUN))
        sweep_slow <= 1'b1;

      if (state_next == PULL_IN && state != PULL_IN)
        swept <= state == SWEEP;

      sweep_tick <= (sweep_tick + 4'd1 >= 4'(SLOW_DIVIDE)) ? 4'd0 : sweep_tick + 4'd1;

      // Sweep time per code
      if (state == SWEEP)
        sweep_time <= sweep_time + 9'd1;
      if (state == PRESET || (state == SWEEP && state_next == PRESET))
        sweep_time <= '0;

      // Bank code
      if (override_enable) begin
        code <= override_code;
      end else if (state == DLL_SETTLE && state_next == PULL_IN) begin
        code <= warm_code;
      end else if (state == PULL_IN && state_next == PRESET) begin
        code <= code + 4'd1;
      end else if (state == SWEEP && state_next == PRESET) begin
        if (code == 4'd15)
          high_end_hits <= high_end_hits + 2'd1;
        else
          code <= code + 4'd1;
      end else if (state == DECODE && state_next == SWEEP && decode_valid) begin
        if (target < 0) begin
          code <= 4'd0;
          low_end_hits <= low_end_hits + 2'd1;
        end else if (target > 15) begin
          code <= 4'd15;
          high_end_hits <= high_end_hits + 2'd1;
        end else begin
          code <= target[3:0];
        end
      end

      // Acquisition gear hold after lock
      // A lock from a short zero-code run is declared while the pull-in transient still sits in
      // vc1, and the normal gear integrates it out four times slower. Holding the gear for
      // GEAR_HOLD cycles lets the loop finish settling before the gear drops. The tail decays
      // with the gear's filter zero, about 20 reference cycles, and a hold of 16 left the phase
      // walking 0.3 degrees a cycle after the drop at the lowest-gain band.
      if (state == PULL_IN && state_next == TRACK)
        gear_hold <= 6'(GEAR_HOLD);
      else if (state_next == PRESET || state_next == SWEEP || state_next == PULL_IN || state_next == FAIL)
        gear_hold <= '0;
      else if (gear_hold != '0)
        gear_hold <= gear_hold - 6'd1;

      // Lock flag
      if (state == PULL_IN && state_next == TRACK && override_enable)
        locked <= 1'b1;
      else if (state == DECODE && state_next == TRACK)
        locked <= 1'b1;
      else if ((state == TRACK && state_next == PULL_IN) || state_next == FAIL
               || (state == DECODE && state_next != TRACK))
        locked <= 1'b0;

      // Recheck timer
      if (state == TRACK && state_next == TRACK && cal_done)
        recheck_timer <= recheck_timer + 32'd1;
      else if (state_next != TRACK)
        recheck_timer <= '0;
      if (state == TRACK && state_next == PULL_IN)
        recheck_due <= 1'b1;
      else if (state == DECODE)
        recheck_due <= 1'b0;

      // Tap reading
      if (state == RING_RESET)
        tap <= 4'd15;
      else if (state == TAP_CAPTURE)
        tap <= tap - 4'd1;
      if (state == TAP_CAPTURE) begin
        high_pattern <= {high_pattern[14:0], hi_q};
        low_pattern  <= {low_pattern[14:0], lo_q};
      end

      // Decode result
      if (state == DECODE) begin
        harmonic    <= decode_value;
        decode_done <= 1'b1;
        // Clear the attempt count and end hits at true lock, so that a failed recheck starts afresh.
        if (decode_valid && decode_value == 4'd0) begin
          cal_done      <= 1'b1;
          attempts      <= '0;
          low_end_hits  <= '0;
          high_end_hits <= '0;
        end else begin
          cal_done <= 1'b0;
          attempts <= attempts + 4'd1;
        end
      end

      if (state_next == FAIL)
        cal_fail <= 1'b1;
    end
  end

  // Outputs to the analog blocks
  // Every output is a flop, because ring_rst is asynchronous in the aux block and a decoded glitch would reset its ring.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dll_start <= 1'b0;
      preset    <= 1'b0;
      sweep     <= 1'b0;
      gear      <= 1'b0;
      mode      <= 1'b0;
      ring_rst  <= 1'b0;
      arm       <= 1'b0;
      step      <= 1'b0;
      pol       <= 1'b0;
    end else begin
      dll_start <= 1'b1;
      preset    <= state_next == PRESET;
      // Once SLOW_RUN equal codes show the beat under about 15 MHz, the sweep current flows only
      // one cycle in SLOW_DIVIDE. At full rate the stop came 4 to 9 MHz past the harmonic, more
      // than the gear pulls in within PULL_IN_LIMIT.
      sweep     <= state_next == SWEEP && ((sweep_run < 3'(SLOW_RUN) && !sweep_slow) || sweep_tick == '0);
      gear      <= state_next == PRESET || state_next == SWEEP || state_next == PULL_IN
                   || (GEAR_HOLD > 0 && state == PULL_IN && state_next == TRACK) || gear_hold > 6'd1;
      mode      <= state_next == RING_RESET || state_next == TAP_SELECT
                   || state_next == TAP_ARM || state_next == TAP_CAPTURE;
      ring_rst  <= state_next == RING_RESET;
      arm       <= state_next == TAP_ARM;
      pol       <= edge_polarity;
      if (state_next == RING_RESET)
        step <= 1'b0;
      else if (state == TAP_CAPTURE && state_next == TAP_SELECT)
        step <= !step;
    end
  end

  assign band = code;

endmodule
