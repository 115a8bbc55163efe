// PRBS7 checker, 16 bits a cycle

module prbs7_chk (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] word,
  output logic        error
);

  logic [6:0]  history;
  logic [22:0] stream;
  logic        broken;
  logic        zero_run;

  // Line up the last seven bits and the new word, oldest first
  always_comb begin
    for (int i = 0; i < 7; i++)
      stream[i] = history[6-i];
    stream[22:7] = word;
  end

  // Check each bit against bits k-7 and k-6
  always_comb begin
    broken = 1'b0;
    for (int j = 0; j < 16; j++)
      broken = broken | (stream[j+7] ^ stream[j] ^ stream[j+1]);
  end

  // Seven zeros obey the recurrence but are the lock-up state, so they count as an error
  always_comb begin
    zero_run = 1'b0;
    for (int j = 0; j < 17; j++)
      zero_run = zero_run | (stream[j +: 7] == 7'd0);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= '0;
      error   <= 1'b0;
    end else begin
      for (int i = 0; i < 7; i++)
        history[6-i] <= word[9+i];
      error <= broken | zero_run;
    end
  end

endmodule
