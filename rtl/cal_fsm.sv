`timescale 1ns / 1ps

// force is a keyword, so that port is an escaped identifier
module cal_fsm (
    input  logic       clk,
    input  logic       por_n,
    input  logic       rose,
    input  logic       valid,
    input  logic       \force ,
    input  logic [3:0] code_in,
    output logic [3:0] code,
    output logic       strobe,
    output logic       sample_a,
    output logic       sample_b,
    output logic       tilt,
    output logic       done
);

  typedef enum logic [1:0] {
    LOAD,
    REFERENCE,
    UP,
    DOWN
  } phase_t;

  phase_t     phase;
  logic       gclk;
  logic       sync_clock;
  logic       enable;
  logic       sync_enable;
  logic       force_busy;
  logic       code_busy;
  logic       load_pending;
  logic       rst_n;
  logic [1:0] reset_sync;
  logic [1:0] force_sync;
  logic       forced;
  logic [3:0] code_meta;
  logic [3:0] code_sync;
  logic       reference_on_b;
  logic       tilt_state;
  logic       tilt_quiet;
  logic       tilt_next;
  logic       missed;
  logic       climbed;
  logic       hit;
  logic       valid_clock;
  logic       step_clock;
  logic       steady;
  logic       listen;
  logic [3:0] code_reg;
  logic [2:0] code_low;
  logic       code_high;
  logic       done_reg;
  logic [3:0] code_quiet;
  logic       reference_quiet;
  logic       hit_quiet;
  logic [3:0] code_step;
  logic [2:0] code_next;
  logic       reference_next;
  logic       missed_next;
  phase_t     phase_next;
  logic       done_next;
  logic       down;
  logic       track_ref;
  logic       hold_a_n;
  logic       hold_b_n;

  // clock gates
  // The raw force and code_in reach the enables without a flop, because
  // nothing is clocked while frozen. A change within the latch setup time of
  // a clock edge can cut that edge short. The synchronisers take it like any
  // late input, and a stray valid leaves a frozen or forced state as it is.
  assign force_busy   = (\force ^ force_sync[0]) | (force_sync[0] ^ force_sync[1]);
  assign code_busy    = (\force | force_sync[0] | force_sync[1])
                      & ((code_in != code_meta) | (code_meta != code_sync));
  assign sync_enable  = ~rst_n | force_busy | code_busy;
  assign load_pending = force_sync[1] ? (phase != LOAD) | (code_quiet != code_sync)
                                      : ~done_reg | (phase == LOAD);
  assign enable       = sync_enable | load_pending;

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
      .CLK (clk),
      .GATE(enable),
      .GCLK(gclk)
  );

  // The reset synchroniser shares the gate of the force and code_in
  // synchronisers. Each is held reset while the other runs, or clocked with
  // its own value, so neither is disturbed and one closed gate is saved.
  sky130_fd_sc_hd__dlclkp_1 sync_gate (
      .CLK (gclk),
      .GATE(sync_enable),
      .GCLK(sync_clock)
  );

  // synchronisers
  // The first stage takes the rising clock edge and the second the falling
  // one. The state flip-flops take force_sync, code_sync and the reset
  // release on valid, which can follow the rising edge within a nanosecond,
  // so a second stage on the rising edge raced it and loaded a forced code
  // only in part. Half a cycle at 10 MHz is ample to settle the first stage.
  always_ff @(posedge sync_clock or negedge por_n)
    if (!por_n) reset_sync[0] <= 1'b0;
    else reset_sync[0] <= 1'b1;

  always_ff @(negedge sync_clock or negedge por_n)
    if (!por_n) reset_sync[1] <= 1'b0;
    else reset_sync[1] <= reset_sync[0];

  assign rst_n  = reset_sync[1];
  assign forced = force_sync[1];

  always_ff @(posedge sync_clock or negedge rst_n)
    if (!rst_n) begin
      force_sync[0] <= 1'b0;
      code_meta     <= 4'd0;
    end else begin
      force_sync[0] <= \force ;
      code_meta     <= code_in;
    end

  always_ff @(negedge sync_clock or negedge rst_n)
    if (!rst_n) begin
      force_sync[1] <= 1'b0;
      code_sync     <= 4'd0;
    end else begin
      force_sync[1] <= force_sync[0];
      code_sync     <= code_meta;
    end

  // decision
  // tilt sets the comparator threshold to +T or -T so that rose == tilt
  // always means a clear rise going up and a clear fall going down.
  // The flip-flop holds tilt itself and drives the comparator directly, so
  // the reference is decoded from it.
  assign down           = phase == DOWN;
  assign reference_on_b = tilt_state ^ down;
  assign hit            = rose == tilt_state;
  assign tilt           = tilt_state;

  // valid buffer
  // valid comes from the comparator with an unknown edge rate and clocks the
  // state flip-flops. A slow falling edge lets them race through while rose
  // moves, so a kit clock buffer sharpens it first.
  sky130_fd_sc_hd__clkbuf_1 valid_buffer (
      .A(valid),
      .X(valid_clock)
  );

  // climb
  // One capacitor keeps the reference (best code so far) and the other
  // samples the new code. Going up, only a clear rise (new > ref + T) becomes
  // the reference, and the search stops after two codes in a row without
  // one, or at 15. If the reference never left 8, the search turns down from 8
  // against the held sample of 8 and goes on unless a clear fall
  // (new < ref - T). The code freezes at the reference, or at 0.
  // valid clocks the state, so the code loads right after each decision and
  // the wells get nearly the whole cycle to settle.
  //
  // Most cycles are steady steps up (no miss pending, below 15), in which the
  // code counts up whatever the decision. Only code[2:0], tilt and missed can
  // change in such a step, so phase, code[3] and done sit behind a gate that
  // is shut in steady steps. The full next state reads the code, tilt and hit
  // through kit gates that hold them at zero in steady steps, so the decision
  // and the count do not ripple through it.
  assign steady = (phase == UP) & ~missed & code_reg[3] & (code_reg[2:0] != 3'd7)
                & ~done_reg & ~forced;
  assign listen = ~steady;

  // Going up, the reference has not moved from 8 only at code 9 before any
  // decision and at code 10 after a miss at 9, so climbed needs no flip-flop.
  assign climbed = ~(code_quiet == 4'd9 & ~missed) & ~(code_quiet == 4'd10 & missed);

  sky130_fd_sc_hd__and2_0 code_hold[3:0] (
      .A(code_reg),
      .B({4{listen}}),
      .X(code_quiet)
  );

  sky130_fd_sc_hd__and2_0 tilt_hold (
      .A(tilt_state),
      .B(listen),
      .X(tilt_quiet)
  );

  assign reference_quiet = tilt_quiet ^ down;

  sky130_fd_sc_hd__and2_0 hit_hold (
      .A(hit),
      .B(listen),
      .X(hit_quiet)
  );

  // The gate latch is open while valid is low, when the state is long
  // settled, so listen needs no timing of its own.
  sky130_fd_sc_hd__dlclkp_1 step_gate (
      .CLK (valid_clock),
      .GATE(listen),
      .GCLK(step_clock)
  );

  // next state outside steady steps
  always_comb begin
    phase_next     = phase;
    code_step      = code_quiet;
    reference_next = reference_quiet;
    missed_next    = missed;
    done_next      = done_reg;
    if (forced) begin
      phase_next = LOAD;
      code_step  = code_sync;
    end else if (phase == LOAD) begin
      phase_next     = REFERENCE;
      code_step      = 4'd8;
      reference_next = 1'b0;
      done_next      = 1'b0;
    end else if (!done_reg) begin
      case (phase)
        REFERENCE: begin
          phase_next  = UP;
          code_step   = 4'd9;
          missed_next = 1'b0;
        end

        UP:
        if (hit_quiet) begin
          reference_next = ~reference_quiet;
          missed_next    = 1'b0;
          if (code_quiet == 4'd15) done_next = 1'b1;
          else code_step = code_quiet + 4'd1;
        end else if (missed || code_quiet == 4'd15) begin
          if (climbed) begin
            code_step = code_quiet - 4'd1 - {3'd0, missed};
            done_next = 1'b1;
          end else begin
            phase_next = DOWN;
            code_step  = 4'd7;
          end
        end else begin
          missed_next = 1'b1;
          code_step   = code_quiet + 4'd1;
        end

        default:
        if (hit_quiet) begin
          code_step = code_quiet + 4'd1;
          done_next = 1'b1;
        end else begin
          reference_next = ~reference_quiet;
          if (code_quiet == 4'd0) done_next = 1'b1;
          else code_step = code_quiet - 4'd1;
        end
      endcase
    end
  end

  // In a steady step reference_on_b, and tilt with it, becomes ~rose
  // whatever the decision, and a miss is pending exactly when the decision
  // failed.
  assign code_next = steady ? code_reg[2:0] + 3'd1 : code_step[2:0];
  assign tilt_next = steady ? ~rose : reference_next ^ (phase_next == DOWN);

  always_ff @(posedge valid_clock or negedge rst_n)
    if (!rst_n) begin
      code_low   <= 3'd0;
      tilt_state <= 1'b0;
      missed     <= 1'b0;
    end else begin
      code_low   <= code_next;
      tilt_state <= tilt_next;
      missed     <= steady ? ~hit : missed_next;
    end

  always_ff @(posedge step_clock or negedge rst_n)
    if (!rst_n) begin
      phase     <= REFERENCE;
      code_high <= 1'b1;
      done_reg  <= 1'b0;
    end else begin
      phase     <= phase_next;
      code_high <= code_step[3];
      done_reg  <= done_next;
    end

  assign code_reg = {code_high, code_low};

  // hold switches
  // The raw clock ends tracking at its rising edge, ahead of the strobe that
  // comes through the clock gate. Tracking resumes only when the clock falls,
  // which avoids a race with the state that valid has just loaded.
  assign track_ref = (phase == LOAD) || (phase == REFERENCE);
  assign hold_a_n  = ~(rst_n & ~done_reg & (track_ref ? ~reference_on_b : reference_on_b));
  assign hold_b_n  = ~(rst_n & ~done_reg & (track_ref ? reference_on_b : ~reference_on_b));

  // output drivers
  // Until the release the rail carries only clamp, POR and bias, so the DAC sees code 0 and the
  // comparator and holds stay idle. The code steps to 8 with the first synchroniser stage, a
  // cycle and a half before the reference sample, so the wells have settled by then. rst_n
  // rises while gclk is low, so the gated strobe starts with a whole pulse.
  // The code bits each drive one inverter, the strobe about ten comparator
  // gates and each sample line one hold switch with its dummy. tilt drives
  // four comparator gates straight from its flip-flop.
  sky130_fd_sc_hd__and2_0 code_driver[3:0] (
      .A(code_reg),
      .B({4{reset_sync[0]}}),
      .X(code)
  );

  sky130_fd_sc_hd__and2_1 strobe_driver (
      .A(gclk),
      .B(rst_n),
      .X(strobe)
  );

  sky130_fd_sc_hd__nor2_1 sample_driver[1:0] (
      .A({2{clk}}),
      .B({hold_b_n, hold_a_n}),
      .Y({sample_b, sample_a})
  );

  sky130_fd_sc_hd__buf_2 done_driver (
      .A(done_reg),
      .X(done)
  );

endmodule
