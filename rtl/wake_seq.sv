// Holds the doubler until eight ring cycles have followed EN and RUN.
module wake_seq (
    input  logic clk,
    input  logic en,
    input  logic run,
    output logic rdy
);

  logic       reset_n;
  logic [2:0] count;

  // Asynchronous clear whenever the macro is disabled or the source has collapsed
  assign reset_n = en & run;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      count <= 3'd0;
      rdy   <= 1'b0;
    end else if (!rdy) begin
      count <= count + 3'd1;
      if (count == 3'd7) rdy <= 1'b1;
    end
  end

endmodule
