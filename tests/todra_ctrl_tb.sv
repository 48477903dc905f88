// Self-checking testbench of todra_ctrl against its cycle reference.
`timescale 1ns / 1ps

module todra_ctrl_tb;

  parameter int HOLD_CYCLES  = 12;
  parameter int READY_CYCLES = 2;
  parameter int RANDOM_CYCLES = 20000;
  parameter int SEED = 20250101;

  localparam real PERIOD = 40.0;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic rst_n;

  logic pd, hold, ready;
  logic pd_ref, hold_ref, ready_ref;

  int failures = 0;
  int checks = 0;
  int seed = SEED;

`ifdef GATE_LEVEL
  // The synthesised netlist carries the default counts
  todra_ctrl dut (.clk, .en, .rst_n, .pd, .hold, .ready);
`else
  todra_ctrl #(.HOLD_CYCLES(HOLD_CYCLES), .READY_CYCLES(READY_CYCLES)) dut (
    .clk, .en, .rst_n, .pd, .hold, .ready
  );
`endif

  todra_ctrl_model #(.HOLD_CYCLES(HOLD_CYCLES), .READY_CYCLES(READY_CYCLES)) model (
    .clk, .en, .rst_n, .pd(pd_ref), .hold(hold_ref), .ready(ready_ref)
  );

  // CLOCK
  // Rising edges at 20, 60, 100 ns and so on.
  always #(PERIOD / 2) clk = ~clk;

  // COMPARISON
  task automatic compare(input string where);
    checks++;
    if (pd !== pd_ref)       report_mismatch("pd", pd, pd_ref, where);
    if (hold !== hold_ref)   report_mismatch("hold", hold, hold_ref, where);
    if (ready !== ready_ref) report_mismatch("ready", ready, ready_ref, where);
  endtask

  task automatic report_mismatch(input string name, input logic got, input logic want,
                                 input string where);
    failures++;
    if (failures <= 10)
      $fdisplay(32'h8000_0002, "mismatch: %s is %b, reference %b at %0.1f ns (%s)",
                name, got, want, $realtime, where);
  endtask

  // Every cycle, halfway between rising edges
  always @(negedge clk) compare("cycle");

  // Right after every reset assertion, before any clock edge
  always @(negedge rst_n) #1 compare("reset");

  // STIMULUS HELPERS
  // Inputs move only at a given time after a rising edge, never within 2 ns of one.
  task automatic after_edge(input real delay_ns);
    @(posedge clk);
    #(delay_ns);
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  function automatic int pick(input int low, input int high);
    return low + ($unsigned($random(seed)) % (high - low + 1));
  endfunction

  // A pulse width from low to high ns whose end, like its start, keeps 2 ns from every edge
  function automatic int pulse(input int start, input int low, input int high);
    int width;
    do
      width = pick(low, high);
    while ((start + width) % int'(PERIOD) < 2 || (start + width) % int'(PERIOD) > int'(PERIOD) - 2);
    return width;
  endfunction

  // DIRECTED SEQUENCES
  task automatic directed();
    // Power-up reset, then enable and run to ready
    after_edge(10); rst_n = 1'b1;
    cycles(3);
    after_edge(15); en = 1'b1;
    cycles(HOLD_CYCLES + READY_CYCLES + 20);

    // Disable and enable again
    after_edge(25); en = 1'b0;
    cycles(8);
    after_edge(5); en = 1'b1;

    // Disable halfway through the hold
    cycles(3 + HOLD_CYCLES / 2);
    after_edge(12); en = 1'b0;
    cycles(6);
    after_edge(30); en = 1'b1;
    cycles(HOLD_CYCLES + READY_CYCLES + 10);

    // Reset mid-run, released with en still high
    after_edge(17); rst_n = 1'b0;
    cycles(3);
    after_edge(33); rst_n = 1'b1;
    cycles(HOLD_CYCLES + READY_CYCLES + 10);

    // Reset pulse shorter than a clock
    after_edge(8); rst_n = 1'b0;
    #(15); rst_n = 1'b1;
    cycles(HOLD_CYCLES + READY_CYCLES + 10);

    // Reset in the middle of the hold
    after_edge(4); en = 1'b0;
    cycles(5);
    after_edge(4); en = 1'b1;
    cycles(4 + HOLD_CYCLES / 2);
    after_edge(21); rst_n = 1'b0;
    cycles(2);
    after_edge(21); rst_n = 1'b1;
    cycles(HOLD_CYCLES + READY_CYCLES + 10);

    // en glitch between two edges: never sampled
    after_edge(4); en = 1'b0;
    cycles(6);
    after_edge(5); en = 1'b1;
    #(25); en = 1'b0;
    cycles(6);

    // en glitch of 30 ns across one edge: sampled once
    after_edge(30); en = 1'b1;
    #(30); en = 1'b0;
    cycles(8);

    // en low for one sampled edge while ready
    after_edge(6); en = 1'b1;
    cycles(HOLD_CYCLES + READY_CYCLES + 8);
    after_edge(30); en = 1'b0;
    #(20); en = 1'b1;
    cycles(HOLD_CYCLES + READY_CYCLES + 8);

    // Reset while disabled
    after_edge(9); en = 1'b0;
    cycles(4);
    after_edge(9); rst_n = 1'b0;
    cycles(2);
    after_edge(9); rst_n = 1'b1;
    cycles(6);
  endtask

  // RANDOM SEQUENCE
  // Long quiet stretches let the hold and ready complete; short ones cut them.
  task automatic random_run(input int count);
    int remaining = count;
    while (remaining > 0) begin
      int wait_cycles = pick(0, 2) == 0 ? pick(0, 4) : pick(1, HOLD_CYCLES + READY_CYCLES + 30);
      int event_kind = pick(0, 19);
      int start = pick(2, 38);
      cycles(wait_cycles);
      remaining -= wait_cycles;
      after_edge(start);
      remaining--;
      if (event_kind < 12)
        en = ~en;
      else if (event_kind < 15) begin
        // en glitch, from 1 to 38 ns, which may or may not cross an edge
        en = ~en;
        #(pulse(start, 1, 38));
        en = ~en;
      end else if (event_kind < 18) begin
        rst_n = 1'b0;
        if (pick(0, 1) == 0)
          #(pulse(start, 1, 20));
        else begin
          cycles(pick(1, 4));
          #(pick(2, 38));
        end
        rst_n = 1'b1;
      end else
        en = pick(0, 1);
    end
  endtask

  initial begin
    #1 rst_n = 1'b0;
    directed();
    random_run(RANDOM_CYCLES);
    cycles(2);
    if (checks < RANDOM_CYCLES)
      $fatal(1, "only %0d comparisons made", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
