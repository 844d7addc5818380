`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 100.0;

  logic       clk = 1'b0;
  logic       por_n = 1'b1;
  logic       force_in = 1'b0;
  logic [3:0] code_in = 4'd0;
  logic       watch = 1'b0;
  logic       rose;
  logic       valid;
  logic [3:0] code;
  logic       strobe;
  logic       sample_a;
  logic       sample_b;
  logic       tilt;
  logic       done;
  integer     unknown_outputs = 0;
  integer     failures = 0;

  always #(PERIOD / 2) clk = ~clk;

  cal_fsm dut (
      .clk     (clk),
      .por_n   (por_n),
      .rose    (rose),
      .valid   (valid),
      .\force  (force_in),
      .code_in (code_in),
      .code    (code),
      .strobe  (strobe),
      .sample_a(sample_a),
      .sample_b(sample_b),
      .tilt    (tilt),
      .done    (done)
  );

  vout_model model (
      .code    (code),
      .strobe  (strobe),
      .sample_a(sample_a),
      .sample_b(sample_b),
      .tilt    (tilt),
      .check   (1'b0),
      .rose    (rose),
      .valid   (valid)
  );

  // unknown outputs, sampled every nanosecond
  always #1
    if (watch && (^{code, strobe, sample_a, sample_b, tilt, done}) === 1'bx) begin
      if (unknown_outputs < 10)
        $display("error: unknown output at %0t: code %b strobe %b sample %b%b tilt %b done %b",
                 $realtime, code, strobe, sample_a, sample_b, tilt, done);
      unknown_outputs = unknown_outputs + 1;
    end

  // in reset the dac, the comparator and the holds are held off
  task automatic expect_reset_state(input string name);
    if (code !== 4'd0 || done !== 1'b0 || strobe !== 1'b0 || sample_a !== 1'b0 || sample_b !== 1'b0) begin
      failures = failures + 1;
      $display("error: %s: code %b done %b strobe %b sample %b%b in reset", name, code, done, strobe,
               sample_a, sample_b);
    end
  endtask

  initial begin
    for (int c = 0; c < 16; c++) model.curve[c] = 500.0 - 3.0 * (c - 11) * (c - 11);

    // first assertion from an unknown power-up state
    #17 por_n = 1'b0;
    @(negedge clk);
    #5 watch = 1'b1;
    repeat (3) @(posedge clk);
    #10 expect_reset_state("power-up");
    #31 por_n = 1'b1;

    // assertion in the middle of the climb
    repeat (4) @(posedge clk);
    #2 por_n = 1'b0;
    #1 expect_reset_state("during the climb");
    #40 por_n = 1'b1;

    // assertion after freeze and during force
    repeat (14) @(posedge clk);
    if (done !== 1'b1) begin
      failures = failures + 1;
      $display("error: no freeze before the second reset");
    end
    #20 force_in = 1'b1;
    code_in = 4'd13;
    repeat (3) @(posedge clk);
    #20 por_n = 1'b0;
    #1 expect_reset_state("frozen and forced");
    force_in = 1'b0;
    #60 por_n = 1'b1;
    repeat (14) @(posedge clk);

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    if (unknown_outputs != 0 || failures != 0) $fatal(1, "reset test failed");
    $finish;
  end

endmodule
