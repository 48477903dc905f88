// Reset test of todra_ctrl: no output may be unknown once rst_n has been asserted.
`timescale 1ns / 1ps

module todra_ctrl_reset_tb;

  localparam real PERIOD = 40.0;

  logic clk = 1'b0;
  logic en;        // unknown until the reset has been applied
  logic rst_n;     // unknown at power-up
  logic running = 1'b0;

  logic pd, hold, ready;

  int unknown_outputs = 0;
  int checks = 0;

  todra_ctrl dut (.clk, .en, .rst_n, .pd, .hold, .ready);

  // CLOCK
  // Stopped at first, so the reset must act without an edge.
  always #(PERIOD / 2) if (running) clk = ~clk;

  task automatic check(input string where);
    logic [2:0] outputs = {pd, hold, ready};
    checks++;
    foreach (outputs[i])
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown_outputs++;
        if (unknown_outputs <= 10)
          $fdisplay(32'h8000_0002, "unknown output: %s is %b at %0.1f ns (%s)",
                    i == 2 ? "pd" : i == 1 ? "hold" : "ready", outputs[i], $realtime, where);
      end
  endtask

  task automatic check_cycles(input int count);
    repeat (count) begin
      @(negedge clk);
      check("cycle");
    end
  endtask

  initial begin
    // Every flip-flop starts unknown; rst_n falls with the clock stopped
    #5 rst_n = 1'b0;
    #1 check("reset, no clock");

    // Clock starts under reset, en still unknown
    running = 1'b1;
    check_cycles(4);
    en = 1'b0;
    check_cycles(2);

    // Release mid-cycle, then enable and run past ready
    #7 rst_n = 1'b1;
    check_cycles(3);
    #9 en = 1'b1;
    check_cycles(30);

    // Reset again while ready, then run once more
    #13 rst_n = 1'b0;
    #1 check("reset while ready");
    check_cycles(2);
    #11 rst_n = 1'b1;
    check_cycles(30);

    if (checks < 60)
      $fatal(1, "only %0d checks made", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
