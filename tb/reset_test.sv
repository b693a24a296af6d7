`timescale 1ns / 1ps

module reset_test;

  logic       clk_div;
  logic       rst_n;
  logic       reg_we;
  logic [1:0] reg_addr;
  logic [7:0] reg_wdata;
  logic [7:0] reg_rdata;
  logic [7:0] smp;
  logic       slow, vfast, vslow;
  logic [1:0] band;
  logic       start_req, arm, lock;
  logic [7:0] icode;
  logic [1:0] err;
  logic       detector_lock;
  logic [1:0] lockcnt;

  int unknowns = 0;
  int checks = 0;
  int seed = 7;

  hilat_logic dut (.*);

  // the detector alone, as it runs inside the transistor loop
  lock_detect detector (
      .clk_div(clk_div),
      .rst_n  (rst_n),
      .smp    (smp),
      .vfast  (vfast),
      .vslow  (vslow),
      .lockcnt(lockcnt),
      .lock   (detector_lock)
  );

  task automatic count_unknowns(input string where);
    logic [30:0] outputs;
    int found;
    outputs = {band, start_req, arm, icode, lock, err, reg_rdata, detector_lock};
    found = 0;
    for (int k = 0; k < $bits(outputs); k++) if ($isunknown(outputs[k])) found++;
    if (found != 0) $display("# %0d unknown output bits %s: %b", found, where, outputs);
    unknowns += found;
    checks++;
  endtask

  task automatic randomise_inputs;
    reg_we    = 1'($urandom(seed));
    reg_addr  = 2'($urandom);
    reg_wdata = 8'($urandom);
    smp       = 8'($urandom);
    slow      = 1'($urandom);
    vfast     = 1'($urandom);
    vslow     = 1'($urandom);
    lockcnt   = 2'($urandom);
  endtask

  initial begin
    // EVERY INPUT UNKNOWN, CLOCK INCLUDED
    rst_n = 1'b0;
    {clk_div, reg_we, reg_addr, reg_wdata, smp, slow, vfast, vslow, lockcnt} = 'x;
    #10;
    count_unknowns("in reset with unknown inputs");

    // CLOCK RUNNING, INPUTS UNKNOWN THEN RANDOM
    clk_div = 1'b0;
    repeat (4) begin
      #2 clk_div = 1'b1;
      #2 clk_div = 1'b0;
    end
    count_unknowns("in reset with a running clock");
    repeat (16) begin
      randomise_inputs();
      #2 clk_div = 1'b1;
      #2 clk_div = 1'b0;
      count_unknowns("in reset with random inputs");
    end

    // RELEASE WITH KNOWN INPUTS
    {reg_we, reg_addr, reg_wdata} = '0;
    smp     = 8'h20;
    slow    = 1'b1;
    vfast   = 1'b0;
    vslow   = 1'b0;
    lockcnt = 2'd0;
    #1 rst_n = 1'b1;
    count_unknowns("at release");
    repeat (8) begin
      #1 clk_div = 1'b1;
      #2 clk_div = 1'b0;
      #1 count_unknowns("after release");
    end

    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
