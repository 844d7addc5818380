`timescale 1ns / 1ps

// Behavioural Vout(code), two hold capacitors and a comparator with a
// threshold of +T or -T. Vout is in mV.
module vout_model #(
    parameter real THRESHOLD_MV = 7.0,
    parameter real SETTLE_NS    = 80.0
) (
    input  logic [3:0] code,
    input  logic       strobe,
    input  logic       sample_a,
    input  logic       sample_b,
    input  logic       tilt,
    input  logic       check,
    output logic       rose,
    output logic       valid
);

  real    curve          [16];
  real    held_a;
  real    held_b;
  realtime code_changed;
  integer errors;
  integer decisions;

  initial begin
    rose         = 1'b0;
    valid        = 1'b0;
    held_a       = 0.0;
    held_b       = 0.0;
    code_changed = 0;
    errors       = 0;
    decisions    = 0;
  end

  always @(code) code_changed = $realtime;

  // hold capacitors
  always @(negedge sample_a) begin
    held_a = curve[code];
    if (check && $realtime - code_changed < SETTLE_NS) begin
      errors = errors + 1;
      $display("error: A held code %0d only %0.1f ns after it loaded", code,
               $realtime - code_changed);
    end
  end

  always @(negedge sample_b) begin
    held_b = curve[code];
    if (check && $realtime - code_changed < SETTLE_NS) begin
      errors = errors + 1;
      $display("error: B held code %0d only %0.1f ns after it loaded", code,
               $realtime - code_changed);
    end
  end

  // comparator
  always @(posedge strobe) begin
    #2;
    if (check && (sample_a !== 1'b0 || sample_b !== 1'b0)) begin
      errors = errors + 1;
      $display("error: a hold switch is on at the decision, time %0t", $realtime);
    end
    rose = held_a - held_b > (tilt ? THRESHOLD_MV : -THRESHOLD_MV);
    #1 if (strobe) begin
      valid = 1'b1;
      decisions = decisions + 1;
    end
  end

  always @(negedge strobe) #0.5 valid = 1'b0;

  always @(posedge sample_a or posedge sample_b)
    if (check && strobe) begin
      errors = errors + 1;
      $display("error: a hold switch turned on during the strobe, time %0t", $realtime);
    end

endmodule
