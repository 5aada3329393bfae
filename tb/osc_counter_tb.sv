// Self-checking testbench of osc_counter against a jittered model of the oscillation.
`timescale 1ns / 1ps

module osc_counter_tb;

  localparam real ClkPeriodNs = 50.0;
  localparam int  GateCycles  = 40;
  localparam int  WaitCycles  = 120;       // longest start-to-done wait before a case fails
  localparam real JitterNs    = 0.02;      // peak jitter of each half period

  typedef enum int {RUNNING, STUCK_LOW, STUCK_HIGH} osc_mode_t;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       osc = 1'b0;
  logic [7:0] count;
  logic       done;

  int         failures = 0;
  int unsigned random_state = 32'h2545_f491;
  osc_mode_t  osc_mode = RUNNING;
  real        osc_mhz = 49.0;

  osc_counter dut (
    .clk   (clk),
    .rst_n (rst_n),
    .start (start),
    .osc   (osc),
    .count (count),
    .done  (done)
  );

  // SOURCES
  always #(ClkPeriodNs / 2.0) clk = ~clk;

  function automatic real uniform();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return real'(random_state) / 4294967296.0;
  endfunction

  initial begin
    #(uniform() * 1000.0 / osc_mhz);
    forever begin
      if (osc_mode == RUNNING) begin
        #(500.0 / osc_mhz + JitterNs * (2.0 * uniform() - 1.0));
        osc = ~osc;
      end else begin
        osc = (osc_mode == STUCK_HIGH);
        #1;
      end
    end
  end

  // Nothing in the sequence may take this long, so a hang ends the run as broken.
  initial begin
    #2ms;
    $display("error: the testbench hung");
    $fatal(1);
  end

  // CHECKS
  function automatic void fail(string message);
    failures++;
    $display("FAIL %s", message);
  endfunction

  function automatic real expected_count(real mhz);
    real value = GateCycles * ClkPeriodNs * mhz / 1000.0;
    return value > 255.0 ? 255.0 : value;
  endfunction

  task automatic pulse_start();
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  task automatic wait_done(output bit finished);
    finished = 1'b0;
    for (int cycle = 0; cycle < WaitCycles && !finished; cycle++) begin
      @(negedge clk);
      finished = done;
    end
  endtask

  task automatic measure(input string name, output int value);
    bit finished;
    pulse_start();
    if (done !== 1'b0)
      fail($sformatf("%s: done stays high after start", name));
    wait_done(finished);
    value = int'(count);
    if (!finished) begin
      fail($sformatf("%s: no done within %0d cycles", name, WaitCycles));
      value = -1;
    end
  endtask

  task automatic check_count(input string name, input real mhz);
    int  value;
    real expected = expected_count(mhz);
    measure(name, value);
    $display("%-28s %6.2f MHz  count %3d  expected %6.2f", name, mhz, value, expected);
    if (value < 0 || (real'(value) - expected) > 1.0 || (expected - real'(value)) > 1.0)
      fail($sformatf("%s: count %0d against %.2f", name, value, expected));
  endtask

  task automatic check_zero(input string name);
    int value;
    measure(name, value);
    $display("%-28s  count %3d  expected 0 with done", name, value);
    if (value != 0)
      fail($sformatf("%s: count %0d against 0", name, value));
  endtask

  function automatic string state_name(int state);
    case (state)
      0: return "IDLE";
      1: return "CLEAR";
      2: return "RELEASE";
      3: return "GATE";
      default: return "ACKNOWLEDGE";
    endcase
  endfunction

  task automatic done_stays_high(input int cycles, output bit stayed);
    stayed = 1'b1;
    repeat (cycles) begin
      @(negedge clk);
      if (done !== 1'b1)
        stayed = 1'b0;
    end
  endtask

  task automatic run_at(input real mhz);
    osc_mode = RUNNING;
    osc_mhz = mhz;
    repeat (4) @(negedge clk);
  endtask

  // SEQUENCE
  localparam real Frequencies[10] = '{20.0, 31.3, 38.7, 45.2, 48.73, 49.0, 51.85, 71.9, 99.7, 140.0};

  initial begin
    bit finished;
    bit stayed;

    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);

    // COUNTS
    foreach (Frequencies[i]) begin
      run_at(Frequencies[i]);
      for (int repeat_index = 0; repeat_index < 3; repeat_index++)
        check_count($sformatf("count %0d", repeat_index), Frequencies[i]);
    end

    // DEAD OSCILLATION
    // Each follows a good count, so a stale count would show.
    run_at(49.0);
    check_count("before stuck high", 49.0);
    osc_mode = STUCK_HIGH;
    check_zero("stuck high");
    check_zero("stuck high again");
    run_at(49.0);
    check_count("after stuck high", 49.0);
    osc_mode = STUCK_LOW;
    check_zero("stuck low");
    run_at(49.0);
    check_count("after stuck low", 49.0);

    fork
      check_zero("dies in the gate");
      begin
        wait (int'(dut.state) == 3);
        repeat (10) @(negedge clk);
        osc_mode = STUCK_LOW;
      end
    join
    run_at(49.0);
    fork
      check_zero("dies in the clear");
      begin
        wait (int'(dut.state) == 1);
        osc_mode = STUCK_HIGH;
      end
    join
    run_at(49.0);
    check_count("after dying", 49.0);

    // BACK-TO-BACK STARTS
    // Each start follows the previous done on the next clock edge, and the frequency changes in
    // between, so each count must be its own.
    foreach (Frequencies[i]) begin
      osc_mhz = Frequencies[i];
      check_count("back to back", Frequencies[i]);
    end
    osc_mhz = 49.0;
    check_count("back to back", 49.0);
    osc_mode = STUCK_HIGH;
    check_zero("back to back, stuck high");
    osc_mode = RUNNING;
    check_count("back to back, running", 49.0);

    // A second start during a measurement is ignored, and a start held high starts only once.
    fork
      check_count("second start ignored", 49.0);
      begin
        wait (int'(dut.state) == 3);
        pulse_start();
      end
    join
    done_stays_high(80, stayed);
    if (!stayed)
      fail("a start during the gate started another measurement");
    @(negedge clk) start = 1'b1;
    wait_done(finished);
    done_stays_high(80, stayed);
    @(negedge clk) start = 1'b0;
    $display("%-28s  done %0d, %0s for 80 cycles", "start held high", done, stayed ? "held" : "dropped");
    if (!finished || !stayed)
      fail("a start held high started more than once");

    // RESET IN EVERY STATE
    // Reset is asserted 2 ns after the clock edge on which the state was seen, inside the state.
    run_at(49.0);
    for (int state = 0; state < 5; state++) begin
      check_count("before reset", 49.0);
      if (state > 0) begin
        fork
          pulse_start();
          for (int cycle = 0; cycle < WaitCycles; cycle++) begin
            @(posedge clk);
            #2;
            if (int'(dut.state) == state)
              break;
          end
        join
      end else begin
        @(posedge clk);
        #2;
      end
      if (int'(dut.state) != state)
        fail($sformatf("state %s never reached", state_name(state)));
      rst_n = 1'b0;
      #1;
      if (count !== 8'd0 || done !== 1'b0 || int'(dut.state) != 0)
        fail($sformatf("reset in %s: count %0d, done %b", state_name(state), count, done));
      repeat (3) @(negedge clk);
      rst_n = 1'b1;
      check_count($sformatf("after reset in %s", state_name(state)), 49.0);
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
