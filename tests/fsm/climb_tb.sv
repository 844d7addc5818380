`timescale 1ns / 1ps

module climb_tb;

  localparam real PERIOD = 100.0;

  logic       clk = 1'b0;
  logic       por_n = 1'b0;
  logic       force_in = 1'b0;
  logic [3:0] code_in = 4'd0;
  logic       check = 1'b0;
  logic       rose;
  logic       valid;
  logic [3:0] code;
  logic       strobe;
  logic       sample_a;
  logic       sample_b;
  logic       tilt;
  logic       done;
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
      .check   (check),
      .rose    (rose),
      .valid   (valid)
  );

  task automatic fail(input string message);
    failures = failures + 1;
    $display("error: %s, time %0t", message, $realtime);
  endtask

  // curves in mV
  task automatic set_peak(input integer peak, input real curvature);
    for (int c = 0; c < 16; c++) model.curve[c] = 500.0 - curvature * (c - peak) * (c - peak);
  endtask

  task automatic set_slope(input real slope);
    for (int c = 0; c < 16; c++) model.curve[c] = 400.0 + slope * c;
  endtask

  task automatic set_falling_to_zero();
    for (int c = 1; c < 16; c++) model.curve[c] = 500.0 - 10.0 * c;
    model.curve[0] = model.curve[1] + 1.0;
  endtask

  // waits for done and checks the frozen state
  task automatic expect_freeze(input string name, input integer low, input integer high,
                               input integer max_cycles);
    integer cycles;
    integer strobes;
    logic [3:0] frozen;
    cycles = 0;
    while (done !== 1'b1 && cycles < max_cycles + 5) begin
      @(posedge clk);
      cycles++;
    end
    if (done !== 1'b1) begin
      fail($sformatf("%s: no freeze within %0d cycles", name, cycles));
      return;
    end
    if (cycles > max_cycles) fail($sformatf("%s: froze after %0d cycles", name, cycles));
    if (code < low || code > high)
      fail($sformatf("%s: froze at %0d, expected %0d to %0d", name, code, low, high));
    frozen  = code;
    strobes = model.decisions;
    repeat (5) @(posedge clk);
    #10;
    if (model.decisions != strobes) fail($sformatf("%s: strobes go on after freeze", name));
    if (code !== frozen || done !== 1'b1) fail($sformatf("%s: frozen state moved", name));
    if (sample_a !== 1'b0 || sample_b !== 1'b0) fail($sformatf("%s: a hold tracks after freeze", name));
    $display("%s: code %0d after %0d cycles", name, frozen, cycles);
  endtask

  // samples taken during reset are never compared, so they go unchecked
  task automatic restart();
    #37 por_n = 1'b0;
    check = 1'b0;
    repeat (2) @(posedge clk);
    #23 por_n = 1'b1;
    check = 1'b1;
  endtask

  // force checks
  task automatic force_code(input logic [3:0] value, input logic frozen_before);
    code_in = value;
    repeat (3) @(posedge clk);
    #10;
    if (code !== value) fail($sformatf("forced code %0d reads %0d", value, code));
    if (done !== frozen_before) fail("done moved during force");
  endtask

  initial begin
    // single peak at 11; the climb from 8 ends on 10 or 11
    set_peak(11, 3.0);
    restart();
    expect_freeze("peak at 11", 10, 11, 12);

    // force after freeze, then release just before an edge from code 15
    #33 force_in = 1'b1;
    force_code(4'd3, 1'b1);
    force_code(4'd12, 1'b1);
    force_code(4'd15, 1'b1);
    @(posedge clk);
    #(PERIOD - 1.0) force_in = 1'b0;
    repeat (2) @(posedge clk);
    #10;
    if (done !== 1'b0) fail("done still high after the release of force");
    if (code !== 4'd8) fail($sformatf("restart at code %0d after the release of force", code));
    expect_freeze("peak at 11 after force", 10, 11, 12);

    // force during the climb
    set_peak(2, 3.0);
    restart();
    repeat (6) @(posedge clk);
    #41 force_in = 1'b1;
    force_code(4'd5, 1'b0);
    #12 force_in = 1'b0;
    expect_freeze("peak at 2 after force", 1, 3, 16);

    set_peak(8, 3.0);
    restart();
    expect_freeze("peak at 8", 7, 9, 12);

    set_peak(3, 3.0);
    restart();
    expect_freeze("peak at 3", 2, 4, 14);

    set_falling_to_zero();
    restart();
    expect_freeze("optimum at 0", 0, 0, 15);

    set_slope(10.0);
    restart();
    expect_freeze("optimum at 15", 15, 15, 12);

    set_slope(5.5);
    restart();
    expect_freeze("gentle rise", 14, 15, 12);

    set_slope(-5.5);
    restart();
    expect_freeze("gentle fall", 0, 0, 15);

    failures = failures + model.errors;
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "climb test failed");
    $finish;
  end

endmodule
