`timescale 1ps / 1ps

module logic_reset_tb;

  logic        refclk = 1'b0;
  logic        rst_n = 1'b1;
  logic        ring = 1'b0;
  logic [3:0]  stage = 4'd0;
  logic [3:1]  stage_copy = 3'd0;
  logic [2:0]  reg_addr = 3'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic        reg_we = 1'b0;
  logic        reg_re = 1'b0;
  wire  [15:0] reg_rdata;
  wire  [5:0]  band;
  wire  [7:0]  trim;
  wire  [8:0]  fcode;
  wire         tune_force, pump_en, lock;
  wire  [7:0]  cycle_count;

  lovsa_ctrl dut (.*);

  // reference and a ring near 7 GHz behind the prescaler
  always #2000 refclk = ~refclk;
  always #71 ring = ~ring;
  always @(posedge ring) stage <= stage + 4'd1;

  // each copy takes the complement of its stage on the rising edge of the stage below
  always @(posedge stage[0]) stage_copy[1] <= ~stage[1];
  always @(posedge stage[1]) stage_copy[2] <= ~stage[2];
  always @(posedge stage[2]) stage_copy[3] <= ~stage[3];

  int unknown = 0;

  // Each output is tested on its own, because Icarus misreads $isunknown of a concatenation.
  task automatic tally(input bit is_unknown, input string name);
    if (is_unknown) begin
      unknown++;
      $display("unknown after reset: %s", name);
    end
  endtask

  initial begin
    bit read_unknown;

    #1000 rst_n = 1'b0;
    #20000 rst_n = 1'b1;
    #200000;

    // read data at every address
    read_unknown = 1'b0;
    for (int address = 0; address < 8; address++) begin
      reg_addr = 3'(address);
      #10;
      if ($isunknown(reg_rdata)) read_unknown = 1'b1;
    end

    tally(read_unknown, "reg_rdata");
    tally($isunknown(band), "band");
    tally($isunknown(trim), "trim");
    tally($isunknown(fcode), "fcode");
    tally($isunknown(tune_force), "tune_force");
    tally($isunknown(pump_en), "pump_en");
    tally($isunknown(lock), "lock");
    tally($isunknown(cycle_count), "cycle_count");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
