// PHY control, one die

module phy_ctrl #(
  parameter int WIRES      = 16,
  parameter int HOST_LIMIT = 131071
) (
  input  logic                rst_n,
  input  logic                clk125,
  input  logic                clk250,
  input  logic                clk125r,
  input  logic                clk250r,
  input  logic                rx_role,

  // register port on clk125
  input  logic [4:0]          reg_addr,
  input  logic                reg_write,
  input  logic [15:0]         reg_wdata,
  output logic [15:0]         reg_rdata,

  // mission data
  input  logic [WIRES*16-1:0] tx_data,
  output logic [WIRES*16-1:0] rx_data,
  output logic                rx_valid,

  // serialiser and deserialiser bytes
  output logic [WIRES*8-1:0]  tx_beats,
  input  logic [WIRES*8-1:0]  rx_beats,

  // calibration replicas and comparators
  output logic [1:0]          zcal_leg,
  output logic                zcal_swap,
  output logic [6:0]          zcal_code,
  input  logic                zcal_cmp,
  input  logic                trim_cmp,

  // codes
  output logic [6:0]          pu_code,
  output logic [6:0]          pd_code,
  output logic [6:0]          t_code,
  output logic [4:0]          trim_code,
  output logic [WIRES*7-1:0]  vref_code,

  output logic [3:0]          state,
  output logic                sequencer_error,
  output logic                mission
);

  localparam logic [6:0]  SAFE_VREF = 7'd64;
  localparam logic [4:0]  SAFE_TRIM = 5'd16;
  localparam logic [15:0] FRAME_WORD = 16'h00FF;

  logic rst125_n, rst250_n, rst125r_n, rst250r_n;

  logic [2:0]  control;
  logic        zcal_cmp_sync, trim_cmp_sync;
  logic        zcal_start, zcal_done, zcal_stuck, zcal_busy;
  logic [5:0]  zcal_trial, zcal_first;
  logic [6:0]  zcal_result;
  logic [11:0] zcal_runs;
  logic        clock_running;
  logic        own_running, own_seen, own_stopped, own_stopped_sync;
  logic        trim_start, trim_done, trim_stuck, trim_busy, trimmed;
  logic [4:0]  trim_trial;
  logic [5:0]  trim_result;
  logic [4:0]  trim_first_unused;
  logic        trim_swap_unused;
  logic        vref_start, vref_done, vref_no_range, vref_end_clean, vref_narrow, vref_unsteady, vref_repeated;
  logic        vref_busy;
  logic        window_request, window_request_sync, window_acknowledge, window_acknowledge_sync;
  logic [WIRES-1:0]   window_failed;
  logic [WIRES*7-1:0] vref_found;
  logic [WIRES*8-1:0] vref_width;
  logic        frame_enable, frame_enable_sync, mission_sync;
  logic [WIRES-1:0]   slip, locked, locked_sync;
  logic [1:0]  tx_mode;
  logic        cal_done, trained;
  logic [7:0]  error_cause;
  logic [6:0]  pu_set, pd_set, t_set;
  logic [WIRES*16-1:0] prbs_words, tx_words, rx_words;
  logic [WIRES-1:0]    check_errors;

  // Hold each clock's logic in reset for 16 of its own cycles; no divider is ever reset from here
  reset_hold #(.CYCLES(16)) hold125  (.clk(clk125),  .rst_n(rst_n), .rst_out_n(rst125_n));
  reset_hold #(.CYCLES(16)) hold250  (.clk(clk250),  .rst_n(rst_n), .rst_out_n(rst250_n));
  reset_hold #(.CYCLES(16)) hold125r (.clk(clk125r), .rst_n(rst_n), .rst_out_n(rst125r_n));
  reset_hold #(.CYCLES(16)) hold250r (.clk(clk250r), .rst_n(rst_n), .rst_out_n(rst250r_n));

  // Register port
  always_ff @(posedge clk125 or negedge rst125_n) begin
    if (!rst125_n) begin
      control   <= '0;
      reg_rdata <= '0;
    end else begin
      if (reg_write && reg_addr == 5'h00)
        control <= reg_wdata[2:0];
      if (reg_addr[4])
        reg_rdata <= {vref_width[reg_addr[3:0]*8 +: 8], 1'b0, vref_code[reg_addr[3:0]*7 +: 7]};
      else
        case (reg_addr[3:0])
          4'h0:    reg_rdata <= {13'd0, control};
          4'h1:    reg_rdata <= {3'd0, vref_repeated, trimmed, clock_running, rx_role, sequencer_error, mission,
                                 trained, tx_mode == 2'd1, cal_done, state};
          4'h2:    reg_rdata <= {8'd0, error_cause};
          4'h3:    reg_rdata <= {9'd0, pu_code};
          4'h4:    reg_rdata <= {9'd0, pd_code};
          4'h5:    reg_rdata <= {9'd0, t_code};
          4'h6:    reg_rdata <= {11'd0, trim_code};
          4'h7:    reg_rdata <= {2'd0, zcal_runs[11:6], 2'd0, zcal_runs[5:0]};
          default: reg_rdata <= '0;
        endcase
    end
  end

  // Comparator decisions
  sync2 #(.WIDTH(2)) cmp_sync (
    .clk(clk125), .rst_n(rst125_n), .d({zcal_cmp, trim_cmp}), .q({zcal_cmp_sync, trim_cmp_sync}));

  // Forwarded clock seen on clk125
  clock_monitor forwarded (
    .watched(clk125r), .watched_rst_n(rst125r_n), .clk(clk125), .rst_n(rst125_n), .running(clock_running));

  // clk125 seen on the forwarded clock. Logic on a stopped clk125 cannot leave its codes, so the receive clock
  // sets the reference codes safe once clk125 has run and stopped, and holds them there until reset.
  clock_monitor own (
    .watched(clk125), .watched_rst_n(rst125_n), .clk(clk125r), .rst_n(rst125r_n), .running(own_running));

  always_ff @(posedge clk125r or negedge rst125r_n) begin
    if (!rst125r_n) begin
      own_seen    <= 1'b0;
      own_stopped <= 1'b0;
    end else begin
      if (own_running) own_seen <= 1'b1;
      if (own_seen && !own_running) own_stopped <= 1'b1;
    end
  end

  // Sequencer
  bringup_seq #(.HOST_LIMIT(HOST_LIMIT)) sequencer (
    .clk(clk125), .rst_n(rst125_n), .rx_role(rx_role),
    .rx_go(control[0]), .tx_proceed(control[1]), .tx_mission(control[2]),
    .zcal_start(zcal_start), .leg(zcal_leg), .zcal_done(zcal_done), .zcal_stuck(zcal_stuck),
    .zcal_code(zcal_result),
    .clock_running(clock_running), .clock_stopped(own_stopped_sync), .trim_start(trim_start),
    .trim_done(trim_done), .trim_stuck(trim_stuck),
    .vref_start(vref_start), .vref_done(vref_done), .vref_no_range(vref_no_range),
    .vref_end_clean(vref_end_clean), .vref_narrow(vref_narrow), .vref_unsteady(vref_unsteady),
    .frame_enable(frame_enable), .framed(&locked_sync),
    .state(state), .tx_mode(tx_mode), .cal_done(cal_done), .trimmed(trimmed), .trained(trained),
    .mission(mission),
    .error(sequencer_error), .error_cause(error_cause),
    .pu_code(pu_set), .pd_code(pd_set), .t_code(t_set));

  // Impedance calibration, one leg at a time
  zcal_loop #(.BITS(6), .TWICE(1'b1)) zcal (
    .clk(clk125), .rst_n(rst125_n), .start(zcal_start), .cmp(zcal_cmp_sync),
    .trial(zcal_trial), .swap(zcal_swap), .busy(zcal_busy), .done(zcal_done), .stuck(zcal_stuck),
    .code(zcal_result), .first(zcal_first));

  // Keep both runs of the last leg, so that a stuck leg shows which run ended where
  always_ff @(posedge clk125 or negedge rst125_n) begin
    if (!rst125_n)
      zcal_runs <= '0;
    else if (zcal_done)
      zcal_runs <= {6'(zcal_result - {1'b0, zcal_first}), zcal_first};
  end

  assign zcal_code = {zcal_trial, 1'b0};
  assign pu_code   = pu_set;
  assign pd_code   = pd_set;
  assign t_code    = t_set;

  // Clock-receiver trim
  zcal_loop #(.BITS(5), .TWICE(1'b0)) trim (
    .clk(clk125), .rst_n(rst125_n), .start(trim_start), .cmp(trim_cmp_sync),
    .trial(trim_trial), .swap(trim_swap_unused), .busy(trim_busy), .done(trim_done),
    .stuck(trim_stuck), .code(trim_result), .first(trim_first_unused));

  // The error state may arrive mid-search, so it overrides the trial code too
  assign trim_code = sequencer_error ? SAFE_TRIM :
                     trim_busy ? trim_trial :
                     trimmed ? trim_result[4:0] : SAFE_TRIM;

  // Reference search
  vref_search #(.WIRES(WIRES), .SAFE(SAFE_VREF)) search (
    .clk(clk125), .rst_n(rst125_n), .start(vref_start), .acknowledge(window_acknowledge_sync),
    .failed(window_failed), .request(window_request), .busy(vref_busy), .done(vref_done),
    .no_range(vref_no_range), .end_clean(vref_end_clean), .narrow(vref_narrow), .unsteady(vref_unsteady),
    .repeated(vref_repeated), .codes(vref_found), .widths(vref_width));

  assign vref_code = sequencer_error || own_stopped ? {WIRES{SAFE_VREF}} : vref_found;

  // Transmit words
  for (genvar w = 0; w < WIRES; w++) begin : generators
    prbs7_gen #(.SEED(7'((w * 37) % 127 + 1))) generator (
      .clk(clk125), .rst_n(rst125_n), .enable(1'b1), .word(prbs_words[w*16 +: 16]));
  end

  always_ff @(posedge clk125 or negedge rst125_n) begin
    if (!rst125_n) begin
      tx_words <= '0;
    end else begin
      case (tx_mode)
        2'd1:    tx_words <= prbs_words;
        2'd2:    tx_words <= {WIRES{FRAME_WORD}};
        2'd3:    tx_words <= tx_data;
        default: tx_words <= '0;
      endcase
    end
  end

  tx_gearbox #(.WIRES(WIRES)) tx_gear (
    .clk125(clk125), .rst125_n(rst125_n), .words(tx_words),
    .clk250(clk250), .rst250_n(rst250_n), .beats(tx_beats));

  // Receive words
  rx_gearbox #(.WIRES(WIRES)) rx_gear (
    .clk250(clk250r), .rst250_n(rst250r_n), .beats(rx_beats),
    .clk125(clk125r), .rst125_n(rst125r_n), .slip(slip), .words(rx_words));

  for (genvar w = 0; w < WIRES; w++) begin : checkers
    prbs7_chk check (
      .clk(clk125r), .rst_n(rst125r_n), .word(rx_words[w*16 +: 16]), .error(check_errors[w]));
  end

  // Crossings between the sequencer and the receive clock
  sync2 #(.WIDTH(3)) to_receive (
    .clk(clk125r), .rst_n(rst125r_n), .d({window_request, frame_enable, mission}),
    .q({window_request_sync, frame_enable_sync, mission_sync}));

  sync2 #(.WIDTH(WIRES+2)) from_receive (
    .clk(clk125), .rst_n(rst125_n), .d({window_acknowledge, locked, own_stopped}),
    .q({window_acknowledge_sync, locked_sync, own_stopped_sync}));

  error_window #(.WIRES(WIRES)) window (
    .clk(clk125r), .rst_n(rst125r_n), .request(window_request_sync), .errors(check_errors),
    .acknowledge(window_acknowledge), .failed(window_failed));

  word_framer #(.WIRES(WIRES), .PATTERN(FRAME_WORD)) framer (
    .clk(clk125r), .rst_n(rst125r_n), .enable(frame_enable_sync), .words(rx_words),
    .slip(slip), .locked(locked));

  assign rx_data  = rx_words;
  assign rx_valid = mission_sync;

endmodule
