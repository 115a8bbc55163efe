// Word framing on the receive words

module word_framer #(
  parameter int          WIRES   = 16,
  parameter logic [15:0] PATTERN = 16'h00FF,
  parameter int          HITS = 4,
  parameter int          SETTLE  = 4
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic                enable,
  input  logic [WIRES*16-1:0] words,
  output logic [WIRES-1:0]    slip,
  output logic [WIRES-1:0]    locked
);

  logic [WIRES*3-1:0] pause;
  logic [WIRES*3-1:0] hits;

  // Slip one bit at a time until the pattern is seen HITS times in a row
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pause   <= '0;
      hits <= '0;
      slip    <= '0;
      locked  <= '0;
    end else begin
      slip <= '0;
      for (int w = 0; w < WIRES; w++) begin
        if (!enable) begin
          pause[w*3 +: 3]   <= 3'(SETTLE);
          hits[w*3 +: 3] <= '0;
          locked[w]         <= 1'b0;
        end else if (!locked[w]) begin
          if (pause[w*3 +: 3] != 3'd0) begin
            pause[w*3 +: 3] <= pause[w*3 +: 3] - 3'd1;
          end else if (words[w*16 +: 16] == PATTERN) begin
            hits[w*3 +: 3] <= hits[w*3 +: 3] + 3'd1;
            if (hits[w*3 +: 3] == 3'(HITS - 1))
              locked[w] <= 1'b1;
          end else begin
            slip[w]           <= 1'b1;
            hits[w*3 +: 3] <= '0;
            pause[w*3 +: 3]   <= 3'(SETTLE);
          end
        end
      end
    end
  end

endmodule
