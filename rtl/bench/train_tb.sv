// Training bench around the model tables

`timescale 1ns/1ps

module train_tb;

  localparam int WIRES = 16;

  // Sequencer states that the bench times
  localparam int TRIM = 4, TX_PRBS = 5, RX_WAIT = 7, RX_VREF = 8, RX_FRAME = 9, RX_CLOCK = 11;

  // Options
  string tables, trace_name;
  int    zcal_only, all_zero, stop_clk125, stagger_ns, late_die, rx_phase, stall_b_ns, stall_b_length_ns;
  int    stuck_leg, stuck_level, stuck_swap, eye_shift;
  real   forward_start_ns, forward_stop_ns, forward_stop_length_ns;
  real   stop_tx_ns, stop_tx_length_ns, burst_ns, burst_length_ns;
  int    wire_shift [0:15];
  int    trace_fd;

  // Tables
  logic         zcal_table [0:2][0:127];
  logic         trim_table [0:31];
  logic [127:0] eye_mask   [0:127];
  int           period_index [0:127];

  // Clocks and resets
  logic ck500 = 1'b0;
  logic ck500b = 1'b0;
  logic rst_a_n = 1'b1;
  logic rst_b_n = 1'b1;
  logic clk250_a = 1'b0, clk125_a = 1'b0, clk250_b = 1'b0, clk125_b = 1'b0;
  logic clk250r_a = 1'b0, clk125r_a = 1'b0, clk250r_b = 1'b0, clk125r_b = 1'b0;
  logic stall_a = 1'b0, stall_b = 1'b0, burst_on = 1'b0;

  // Die ports
  logic [4:0]          addr_a, addr_b;
  logic                write_a, write_b;
  logic [15:0]         wdata_a, wdata_b, rdata_a, rdata_b;
  logic [WIRES*16-1:0] tx_data_a, tx_data_b, rx_data_a, rx_data_b;
  logic                rx_valid_a, rx_valid_b;
  logic [WIRES*8-1:0]  tx_beats_a, tx_beats_b, rx_beats_a, rx_beats_b;
  logic [1:0]          leg_a, leg_b;
  logic                swap_a, swap_b, cmp_a, cmp_b, trim_cmp_a, trim_cmp_b;
  logic [6:0]          replica_a, replica_b;
  logic [6:0]          pu_a, pd_a, t_a, pu_b, pd_b, t_b;
  logic [4:0]          trim_a, trim_b;
  logic [WIRES*7-1:0]  vref_a, vref_b;
  logic [3:0]          state_a, state_b;
  logic                error_a, error_b, mission_a, mission_b;

  // Dies: A transmits, B receives
  phy_ctrl die_a (
    .rst_n(rst_a_n), .clk125(clk125_a), .clk250(clk250_a), .clk125r(clk125r_a), .clk250r(clk250r_a),
    .rx_role(1'b0), .reg_addr(addr_a), .reg_write(write_a), .reg_wdata(wdata_a), .reg_rdata(rdata_a),
    .tx_data(tx_data_a), .rx_data(rx_data_a), .rx_valid(rx_valid_a), .tx_beats(tx_beats_a),
    .rx_beats(rx_beats_a), .zcal_leg(leg_a), .zcal_swap(swap_a), .zcal_code(replica_a),
    .zcal_cmp(cmp_a), .trim_cmp(trim_cmp_a), .pu_code(pu_a), .pd_code(pd_a), .t_code(t_a),
    .trim_code(trim_a), .vref_code(vref_a), .state(state_a), .sequencer_error(error_a),
    .mission(mission_a));

  phy_ctrl die_b (
    .rst_n(rst_b_n), .clk125(clk125_b), .clk250(clk250_b), .clk125r(clk125r_b), .clk250r(clk250r_b),
    .rx_role(1'b1), .reg_addr(addr_b), .reg_write(write_b), .reg_wdata(wdata_b), .reg_rdata(rdata_b),
    .tx_data(tx_data_b), .rx_data(rx_data_b), .rx_valid(rx_valid_b), .tx_beats(tx_beats_b),
    .rx_beats(rx_beats_b), .zcal_leg(leg_b), .zcal_swap(swap_b), .zcal_code(replica_b),
    .zcal_cmp(cmp_b), .trim_cmp(trim_cmp_b), .pu_code(pu_b), .pd_code(pd_b), .t_code(t_b),
    .trim_code(trim_b), .vref_code(vref_b), .state(state_b), .sequencer_error(error_b),
    .mission(mission_b));

  // 500 MHz from the 1 GHz clock of each die
  always #1 ck500 = ~ck500;

  // B's own oscillator runs ppm_b slower than A's (faster when negative), starting a quarter period behind.
  // Each edge is placed from the start, so the rounding of the delays to 1 ps never adds up.
  real ppm_b;
  initial begin
    real half_period, next_edge;
    longint edges;
    if (!$value$plusargs("ppm_b=%f", ppm_b)) ppm_b = 200.0;
    half_period = 1.0 + ppm_b * 1.0e-6;
    edges = 0;
    #0.5;
    forever begin
      ck500b = ~ck500b;
      edges++;
      next_edge = 0.5 + half_period * edges;
      #(next_edge - $realtime);
    end
  end

  // Transmit dividers, reset only by each die's external reset; a stop holds A's clk125 still
  always @(posedge ck500 or negedge rst_a_n)
    if (!rst_a_n) clk250_a <= 1'b0; else clk250_a <= #0.2 ~clk250_a;
  always @(posedge clk250_a or negedge rst_a_n)
    if (!rst_a_n) clk125_a <= 1'b0; else if (!stall_a) clk125_a <= #0.2 ~clk125_a;

  // A stall holds B's clk125 still while its divider keeps its reset released
  always @(posedge ck500b or negedge rst_b_n)
    if (!rst_b_n) clk250_b <= 1'b0; else clk250_b <= #0.2 ~clk250_b;
  always @(posedge clk250_b or negedge rst_b_n)
    if (!rst_b_n) clk125_b <= 1'b0; else if (!stall_b) clk125_b <= #0.2 ~clk125_b;

  // Forward A's clock to B only, from power-up unless told otherwise; gate it while the clock is low
  logic forward_on = 1'b0;
  always @(negedge ck500)
    forward_on <= $realtime >= forward_start_ns &&
                  !($realtime >= forward_stop_ns && $realtime < forward_stop_ns + forward_stop_length_ns);

  // Receive dividers of B on the forwarded clock, 1.1 ns of flight; A has no receive clock
  logic forward_to_b = 1'b0;
  always @(ck500) forward_to_b <= #1.1 ck500 & forward_on;
  logic phase_high;
  always @(posedge forward_to_b or negedge rst_b_n)
    if (!rst_b_n) clk250r_b <= 1'b0; else clk250r_b <= #0.2 ~clk250r_b;
  always @(posedge clk250r_b or negedge rst_b_n)
    if (!rst_b_n) clk125r_b <= phase_high; else clk125r_b <= #0.2 ~clk125r_b;

  // Comparators from the tables; B's raw output may be held at one level
  logic cmp_table_b, cmp_held_b;
  assign cmp_a       = zcal_table[leg_a == 2'd3 ? 0 : leg_a][{swap_a, replica_a[6:1]}];
  assign cmp_table_b = zcal_table[leg_b == 2'd3 ? 0 : leg_b][{swap_b, replica_b[6:1]}];
  assign cmp_held_b  = stuck_leg >= 0 && stuck_leg < 3 && int'(leg_b) == stuck_leg &&
                       (stuck_swap == 2 || int'(swap_b) == stuck_swap);
  assign cmp_b       = cmp_held_b ? stuck_level[0] : cmp_table_b;
  assign trim_cmp_a  = 1'b0;
  assign trim_cmp_b  = stuck_leg == 3 ? stuck_level[0] : trim_table[trim_b];

  // Channel A to B: sent bits, flipped where the mask of B's reference code says so
  logic [6:0]  sent_history [0:WIRES-1];
  logic [15:0] line [0:WIRES-1];
  int          bit_offset;

  always @(negedge clk250_a) begin
    for (int w = 0; w < WIRES; w++) begin
      for (int i = 0; i < 8; i++) begin
        logic sent, received;
        logic [6:0] code;
        sent     = tx_beats_a[w*8 + i];
        code     = shifted_code(vref_b[w*7 +: 7], wire_shift[w]);
        received = sent;
        if (sent_history[w] != 7'd0 && eye_mask[code][period_index[sent_history[w]]])
          received = ~sent;
        if (all_zero != 0 || burst_on)
          received = 1'b0;
        sent_history[w] = {sent_history[w][5:0], sent};
        line[w]         = {received, line[w][15:1]};
      end
    end
  end

  // Move a wire's eye by whole codes, holding the end rows beyond the range
  function automatic logic [6:0] shifted_code(input logic [6:0] code, input int shift);
    int moved;
    moved = int'(code) - shift;
    if (moved < 0) moved = 0;
    if (moved > 127) moved = 127;
    return 7'(moved);
  endfunction

  always @(posedge clk250r_b)
    for (int w = 0; w < WIRES; w++)
      rx_beats_b[w*8 +: 8] <= line[w][bit_offset +: 8];

  assign rx_beats_a = '0;
  assign tx_data_b  = '0;

  // Mission words, invertible in the word count
  localparam logic [15:0] STEP = 16'h9E37;
  logic [15:0] sent_count = 16'd0;
  always @(posedge clk125_a) begin
    sent_count <= sent_count + 16'd1;
    for (int w = 0; w < WIRES; w++)
      tx_data_a[w*16 +: 16] <= sent_count * STEP + 16'(w) * 16'h3C5B;
  end

  // Table reading
  function automatic int read_bits(string name, int count, int leg);
    int fd, value, lines, status;
    string text;
    fd = $fopen(name, "r");
    if (fd == 0) begin
      $display("table error: missing %s", name);
      return 0;
    end
    lines = 0;
    while (!$feof(fd)) begin
      status = $fgets(text, fd);
      if (status == 0 || text.len() == 0 || text == "\n") continue;
      if (text.len() >= 2 && text.substr(0, 1) == "//") continue;
      if ($sscanf(text, "%h", value) != 1 || value < 0 || value > 1 || lines >= count) begin
        $display("table error: garbled %s line %0d", name, lines + 1);
        $fclose(fd);
        return 0;
      end
      if (leg < 3) zcal_table[leg][lines] = value[0];
      else trim_table[lines] = value[0];
      lines++;
    end
    $fclose(fd);
    if (lines != count) begin
      $display("table error: %s has %0d lines, not %0d", name, lines, count);
      return 0;
    end
    return 1;
  endfunction

  function automatic int read_mask(string name);
    int fd, lines, status, digits;
    logic [127:0] value;
    string text;
    fd = $fopen(name, "r");
    if (fd == 0) begin
      $display("table error: missing %s", name);
      return 0;
    end
    lines = 0;
    while (!$feof(fd)) begin
      status = $fgets(text, fd);
      if (status == 0 || text.len() == 0 || text == "\n") continue;
      if (text.len() >= 2 && text.substr(0, 1) == "//") continue;
      digits = 0;
      for (int i = 0; i < text.len(); i++) begin
        byte c;
        c = text[i];
        if ((c >= "0" && c <= "9") || (c >= "a" && c <= "f") || (c >= "A" && c <= "F")) digits++;
        else if (c != "\n" && c != "\r" && c != " ") digits = 999;
      end
      if (digits != 32 || $sscanf(text, "%h", value) != 1 || value[127] || lines >= 128) begin
        $display("table error: garbled %s line %0d", name, lines + 1);
        $fclose(fd);
        return 0;
      end
      eye_mask[lines] = value;
      lines++;
    end
    $fclose(fd);
    if (lines != 128) begin
      $display("table error: %s has %0d lines, not 128", name, lines);
      return 0;
    end
    return 1;
  endfunction

  // Map each PRBS7 state to its place in the period, seed 0x7F first
  task automatic index_period();
    logic [6:0] state;
    state = 7'h7F;
    for (int k = 0; k < 128; k++) period_index[k] = 0;
    for (int k = 0; k < 127; k++) begin
      period_index[state] = k;
      state = {state[5:0], state[6] ^ state[5]};
    end
  endtask

  // Register port of each die; writes are held long enough to land and are idempotent
  task automatic host_read(input int die, input logic [4:0] address, output logic [15:0] value);
    if (die == 0) addr_a = address; else addr_b = address;
    #40;
    value = die == 0 ? rdata_a : rdata_b;
  endtask

  task automatic host_write(input int die, input logic [4:0] address, input logic [15:0] value);
    if (die == 0) begin
      addr_a = address; wdata_a = value; write_a = 1'b1; #40; write_a = 1'b0;
    end else begin
      addr_b = address; wdata_b = value; write_b = 1'b1; #40; write_b = 1'b0;
    end
  endtask

  // Poll a status bit every microsecond; give up on an error or after limit_us
  int host_timeout = 0;
  task automatic wait_status(input int die, input int bit_index, input int limit_us, output int ok);
    logic [15:0] status_a, status_b;
    ok = 0;
    for (int t = 0; t < limit_us; t++) begin
      host_read(0, 5'h01, status_a);
      host_read(1, 5'h01, status_b);
      if (status_a[8] || status_b[8]) return;
      if ((die == 0 ? status_a[bit_index] : status_b[bit_index]) == 1'b1) begin
        ok = 1;
        return;
      end
      #920;
    end
    host_timeout = 1;
  endtask

  // Trace of the receiving die; a leg's column shows its replica code while it is searched
  logic [6:0] trace_pu, trace_pd, trace_t;
  assign trace_pu = (state_b == 4'd1) ? replica_b : pu_b;
  assign trace_pd = (state_b == 4'd2) ? replica_b : pd_b;
  assign trace_t  = (state_b == 4'd3) ? replica_b : t_b;
  logic [40:0] traced = '1;
  always @(posedge clk125_b) begin
    if (trace_fd != 0 && die_b.rst125_n && {state_b, trace_pu, trace_pd, trace_t, vref_b[6:0], trim_b, 4'd0} != traced) begin
      traced <= {state_b, trace_pu, trace_pd, trace_t, vref_b[6:0], trim_b, 4'd0};
      $fwrite(trace_fd, "%.3f,%0d,%0d,%0d,%0d,%0d,%0d\n", $realtime / 1000.0, state_b, trace_pu,
              trace_pd, trace_t, vref_b[6:0], trim_b);
    end
  end

  // Mission check: every wire's word decodes to one count that steps by one
  int mission_checked = 0, mission_bad = 0;
  logic [15:0] expected_count;
  task automatic check_mission(input int words);
    logic [15:0] count, first;
    for (int n = 0; n < words; n++) begin
      @(posedge clk125r_b);
      #0.1;
      for (int w = 0; w < WIRES; w++) begin
        count = (rx_data_b[w*16 +: 16] - 16'(w) * 16'h3C5B) * 16'h7787;
        if (w == 0) first = count;
        if (count != first || (n > 0 && count != expected_count)) mission_bad++;
      end
      expected_count = first + 16'd1;
      mission_checked++;
    end
  endtask

  // Entry time of each state, and what A's receive side did
  real release_a_ns, release_b_ns, cal_done_ns, mission_ns, proceed_ns;
  real entered_a [0:15];
  real entered_b [0:15];
  int  trim_starts_a = 0, receive_edges_a = 0;
  always @(posedge die_b.cal_done) cal_done_ns = $realtime;
  always @(posedge die_a.trim_start) trim_starts_a++;
  always @(posedge clk125r_a or posedge clk250r_a) receive_edges_a++;

  // Look 1 ns after each edge, once the new state has settled, and date the entry to the edge
  logic [3:0] seen_a = 4'd0, seen_b = 4'd0;
  always @(posedge clk125_a) begin
    #1;
    if (state_a != seen_a) entered_a[state_a] = $realtime - 1.0;
    seen_a = state_a;
  end
  always @(posedge clk125_b) begin
    #1;
    if (state_b != seen_b) entered_b[state_b] = $realtime - 1.0;
    seen_b = state_b;
  end

  initial begin
    int ok, failed_tables;
    logic [15:0] value;
    real release_ns;

    if (!$value$plusargs("tables=%s", tables)) tables = ".";
    zcal_only   = $test$plusargs("zcal_only") ? 1 : 0;
    all_zero    = $test$plusargs("all_zero") ? 1 : 0;
    stop_clk125 = $test$plusargs("stop_clk125") ? 1 : 0;
    if (!$value$plusargs("stagger_us=%d", stagger_ns)) stagger_ns = 0;
    stagger_ns = stagger_ns * 1000;
    if (!$value$plusargs("late=%d", late_die)) late_die = 1;
    if (!$value$plusargs("rx_phase=%d", rx_phase)) rx_phase = 0;
    if (!$value$plusargs("stall_b_us=%d", stall_b_ns)) stall_b_ns = 0;
    stall_b_ns = stall_b_ns * 1000;
    if (!$value$plusargs("stall_b_len_us=%d", stall_b_length_ns)) stall_b_length_ns = 0;
    stall_b_length_ns = stall_b_length_ns * 1000;
    if (!$value$plusargs("stop_tx_us=%f", stop_tx_ns)) stop_tx_ns = -1.0;
    if (!$value$plusargs("stop_tx_len_us=%f", stop_tx_length_ns)) stop_tx_length_ns = 10.0;
    if (!$value$plusargs("burst_us=%f", burst_ns)) burst_ns = -1.0;
    if (!$value$plusargs("burst_len_us=%f", burst_length_ns)) burst_length_ns = 10.0;
    stop_tx_ns        = stop_tx_ns * 1000.0;
    stop_tx_length_ns = stop_tx_length_ns * 1000.0;
    burst_ns          = burst_ns * 1000.0;
    burst_length_ns   = burst_length_ns * 1000.0;
    if (!$value$plusargs("eye_shift=%d", eye_shift)) eye_shift = 0;
    if (!$value$plusargs("fwd_start_us=%f", forward_start_ns)) forward_start_ns = 0.0;
    if (!$value$plusargs("fwd_stop_us=%f", forward_stop_ns)) forward_stop_ns = 0.0;
    if (!$value$plusargs("fwd_stop_len_us=%f", forward_stop_length_ns)) forward_stop_length_ns = 0.0;
    forward_start_ns       = forward_start_ns * 1000.0;
    forward_stop_ns        = forward_stop_ns * 1000.0;
    forward_stop_length_ns = forward_stop_length_ns * 1000.0;
    if (!$value$plusargs("stuck_leg=%d", stuck_leg)) stuck_leg = -1;
    if (!$value$plusargs("stuck_level=%d", stuck_level)) stuck_level = 0;
    if (!$value$plusargs("stuck_swap=%d", stuck_swap)) stuck_swap = 2;
    if (stuck_leg < -1 || stuck_leg > 3 || stuck_level < 0 || stuck_level > 1 || stuck_swap < 0 ||
        stuck_swap > 2 || (stuck_leg == 3 && stuck_swap != 2))
      $fatal(2, "option error: +stuck_leg=0..3 +stuck_level=0|1 +stuck_swap=0..2, and the trim has no swap");
    for (int w = 0; w < WIRES; w++)
      wire_shift[w] = eye_shift + ($test$plusargs("wire_spread") ? (w % 5) * 3 - 6 : 0);
    for (int s = 0; s < 16; s++) begin
      entered_a[s] = -1.0;
      entered_b[s] = -1.0;
    end
    proceed_ns = -1.0;
    bit_offset = 8 - rx_phase % 8;
    phase_high = rx_phase >= 8;
    trace_fd = 0;
    if ($value$plusargs("trace=%s", trace_name)) begin
      trace_fd = $fopen(trace_name, "w");
      $fwrite(trace_fd, "time_us,state,pu_code,pd_code,t_code,vref_code,trim_code\n");
    end

    addr_a = '0; addr_b = '0; write_a = 1'b0; write_b = 1'b0; wdata_a = '0; wdata_b = '0;
    for (int w = 0; w < WIRES; w++) begin
      sent_history[w] = '0;
      line[w] = '0;
    end
    index_period();

    // Read the tables
    failed_tables = 0;
    if (read_bits({tables, "/zcal_pu.hex"}, 128, 0) == 0) failed_tables++;
    if (read_bits({tables, "/zcal_pd.hex"}, 128, 1) == 0) failed_tables++;
    if (read_bits({tables, "/zcal_t.hex"}, 128, 2) == 0) failed_tables++;
    if (zcal_only == 0) begin
      if (read_bits({tables, "/cktrim.hex"}, 32, 3) == 0) failed_tables++;
      if (read_mask({tables, "/vref_mask.hex"}) == 0) failed_tables++;
    end else begin
      for (int i = 0; i < 32; i++) trim_table[i] = 1'b0;
      for (int i = 0; i < 128; i++) eye_mask[i] = '0;
    end
    if (failed_tables != 0) begin
      $fatal(2, "tables: %0d unreadable", failed_tables);
    end

    // Assert both resets at power-up, then release them, the late die stagger_ns after the other
    #1;
    rst_a_n = 1'b0;
    rst_b_n = 1'b0;
    clk125r_b = phase_high;
    #49;
    if (stop_clk125 != 0) begin
      // A's external reset returns during calibration and stays, which stops A's dividers
      rst_a_n = 1'b1; rst_b_n = 1'b1;
      release_a_ns = $realtime; release_b_ns = $realtime;
      fork
        begin
          #3000;
          rst_a_n = 1'b0;
          $display("progress: A's reset held from %.1f us, its clk125 stops", $realtime / 1000.0);
        end
      join_none
    end else if (late_die == 0) begin
      rst_b_n = 1'b1; release_b_ns = $realtime;
      #(stagger_ns);
      rst_a_n = 1'b1; release_a_ns = $realtime;
    end else begin
      rst_a_n = 1'b1; release_a_ns = $realtime;
      #(stagger_ns);
      rst_b_n = 1'b1; release_b_ns = $realtime;
    end
    release_ns = release_a_ns > release_b_ns ? release_a_ns : release_b_ns;
    $display("progress: resets released, A at %.1f us, B at %.1f us", release_a_ns / 1000.0,
             release_b_ns / 1000.0);

    if (stall_b_ns != 0) begin
      fork
        begin
          #(stall_b_ns);
          stall_b = 1'b1;
          $display("progress: B's clk125 stopped at %.1f us", $realtime / 1000.0);
          if (stall_b_length_ns != 0) begin
            #(stall_b_length_ns);
            stall_b = 1'b0;
            $display("progress: B's clk125 runs again at %.1f us", $realtime / 1000.0);
          end
        end
      join_none
    end

    // Stop A's clk125, or hold the received bits at zero, for a while from a time into B's reference search
    if (stop_tx_ns >= 0.0) begin
      fork
        begin
          wait (state_b == 4'(RX_VREF));
          #(stop_tx_ns);
          stall_a = 1'b1;
          $display("progress: A's clk125 stopped at %.2f us", $realtime / 1000.0);
          #(stop_tx_length_ns);
          stall_a = 1'b0;
          $display("progress: A's clk125 runs again at %.2f us", $realtime / 1000.0);
        end
      join_none
    end
    if (burst_ns >= 0.0) begin
      fork
        begin
          wait (state_b == 4'(RX_VREF));
          #(burst_ns);
          burst_on = 1'b1;
          $display("progress: received bits held at zero from %.2f us", $realtime / 1000.0);
          #(burst_length_ns);
          burst_on = 1'b0;
          $display("progress: received bits free again at %.2f us", $realtime / 1000.0);
        end
      join_none
    end

    if (zcal_only != 0) begin
      wait_status(1, 4, 200, ok);
      report_codes(1);
      $display("cal_time_us = %.3f", (cal_done_ns - release_b_ns) / 1000.0);
      $display("sequencer_error = %0d", error_b);
      finish_run(ok == 0 || error_b);
    end

    // Transmitter sends PRBS7 and the receiver has trimmed, so the receiver may search
    wait_status(0, 5, 1500, ok);
    if (ok) begin
      $display("progress: A sends PRBS7 at %.1f us", $realtime / 1000.0);
      wait_status(1, 11, 1500, ok);
    end
    if (ok) begin
      $display("progress: B trimmed at %.1f us", $realtime / 1000.0);
      host_write(1, 5'h00, 16'h0001);
      wait_status(1, 6, 1500, ok);
    end

    // Receiver trained, so the transmitter may frame
    if (ok) begin
      $display("progress: B trained at %.1f us", $realtime / 1000.0);
      proceed_ns = $realtime;
      host_write(0, 5'h00, 16'h0002);
      wait_status(1, 7, 200, ok);
    end

    // Receiver framed, so the transmitter may send mission words
    if (ok) begin
      $display("progress: B framed at %.1f us", $realtime / 1000.0);
      host_write(0, 5'h00, 16'h0006);
      wait_status(0, 7, 200, ok);
    end
    if (ok) begin
      mission_ns = $realtime;
      #200;
      check_mission(64);
      $display("progress: mission words checked");
    end

    report_codes(1);
    if (release_a_ns >= 0.0 && cal_done_ns > 0.0)
      $display("cal_time_us = %.3f", (cal_done_ns - release_b_ns) / 1000.0);
    if (ok) $display("train_time_us = %.3f", (mission_ns - release_ns) / 1000.0);
    report_times();
    report_die(0);
    report_die(1);
    $display("mission_words_checked = %0d", mission_checked);
    $display("mission_words_bad = %0d", mission_bad);
    $display("frame_offset = %0d", die_b.rx_gear.offset[3:0]);
    $display("host_timeout = %0d", host_timeout);
    $display("end_time_us = %.3f", $realtime / 1000.0);
    $display("sequencer_error = %0d", error_a | error_b);
    finish_run(ok == 0 || error_a || error_b || mission_bad != 0);
  end

  task automatic report_codes(input int die);
    $display("pu_code = %0d", pu_b);
    $display("pd_code = %0d", pd_b);
    $display("t_code = %0d", t_b);
    if (zcal_only == 0) begin
      $display("vref_code = %0d", vref_b[6:0]);
      $display("trim_code = %0d", trim_b);
      for (int w = 0; w < WIRES; w++)
        $display("vref_code_w%0d = %0d", w, vref_b[w*7 +: 7]);
      $display("vref_width_w0 = %0d", die_b.vref_width[7:0]);
    end
  endtask

  // Bring-up times of B from its release, the wait for the host left out, and A's time to PRBS7
  task automatic report_times();
    real zcal, check, trim, host, vref;
    if (entered_a[TX_PRBS] > 0.0)
      $display("tx_prbs_time_us = %.3f", (entered_a[TX_PRBS] - release_a_ns) / 1000.0);
    if (entered_b[RX_CLOCK] > 0.0) begin
      zcal = entered_b[RX_CLOCK] - release_b_ns;
      $display("zcal_time_us = %.3f", zcal / 1000.0);
    end
    if (entered_b[TRIM] > 0.0) begin
      check = entered_b[TRIM] - entered_b[RX_CLOCK];
      $display("clock_check_time_us = %.3f", check / 1000.0);
    end
    if (entered_b[RX_WAIT] > 0.0) begin
      trim = entered_b[RX_WAIT] - entered_b[TRIM];
      $display("trim_time_us = %.3f", trim / 1000.0);
      $display("rx_ready_time_us = %.3f", (entered_b[RX_WAIT] - release_b_ns) / 1000.0);
    end
    if (entered_b[RX_FRAME] > 0.0) begin
      host = entered_b[RX_VREF] - entered_b[RX_WAIT];
      vref = entered_b[RX_FRAME] - entered_b[RX_VREF];
      $display("host_wait_time_us = %.3f", host / 1000.0);
      $display("vref_time_us = %.3f", vref / 1000.0);
      $display("rx_bringup_time_us = %.3f", (entered_b[RX_FRAME] - release_b_ns - host) / 1000.0);
    end
    if (proceed_ns > 0.0 && entered_b[RX_FRAME] > 0.0)
      $display("host_proceed_time_us = %.3f", (proceed_ns - entered_b[RX_FRAME]) / 1000.0);
    $display("host_limit_cycles = %0d", die_b.sequencer.HOST_LIMIT);
    $display("oscillator_b_ppm = %g", ppm_b);
    $display("die_a_trim_starts = %0d", trim_starts_a);
    $display("die_a_receive_clock_edges = %0d", receive_edges_a);
  endtask

  task automatic report_die(input int die);
    logic [15:0] status, cause, runs;
    string name;
    name = die == 0 ? "a" : "b";
    host_read(die, 5'h01, status);
    host_read(die, 5'h02, cause);
    host_read(die, 5'h07, runs);
    $display("die_%s_state = %0d", name, die == 0 ? state_a : state_b);
    $display("die_%s_error = %0d", name, die == 0 ? error_a : error_b);
    $display("die_%s_error_state = %0d", name, cause[7:4]);
    $display("die_%s_error_cause = %0d", name, cause[3:0]);
    $display("die_%s_clock_running = %0d", name, status[10]);
    $display("die_%s_trimmed = %0d", name, status[11]);
    $display("die_%s_search_repeated = %0d", name, status[12]);
    $display("die_%s_zcal_run0 = %0d", name, runs[5:0]);
    $display("die_%s_zcal_run1 = %0d", name, runs[13:8]);
    $display("die_%s_pu_code = %0d", name, die == 0 ? pu_a : pu_b);
    $display("die_%s_pd_code = %0d", name, die == 0 ? pd_a : pd_b);
    $display("die_%s_t_code = %0d", name, die == 0 ? t_a : t_b);
    $display("die_%s_trim_code = %0d", name, die == 0 ? trim_a : trim_b);
    $display("die_%s_vref_code = %0d", name, die == 0 ? vref_a[6:0] : vref_b[6:0]);
    $display("die_%s_tx_beats_nonzero = %0d", name, (die == 0 ? tx_beats_a : tx_beats_b) != '0);
  endtask

  task automatic finish_run(input logic failed);
    if (trace_fd != 0) $fclose(trace_fd);
    if (failed) $fatal(1, "training did not reach mission");
    $finish;
  endtask

endmodule
