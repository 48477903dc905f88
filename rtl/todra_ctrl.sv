// Power-down, start-up hold and ready sequencing of the TODRA stage.
module todra_ctrl #(
  parameter int HOLD_CYCLES  = 12,  // clocks from pd low to hold low
  parameter int READY_CYCLES = 2    // clocks from hold low to ready high
) (
  input  logic clk,
  input  logic en,
  input  logic rst_n,
  output logic pd,
  output logic hold,
  output logic ready
);

  localparam int LAST  = HOLD_CYCLES + READY_CYCLES;
  localparam int WIDTH = $clog2(LAST + 1);

  // RESET SYNCHRONISER
  logic rst_meta;
  logic rst_sync_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rst_meta   <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      rst_meta   <= 1'b1;
      rst_sync_n <= rst_meta;
    end

  // ENABLE SYNCHRONISER
  logic en_meta;
  logic en_sync;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
    end

  // SEQUENCE
  // pd is registered once more after en_sync so that, on a disable, it turns over on the
  // same edge as hold and ready: ready never stays high with the analog blocks powered down.
  // pd and hold are stored inverted, since the kit's flip-flops reset to 0 only; the power
  // bench names these registers to start in the running state.
  logic [WIDTH-1:0] count;
  logic powered;   // pd inverted
  logic released;  // hold inverted

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      count    <= '0;
      powered  <= 1'b0;
      released <= 1'b0;
      ready    <= 1'b0;
    end else if (!en_sync) begin
      count    <= '0;
      powered  <= 1'b0;
      released <= 1'b0;
      ready    <= 1'b0;
    end else begin
      if (count != WIDTH'(LAST))
        count <= count + 1'b1;
      powered  <= 1'b1;
      released <= count >= WIDTH'(HOLD_CYCLES);
      ready    <= count == WIDTH'(LAST);
    end

  assign pd   = ~powered;
  assign hold = ~released;

endmodule
