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
  logic       reset_clock;
  logic       sync_clock;
  logic       enable;
  logic       sync_enable;
  logic       force_busy;
  logic       code_busy;
  logic       load_pending;
  logic [3:0] code_masked;
  logic       rst_n;
  logic [1:0] reset_sync;
  logic [1:0] force_sync;
  logic [3:0] code_meta;
  logic [3:0] code_sync;
  logic       reference_on_b;
  logic       missed;
  logic       climbed;
  logic       hit;
  logic       track_ref;
  logic [3:0] code_out;
  logic       strobe_out;
  logic [3:0] code_reg;
  logic       done_reg;
  logic       tilt_level;
  logic       switch_a;
  logic       switch_b;
  logic       valid_clock;

  // clock gates
  // The raw force and code_in reach the enables without a flop, because
  // nothing is clocked while frozen. A change within the latch setup time of
  // a clock edge can cut that edge short. The synchronisers take it like any
  // late input, and a stray valid leaves a frozen or forced state as it is.
  assign force_busy   = (\force ^ force_sync[0]) | (force_sync[0] ^ force_sync[1]);
  assign code_busy    = (\force | force_sync[0] | force_sync[1])
                      & ((code_in != code_meta) | (code_meta != code_sync));
  assign sync_enable  = force_busy | code_busy;
  assign load_pending = force_sync[1] ? (phase != LOAD) | (code_masked != code_sync)
                                      : ~done_reg | (phase == LOAD);
  assign enable       = ~rst_n | sync_enable | load_pending;

  // The code compare sees the code register through kit gates that hold it
  // at zero unless forced. Synthesis can't merge them away, so the compare
  // stays still through a climb instead of toggling with every step.
  sky130_fd_sc_hd__and2_1 code_mask[3:0] (
      .A(code_reg),
      .B({4{force_sync[1]}}),
      .X(code_masked)
  );

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
      .CLK (clk),
      .GATE(enable),
      .GCLK(gclk)
  );

  sky130_fd_sc_hd__dlclkp_1 reset_gate (
      .CLK (gclk),
      .GATE(~rst_n),
      .GCLK(reset_clock)
  );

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
  always_ff @(posedge reset_clock or negedge por_n)
    if (!por_n) reset_sync[0] <= 1'b0;
    else reset_sync[0] <= 1'b1;

  always_ff @(negedge reset_clock or negedge por_n)
    if (!por_n) reset_sync[1] <= 1'b0;
    else reset_sync[1] <= reset_sync[0];

  assign rst_n = reset_sync[1];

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
  assign tilt_level = reference_on_b ^ (phase == DOWN);
  assign hit        = rose == tilt_level;

  // valid buffer
  // valid comes from the comparator with an unknown edge rate and clocks the
  // state flip-flops. A slow falling edge lets them race through while rose
  // moves, so a kit clock buffer sharpens it first.
  sky130_fd_sc_hd__clkbuf_2 valid_buffer (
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
  always_ff @(posedge valid_clock or negedge rst_n)
    if (!rst_n) begin
      phase          <= REFERENCE;
      code_reg       <= 4'd8;
      reference_on_b <= 1'b0;
      missed         <= 1'b0;
      climbed        <= 1'b0;
      done_reg       <= 1'b0;
    end else if (force_sync[1]) begin
      phase    <= LOAD;
      code_reg <= code_sync;
    end else if (phase == LOAD) begin
      phase          <= REFERENCE;
      code_reg       <= 4'd8;
      reference_on_b <= 1'b0;
      done_reg       <= 1'b0;
    end else if (!done_reg) begin
      case (phase)
        REFERENCE: begin
          phase    <= UP;
          code_reg <= 4'd9;
          missed   <= 1'b0;
          climbed  <= 1'b0;
        end

        UP:
        if (hit) begin
          reference_on_b <= ~reference_on_b;
          climbed        <= 1'b1;
          missed         <= 1'b0;
          if (code_reg == 4'd15) done_reg <= 1'b1;
          else code_reg <= code_reg + 4'd1;
        end else if (missed || code_reg == 4'd15) begin
          if (climbed) begin
            code_reg <= code_reg - 4'd1 - {3'd0, missed};
            done_reg <= 1'b1;
          end else begin
            phase    <= DOWN;
            code_reg <= 4'd7;
          end
        end else begin
          missed   <= 1'b1;
          code_reg <= code_reg + 4'd1;
        end

        default:
        if (hit) begin
          code_reg <= code_reg + 4'd1;
          done_reg <= 1'b1;
        end else begin
          reference_on_b <= ~reference_on_b;
          if (code_reg == 4'd0) done_reg <= 1'b1;
          else code_reg <= code_reg - 4'd1;
        end
      endcase
    end

  // hold switches
  // The raw clock ends tracking at its rising edge, ahead of the strobe that
  // comes through the clock gate. Tracking resumes only when the clock falls,
  // which avoids a race with the state that valid has just loaded.
  assign track_ref = (phase == LOAD) || (phase == REFERENCE);
  assign switch_a  = rst_n & ~done_reg & ~clk & (track_ref ? ~reference_on_b : reference_on_b);
  assign switch_b  = rst_n & ~done_reg & ~clk & (track_ref ? reference_on_b : ~reference_on_b);

  // held off in reset
  // Until the release the rail carries only clamp, POR and bias, so the DAC sees code 0 and the
  // comparator and holds stay idle. The code steps to 8 with the first synchroniser stage, a
  // cycle and a half before the reference sample, so the wells have settled by then. rst_n
  // rises while gclk is low, so the gated strobe starts with a whole pulse.
  assign code_out   = reset_sync[0] ? code_reg : 4'd0;
  assign strobe_out = gclk & rst_n;

  // output drivers for the analog loads
  sky130_fd_sc_hd__buf_2 driver[8:0] (
      .A({done_reg, tilt_level, switch_b, switch_a, strobe_out, code_out}),
      .X({done, tilt, sample_b, sample_a, strobe, code})
  );

endmodule
