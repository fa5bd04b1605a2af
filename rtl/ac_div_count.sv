// Free-running Gray count of DIV rising edges, for the band search
module ac_div_count #(
  parameter int WIDTH = 8
) (
  input  logic             div,
  input  logic             rst_n,
  output logic [WIDTH-1:0] gray
);

  logic [1:0]       reset_sync;
  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] count_next;

  // reset released on DIV
  /* verilator lint_off SYNCASYNCNET */
  always_ff @(posedge div or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  /* verilator lint_on SYNCASYNCNET */

  assign count_next = count + 1'b1;

  // The Gray output is a register, so the REFB domain sees exactly one bit move per DIV edge.
  always_ff @(posedge div or negedge reset_sync[1])
    if (!reset_sync[1]) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count_next;
      gray  <= count_next ^ (count_next >> 1);
    end

endmodule
