`timescale 1ns/1ps

// Second-order 4-bit noise-shaping coder, one code a sample.
module ishcidac_coder (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       take,
  input  real        level,     // codes
  output logic [3:0] code       // two's complement
);

  // ERROR FEEDBACK
  // The quantization error is shaped by (1 - 1/z)^2. With 5.30 codes peak at the input the
  // quantizer sees at most 6.8 codes, so it never clips.
  real error_1 = 0.0;
  real error_2 = 0.0;

  // The code is taken on the falling edge inside slot 31, half a slot ahead of the decoder's
  // register at the start of slot 0.
  always @(negedge clk or negedge rst_n) begin : quantizer
    real shaped;
    integer value;
    if (!rst_n) begin
      error_1 = 0.0;
      error_2 = 0.0;
      code <= 4'd0;
    end else if (take) begin
      shaped = level - 2.0 * error_1 + error_2;
      value = $rtoi(shaped + 1000.5) - 1000;    // rounds half up for either sign
      if (value > 7) value = 7;
      if (value < -8) value = -8;
      error_2 = error_1;
      error_1 = value - shaped;
      code <= value[3:0];
    end
  end

endmodule
