// Receive gearbox, 8 to 16 bits with bit slip

module rx_gearbox #(
  parameter int WIRES = 16
) (
  input  logic                clk250,
  input  logic                rst250_n,
  input  logic [WIRES*8-1:0]  beats,
  input  logic                clk125,
  input  logic                rst125_n,
  input  logic [WIRES-1:0]    slip,
  output logic [WIRES*16-1:0] words
);

  logic [WIRES*16-1:0] pair;
  logic [WIRES*16-1:0] current;
  logic [WIRES*16-1:0] previous;
  logic [WIRES*4-1:0]  offset;
  logic [WIRES*32-1:0] shifted;

  // Collect two bytes, older byte low. Load on the falling edge, because clk125 is divided from the
  // rising edge of clk250 and would otherwise capture pair in the same edge that changes it.
  always_ff @(negedge clk250 or negedge rst250_n) begin
    if (!rst250_n) begin
      pair <= '0;
    end else begin
      for (int w = 0; w < WIRES; w++)
        pair[w*16 +: 16] <= {beats[w*8 +: 8], pair[w*16+8 +: 8]};
    end
  end

  // Select sixteen bits of the last two words
  always_comb begin
    for (int w = 0; w < WIRES; w++)
      shifted[w*32 +: 32] = {current[w*16 +: 16], previous[w*16 +: 16]} >> offset[w*4 +: 4];
  end

  always_ff @(posedge clk125 or negedge rst125_n) begin
    if (!rst125_n) begin
      current  <= '0;
      previous <= '0;
      offset   <= '0;
      words    <= '0;
    end else begin
      current  <= pair;
      previous <= current;
      for (int w = 0; w < WIRES; w++) begin
        if (slip[w])
          offset[w*4 +: 4] <= offset[w*4 +: 4] + 4'd1;
        words[w*16 +: 16] <= shifted[w*32 +: 16];
      end
    end
  end

endmodule
