// Reference model of pixel_logic at the pins, for inputs that keep the timing rules
`timescale 1ns / 10ps

module pixel_logic_reference (
  input  logic       hit,
  input  logic       clk,
  input  logic       sel,
  input  logic       rst_n,
  input  logic       sin,
  input  logic       test,
  input  logic       cfg,
  output logic       sout,
  output logic       test_p,
  output logic       test_n,
  output logic [4:0] trim
);

  logic [14:0] counter_a;
  logic [14:0] counter_b;
  logic [4:0]  code;

  function automatic logic [14:0] counted(logic [14:0] state);
    return {state[13:0], ~(state[14] ^ state[13])};
  endfunction

  function automatic logic [14:0] shifted(logic [14:0] state, logic bit_in);
    return {state[13:0], bit_in};
  endfunction

  // Nonblocking updates, so that a chain of models shifts like flops.
  // reset
  always @(negedge rst_n) begin
    counter_a <= '0;
    counter_b <= '0;
    code <= 5'b10000;
  end

  // a hit counts in the counter that SEL gives it, never in configuration
  always @(posedge hit)
    if (rst_n === 1'b1 && cfg === 1'b0) begin
      if (sel) counter_b <= counted(counter_b);
      else     counter_a <= counted(counter_a);
    end

  // CLK shifts the trim register in configuration, else the counter on the chain
  always @(posedge clk)
    if (rst_n === 1'b1) begin
      if (cfg)      code <= {code[3:0], sin};
      else if (sel) counter_a <= shifted(counter_a, sin);
      else          counter_b <= shifted(counter_b, sin);
    end

  assign sout = cfg ? code[4] : (sel ? counter_a[14] : counter_b[14]);
  assign test_p = test;
  assign test_n = ~test;
  assign trim = code;

endmodule
