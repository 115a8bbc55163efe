// Reference search, every wire at once

module vref_search #(
  parameter int         WIRES  = 16,
  parameter int         SETTLE = 16,
  parameter logic [6:0] SAFE   = 7'd64,
  // The specification's smallest eye, 80 mV, at the reference's 1.85 mV a code
  parameter int         EYE    = 43,
  // With 2 mV rms of noise at an eye's edge, decisions within 4 codes (7.4 mV) of it can go either way. A run
  // may lose that much at each end, and a clean run shorter than that is noise.
  parameter int         NOISE  = 4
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
  output logic               narrow,
  output logic               unsteady,
  output logic               repeated,
  output logic [WIRES*7-1:0] codes,
  output logic [WIRES*8-1:0] widths
);

  localparam int         WIDTH = EYE - 2 * NOISE;
  localparam logic [7:0] LEAST = 8'(WIDTH);
  localparam logic [7:0] SHORT = 8'(NOISE);

  typedef enum logic [2:0] {IDLE, SWEEP_START, SETTLING, MEASURE, RELEASE, JUDGE, FINISH} step_t;
  typedef enum logic [1:0] {SWEEP, BELOW, ABOVE} pass_t;

  step_t               step;
  pass_t               pass;
  logic                second;
  logic [6:0]          code;
  logic [4:0]          pause;
  logic [WIRES*7-1:0]  run_start;
  logic [WIRES*8-1:0]  run_length;
  logic [WIRES*7-1:0]  best_start;
  logic [WIRES-1:0]    clean_end;
  logic [WIRES-1:0]    counted;
  logic [WIRES-1:0]    split;
  logic [WIRES-1:0]    beyond;
  logic [WIRES*7-1:0]  middle;
  logic [WIRES*7-1:0]  below_code;
  logic [WIRES*7-1:0]  above_code;
  logic [WIRES-1:0]    below_valid;
  logic [WIRES-1:0]    above_valid;
  logic [WIRES*9-1:0]  run_top;
  logic [WIRES-1:0]    empty;
  logic [WIRES-1:0]    thin;

  // Take the middle of the longest error-free run, the lower code on a tie, and the codes NOISE beyond its ends
  always_comb begin
    for (int w = 0; w < WIRES; w++) begin
      middle[w*7 +: 7]     = best_start[w*7 +: 7] + 7'((widths[w*8 +: 8] - 8'd1) >> 1);
      run_top[w*9 +: 9]    = 9'(best_start[w*7 +: 7]) + 9'(widths[w*8 +: 8]) - 9'd1 + 9'(NOISE);
      below_valid[w]       = widths[w*8 +: 8] != 8'd0 && best_start[w*7 +: 7] >= 7'(NOISE);
      above_valid[w]       = widths[w*8 +: 8] != 8'd0 && run_top[w*9 +: 9] <= 9'd127;
      below_code[w*7 +: 7] = below_valid[w] ? best_start[w*7 +: 7] - 7'(NOISE) : middle[w*7 +: 7];
      above_code[w*7 +: 7] = above_valid[w] ? run_top[w*9 +: 7] : middle[w*7 +: 7];
      empty[w]             = widths[w*8 +: 8] == 8'd0;
      thin[w]              = widths[w*8 +: 8] < LEAST;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step       <= IDLE;
      pass       <= SWEEP;
      second     <= 1'b0;
      code       <= '0;
      pause      <= '0;
      request    <= 1'b0;
      busy       <= 1'b0;
      done       <= 1'b0;
      no_range   <= 1'b0;
      end_clean  <= 1'b0;
      narrow     <= 1'b0;
      unsteady   <= 1'b0;
      repeated   <= 1'b0;
      codes      <= {WIRES{SAFE}};
      widths     <= '0;
      run_start  <= '0;
      run_length <= '0;
      best_start <= '0;
      clean_end  <= '0;
      counted    <= '0;
      split      <= '0;
      beyond     <= '0;
    end else begin
      done <= 1'b0;
      case (step)
        IDLE: if (start) begin
          busy      <= 1'b1;
          no_range  <= 1'b0;
          end_clean <= 1'b0;
          narrow    <= 1'b0;
          unsteady  <= 1'b0;
          repeated  <= 1'b0;
          second    <= 1'b0;
          step      <= SWEEP_START;
        end

        // Sweep from code 0 with every run forgotten
        SWEEP_START: begin
          pass       <= SWEEP;
          code       <= '0;
          codes      <= '0;
          widths     <= '0;
          run_length <= '0;
          best_start <= '0;
          clean_end  <= '0;
          counted    <= '0;
          split      <= '0;
          beyond     <= '0;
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
            if (pass != SWEEP) begin
              if (!failed[w] && (pass == BELOW ? below_valid[w] : above_valid[w]))
                beyond[w] <= 1'b1;
            end else if (failed[w]) begin
              run_length[w*8 +: 8] <= '0;
            end else begin
              if (run_length[w*8 +: 8] == 8'd0)
                run_start[w*7 +: 7] <= code;
              run_length[w*8 +: 8] <= run_length[w*8 +: 8] + 8'd1;
              if (run_length[w*8 +: 8] + 8'd1 > widths[w*8 +: 8]) begin
                widths[w*8 +: 8]     <= run_length[w*8 +: 8] + 8'd1;
                best_start[w*7 +: 7] <= run_length[w*8 +: 8] == 8'd0 ? code : run_start[w*7 +: 7];
              end
              if (run_length[w*8 +: 8] + 8'd1 == SHORT) begin
                counted[w] <= 1'b1;
                if (counted[w]) split[w] <= 1'b1;
              end
              if (code == 7'd127)
                clean_end[w] <= 1'b1;
            end
          end
          step <= RELEASE;
        end

        // After the sweep, measure each wire NOISE codes below its run, then NOISE codes above it, where the
        // range holds such a code on some wire
        RELEASE: if (!acknowledge) begin
          pause <= 5'(SETTLE);
          step  <= SETTLING;
          if (pass == SWEEP && code != 7'd127) begin
            code  <= code + 7'd1;
            codes <= {WIRES{code + 7'd1}};
          end else if (pass == SWEEP && clean_end != '0) begin
            step <= FINISH;
          end else if (pass == SWEEP && below_valid != '0) begin
            pass  <= BELOW;
            codes <= below_code;
          end else if (pass != ABOVE && above_valid != '0) begin
            pass  <= ABOVE;
            codes <= above_code;
          end else begin
            step <= JUDGE;
          end
        end

        // Sweep once more after a narrow run, a second run or a clean code beyond the run's ends
        JUDGE: if (!second && (thin != '0 || split != '0 || beyond != '0)) begin
          second   <= 1'b1;
          repeated <= 1'b1;
          step     <= SWEEP_START;
        end else begin
          step <= FINISH;
        end

        // An error-free top code is an error, never an edge. Code 0 is ground, the lowest level that a zero
        // can take, so an error-free code 0 stands for the lower edge, within the width test like any run.
        FINISH: begin
          busy      <= 1'b0;
          done      <= 1'b1;
          step      <= IDLE;
          no_range  <= empty != '0;
          end_clean <= clean_end != '0;
          narrow    <= thin != '0;
          unsteady  <= split != '0 || beyond != '0;
          if (clean_end != '0 || thin != '0 || split != '0 || beyond != '0) codes <= {WIRES{SAFE}};
          else codes <= middle;
        end

        default: step <= IDLE;
      endcase
    end
  end

endmodule
