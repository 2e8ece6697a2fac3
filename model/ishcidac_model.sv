`timescale 1ns/1ps

// Real-number model of the DAC, the pulse decoder and one analog event a slot.
module ishcidac_model #(
  parameter real    STEP_UP_P   =  0.05,        // V a pulse, signed
  parameter real    STEP_UP_N   = -0.05,
  parameter real    STEP_DOWN_P = -0.05,
  parameter real    STEP_DOWN_N =  0.05,
  parameter real    REFRESH_P = 0.0, REFRESH_N = 0.0,
  parameter real    REFRESH_NOISE = 0.0,        // rms a side, V
  parameter real    DIRECTION_STEP = 0.0,       // differential V a change
  parameter real    DIRECTION_SENSITIVITY = 0.0, // V a change per V of X difference
  parameter real    X_NOISE = 0.0,              // rms, V
  parameter real    PULSE_NOISE = 0.0,          // rms differential, V
  parameter real    PULSE_NOISE_COMMON = 0.0,   // rms differential, V
  parameter real    WINDOW = 21.0e-9,           // s
  parameter real    JITTER = 0.0,               // rms, s
  parameter real    LEAK_P = 0.0, LEAK_N = 0.0, // V/s
  parameter real    PEDESTAL_0 = 0.0, PEDESTAL_1 = 0.0, PEDESTAL_2 = 0.0, PEDESTAL_3 = 0.0,
  parameter real    HOLD_NOISE = 0.0,           // rms differential, V
  parameter real    HOLD_NOISE_LOW = 0.0,       // rms differential of the low-passed part, V
  parameter real    LOW_CORNER = 1.0e3,         // Hz
  parameter real    SLOT = 50.86e-9,            // s
  parameter integer SEED_PULSE = 11, SEED_COMMON = 13, SEED_JITTER = 17, SEED_REFRESH = 19,
  parameter integer SEED_X = 23, SEED_HOLD = 29, SEED_LOW = 31
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] code,
  output logic       up, dn, dir, refresh, out, track, take,
  output real        intp, intn,
  output real        held
);

  // DECODER
  pulse_decoder decoder (.*);

  // NOISE DRAWS
  // $dist_normal returns an integer, so each draw has a standard deviation of 1000 and is
  // scaled back to one.
  localparam integer DRAW_SD = 1000;

  integer seed_pulse   = SEED_PULSE;
  integer seed_common  = SEED_COMMON;
  integer seed_jitter  = SEED_JITTER;
  integer seed_refresh = SEED_REFRESH;
  integer seed_x       = SEED_X;
  integer seed_hold    = SEED_HOLD;
  integer seed_low     = SEED_LOW;

  `define UNIT_DRAW(seed) ($dist_normal(seed, 0, DRAW_SD) / real'(DRAW_SD))

  // ANALOG STATE
  real x_difference = 0.0;         // frozen at the last refresh
  real common_charge = 0.0;        // drawn once a sample
  real low_noise = 0.0;            // first-order low-pass of a draw a sample
  logic last_dir = 1'b0;

  // The amplifiers' flicker noise is carried as a white draw through one pole at LOW_CORNER,
  // which keeps its power below the band edge where a white draw would spread it to fs/2.
  localparam real LOW_POLE = $exp(-2.0 * 3.14159265358979 * LOW_CORNER * 32.0 * SLOT);

  function automatic real pedestal(input real level);
    pedestal = PEDESTAL_0 + level * (PEDESTAL_1 + level * (PEDESTAL_2 + level * PEDESTAL_3));
  endfunction

  // ONE EVENT A SLOT
  // Every term of the slot that ends at this edge is applied here, with the decoder outputs
  // that held during that slot.
  always @(posedge clk or negedge rst_n) begin : slot_event
    real p, n, width, noise, change, level;
    if (!rst_n) begin
      intp = 0.0;
      intn = 0.0;
      held = 0.0;
      x_difference = 0.0;
      common_charge = 0.0;
      low_noise = 0.0;
      last_dir = 1'b0;
    end else begin
      p = intp;
      n = intn;

      // sample start
      if (decoder.slot == 5'd31)
        common_charge = PULSE_NOISE_COMMON * `UNIT_DRAW(seed_common);

      // refresh
      // Each REFRESH slot sets both sides again, so the value left is the one drawn at the
      // edge that ends the last REFRESH slot.
      if (refresh) begin
        p = REFRESH_P + REFRESH_NOISE * `UNIT_DRAW(seed_refresh);
        n = REFRESH_N + REFRESH_NOISE * `UNIT_DRAW(seed_refresh);
        x_difference = X_NOISE * `UNIT_DRAW(seed_x);
      end else begin
        p = p + LEAK_P * SLOT;
        n = n + LEAK_N * SLOT;
      end

      // change of direction
      if (dir != last_dir) begin
        change = DIRECTION_STEP + DIRECTION_SENSITIVITY * x_difference;
        p = p + change / 2.0;
        n = n - change / 2.0;
      end
      last_dir = dir;

      // unit pulse
      if (up || dn) begin
        width = JITTER * `UNIT_DRAW(seed_jitter) / WINDOW;
        noise = PULSE_NOISE * `UNIT_DRAW(seed_pulse) + common_charge;
        if (up) begin
          p = p + STEP_UP_P * (1.0 + width);
          n = n + STEP_UP_N * (1.0 + width);
        end else begin
          p = p + STEP_DOWN_P * (1.0 + width);
          n = n + STEP_DOWN_N * (1.0 + width);
        end
        p = p + noise / 2.0;
        n = n - noise / 2.0;
      end

      intp = p;
      intn = n;

      // held output
      // This edge starts slot 16, where OUT rises.
      if (decoder.slot == 5'd15) begin
        level = p - n;
        low_noise = LOW_POLE * low_noise
                    + $sqrt(1.0 - LOW_POLE * LOW_POLE) * HOLD_NOISE_LOW * `UNIT_DRAW(seed_low);
        held = level + pedestal(level) + HOLD_NOISE * `UNIT_DRAW(seed_hold) + low_noise;
      end
    end
  end

endmodule

`undef UNIT_DRAW
