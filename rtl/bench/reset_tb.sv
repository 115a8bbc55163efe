// Reset test: no unknown output

`timescale 1ns/1ps

module reset_tb;

  localparam int WIRES = 16;

  logic                rst_n = 1'b1;
  logic                clk125 = 1'b0, clk250 = 1'b0, clk125r = 1'b0, clk250r = 1'b0;
  logic                running = 1'b0;
  logic [15:0]         rdata;
  logic [WIRES*16-1:0] rx_data;
  logic                rx_valid, zcal_swap, error, mission;
  logic [WIRES*8-1:0]  tx_beats;
  logic [1:0]          leg;
  logic [6:0]          replica, pu, pd, t;
  logic [4:0]          trim;
  logic [WIRES*7-1:0]  vref;
  logic [3:0]          state;
  logic [4:0]          addr = 5'h01;

  phy_ctrl dut (
    .rst_n(rst_n), .clk125(clk125), .clk250(clk250), .clk125r(clk125r), .clk250r(clk250r),
    .rx_role(1'b1), .reg_addr(addr), .reg_write(1'b0), .reg_wdata(16'h0000), .reg_rdata(rdata),
    .tx_data({WIRES{16'h0000}}), .rx_data(rx_data), .rx_valid(rx_valid), .tx_beats(tx_beats),
    .rx_beats({WIRES{8'h00}}), .zcal_leg(leg), .zcal_swap(zcal_swap), .zcal_code(replica),
    .zcal_cmp(1'b0), .trim_cmp(1'b0), .pu_code(pu), .pd_code(pd), .t_code(t), .trim_code(trim),
    .vref_code(vref), .state(state), .sequencer_error(error), .mission(mission));

  // Clocks run only once the test lets them
  always #2 if (running) clk250 = ~clk250;
  always @(posedge clk250) clk125 <= #0.2 ~clk125;
  always #2.3 if (running) clk250r = ~clk250r;
  always @(posedge clk250r) clk125r <= #0.2 ~clk125r;

  // Count output bits that are X or Z
  function automatic int unknown_bits();
    logic [WIRES*16+WIRES*8+WIRES*7+16+2+1+7*4+5+4+3-1:0] outputs;
    int count;
    outputs = {rdata, rx_data, rx_valid, tx_beats, leg, zcal_swap, replica, pu, pd, t, trim, vref, state,
               error, mission};
    count = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    return count;
  endfunction

  int during, after, total;

  initial begin
    // Assert reset with every clock stopped
    #5 rst_n = 1'b0;
    #20;
    during = unknown_bits();
    $display("progress: %0d unknown output bits in reset with the clocks stopped", during);

    // Start the clocks, release, and run past the 16-cycle hold
    running = 1'b1;
    #200 rst_n = 1'b1;
    #2000;
    after = unknown_bits();
    $display("progress: %0d unknown output bits 2 us after release", after);
    total = during + after;
    $display("reset_checked_bits = %0d", 2 * (WIRES*16+WIRES*8+WIRES*7+16+2+1+7*4+5+4+3));
    $display("reset_unknown_outputs = %0d", total);
    $finish;
  end

endmodule
