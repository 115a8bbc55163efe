// Error window on the receive clock

module error_window #(
  parameter int WIRES  = 16,
  parameter int CYCLES = 16
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             request,
  input  logic [WIRES-1:0] errors,
  output logic             acknowledge,
  output logic [WIRES-1:0] failed
);

  typedef enum logic [1:0] {IDLE, COUNT, HOLD} phase_t;

  phase_t phase;
  logic [$clog2(CYCLES+1)-1:0] remaining;

  // Clear on request, collect errors for CYCLES cycles, then hold the flags until the request drops
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase       <= IDLE;
      remaining   <= '0;
      acknowledge <= 1'b0;
      failed      <= '0;
    end else begin
      case (phase)
        IDLE: if (request) begin
          failed    <= '0;
          remaining <= CYCLES[$bits(remaining)-1:0];
          phase     <= COUNT;
        end
        COUNT: begin
          failed <= failed | errors;
          if (remaining == 1) begin
            acknowledge <= 1'b1;
            phase       <= HOLD;
          end else begin
            remaining <= remaining - 1'b1;
          end
        end
        default: if (!request) begin
          acknowledge <= 1'b0;
          phase       <= IDLE;
        end
      endcase
    end
  end

endmodule
