// Reset test for pixel_logic: every output known and at its reset value
`timescale 1ns / 10ps

module tb_reset;

  localparam real CLOCK_HALF = 10.0;

  logic hit, clk, sel, rst_n, sin, test, cfg;
  wire  sout, test_p, test_n, trim0, trim1, trim2, trim3, trim4;

  pixel_logic dut (.*);

  int unknown_outputs = 0;
  int failures = 0;
  int checks = 0;

  wire [7:0] outputs = {sout, test_p, test_n, trim4, trim3, trim2, trim1, trim0};

  // Every unknown output bit counts once at each check. Values are checked only
  // once all are known.
  task automatic check(string name, logic expected_sout);
    int unknown;
    unknown = 0;
    for (int i = 0; i < 8; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
    unknown_outputs += unknown;
    checks++;
    if (unknown != 0)
      $display("FAIL at %0.1f ns: %s, %0d outputs unknown (%b)", $realtime, name, unknown, outputs);
    else if ({trim4, trim3, trim2, trim1, trim0} !== 5'b10000 || test_p !== test || test_n !== !test
             || sout !== expected_sout) begin
      failures++;
      $display("FAIL at %0.1f ns: %s, outputs %b", $realtime, name, outputs);
    end
  endtask

  task automatic clock_cycle(logic bit_in);
    sin = bit_in;
    #(CLOCK_HALF);
    clk = 1;
    #(CLOCK_HALF);
    clk = 0;
  endtask

  // SOUT in every mode: counters at 0, trim register at 10000
  task automatic check_modes(string name);
    for (int mode = 0; mode < 8; mode++) begin
      #(CLOCK_HALF);
      {sel, cfg, test} = mode[2:0];
      #(CLOCK_HALF);
      check($sformatf("%s, SEL %0d CFG %0d TEST %0d", name, sel, cfg, test), cfg);
    end
    {sel, cfg, test} = '0;
    #(CLOCK_HALF);
  endtask

  // the reset state read on the chain
  task automatic check_read(string name);
    logic [14:0] word;
    logic [4:0]  code;
    for (int counter = 0; counter < 2; counter++) begin
      #(CLOCK_HALF);
      sel = counter[0];
      #(CLOCK_HALF);
      for (int i = 14; i >= 0; i--) begin
        word[i] = sout;
        clock_cycle(1'b0);
      end
      if (word !== '0) begin
        failures++;
        $display("FAIL at %0.1f ns: %s, counter %s reads %h", $realtime, name, counter ? "A" : "B", word);
      end
    end
    #(CLOCK_HALF);
    cfg = 1;
    #(CLOCK_HALF);
    for (int i = 4; i >= 0; i--) begin
      code[i] = sout;
      clock_cycle(1'b1);
    end
    if (code !== 5'b10000) begin
      failures++;
      $display("FAIL at %0.1f ns: %s, trim register reads %b", $realtime, name, code);
    end
    #(CLOCK_HALF);
    {sel, cfg} = '0;
    #(CLOCK_HALF);
  endtask

  // some of everything: a code, hits in both counters, a part-shifted word
  task automatic disturb();
    cfg = 1;
    #(CLOCK_HALF);
    for (int i = 0; i < 5; i++) clock_cycle(i[0]);
    cfg = 0;
    for (int i = 0; i < 5; i++) begin
      hit = 1;
      #(20);
      hit = 0;
      #(20);
    end
    sel = 1;
    #(CLOCK_HALF);
    for (int i = 0; i < 7; i++) clock_cycle(1'b1);
    for (int i = 0; i < 3; i++) begin
      hit = 1;
      #(20);
      hit = 0;
      #(20);
    end
  endtask

  // Inputs are set at time zero, so that RST_N falls from unknown.
  initial begin
    {hit, clk, sel, sin, test, cfg} = '0;
    rst_n = 0;
    #(20);
    check("power-up, RST_N low", 1'b0);
    rst_n = 1;
    #(20);
    check("power-up, after reset", 1'b0);
    check_modes("power-up");
    check_read("power-up");

    // reset with CLK low and HIT low
    disturb();
    #(CLOCK_HALF);
    rst_n = 0;
    #(20);
    check("reset with CLK low", 1'b0);
    sel = 0;
    rst_n = 1;
    #(20);
    check_modes("after reset with CLK low");
    check_read("after reset with CLK low");

    // reset in configuration, CLK and HIT high
    disturb();
    cfg = 1;
    #(CLOCK_HALF);
    clk = 1;
    hit = 1;
    #(2);
    rst_n = 0;
    #(20);
    check("reset with CLK and HIT high", 1'b1);
    clk = 0;
    hit = 0;
    #(CLOCK_HALF);
    {sel, cfg} = '0;
    #(CLOCK_HALF);
    rst_n = 1;
    #(20);
    check_modes("after reset with CLK and HIT high");
    check_read("after reset with CLK and HIT high");

    if (checks < 28) begin
      failures++;
      $display("FAIL: only %0d checks", checks);
    end
    $display("reset_checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
