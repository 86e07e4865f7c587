// Reset synchroniser: asserted at once, released on the second clock edge
module kakrx_reset_sync (
  input  logic clock,
  input  logic reset_n,
  output logic synced_n
);

  logic first_n;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) {synced_n, first_n} <= 2'b00;
    else {synced_n, first_n} <= {first_n, 1'b1};

endmodule
