// Reset test of osc_counter from unknown registers, for Icarus.
`timescale 1ns / 1ps

module osc_counter_reset_tb;

  logic       clk = 1'b0;
  logic       clk_run = 1'b1;
  logic       rst_n;
  logic       start = 1'b0;
  logic       osc = 1'b0;
  logic       osc_run = 1'b1;
  logic [7:0] count;
  logic       done;

  int unknown_outputs = 0;
  int checks = 0;

  osc_counter dut (
    .clk   (clk),
    .rst_n (rst_n),
    .start (start),
    .osc   (osc),
    .count (count),
    .done  (done)
  );

  // SOURCES
  always begin
    #25;
    if (clk_run)
      clk = ~clk;
  end

  always begin
    #10.2;
    if (osc_run)
      osc = ~osc;
  end

  initial begin
    #1ms;
    $display("error: the reset test hung");
    $fatal(1);
  end

  // CHECKS
  task automatic check_outputs(input string name);
    int unknown = 0;
    for (int bit_index = 0; bit_index < 8; bit_index++)
      if (count[bit_index] !== 1'b0 && count[bit_index] !== 1'b1)
        unknown++;
    if (done !== 1'b0 && done !== 1'b1)
      unknown++;
    unknown_outputs += unknown;
    checks++;
    $display("%-44s count %b  done %b  unknown %0d", name, count, done, unknown);
  endtask

  // Every register of the counter is forced to x and released, so it holds x until it is
  // assigned again. Icarus refuses x for the whole enum, so the state is forced bit by bit.
  task automatic scramble();
    force dut.state[0] = 1'bx;
    force dut.state[1] = 1'bx;
    force dut.state[2] = 1'bx;
    force dut.timer = 'x;
    force dut.start_last = 'x;
    force dut.clear = 'x;
    force dut.gate = 'x;
    force dut.gate_seen = 'x;
    force dut.clear_meta = 'x;
    force dut.clear_sync = 'x;
    force dut.gate_meta = 'x;
    force dut.gate_sync = 'x;
    force dut.osc_count = 'x;
    force dut.clear_echo_meta = 'x;
    force dut.clear_echo = 'x;
    force dut.gate_echo_meta = 'x;
    force dut.gate_echo = 'x;
    force dut.count = 'x;
    force dut.done = 'x;
    #0.1;
    release dut.state[0];
    release dut.state[1];
    release dut.state[2];
    release dut.timer;
    release dut.start_last;
    release dut.clear;
    release dut.gate;
    release dut.gate_seen;
    release dut.clear_meta;
    release dut.clear_sync;
    release dut.gate_meta;
    release dut.gate_sync;
    release dut.osc_count;
    release dut.clear_echo_meta;
    release dut.clear_echo;
    release dut.gate_echo_meta;
    release dut.gate_echo;
    release dut.count;
    release dut.done;
  endtask

  // The reset is held for three clk periods, then released, and the outputs are checked while
  // it is held, after it, and after a whole measurement.
  task automatic reset_and_check(input string name);
    rst_n = 1'b0;
    #1;
    check_outputs({name, ", reset asserted"});
    #150;
    check_outputs({name, ", reset held"});
    rst_n = 1'b1;
    start = 1'b0;
    if (osc !== 1'b1)
      osc = 1'b0;
    clk_run = 1'b1;
    osc_run = 1'b1;
    repeat (4) @(negedge clk);
    check_outputs({name, ", after reset"});
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (80) @(negedge clk);
    check_outputs({name, ", after a measurement"});
  endtask

  task automatic run_into_state(input int state);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    for (int cycle = 0; cycle < 100 && dut.state !== state; cycle++)
      @(posedge clk) #2;
    if (dut.state !== state) begin
      $display("error: the counter never reached state %0d", state);
      $fatal(1);
    end
  endtask

  // SEQUENCE
  initial begin
    // Power-up: every register is x from time zero, and rst_n falls from x.
    #3;
    reset_and_check("power-up");

    // Power-up with both clocks stopped: the reset alone must clear both domains.
    rst_n = 1'bx;
    clk_run = 1'b0;
    osc_run = 1'b0;
    #60;
    scramble();
    reset_and_check("clocks stopped");

    // Inputs unknown while the reset is held
    scramble();
    start = 1'bx;
    osc_run = 1'b0;
    osc = 1'bx;
    reset_and_check("inputs x");

    // Registers scrambled in each state of the sequencer
    for (int state = 0; state < 5; state++) begin
      if (state > 0)
        run_into_state(state);
      scramble();
      reset_and_check($sformatf("scrambled in state %0d", state));
    end

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
