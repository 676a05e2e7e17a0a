module lovsa_lost_sync (
  input  logic clock,
  input  logic reset_n,
  input  logic set,
  output logic lost
);

  // Set acts at once while the clock may be stopped, and release takes two clock edges. Reset and
  // set share one asynchronous load, because the synthesis front end takes one asynchronous control
  // a flip-flop; reset loads 0 and wins over set.
  logic [1:0] chain;
  logic       load;

  assign load = !reset_n || set;

  // reset_n is only the value that the asynchronous load takes
  /* verilator lint_off SYNCASYNCNET */
  always_ff @(posedge clock or posedge load)
    if (load) chain <= {2{reset_n}};
    else      chain <= {chain[0], 1'b0};
  /* verilator lint_on SYNCASYNCNET */

  assign lost = chain[1];

endmodule
