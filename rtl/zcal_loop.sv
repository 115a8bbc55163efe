// Successive approximation with pin swap

module zcal_loop #(
  parameter int BITS   = 6,
  parameter bit TWICE  = 1'b1,
  parameter int SETTLE = 14
) (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            start,
  input  logic            cmp,
  output logic [BITS-1:0] trial,
  output logic            swap,
  output logic            busy,
  output logic            done,
  output logic            stuck,
  output logic [BITS:0]   code,
  output logic [BITS-1:0] first
);

  localparam logic [BITS-1:0] ONE = {{(BITS-1){1'b0}}, 1'b1};
  localparam logic [BITS-1:0] TOP = {BITS{1'b1}};
  localparam logic [BITS-1:0] MSB = ONE << (BITS - 1);

  logic [BITS-1:0] result;
  logic [BITS-1:0] kept;
  logic [3:0]      position;
  logic [4:0]      pause;

  // Keep the trial bit when the code must rise; the swapped comparator answers inverted
  assign kept = (cmp ^ swap) ? trial : result;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trial    <= '0;
      swap     <= 1'b0;
      busy     <= 1'b0;
      done     <= 1'b0;
      stuck    <= 1'b0;
      code     <= '0;
      result   <= '0;
      first    <= '0;
      position <= '0;
      pause    <= '0;
    end else begin
      done <= 1'b0;
      if (start && !busy) begin
        busy     <= 1'b1;
        swap     <= 1'b0;
        stuck    <= 1'b0;
        result   <= '0;
        trial    <= MSB;
        position <= 4'(BITS - 1);
        pause    <= 5'(SETTLE);
      end else if (busy) begin
        if (pause != 5'd0) begin
          pause <= pause - 5'd1;

        // Step to the next bit
        end else if (position != 4'd0) begin
          result   <= kept;
          trial    <= kept | (ONE << (position - 4'd1));
          position <= position - 4'd1;
          pause    <= 5'(SETTLE);

        // Run again with the comparator swapped
        end else if (TWICE && !swap) begin
          first    <= kept;
          swap     <= 1'b1;
          result   <= '0;
          trial    <= MSB;
          position <= 4'(BITS - 1);
          pause    <= 5'(SETTLE);

        // Add the two runs and flag an end code in either
        end else begin
          busy <= 1'b0;
          done <= 1'b1;
          swap <= 1'b0;
          if (TWICE) begin
            code  <= {1'b0, first} + {1'b0, kept};
            stuck <= first == '0 || first == TOP || kept == '0 || kept == TOP;
          end else begin
            code  <= {1'b0, kept};
            stuck <= kept == '0 || kept == TOP;
          end
        end
      end
    end
  end

endmodule
