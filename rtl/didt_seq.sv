// Wake-up and power-down sequencer of the di/dt monitor.
`timescale 1ns / 1ps

module didt_seq #(
  parameter int BIAS_SLOT  = 32,  // cycles from en_bias to en_amp
  parameter int CLAMP_SLOT = 25,  // cycles from en_amp to clamp_n
  parameter int READY_SLOT = 10   // cycles from clamp_n to ready
) (
  input  logic clk,
  input  logic rst_n,
  input  logic pd,
  output logic en_bias,
  output logic en_amp,
  output logic clamp_n,
  output logic ready
);

  localparam int AMP_AT   = BIAS_SLOT;
  localparam int CLAMP_AT = AMP_AT + CLAMP_SLOT;
  localparam int READY_AT = CLAMP_AT + READY_SLOT;
  localparam int COUNT_W  = $clog2(READY_AT + 1);

  logic               sleep;
  logic [1:0]         sync;
  logic               awake;
  logic [COUNT_W-1:0] count;

  assign sleep = pd | ~rst_n;

  // RELEASE SYNCHRONISER
  always_ff @(posedge clk or posedge sleep) begin
    if (sleep) begin
      sync <= 2'b11;
    end else begin
      sync <= {sync[0], 1'b0};
    end
  end

  assign awake = ~sync[1];

  // SLOT COUNTER AND OUTPUTS
  // Every flop below holds its reset value until awake, so the asynchronous
  // release of sleep can never meet a flop whose next state differs from it.
  always_ff @(posedge clk or posedge sleep) begin
    if (sleep) begin
      count   <= '0;
      en_bias <= 1'b0;
      en_amp  <= 1'b0;
      clamp_n <= 1'b0;
      ready   <= 1'b0;
    end else if (awake) begin
      if (count != COUNT_W'(READY_AT)) begin
        count <= count + 1'b1;
      end
      en_bias <= 1'b1;
      en_amp  <= count >= COUNT_W'(AMP_AT);
      clamp_n <= count >= COUNT_W'(CLAMP_AT);
      ready   <= count >= COUNT_W'(READY_AT);
    end
  end

endmodule
