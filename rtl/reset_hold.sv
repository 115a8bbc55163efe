// Reset release after a clock count

module reset_hold #(
  parameter int CYCLES = 16
) (
  input  logic clk,
  input  logic rst_n,
  output logic rst_out_n
);

  logic [1:0] meta;
  logic [$clog2(CYCLES+1)-1:0] count;
  logic released;

  // Release only after CYCLES edges of this clock, so a clock that never runs keeps its logic in reset
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta     <= '0;
      count    <= '0;
      released <= 1'b0;
    end else begin
      meta <= {meta[0], 1'b1};
      if (meta[1] && count != CYCLES[$bits(count)-1:0])
        count <= count + 1'b1;
      released <= meta[1] && count == CYCLES[$bits(count)-1:0];
    end
  end

  // Assert straight from the pin, so the logic resets even while its clock is stopped
  assign rst_out_n = rst_n & released;

endmodule
