`timescale 1ps / 1fs

module enndz_ctrl_tb;

  localparam real PERIOD = 25000.0;
  localparam int CYCLES = 64;
  localparam logic [1:0] NORMAL = 2'd0;
  localparam logic [1:0] FORCE_UP = 2'd1;
  localparam logic [1:0] FORCE_DN = 2'd2;
  localparam logic [1:0] OVERLAP = 2'd3;

  logic ref_clk = 1'b0;
  logic fb_clk = 1'b0;
  logic rst_n;
  logic start = 1'b0;
  logic [2:0] mode = 3'd0;
  logic test, hold_up, hold_dn, fb_sel, busy;
  logic up, dn;
  real current, charge;

  int checks = 0;
  int failures = 0;

  enndz_ctrl controller (
      .ref_clk(ref_clk),
      .rst_n(rst_n),
      .start(start),
      .mode(mode),
      .test(test),
      .hold_up(hold_up),
      .hold_dn(hold_dn),
      .fb_sel(fb_sel),
      .busy(busy)
  );

  enndz_pfdcp pump (
      .ref_clk(ref_clk),
      .fb_clk(fb_clk),
      .hold_up(hold_up),
      .hold_dn(hold_dn),
      .fb_sel(fb_sel),
      .up(up),
      .dn(dn),
      .current(current),
      .charge(charge)
  );

  // reference, and a feedback clock in lock with it
  always #(PERIOD / 2) ref_clk = !ref_clk;
  always @(ref_clk) fb_clk = ref_clk;

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0.3f ns: %s", $realtime / 1000.0, message);
    end
  endtask

  function automatic bit idle();
    return !test && !hold_up && !hold_dn && !fb_sel && !busy;
  endfunction

  function automatic bit in_reset();
    return hold_up && hold_dn && !test && !fb_sel && busy;
  endfunction

  // test mux: CPOUT charge goes to the pad while TEST is high, else to the loop filter
  real pad_charge = 0.0, loop_charge = 0.0, routed = 0.0;
  always @(test) begin
    if (test) loop_charge += pump.charge_now() - routed;
    else pad_charge += pump.charge_now() - routed;
    routed = pump.charge_now();
  end
  function automatic real pad_total();
    return test ? pad_charge + pump.charge_now() - routed : pad_charge;
  endfunction
  function automatic real loop_total();
    return test ? loop_charge : loop_charge + pump.charge_now() - routed;
  endfunction

  // hold releases only just after a falling REF edge
  realtime last_fall = -1.0e9;
  always @(negedge ref_clk) last_fall = $realtime;
  always @(negedge hold_up or negedge hold_dn)
    if (rst_n) check(!ref_clk && $realtime - last_fall < 1.0, "hold released away from a falling REF edge");

  // TEST and FB_SEL change only under both holds
  always @(test or fb_sel)
    if (rst_n) check(hold_up && hold_dn, "TEST or FB_SEL changed without both holds");

  // pump pulses counted and timed
  int up_pulses = 0, dn_pulses = 0;
  realtime up_rise, dn_rise, up_time, dn_time;
  always @(posedge up) begin
    up_pulses++;
    up_rise = $realtime;
  end
  always @(negedge up) up_time = $realtime - up_rise;
  always @(posedge dn) begin
    dn_pulses++;
    dn_rise = $realtime;
  end
  always @(negedge dn) dn_time = $realtime - dn_rise;

  task automatic start_test(input logic [1:0] function_bits, input logic route_pad);
    @(negedge ref_clk);
    mode = {route_pad, function_bits};
    start = 1'b1;
    @(negedge ref_clk);
    start = 1'b0;
    mode = 3'd0;
  endtask

  task automatic run_test(input logic [1:0] function_bits, input logic route_pad);
    real pad_before, loop_before, expected, routed_charge, other_charge;
    bit forced_up = function_bits == FORCE_UP;
    bit forced_dn = function_bits == FORCE_DN;
    bit overlap = function_bits == OVERLAP;
    string name = $sformatf("mode %0d route %0d", function_bits, route_pad);

    check(idle(), {name, ": not idle before the test"});
    start_test(function_bits, route_pad);

    // entry: both holds, then TEST and FB_SEL, then the release on a falling edge
    check(busy && hold_up && hold_dn && !test && !fb_sel, {name, ": both holds not asserted first"});
    pad_before = pad_total();
    loop_before = loop_total();
    up_pulses = 0;
    dn_pulses = 0;
    @(posedge ref_clk);
    #1000;
    check(test == route_pad, {name, ": TEST does not follow the route bit"});
    check(fb_sel == (forced_dn || overlap), {name, ": FB_SEL wrong for the mode"});
    check(hold_up && hold_dn, {name, ": holds released with TEST and FB_SEL"});
    @(negedge ref_clk);
    #1000;
    check(hold_up && hold_dn, {name, ": holds released one cycle early"});
    @(negedge ref_clk);
    #1000;
    check(hold_up == forced_dn && hold_dn == forced_up, {name, ": wrong holds released"});

    // pumping, then both holds with TEST kept for a cycle
    wait (hold_up && hold_dn);
    #(PERIOD - 1000);
    check(test == route_pad && busy, {name, ": TEST dropped less than a cycle after both holds"});
    wait (!(hold_up && hold_dn));
    routed_charge = route_pad ? pad_total() - pad_before : loop_total() - loop_before;
    other_charge = route_pad ? loop_total() - loop_before : pad_total() - pad_before;
    check(!test && !fb_sel && !hold_up && !hold_dn, {name, ": TEST, FB_SEL or a hold high at the release"});
    #1000;
    check(!busy, {name, ": busy after the release"});

    if (forced_up) begin
      expected = pump.I_UP * CYCLES * PERIOD * 1e-12 + (pump.GAIN_UP - pump.I_UP) * pump.T_EDGE * 1e-12;
      check(up_pulses == 1 && dn_pulses == 0, {name, ": forced UP is not one UP pulse"});
      check(up_time > CYCLES * PERIOD - 1.0 && up_time < CYCLES * PERIOD + 1.0,
            $sformatf("%s: UP on for %0.3f periods", name, up_time / PERIOD));
    end else if (forced_dn) begin
      expected = -pump.I_DN * CYCLES * PERIOD * 1e-12 - (pump.GAIN_DN - pump.I_DN) * pump.T_EDGE * 1e-12;
      check(dn_pulses == 1 && up_pulses == 0, {name, ": forced DN is not one DN pulse"});
      check(dn_time > CYCLES * PERIOD - 1.0 && dn_time < CYCLES * PERIOD + 1.0,
            $sformatf("%s: DN on for %0.3f periods", name, dn_time / PERIOD));
    end else begin
      expected = CYCLES * pump.Q_ZERO;
      check(up_pulses == CYCLES && dn_pulses == CYCLES,
            $sformatf("%s: %0d UP and %0d DN pulses", name, up_pulses, dn_pulses));
    end
    check(routed_charge > expected - 1e-3 * abs_real(expected) && routed_charge < expected + 1e-3 * abs_real(expected),
          $sformatf("%s: %0.4g C routed, %0.4g C expected", name, routed_charge, expected));
    check(other_charge > -1e-21 && other_charge < 1e-21,
          $sformatf("%s: %0.4g C reached the other route", name, other_charge));
    repeat (3) @(posedge ref_clk);
  endtask

  function automatic real abs_real(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  initial begin
    // reset: both holds, TEST and FB_SEL low
    rst_n = 1'b1;
    #1000;
    rst_n = 1'b0;
    #2000;
    check(in_reset(), "reset: holds not asserted or mode lines high");
    #(4 * PERIOD);
    rst_n = 1'b1;
    repeat (3) @(posedge ref_clk);
    #1000;
    check(idle(), "idle after reset: outputs not all low");

    // a normal mode word starts nothing
    start_test(NORMAL, 1'b1);
    repeat (4) @(posedge ref_clk);
    check(idle(), "normal mode word started a test");

    // every function and route
    for (int route = 0; route < 2; route++)
      for (int function_bits = 1; function_bits < 4; function_bits++)
        run_test(function_bits[1:0], route[0]);

    // start while busy is ignored
    start_test(FORCE_UP, 1'b1);
    repeat (10) @(posedge ref_clk);
    start_test(FORCE_DN, 1'b0);
    #1000;
    check(test && !hold_up && hold_dn && !fb_sel, "start while busy changed the test");
    wait (!busy);
    #1000;
    check(!test && !hold_up && !hold_dn && !fb_sel, "not idle after the test that ignored a start");
    repeat (3) @(posedge ref_clk);

    // reset in the middle of a test asserts both holds at once and drops TEST
    start_test(FORCE_DN, 1'b1);
    repeat (20) @(posedge ref_clk);
    #3000;
    rst_n = 1'b0;
    #1;
    check(in_reset(), "reset during a test: holds or TEST not at reset values");
    #(2 * PERIOD);
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    #1000;
    check(idle(), "idle after a reset during a test");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(2000 * PERIOD);
    $display("FAIL: time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
