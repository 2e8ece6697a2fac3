`timescale 1ns/1ps

// Self-checking testbench of the pulse decoder inside the real-number model.
module pulse_decoder_tb;

  localparam real PERIOD = 50.8626;   // 19.6608 MHz
  localparam real HALF   = PERIOD / 2.0;
  localparam int  SLOTS  = 32;
  localparam int  SHOWN  = 20;        // failures printed in full

  // The model runs at its defaults, every error and noise term zero, so one unit is
  // STEP_UP_P - STEP_UP_N. Its held level is a sum of real steps, which misses code times
  // the unit by rounding, so it is compared within a tolerance far below a unit.
  localparam real UNIT      = 0.1;     // V
  localparam real TOLERANCE = 1.0e-6;  // V

  // DEVICE UNDER TEST
  logic       clk = 1'b0;
  logic       rst_n;
  logic [3:0] code = 4'd0;
  logic       up, dn, dir, refresh, out, track, take;
  real        intp, intn, held;

  ishcidac_model dut (.*);

  // CLOCK
  realtime last_rise = 0.0;
  realtime last_reset = 0.0;

  initial forever begin
    #(HALF);
    last_rise = $realtime;
    clk = 1'b1;
    #(HALF);
    clk = 1'b0;
  end

  // TALLIES
  int passed = 0;
  int failed = 0;
  int unknown = 0;

  task automatic fail(input string what);
    failed++;
    if (failed <= SHOWN) $display("FAIL at %0.3f ns: %s", $realtime, what);
  endtask

  // REFERENCE MODEL
  // The schedule is rebuilt here from the rules of the sample, one table a
  // sample, and each slot's row is what the outputs must hold.
  bit      in_reset = 1'b1;
  int      edges_since_release = 0;
  int      slot = -1;                  // slot started by the last rising edge, -1 before slot 0
  bit      next_is_slot0 = 1'b0;

  int      previous_code = 0;
  int      samples_since_refresh = 0;
  bit      fresh = 1'b1;               // no sample since reset
  bit      direction = 1'b0;
  int      sample_code = 0;

  bit      want_up[SLOTS], want_dn[SLOTS], want_refresh[SLOTS];
  bit      want_up_now, want_dn_now, want_dir_now, want_refresh_now;
  bit      want_out_now, want_track_now, want_take_now;

  // COVERAGE
  bit      step_seen[-15:15];
  bit      forced_size_seen[0:8];
  bit      zero_seen[255:256];           // code 0 in the 255th or 256th sample without one
  int      counter_refreshes = 0;
  int      code_zero_refreshes = 0;
  int      resets_in_run = 0;
  int      samples = 0;

  function automatic int magnitude(input int value);
    return value < 0 ? -value : value;
  endfunction

  task automatic plan_sample(input int value);
    int  count;
    bit  clear;
    bit  by_counter;

    by_counter = !fresh && samples_since_refresh + 1 == 256;
    if (value == 0 && !fresh && samples_since_refresh + 1 >= 255 && samples_since_refresh + 1 <= 256)
      zero_seen[samples_since_refresh + 1] = 1'b1;
    if (value == 0) begin
      clear = 1'b1;
      count = 0;
      samples_since_refresh = 0;
      code_zero_refreshes++;
    end else if (fresh || by_counter) begin
      clear = 1'b1;
      count = magnitude(value);
      direction = value > 0;
      samples_since_refresh = 0;
      forced_size_seen[count] = 1'b1;
      if (by_counter) counter_refreshes++;
    end else begin
      clear = 1'b0;
      count = magnitude(value - previous_code);
      if (value > previous_code) direction = 1'b1;
      if (value < previous_code) direction = 1'b0;
      samples_since_refresh++;
      step_seen[value - previous_code] = 1'b1;
    end
    if (value == 0 && fresh) forced_size_seen[0] = 1'b1;
    previous_code = value;
    sample_code = value;
    fresh = 1'b0;
    samples++;

    for (int s = 0; s < SLOTS; s++) begin
      want_up[s]      = count > 0 && direction && s >= 16 - count && s <= 15;
      want_dn[s]      = count > 0 && !direction && s >= 16 - count && s <= 15;
      want_refresh[s] = clear && s >= 1 && s <= 15 - count;
    end
  endtask

  task automatic hold_reset_values;
    want_up_now      = 1'b0;
    want_dn_now      = 1'b0;
    want_dir_now     = 1'b0;
    want_refresh_now = 1'b1;
    want_out_now     = 1'b0;
    want_track_now   = 1'b1;
    want_take_now    = 1'b0;
  endtask

  initial hold_reset_values();

  always @(negedge rst_n) begin
    in_reset = 1'b1;
    slot = -1;
    next_is_slot0 = 1'b0;
    edges_since_release = 0;
    fresh = 1'b1;
    direction = 1'b0;
    hold_reset_values();
  end

  always @(posedge clk) begin
    if (rst_n === 1'b1) begin
      edges_since_release++;
      in_reset = 1'b0;
    end
    if (!in_reset && edges_since_release >= 3) begin
      slot = (edges_since_release - 3) % SLOTS;
      if (slot == 0) plan_sample($signed(code));
      want_up_now      = want_up[slot];
      want_dn_now      = want_dn[slot];
      want_dir_now     = direction;
      want_refresh_now = want_refresh[slot];
      want_out_now     = slot == 16;
      want_track_now   = slot >= 16;
      want_take_now    = slot == 31;
    end
    next_is_slot0 = !in_reset && edges_since_release >= 2 && (edges_since_release - 2) % SLOTS == 0;
  end

  // OUTPUT CHECKS
  task automatic compare(input string name, input logic seen, input bit wanted);
    if ($isunknown(seen)) unknown++;
    if (seen === logic'(wanted)) passed++;
    else fail($sformatf("%s is %b, expected %b (slot %0d)", name, seen, wanted, slot));
  endtask

  task automatic check_outputs;
    compare("up", up, want_up_now);
    compare("dn", dn, want_dn_now);
    compare("dir", dir, want_dir_now);
    compare("refresh", refresh, want_refresh_now);
    compare("out", out, want_out_now);
    compare("track", track, want_track_now);
    compare("take", take, want_take_now);
  endtask

  // Every slot is checked just after the edge that starts it, in its middle
  // and just before the next edge.
  always @(posedge clk) begin
    #1.0;
    check_outputs();
  end

  always @(negedge clk) begin
    check_outputs();
    #(HALF - 1.0);
    check_outputs();
  end

  always @(negedge rst_n) begin
    #0.5;
    check_outputs();
  end

  // HELD LEVEL
  // The held level takes the sample's code times the unit on the edge that starts slot 16 and
  // keeps it until the next sample's OUT. It is read in the middle of every slot.
  real want_held = 0.0;
  int  outs_compared = 0;

  always @(negedge rst_n) want_held = 0.0;

  always @(negedge clk) begin
    if (!in_reset && slot == 16) want_held = sample_code * UNIT;
    if (held - want_held <= TOLERANCE && want_held - held <= TOLERANCE) passed++;
    else fail($sformatf("held is %.9f V, expected %.9f V (slot %0d)", held, want_held, slot));
    if (out === 1'b1) outs_compared++;
  end

  // SCHEDULE WINDOW
  // REFRESH and every pulse lie in slots 1 to 15, so with OUT in slot 16 a sample's work
  // fits in 17 slots.
  always @(negedge clk)
    if (!in_reset && slot >= 16 && (refresh === 1'b1 || up === 1'b1 || dn === 1'b1))
      fail($sformatf("REFRESH or a pulse in slot %0d", slot));

  // REGISTERED OUTPUTS
  // An output may move only on a rising clock edge or when reset is asserted.
  always @(up or dn or dir or refresh or out or track or take) begin
    if ($realtime != last_rise && $realtime != last_reset)
      fail("an output moved between clock edges");
  end

  always @(held) begin
    if ($realtime != last_rise && $realtime != last_reset)
      fail("held moved between clock edges");
  end

  always @(dir) begin
    if ($realtime != last_reset && !(slot == 0 && $realtime == last_rise)) begin
      fail($sformatf("dir moved outside the start of slot 0 (slot %0d)", slot));
    end
  end

  always @(up or dn) begin
    if (up === 1'b1 && dn === 1'b1) fail("up and dn are high together");
  end

  // STIMULUS
  int seed = 1;

  task automatic send(input int value);
    do @(negedge clk); while (!next_is_slot0);
    code = 4'(value);
  endtask

  task automatic reset_for(input int cycles, input real offset);
    #(offset);
    last_reset = $realtime;
    rst_n = 1'b0;
    repeat (cycles) @(negedge clk);
    rst_n = 1'b1;
  endtask

  function automatic int draw(input int range);
    return $unsigned($random(seed)) % range;
  endfunction

  task automatic random_code(output int value, input bit allow_zero);
    do value = draw(16) - 8; while (!allow_zero && value == 0);
  endtask

  // Random codes other than 0 up to the given sample since the last refresh, which gets
  // code 0. The count is read just before slot 0, when every sample sent so far is planned.
  task automatic zero_in_sample(input int position);
    int value;
    do begin
      do @(negedge clk); while (!next_is_slot0);
      if (samples_since_refresh + 1 == position) value = 0;
      else random_code(value, 1'b0);
      code = 4'(value);
    end while (value != 0);
  endtask

  int value_list[16] = '{0, 3, 0, -3, 7, -8, 7, 0, 0, -1, 1, 1, 0, -8, 0, 7};

  initial begin
    int value;
    int first;

    void'($value$plusargs("seed=%d", seed));

    // power-up reset, first sample rebuilds -8
    rst_n = 1'b0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    send(-8);

    // every step from -15 to +15
    for (int step = -15; step <= 15; step++) begin
      first = -8;
      while (first == 0 || first + step == 0 || first + step < -8 || first + step > 7) first++;
      send(first);
      send(first + step);
    end

    // refreshes and steps around them
    foreach (value_list[i]) send(value_list[i]);

    // reset in the middle of a pulse train, first sample is code 0
    send(5);
    send(-7);
    repeat (10) @(posedge clk);
    resets_in_run++;
    reset_for(3, 7.3);
    send(0);
    send(6);
    send(-2);

    // rebuilds of every size after a reset
    for (int size = 1; size <= 6; size++) begin
      send(size % 2 ? size : -size);
      repeat (9 + size) @(posedge clk);
      resets_in_run++;
      reset_for(2, 3.1 * size);
      send(size % 2 ? -size : size);
      send(size % 2 ? 1 : -1);
    end

    // more than 256 samples without code 0, two refreshes forced by the counter
    for (int n = 0; n < 600; n++) begin
      if (samples_since_refresh == 255) value = counter_refreshes == 0 ? -8 : 7;
      else random_code(value, 1'b0);
      send(value);
    end

    // code 0 in the 255th and then in the 256th sample without one
    zero_in_sample(255);
    zero_in_sample(256);
    send(3);

    // reset in the middle of REFRESH, first sample rebuilds 7
    send(0);
    repeat (5) @(posedge clk);
    resets_in_run++;
    reset_for(5, 12.9);
    send(7);
    send(-8);

    // random codes with a random reset now and then
    for (int n = 0; n < 1500; n++) begin
      random_code(value, 1'b1);
      send(value);
      if (draw(200) == 0) begin
        repeat (draw(SLOTS)) @(posedge clk);
        resets_in_run++;
        reset_for(1 + draw(6), 0.1 + draw(400) / 10.0);
      end
    end

    // let the last sample finish
    send(0);
    repeat (SLOTS + 2) @(posedge clk);

    // COVERAGE
    for (int step = -15; step <= 15; step++)
      if (!step_seen[step]) fail($sformatf("step %0d never ran", step));
    for (int size = 0; size <= 8; size++)
      if (!forced_size_seen[size]) fail($sformatf("no forced refresh rebuilt %0d units", size));
    if (code_zero_refreshes == 0) fail("code 0 never ran");
    if (counter_refreshes < 2) fail("fewer than two refreshes forced by the 256-sample counter");
    if (resets_in_run < 2) fail("fewer than two resets in a running sample");
    if (!zero_seen[255]) fail("code 0 never ran in the 255th sample without one");
    if (!zero_seen[256]) fail("code 0 never ran in the 256th sample without one");
    if (outs_compared < samples - resets_in_run - 1) fail("held was compared at too few OUT slots");

    $display("samples = %0d", samples);
    $display("counter_refreshes = %0d", counter_refreshes);
    $display("outs_compared = %0d", outs_compared);
    $display("failures = %0d", failed);
    $display("unknown_outputs = %0d", unknown);
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
