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

  localparam int FIRST_TWO    = BIAS_SLOT > CLAMP_SLOT ? BIAS_SLOT : CLAMP_SLOT;
  localparam int LONGEST_SLOT = FIRST_TWO > READY_SLOT ? FIRST_TWO : READY_SLOT;
  localparam int SLOT_W       = $clog2(LONGEST_SLOT);
  localparam int SLOT_TOP     = 2 ** SLOT_W;

  logic               sleep;
  logic               run;
  logic               gated_clk;
  logic [1:0]         sync;
  logic               awake;
  logic [SLOT_W-1:0]  slot;
  logic               slot_end;
  logic [SLOT_W-1:0]  slot_start;

  assign sleep = pd | ~rst_n;
  assign run   = ~sleep;

  // CLOCK GATE
  // The kit's AND is instantiated so that synthesis keeps it as the one cell on the clock root. In power-down its
  // output holds low and only its input sees the clock, where a latch-based gate would keep toggling its own clock
  // inverters. When sleep falls while clk is high the AND passes a shortened first pulse. At that edge only sync[0]
  // has a next state that differs from its own, so the pulse either moves the release one cycle early or leaves
  // sync[0] undecided for a cycle that sync[1] absorbs.
  sg13g2_and2_1 clock_gate (
    .X (gated_clk),
    .A (clk),
    .B (run)
  );

  // RELEASE SYNCHRONISER
  always_ff @(posedge gated_clk or posedge sleep) begin
    if (sleep) begin
      sync <= 2'b11;
    end else begin
      sync <= {sync[0], 1'b0};
    end
  end

  assign awake = ~sync[1];

  // SLOT COUNTER AND OUTPUTS
  // Each output flop also marks the slot that is running, because every flop
  // leaks in power-down. The counter starts each slot its length below the top
  // and ends it at all ones, which is the cheapest state to decode.
  // Every flop below holds its reset value until awake, so the asynchronous
  // release of sleep can never meet a flop whose next state differs from it.
  assign slot_end   = &slot;
  assign slot_start = en_amp ? SLOT_W'(SLOT_TOP - READY_SLOT) : SLOT_W'(SLOT_TOP - CLAMP_SLOT);

  always_ff @(posedge gated_clk or posedge sleep) begin
    if (sleep) begin
      slot    <= SLOT_W'(SLOT_TOP - BIAS_SLOT);
      en_bias <= 1'b0;
      en_amp  <= 1'b0;
      clamp_n <= 1'b0;
      ready   <= 1'b0;
    end else if (awake) begin
      en_bias <= 1'b1;
      if (en_bias && !ready) begin
        slot <= slot_end ? slot_start : slot + 1'b1;
        if (slot_end) begin
          en_amp  <= 1'b1;
          clamp_n <= en_amp;
          ready   <= clamp_n;
        end
      end
    end
  end

endmodule
