// Transmit gearbox, 16 to 8 bits

module tx_gearbox #(
  parameter int WIRES = 16
) (
  input  logic               clk125,
  input  logic               rst125_n,
  input  logic [WIRES*16-1:0] words,
  input  logic               clk250,
  input  logic               rst250_n,
  output logic [WIRES*8-1:0] beats
);

  logic [WIRES*16-1:0] held;
  logic                toggle;
  logic                seen;
  logic [WIRES*8-1:0]  upper;

  // Hold each word for two clk250 cycles
  always_ff @(posedge clk125 or negedge rst125_n) begin
    if (!rst125_n) begin
      held   <= '0;
      toggle <= 1'b0;
    end else begin
      held   <= words;
      toggle <= ~toggle;
    end
  end

  // Send the low byte on the first clk250 edge after a new word, then the high byte. The toggle marks
  // the new word, so the byte order does not depend on the phase of the two clocks after reset.
  always_ff @(posedge clk250 or negedge rst250_n) begin
    if (!rst250_n) begin
      seen  <= 1'b0;
      beats <= '0;
      upper <= '0;
    end else begin
      seen <= toggle;
      if (toggle != seen) begin
        for (int w = 0; w < WIRES; w++) begin
          beats[w*8 +: 8] <= held[w*16 +: 8];
          upper[w*8 +: 8] <= held[w*16+8 +: 8];
        end
      end else begin
        beats <= upper;
      end
    end
  end

endmodule
