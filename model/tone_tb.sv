`timescale 1ns/1ps

// Testbench of the model: a coded tone, or the unit-step train, written once a sample at OUT.
module tone_tb #(
  parameter real    STEP_UP_P   =  0.05,
  parameter real    STEP_UP_N   = -0.05,
  parameter real    STEP_DOWN_P = -0.05,
  parameter real    STEP_DOWN_N =  0.05,
  parameter real    REFRESH_P = 0.0, REFRESH_N = 0.0,
  parameter real    REFRESH_NOISE = 0.0,
  parameter real    DIRECTION_STEP = 0.0,
  parameter real    DIRECTION_SENSITIVITY = 0.0,
  parameter real    X_NOISE = 0.0,
  parameter real    PULSE_NOISE = 0.0,
  parameter real    PULSE_NOISE_COMMON = 0.0,
  parameter real    WINDOW = 21.0e-9,
  parameter real    JITTER = 0.0,
  parameter real    LEAK_P = 0.0, LEAK_N = 0.0,
  parameter real    PEDESTAL_0 = 0.0, PEDESTAL_1 = 0.0, PEDESTAL_2 = 0.0, PEDESTAL_3 = 0.0,
  parameter real    HOLD_NOISE = 0.0,
  parameter real    HOLD_NOISE_LOW = 0.0,
  parameter real    LOW_CORNER = 1.0e3,
  parameter real    SLOT = 50.86e-9,
  parameter integer SEED_PULSE = 11, SEED_COMMON = 13, SEED_JITTER = 17, SEED_REFRESH = 19,
  parameter integer SEED_X = 23, SEED_HOLD = 29, SEED_LOW = 31,

  parameter integer TRAIN = 0,          // 1 runs the unit-step train instead of the tone
  parameter real    AMPLITUDE = 5.30,   // codes peak, -3 dBFS
  parameter integer BIN = 257,
  parameter integer RECORD = 65536,
  parameter integer SETTLE = 1024       // samples before the record
);

  localparam real PERIOD = 50.8626;     // ns, 19.6608 MHz
  localparam real PI = 3.14159265358979323846;
  localparam integer TRAIN_LENGTH = 5;

  // DEVICE UNDER TEST
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] code;
  logic [3:0] coded;
  logic       up, dn, dir, refresh, out, track, take;
  real        intp, intn, held;
  real        level = 0.0;

  ishcidac_model #(
    .STEP_UP_P(STEP_UP_P), .STEP_UP_N(STEP_UP_N), .STEP_DOWN_P(STEP_DOWN_P), .STEP_DOWN_N(STEP_DOWN_N),
    .REFRESH_P(REFRESH_P), .REFRESH_N(REFRESH_N), .REFRESH_NOISE(REFRESH_NOISE),
    .DIRECTION_STEP(DIRECTION_STEP), .DIRECTION_SENSITIVITY(DIRECTION_SENSITIVITY), .X_NOISE(X_NOISE),
    .PULSE_NOISE(PULSE_NOISE), .PULSE_NOISE_COMMON(PULSE_NOISE_COMMON), .WINDOW(WINDOW), .JITTER(JITTER),
    .LEAK_P(LEAK_P), .LEAK_N(LEAK_N),
    .PEDESTAL_0(PEDESTAL_0), .PEDESTAL_1(PEDESTAL_1), .PEDESTAL_2(PEDESTAL_2), .PEDESTAL_3(PEDESTAL_3),
    .HOLD_NOISE(HOLD_NOISE), .HOLD_NOISE_LOW(HOLD_NOISE_LOW), .LOW_CORNER(LOW_CORNER), .SLOT(SLOT),
    .SEED_PULSE(SEED_PULSE), .SEED_COMMON(SEED_COMMON), .SEED_JITTER(SEED_JITTER),
    .SEED_REFRESH(SEED_REFRESH), .SEED_X(SEED_X), .SEED_HOLD(SEED_HOLD), .SEED_LOW(SEED_LOW)
  ) dac (.*);

  ishcidac_coder coder (.clk, .rst_n, .take, .level, .code(coded));

  // CODE SOURCE
  // The train is the codes 0, -8, 7, -8, 0 from reset: a refresh, a rebuild of 8 DOWN pulses,
  // 15 UP and 15 DOWN.
  integer train_codes [TRAIN_LENGTH] = '{0, -8, 7, -8, 0};
  integer sample = 0;                   // samples whose code has been taken

  always @(negedge clk)
    if (take) sample <= sample + 1;

  assign code = TRAIN ? train_codes[sample < TRAIN_LENGTH ? sample : TRAIN_LENGTH - 1][3:0] : coded;

  // The tone for the coder is set at the start of slot 31, ahead of its falling-edge register.
  always @(posedge take)
    level = AMPLITUDE * $sin(2.0 * PI * BIN * (sample % RECORD) / RECORD);

  // CLOCK AND RESET
  initial forever begin
    #(PERIOD / 2.0) clk = 1'b1;
    #(PERIOD / 2.0) clk = 1'b0;
  end

  initial begin
    #(5.2 * PERIOD);
    rst_n = 1'b1;
  end

  // RECORD
  // held is read on the falling edge inside slot 16, once a sample.
  integer handle;
  integer outs = 0;
  integer skip;
  integer total;
  string  path;

  initial begin
    if (!$value$plusargs("record=%s", path)) path = "held.txt";
    handle = $fopen(path, "w");
    if (handle == 0) begin
      $display("tone_tb: cannot open %s", path);
      $finish;
    end
    skip = TRAIN ? 0 : SETTLE;
    total = TRAIN ? TRAIN_LENGTH - 1 : SETTLE + RECORD;
  end

  always @(negedge clk)
    if (out) begin
      if (outs >= skip) $fwrite(handle, "%.9e\n", held);
      outs = outs + 1;
      if (outs == total) begin
        $fclose(handle);
        $display("tone_tb: %0d samples written to %s", total - skip, path);
        $finish;
      end
    end

endmodule
