`timescale 1ns / 1ps

module didt_seq_tb;

  localparam real PERIOD          = 10.0;
  localparam int  WATCHDOG_CYCLES = 10000;
  localparam int  PHASES          = 20;  // pd edges spread over one clock period

  // wake-up table, in ns
  localparam real BIAS_MIN    = 20.0;
  localparam real BIAS_MAX    = 30.0;
  localparam real AMP_DELAY   = 320.0;
  localparam real CLAMP_DELAY = 250.0;
  localparam real READY_DELAY = 100.0;
  localparam real READY_TOTAL = 700.0;
  localparam real READY_LIMIT = 1000.0;
  localparam real EARLY_LEAD  = PERIOD;  // a release with the clock running may be taken one edge early

  // reference model, in rising clock edges after release
  localparam int BIAS_EDGE  = 3;
  localparam int AMP_EDGE   = BIAS_EDGE + 32;
  localparam int CLAMP_EDGE = AMP_EDGE + 25;
  localparam int READY_EDGE = CLAMP_EDGE + 10;

  logic clk     = 1'b0;
  logic clk_run = 1'b0;
  logic rst_n;
  logic pd;
  logic pd_only;  // power-down of the second instance, whose rst_n is tied high

  wire en_bias, en_amp, clamp_n, ready;
  wire [3:0] outputs = {en_bias, en_amp, clamp_n, ready};
  wire [3:0] outputs_pd_only;

  int failures = 0;
  int unknown_outputs = 0;

  didt_seq dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .pd      (pd),
    .en_bias (en_bias),
    .en_amp  (en_amp),
    .clamp_n (clamp_n),
    .ready   (ready)
  );

  didt_seq dut_pd_only (
    .clk     (clk),
    .rst_n   (1'b1),
    .pd      (pd_only),
    .en_bias (outputs_pd_only[3]),
    .en_amp  (outputs_pd_only[2]),
    .clamp_n (outputs_pd_only[1]),
    .ready   (outputs_pd_only[0])
  );

  // GATED CLOCK
  // Stopping the clock parks it low, and a restart gives a rising edge first.
  always #(PERIOD / 2) clk = clk_run ? ~clk : 1'b0;

  // WATCHDOG
  initial begin
    #(WATCHDOG_CYCLES * PERIOD);
    $fatal(1, "watchdog expired after %0d clock periods", WATCHDOG_CYCLES);
  end

  // EDGE RECORDS
  realtime bias_at, amp_at, clamp_at, ready_at;
  int      bias_rises, amp_rises, clamp_rises, ready_rises;

  always @(posedge en_bias) begin bias_at  = $realtime; bias_rises++;  end
  always @(posedge en_amp)  begin amp_at   = $realtime; amp_rises++;   end
  always @(posedge clamp_n) begin clamp_at = $realtime; clamp_rises++; end
  always @(posedge ready)   begin ready_at = $realtime; ready_rises++; end

  task automatic clear_records();
    bias_rises  = 0;
    amp_rises   = 0;
    clamp_rises = 0;
    ready_rises = 0;
  endtask

  // REFERENCE MODEL
  // The release is taken at the first rising clock edge after sleep falls or one edge earlier, which the AND gate
  // gives when sleep falls while clk is high. Both are accepted until the outputs first tell them apart, and the model
  // is exact from then on. The earlier edge is offered only when the first edge comes within a period of the release.
  wire     asleep      = pd | ~rst_n;
  int      model_edges = 0;
  realtime released_at = 0.0;
  logic    early_edge_possible = 1'b0;
  logic    early_edge_taken    = 1'b0;
  logic    late_edge_taken     = 1'b0;
  logic    model_armed = 1'b0;
  logic    mismatch    = 1'b0;

  always @(negedge asleep) released_at = $realtime;

  always @(posedge clk or posedge asleep) begin
    if (asleep) begin
      model_edges         = 0;
      early_edge_possible = 1'b0;
      early_edge_taken    = 1'b0;
      late_edge_taken     = 1'b0;
    end else if (model_edges < READY_EDGE) begin
      if (model_edges == 0) begin
        early_edge_possible = $realtime - released_at < PERIOD;
      end
      model_edges = model_edges + 1;
    end
  end

  function automatic logic [3:0] model_outputs(input int edges);
    return {edges >= BIAS_EDGE, edges >= AMP_EDGE, edges >= CLAMP_EDGE, edges >= READY_EDGE};
  endfunction

  function automatic logic [3:0] expected_outputs();
    logic [3:0] late  = model_outputs(model_edges);
    logic [3:0] early = model_outputs(model_edges + 1);

    if (early_edge_possible && !early_edge_taken && !late_edge_taken && early !== late) begin
      if (outputs === early) begin
        early_edge_taken = 1'b1;
      end else begin
        late_edge_taken = 1'b1;
      end
    end
    return early_edge_taken ? early : late;
  endfunction

  // Sampled every ns at the half-ns points, where no stimulus or clock edge
  // falls, and one failure is counted per mismatch, not per sample.
  logic [3:0] expected;

  initial begin
    #0.5;
    forever begin
      if (model_armed) begin
        expected = expected_outputs();
        if (outputs !== expected) begin
          if (!mismatch) begin
            failures++;
            $display("FAIL at %0.1f ns: outputs %b, the reference model expects %b (en_bias en_amp clamp_n ready)",
                     $realtime, outputs, expected);
          end
          mismatch = 1'b1;
        end else begin
          mismatch = 1'b0;
        end
      end
      #1;
    end
  end

  // GATED CLOCK IN POWER-DOWN
  // The gate must hold the sequencer's own clock low while sleep is high. An edge in the same time step as the rise
  // of sleep is a race of the bench, not of the gate, so sleep counts only once it has been high for 0.1 ns. One
  // failure is counted per power-down of each instance.
  wire  asleep_pd_only = pd_only;
  wire  asleep_held;
  wire  asleep_held_pd_only;
  logic gated_edge_seen         = 1'b0;
  logic gated_edge_seen_pd_only = 1'b0;

  assign #0.1 asleep_held         = asleep;
  assign #0.1 asleep_held_pd_only = asleep_pd_only;

  always @(posedge dut.gated_clk) begin
    if (asleep && asleep_held && !gated_edge_seen) begin
      failures++;
      $display("FAIL at %0.1f ns: rising edge of the gated clock in power-down", $realtime);
      gated_edge_seen = 1'b1;
    end
  end

  always @(posedge dut_pd_only.gated_clk) begin
    if (asleep_pd_only && asleep_held_pd_only && !gated_edge_seen_pd_only) begin
      failures++;
      $display("FAIL at %0.1f ns: rising edge of the gated clock in power-down (pd alone)", $realtime);
      gated_edge_seen_pd_only = 1'b1;
    end
  end

  always @(negedge asleep) gated_edge_seen = 1'b0;
  always @(negedge asleep_pd_only) gated_edge_seen_pd_only = 1'b0;

  // CHECK HELPERS
  task automatic fail(input string text);
    failures++;
    $display("FAIL at %0.1f ns: %s", $realtime, text);
  endtask

  task automatic check_window(input string label, input string what, input realtime value,
                              input real low, input real high);
    if (value < low || value > high) begin
      fail($sformatf("%s: %s %0.1f ns, expected %0.1f to %0.1f", label, what, value, low, high));
    end
  endtask

  task automatic check_all_low(input string label);
    if (outputs !== 4'b0000) begin
      fail($sformatf("%s: outputs %b, expected all low (en_bias en_amp clamp_n ready)", label, outputs));
    end
  endtask

  task automatic count_unknown(input logic [3:0] value);
    for (int bit_index = 0; bit_index < 4; bit_index++) begin
      if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1) begin
        unknown_outputs++;
        $display("UNKNOWN at %0.1f ns: output bit %0d is %b", $realtime, bit_index, value[bit_index]);
      end
    end
  endtask

  task automatic check_reset_state(input string label);
    count_unknown(outputs);
    count_unknown(outputs_pd_only);
    if (!$isunknown(outputs) && outputs !== 4'b0000) begin
      fail($sformatf("%s: outputs %b in power-down", label, outputs));
    end
    if (!$isunknown(outputs_pd_only) && outputs_pd_only !== 4'b0000) begin
      fail($sformatf("%s: outputs %b in power-down (pd alone)", label, outputs_pd_only));
    end
  endtask

  // Checks one full sequence started at `start`, which is the release of
  // power-down with the clock running, or the first clock edge after a stop.
  task automatic check_sequence(input string label, input realtime start, input real lead);
    if (bias_rises != 1 || amp_rises != 1 || clamp_rises != 1 || ready_rises != 1) begin
      fail($sformatf("%s: rises of en_bias %0d, en_amp %0d, clamp_n %0d, ready %0d, expected one each",
                     label, bias_rises, amp_rises, clamp_rises, ready_rises));
    end
    if (outputs !== 4'b1111) begin
      fail($sformatf("%s: outputs %b at the end of the wake-up, expected 1111", label, outputs));
    end

    // edge times only where every output rose
    if (bias_rises != 0 && amp_rises != 0 && clamp_rises != 0 && ready_rises != 0) begin
      check_window(label, "en_bias after release", bias_at - start, BIAS_MIN - lead, BIAS_MAX);
      check_window(label, "en_amp after en_bias", amp_at - bias_at, AMP_DELAY - PERIOD, AMP_DELAY + PERIOD);
      check_window(label, "clamp_n after en_amp", clamp_at - amp_at, CLAMP_DELAY - PERIOD, CLAMP_DELAY + PERIOD);
      check_window(label, "ready after clamp_n", ready_at - clamp_at, READY_DELAY - PERIOD, READY_DELAY + PERIOD);
      check_window(label, "ready after release", ready_at - start, READY_TOTAL - PERIOD - lead, READY_TOTAL + PERIOD);
      if (ready_at - start > READY_LIMIT) begin
        fail($sformatf("%s: ready %0.1f ns after release, limit %0.1f ns", label, ready_at - start, READY_LIMIT));
      end
    end
  endtask

  task automatic report_release(input string label, input realtime start);
    string taken = "at the first edge after it";

    if (early_edge_taken) begin
      taken = "one edge early";
    end
    $display("%s: en_bias %0.2f ns after release, taken %s", label, bias_at - start, taken);
  endtask

  // STIMULUS HELPERS
  task automatic enter_power_down();
    pd = 1'b1;
    #1;
    repeat (4) @(posedge clk);
  endtask

  // Releases pd `phase` ns after a rising edge and returns the release time.
  task automatic release_after_edge(input real phase, output realtime start);
    @(posedge clk);
    #(phase);
    clear_records();
    pd = 1'b0;
    start = $realtime;
  endtask

  task automatic stop_clock();
    clk_run = 1'b0;
    #(2 * PERIOD);
  endtask

  // Restarts the clock and returns the time of its first rising edge.
  task automatic restart_clock(output realtime first_edge);
    clear_records();
    clk_run = 1'b1;
    @(posedge clk);
    first_edge = $realtime;
  endtask

  // Pulses pd for `width` ns, `offset` ns after the rising edge that is
  // `edges` edges after the release of a fresh wake-up, then checks the
  // restarted sequence.
  task automatic pulse_mid_wake(input string label, input int edges, input real offset,
                                input real width, input logic use_reset);
    realtime start, pulse_end;

    enter_power_down();
    release_after_edge(1.0, start);
    repeat (edges) @(posedge clk);
    #(offset);

    if (use_reset) begin
      rst_n = 1'b0;
    end else begin
      pd = 1'b1;
    end
    #0.2;
    check_all_low({label, ", during the pulse"});
    #(width - 0.2);
    clear_records();
    if (use_reset) begin
      rst_n = 1'b1;
    end else begin
      pd = 1'b0;
    end
    pulse_end = $realtime;

    #(READY_LIMIT + 2 * PERIOD);
    check_sequence(label, pulse_end, EARLY_LEAD);
  endtask

  // Raises pd `phase` ns after the rising edge that is `edges` edges into a
  // wake-up, then releases it 1 ns after an edge and checks a full sequence.
  task automatic enter_at_phase(input string label, input int edges, input real phase);
    realtime start;

    enter_power_down();
    release_after_edge(1.0, start);
    repeat (edges) @(posedge clk);
    #(phase);
    pd = 1'b1;
    #0.2;
    check_all_low({label, ", after pd rose"});
    repeat (4) @(posedge clk);
    #1;
    check_all_low({label, ", in power-down"});

    release_after_edge(1.0, start);
    #(READY_LIMIT + 2 * PERIOD);
    check_sequence(label, start, EARLY_LEAD);
    report_release(label, start);
  endtask

  // Pulses pd for 5 ns with the clock stopped `edges` edges into a wake-up,
  // then restarts the clock and checks a full sequence.
  task automatic pulse_clock_stopped(input string label, input int edges);
    realtime start, first_edge;

    enter_power_down();
    release_after_edge(1.0, start);
    repeat (edges) @(posedge clk);
    #2;
    stop_clock();

    pd = 1'b1;
    #0.2;
    check_all_low({label, ", during the pulse"});
    #4.8;
    pd = 1'b0;
    #(20 * PERIOD);
    check_all_low({label, ", after the pulse with the clock stopped"});

    restart_clock(first_edge);
    #(READY_LIMIT + 2 * PERIOD);
    check_sequence(label, first_edge, 0.0);
  endtask

  // CASES
  realtime start, first_edge;
  real     phase;

  initial begin
    // RESET AND POWER-DOWN STATE
    rst_n   = 1'b0;
    pd      = 1'b0;
    pd_only = 1'b1;
    #1;
    check_reset_state("reset applied, clock stopped");

    clk_run = 1'b1;
    repeat (5) @(posedge clk);
    #1;
    check_reset_state("reset held, clock running");

    rst_n = 1'b1;
    pd    = 1'b1;
    repeat (5) @(posedge clk);
    #1;
    check_reset_state("reset released, pd held");

    stop_clock();
    check_reset_state("pd held, clock stopped");
    clk_run = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    model_armed = 1'b1;

    // NORMAL WAKE-UP
    for (int phase = 1; phase <= 9; phase += 4) begin
      enter_power_down();
      release_after_edge(phase, start);
      #(READY_LIMIT + 2 * PERIOD);
      check_sequence($sformatf("wake-up %0d ns after a clock edge", phase), start, EARLY_LEAD);
      $display("wake-up %0d ns after a clock edge: en_bias %0.1f ns, en_amp %0.1f ns, clamp_n %0.1f ns, ready %0.1f ns",
               phase, bias_at - start, amp_at - start, clamp_at - start, ready_at - start);
    end

    // POWER-DOWN ENTRY, CLOCK RUNNING
    #3;
    pd = 1'b1;
    #0.2;
    check_all_low("pd entry with the clock running");
    #50;

    // POWER-DOWN ENTRY, CLOCK STOPPED
    release_after_edge(1.0, start);
    #(READY_LIMIT + 2 * PERIOD);
    stop_clock();
    pd = 1'b1;
    #0.2;
    check_all_low("pd entry with the clock stopped");
    #(50 * PERIOD);
    check_all_low("pd held with the clock stopped");
    pd = 1'b0;
    #(20 * PERIOD);
    check_all_low("pd released with the clock stopped");
    restart_clock(first_edge);
    #(READY_LIMIT + 2 * PERIOD);
    check_sequence("clock restarted after pd entry", first_edge, 0.0);

    // PD PULSES DURING A WAKE-UP
    pulse_mid_wake("5 ns pd pulse in the bias slot", 20, 2.0, 5.0, 1'b0);
    pulse_mid_wake("5 ns pd pulse over a clock edge in the clamp slot", 45, 7.0, 5.0, 1'b0);
    pulse_mid_wake("5 ns pd pulse in the last cycle before ready", READY_EDGE - 1, 2.0, 5.0, 1'b0);
    pulse_mid_wake("5 ns pd pulse over the edge that sets ready", READY_EDGE - 1, 7.0, 5.0, 1'b0);
    pulse_mid_wake("1 ns pd pulse over a clock edge", 10, 9.6, 1.0, 1'b0);
    pulse_mid_wake("5 ns pd pulse over the edge that sets en_bias", BIAS_EDGE - 1, 7.0, 5.0, 1'b0);
    pulse_mid_wake("5 ns rst_n pulse in the clamp slot", 45, 2.0, 5.0, 1'b1);

    // PD PULSES WITH THE CLOCK STOPPED
    pulse_clock_stopped("pd pulse with the clock stopped in the bias slot", 20);
    pulse_clock_stopped("pd pulse with the clock stopped in the clamp slot", 45);
    pulse_clock_stopped("pd pulse with the clock stopped after ready", READY_EDGE + 5);

    // PD RELEASE AT EVERY PHASE OF THE CLOCK
    // The phases are odd multiples of 0.25 ns, so none falls on a clock edge or a sampling point.
    for (int step = 0; step < PHASES; step++) begin
      phase = (step + 0.5) * PERIOD / PHASES;
      enter_power_down();
      release_after_edge(phase, start);
      #(READY_LIMIT + 2 * PERIOD);
      check_sequence($sformatf("pd released %0.2f ns after a clock edge", phase), start, EARLY_LEAD);
      report_release($sformatf("pd released %0.2f ns after a clock edge", phase), start);
    end

    // PD ENTRY AT EVERY PHASE OF THE CLOCK
    for (int step = 0; step < PHASES; step++) begin
      phase = (step + 0.5) * PERIOD / PHASES;
      enter_at_phase($sformatf("pd raised %0.2f ns after a clock edge in the clamp slot", phase), 45, phase);
    end

    // SUMMARY
    #(5 * PERIOD);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
