// Cycle reference of todra_ctrl, written from its datasheet timing.
module todra_ctrl_model #(
  parameter int HOLD_CYCLES  = 12,
  parameter int READY_CYCLES = 2
) (
  input  logic clk,
  input  logic en,
  input  logic rst_n,
  output logic pd,
  output logic hold,
  output logic ready
);

  int unsigned since_release;  // clock edges seen with rst_n high
  bit          en_seen[2];     // en at the last two edges of the released logic, newest first
  int unsigned since_enable;   // edges since pd fell, 0 while powered down

  task automatic power_down();
    since_enable = 0;
    pd    = 1'b1;
    hold  = 1'b1;
    ready = 1'b0;
  endtask

  // RESET
  // Asynchronous: the outputs drop at once, with no clock.
  always @(negedge rst_n) begin
    since_release = 0;
    en_seen[0]    = 1'b0;
    en_seen[1]    = 1'b0;
    power_down();
  end

  // CLOCK EDGE
  // The logic leaves reset on the second edge after rst_n rises and samples en from the
  // third on. Outputs follow the sample taken two edges earlier.
  always @(posedge clk) begin
    if (rst_n === 1'b1) begin
      if (since_release >= 2) begin
        if (en_seen[1]) begin
          if (since_enable <= HOLD_CYCLES + READY_CYCLES)
            since_enable++;
          pd    = 1'b0;
          hold  = since_enable <= HOLD_CYCLES;
          ready = since_enable > HOLD_CYCLES + READY_CYCLES;
        end else
          power_down();
        en_seen[1] = en_seen[0];
        en_seen[0] = en;
      end
      if (since_release < 2)
        since_release++;
    end
  end

endmodule
