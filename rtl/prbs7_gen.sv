// PRBS7 generator, 16 bits a cycle

module prbs7_gen #(
  parameter logic [6:0] SEED = 7'h7F
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  output logic [15:0] word
);

  logic [6:0]  state;
  logic [22:0] next;

  // Step x^7 + x^6 + 1 sixteen times, bit 0 first on the wire
  function automatic logic [22:0] advance(input logic [6:0] start);
    logic [6:0]  shift;
    logic [15:0] bits;
    shift = start;
    for (int i = 0; i < 16; i++) begin
      bits[i] = shift[6] ^ shift[5];
      shift   = {shift[5:0], bits[i]};
    end
    return {shift, bits};
  endfunction

  assign next = advance(state);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= SEED;
      word  <= '0;
    end else if (enable) begin
      state <= next[22:16];
      word  <= next[15:0];
    end
  end

endmodule
