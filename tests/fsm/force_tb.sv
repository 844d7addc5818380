`timescale 1ns / 1ps

module force_tb;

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
  integer     case_failures;
  integer     strobes = 0;
  integer     sync_clocks = 0;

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

  // clock edges inside the logic
  always @(posedge strobe) strobes++;
  always @(posedge dut.sync_clock) sync_clocks++;

  task automatic fail(input string message);
    case_failures++;
    $display("error: %s, time %0t", message, $realtime);
  endtask

  task automatic start_case();
    case_failures = 0;
  endtask

  task automatic verdict(input string name);
    $display("%s: %s", name, case_failures == 0 ? "pass" : "fail");
    failures = failures + case_failures;
  endtask

  task automatic wait_freeze(input string name, input integer max_cycles);
    integer cycles;
    cycles = 0;
    while (done !== 1'b1 && cycles < max_cycles) begin
      @(posedge clk);
      cycles++;
    end
    if (done !== 1'b1) fail($sformatf("%s: no freeze within %0d cycles", name, cycles));
    #10;
  endtask

  // counts strobes over a number of cycles
  task automatic expect_quiet(input string name, input integer cycles);
    integer strobes_seen;
    strobes_seen = strobes;
    repeat (cycles) @(posedge clk);
    #10;
    if (strobes != strobes_seen)
      fail($sformatf("%s: %0d strobes while the clock gate should be shut", name, strobes - strobes_seen));
  endtask

  // forces a code and waits for the clock gate to close again
  task automatic expect_forced(input string name, input logic [3:0] value);
    code_in = value;
    repeat (3) @(posedge clk);
    #10;
    if (code !== value) fail($sformatf("%s: forced code %0d reads %0d", name, value, code));
    if (done !== 1'b1) fail($sformatf("%s: done fell while forced after freeze", name));
    repeat (2) @(posedge clk);
    expect_quiet(name, 10);
    if (sample_a !== 1'b0 || sample_b !== 1'b0) fail($sformatf("%s: a hold tracks while forced", name));
  endtask

  // release of force restarts the climb at 8
  task automatic expect_restart(input string name);
    repeat (2) @(posedge clk);
    #10;
    if (done !== 1'b0) fail($sformatf("%s: done still high after the release", name));
    if (code !== 4'd8) fail($sformatf("%s: restart at code %0d", name, code));
    wait_freeze(name, 14);
    if (code < 4'd10 || code > 4'd11) fail($sformatf("%s: froze at %0d after the restart", name, code));
  endtask

  initial begin
    for (int c = 0; c < 16; c++) model.curve[c] = 500.0 - 3.0 * (c - 11) * (c - 11);

    #37 por_n = 1'b0;
    repeat (2) @(posedge clk);
    #23 por_n = 1'b1;
    check = 1'b1;

    // the reset and code_in synchronisers stay unclocked through the climb
    start_case();
    repeat (3) @(posedge clk);
    sync_clocks  = 0;
    wait_freeze("synchronisers idle while climbing", 14);
    if (sync_clocks != 0) fail($sformatf("synchronisers clocked %0d times", sync_clocks));
    expect_quiet("synchronisers idle while climbing", 5);
    verdict("synchronisers idle while climbing");

    // force held high after freeze, code_in changed twice
    start_case();
    #33 force_in = 1'b1;
    expect_forced("force held after freeze", 4'd15);
    expect_forced("force held after freeze", 4'd5);
    expect_forced("force held after freeze", 4'd15);
    verdict("force held after freeze");

    // release 1 ns before a rising clock edge
    start_case();
    @(negedge clk);
    #(PERIOD / 2 - 1.0) force_in = 1'b0;
    expect_restart("release just before an edge");
    verdict("release just before an edge");

    // release 1 ns after a rising clock edge
    start_case();
    #33 force_in = 1'b1;
    expect_forced("release just after an edge", 4'd15);
    @(posedge clk);
    #1 force_in = 1'b0;
    expect_restart("release just after an edge");
    verdict("release just after an edge");

    failures = failures + model.errors;
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "force test failed");
    $finish;
  end

endmodule
