// Clock monitor, one clock seen from another

module clock_monitor #(
  parameter int CHANGES = 32,
  parameter int GAP     = 12
) (
  input  logic watched,
  input  logic watched_rst_n,
  input  logic clk,
  input  logic rst_n,
  output logic running
);

  logic [2:0] count;
  logic       marker, last;
  logic [3:0] gap;
  logic [5:0] changes;

  // Count on the watched clock; a stopped clock freezes the count
  always_ff @(posedge watched or negedge watched_rst_n) begin
    if (!watched_rst_n)
      count <= '0;
    else
      count <= count + 3'd1;
  end

  sync2 #(.WIDTH(1)) crossing (.clk(clk), .rst_n(rst_n), .d(count[2]), .q(marker));

  // Bit 2 changes every 4 cycles, one more or less where the two plesiochronous clocks slip in the
  // synchroniser. A gap of 12 cycles keeps a watched clock of up to twice the period running and still
  // calls a stop within 15 cycles.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last    <= 1'b0;
      gap     <= '0;
      changes <= '0;
      running <= 1'b0;
    end else begin
      last <= marker;
      if (marker != last) begin
        gap <= '0;
        if (changes == 6'(CHANGES - 1))
          running <= 1'b1;
        else
          changes <= changes + 6'd1;
      end else if (gap == 4'(GAP - 1)) begin
        changes <= '0;
        running <= 1'b0;
      end else begin
        gap <= gap + 4'd1;
      end
    end
  end

endmodule
