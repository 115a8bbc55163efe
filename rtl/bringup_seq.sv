// Bring-up sequencer

module bringup_seq #(
  parameter int CAL_LIMIT   = 1023,
  parameter int TRIM_LIMIT  = 511,
  parameter int VREF_LIMIT  = 16383,
  parameter int HOST_LIMIT  = 131071
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       rx_role,

  // register port
  input  logic       rx_go,
  input  logic       tx_proceed,
  input  logic       tx_mission,

  // impedance loop
  output logic       zcal_start,
  output logic [1:0] leg,
  input  logic       zcal_done,
  input  logic       zcal_stuck,
  input  logic [6:0] zcal_code,

  // forwarded clock and clock-receiver trim loop
  input  logic       clock_running,
  input  logic       clock_stopped,
  output logic       trim_start,
  input  logic       trim_done,
  input  logic       trim_stuck,

  // reference search
  output logic       vref_start,
  input  logic       vref_done,
  input  logic       vref_no_range,
  input  logic       vref_end_clean,
  input  logic       vref_narrow,
  input  logic       vref_unsteady,

  // framing
  output logic       frame_enable,
  input  logic       framed,

  output logic [3:0] state,
  output logic [1:0] tx_mode,
  output logic       cal_done,
  output logic       trimmed,
  output logic       trained,
  output logic       mission,
  output logic       error,
  output logic [7:0] error_cause,
  output logic [6:0] pu_code,
  output logic [6:0] pd_code,
  output logic [6:0] t_code
);

  localparam logic [3:0] START     = 4'd0;
  localparam logic [3:0] CAL_PU    = 4'd1;
  localparam logic [3:0] CAL_PD    = 4'd2;
  localparam logic [3:0] CAL_T     = 4'd3;
  localparam logic [3:0] TRIM      = 4'd4;
  localparam logic [3:0] TX_PRBS   = 4'd5;
  localparam logic [3:0] TX_FRAME  = 4'd6;
  localparam logic [3:0] RX_WAIT   = 4'd7;
  localparam logic [3:0] RX_VREF   = 4'd8;
  localparam logic [3:0] RX_FRAME  = 4'd9;
  localparam logic [3:0] MISSION   = 4'd10;
  localparam logic [3:0] RX_CLOCK  = 4'd11;
  localparam logic [3:0] FAULT     = 4'd15;

  localparam logic [3:0] CAUSE_TIMEOUT   = 4'd1;
  localparam logic [3:0] CAUSE_STUCK     = 4'd2;
  localparam logic [3:0] CAUSE_NO_RANGE  = 4'd3;
  localparam logic [3:0] CAUSE_END_CLEAN = 4'd4;
  localparam logic [3:0] CAUSE_CLOCK     = 4'd5;
  localparam logic [3:0] CAUSE_NARROW    = 4'd6;
  localparam logic [3:0] CAUSE_UNSTEADY  = 4'd7;
  localparam logic [3:0] CAUSE_STOPPED   = 4'd8;

  localparam logic [1:0] SEND_IDLE    = 2'd0;
  localparam logic [1:0] SEND_PRBS    = 2'd1;
  localparam logic [1:0] SEND_FRAME   = 2'd2;
  localparam logic [1:0] SEND_MISSION = 2'd3;

  localparam logic [6:0] SAFE = 7'd64;

  logic [16:0] timer;
  logic [16:0] limit;
  logic        clock_lost;

  // Pick the time-out of each state
  always_comb begin
    case (state)
      CAL_PU, CAL_PD, CAL_T: limit = 17'(CAL_LIMIT);
      TRIM:                  limit = 17'(TRIM_LIMIT);
      RX_VREF:               limit = 17'(VREF_LIMIT);
      START:                 limit = 17'(CAL_LIMIT);
      default:               limit = 17'(HOST_LIMIT);
    endcase
  end

  // The receive die needs the forwarded clock from its trim onwards
  assign clock_lost = rx_role && !clock_running &&
                      (state == TRIM || state == RX_WAIT || state == RX_VREF || state == RX_FRAME ||
                       state == MISSION);

  assign error = state == FAULT;
  assign leg   = state == CAL_PD ? 2'd1 : state == CAL_T ? 2'd2 : 2'd0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= START;
      timer        <= '0;
      zcal_start   <= 1'b0;
      trim_start   <= 1'b0;
      vref_start   <= 1'b0;
      frame_enable <= 1'b0;
      tx_mode      <= SEND_IDLE;
      cal_done     <= 1'b0;
      trimmed      <= 1'b0;
      trained      <= 1'b0;
      mission      <= 1'b0;
      error_cause  <= '0;
      pu_code      <= SAFE;
      pd_code      <= SAFE;
      t_code       <= SAFE;
    end else begin
      zcal_start <= 1'b0;
      trim_start <= 1'b0;
      vref_start <= 1'b0;
      timer      <= timer + 17'd1;

      // Leave for the error state on any time-out; mission and the error state wait for nothing
      if (state != MISSION && state != FAULT && timer == limit) begin
        error_cause <= {state, CAUSE_TIMEOUT};
        state       <= FAULT;
      end else if (clock_lost) begin
        error_cause <= {state, CAUSE_CLOCK};
        state       <= FAULT;

      // The receive clock saw this clock stop, and the reference codes went safe then
      end else if (clock_stopped && state != FAULT) begin
        error_cause <= {state, CAUSE_STOPPED};
        state       <= FAULT;
      end else begin
        case (state)
          START: begin
            zcal_start <= 1'b1;
            timer      <= '0;
            state      <= CAL_PU;
          end

          // Calibrate each leg against the off-die resistor
          CAL_PU, CAL_PD, CAL_T: if (zcal_done) begin
            if (zcal_stuck) begin
              error_cause <= {state, CAUSE_STUCK};
              state       <= FAULT;
            end else begin
              timer <= '0;
              if (state == CAL_PU) begin
                pu_code    <= zcal_code;
                zcal_start <= 1'b1;
                state      <= CAL_PD;
              end else if (state == CAL_PD) begin
                pd_code    <= zcal_code;
                zcal_start <= 1'b1;
                state      <= CAL_T;
              end else begin
                t_code   <= zcal_code;
                cal_done <= 1'b1;
                if (rx_role) begin
                  state <= RX_CLOCK;
                end else begin
                  tx_mode <= SEND_PRBS;
                  state   <= TX_PRBS;
                end
              end
            end
          end

          // Receiver: trim only once the forwarded clock runs
          RX_CLOCK: if (clock_running) begin
            timer      <= '0;
            trim_start <= 1'b1;
            state      <= TRIM;
          end

          // Trim the clock receiver's duty cycle
          TRIM: if (trim_done) begin
            timer <= '0;
            if (trim_stuck) begin
              error_cause <= {state, CAUSE_STUCK};
              state       <= FAULT;
            end else begin
              trimmed <= 1'b1;
              state   <= RX_WAIT;
            end
          end

          // Transmitter: hold PRBS7 until the host has seen the receiver trained
          TX_PRBS: if (tx_proceed) begin
            timer   <= '0;
            tx_mode <= SEND_FRAME;
            state   <= TX_FRAME;
          end

          TX_FRAME: if (tx_mission) begin
            tx_mode <= SEND_MISSION;
            mission <= 1'b1;
            state   <= MISSION;
          end

          // Receiver: search the reference once the host has seen PRBS7 sent
          RX_WAIT: if (rx_go) begin
            timer      <= '0;
            vref_start <= 1'b1;
            state      <= RX_VREF;
          end

          RX_VREF: if (vref_done) begin
            timer <= '0;
            if (vref_no_range) begin
              error_cause <= {state, CAUSE_NO_RANGE};
              state       <= FAULT;
            end else if (vref_end_clean) begin
              error_cause <= {state, CAUSE_END_CLEAN};
              state       <= FAULT;
            end else if (vref_narrow) begin
              error_cause <= {state, CAUSE_NARROW};
              state       <= FAULT;
            end else if (vref_unsteady) begin
              error_cause <= {state, CAUSE_UNSTEADY};
              state       <= FAULT;
            end else begin
              trained      <= 1'b1;
              frame_enable <= 1'b1;
              state        <= RX_FRAME;
            end
          end

          RX_FRAME: if (framed) begin
            mission <= 1'b1;
            state   <= MISSION;
          end

          default: ;
        endcase
      end

      // Fall back to safe codes and a quiet transmitter in the error state
      if (state == FAULT) begin
        pu_code      <= SAFE;
        pd_code      <= SAFE;
        t_code       <= SAFE;
        tx_mode      <= SEND_IDLE;
        frame_enable <= 1'b0;
        mission      <= 1'b0;
      end
    end
  end

endmodule
