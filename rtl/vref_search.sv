// Reference search, every wire at once

module vref_search #(
  parameter int         WIRES  = 16,
  parameter int         SETTLE = 16,
  parameter logic [6:0] SAFE   = 7'd64
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic               acknowledge,
  input  logic [WIRES-1:0]   failed,
  output logic               request,
  output logic               busy,
  output logic               done,
  output logic               no_range,
  output logic               end_clean,
  output logic [WIRES*7-1:0] codes,
  output logic [WIRES*8-1:0] widths
);

  typedef enum logic [2:0] {IDLE, SETTLING, MEASURE, RELEASE, FINISH} step_t;

  step_t               step;
  logic [6:0]          code;
  logic [4:0]          pause;
  logic [WIRES*7-1:0]  run_start;
  logic [WIRES*8-1:0]  run_length;
  logic [WIRES*7-1:0]  best_start;
  logic [WIRES-1:0]    clean_end;
  logic [WIRES*7-1:0]  middle;

  // Take the middle of the longest error-free run, the lower code on a tie
  always_comb begin
    for (int w = 0; w < WIRES; w++)
      middle[w*7 +: 7] = best_start[w*7 +: 7] + 7'((widths[w*8 +: 8] - 8'd1) >> 1);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step       <= IDLE;
      code       <= '0;
      pause      <= '0;
      request    <= 1'b0;
      busy       <= 1'b0;
      done       <= 1'b0;
      no_range   <= 1'b0;
      end_clean  <= 1'b0;
      codes      <= {WIRES{SAFE}};
      widths     <= '0;
      run_start  <= '0;
      run_length <= '0;
      best_start <= '0;
      clean_end  <= '0;
    end else begin
      done <= 1'b0;
      case (step)
        IDLE: if (start) begin
          busy       <= 1'b1;
          no_range   <= 1'b0;
          end_clean  <= 1'b0;
          code       <= '0;
          codes      <= '0;
          widths     <= '0;
          run_length <= '0;
          best_start <= '0;
          clean_end  <= '0;
          pause      <= 5'(SETTLE);
          step       <= SETTLING;
        end

        // Let the reference settle at the new code
        SETTLING: if (pause != 5'd0) begin
          pause <= pause - 5'd1;
        end else begin
          request <= 1'b1;
          step    <= MEASURE;
        end

        // The flags come from the receive clock but hold still while the acknowledge is high
        MEASURE: if (acknowledge) begin
          request <= 1'b0;
          for (int w = 0; w < WIRES; w++) begin
            if (failed[w]) begin
              run_length[w*8 +: 8] <= '0;
            end else begin
              if (run_length[w*8 +: 8] == 8'd0)
                run_start[w*7 +: 7] <= code;
              run_length[w*8 +: 8] <= run_length[w*8 +: 8] + 8'd1;
              if (run_length[w*8 +: 8] + 8'd1 > widths[w*8 +: 8]) begin
                widths[w*8 +: 8]     <= run_length[w*8 +: 8] + 8'd1;
                best_start[w*7 +: 7] <= run_length[w*8 +: 8] == 8'd0 ? code : run_start[w*7 +: 7];
              end
              if (code == 7'd127)
                clean_end[w] <= 1'b1;
            end
          end
          step <= RELEASE;
        end

        RELEASE: if (!acknowledge) begin
          if (code == 7'd127) begin
            step <= FINISH;
          end else begin
            code  <= code + 7'd1;
            codes <= {WIRES{code + 7'd1}};
            pause <= 5'(SETTLE);
            step  <= SETTLING;
          end
        end

        // An error-free top code is an error, never an edge. Code 0 is ground, the lowest level that a zero
        // can take, so an error-free code 0 only means that the receiver's offset has moved the eye's lower
        // edge below the range, and it is taken as the edge.
        FINISH: begin
          busy <= 1'b0;
          done <= 1'b1;
          step <= IDLE;
          no_range  <= widths_zero(widths);
          end_clean <= clean_end != '0;
          if (clean_end != '0 || widths_zero(widths)) codes <= {WIRES{SAFE}};
          else codes <= middle;
        end

        default: step <= IDLE;
      endcase
    end
  end

  function automatic logic widths_zero(input logic [WIRES*8-1:0] value);
    widths_zero = 1'b0;
    for (int w = 0; w < WIRES; w++)
      if (value[w*8 +: 8] == 8'd0) widths_zero = 1'b1;
  endfunction

endmodule
