`timescale 1ns / 10ps

// Two 15-bit LFSR counters take turns: while SEL is low, A counts HIT and B shifts
// from SIN to SOUT on CLK, and SEL high swaps them. Each HIT rising edge makes a short
// pulse (HIT and not HIT delayed), and each counter clock is the OR of two latch clock
// gates, one on the hit pulse and one on CLK. A counter changes between counting and
// shifting only while its hit gate is closed, so a hit near a SEL edge is counted or
// lost but never clocks in a wrong bit. While CFG is high both counters hold and CLK
// shifts SIN through the 5-bit trim register instead, whose code drives the trim DAC.
module pixel_logic (
  input  logic hit,
  input  logic clk,
  input  logic sel,
  input  logic rst_n,
  input  logic sin,
  input  logic test,
  input  logic cfg,
  output logic sout,
  output logic test_p,
  output logic test_n,
  output logic trim0,
  output logic trim1,
  output logic trim2,
  output logic trim3,
  output logic trim4
);

  // hit edge to pulse
  // Five delay cells set the pulse width (1.5 ns at ff, 2.3 ns at ss). They carry
  // keep so that no synthesis step takes them for buffers and folds the pulse to zero.
  (* keep *) logic [5:0] hit_delayed;
  (* keep *) logic       hit_late_n;
  (* keep *) logic       hit_pulse;

  assign hit_delayed[0] = hit;

  for (genvar i = 0; i < 5; i++) begin : delay
    (* keep *) sg13g2_dlygate4sd3_1 stage (.X(hit_delayed[i+1]), .A(hit_delayed[i]));
  end

  (* keep *) sg13g2_inv_1 hit_late_inverter (.Y(hit_late_n), .A(hit_delayed[5]));
  (* keep *) sg13g2_and2_1 hit_edge (.X(hit_pulse), .A(hit), .B(hit_late_n));

  // settled select
  // sel_high and sel_low are SEL once it has held for seven delay cells, which
  // outlast the five of the hit pulse at every corner. A counter that stops counting
  // closes its hit gate on the SEL edge and turns to shifting only after any hit
  // pulse that got through has ended. A counter that starts counting turns to
  // counting on the edge and opens its hit gate after the delay, so a hit in between
  // is lost.
  (* keep *) logic [7:0] sel_delayed;
  (* keep *) logic       sel_high;
  (* keep *) logic       sel_low;

  assign sel_delayed[0] = sel;

  for (genvar i = 0; i < 7; i++) begin : select_delay
    (* keep *) sg13g2_dlygate4sd3_1 stage (.X(sel_delayed[i+1]), .A(sel_delayed[i]));
  end

  (* keep *) sg13g2_and2_1 select_high (.X(sel_high), .A(sel), .B(sel_delayed[7]));
  (* keep *) sg13g2_nor2_1 select_low  (.Y(sel_low),  .A(sel), .B(sel_delayed[7]));

  // configuration mode
  // CFG may change only while CLK is low, and at least 2 ns before the next rising
  // CLK edge, so that the gate latches and SOUT have settled by then. CFG reaches the
  // clocks only through the latches of the clock gates, so its edge never cuts or
  // makes a clock pulse. It leaves the counters' mode alone, so a hit at a CFG edge
  // is counted or lost and nothing else.
  (* keep *) logic cfg_n;
  (* keep *) logic a_count_enable, a_shift_enable;
  (* keep *) logic b_count_enable, b_shift_enable;

  (* keep *) sg13g2_inv_1  cfg_inverter (.Y(cfg_n), .A(cfg));
  (* keep *) sg13g2_and2_1 a_count_and  (.X(a_count_enable), .A(sel_low),  .B(cfg_n));
  (* keep *) sg13g2_and2_1 a_shift_and  (.X(a_shift_enable), .A(sel_high), .B(cfg_n));
  (* keep *) sg13g2_and2_1 b_count_and  (.X(b_count_enable), .A(sel_high), .B(cfg_n));
  (* keep *) sg13g2_and2_1 b_shift_and  (.X(b_shift_enable), .A(sel_low),  .B(cfg_n));

  // clock gates
  // Each counter's shift gate follows its mode, so CLK never clocks a counter that is
  // set to count. CLK must stay low from a SEL edge until the mode has changed.
  (* keep *) logic a_count_clock, a_shift_clock, a_clock;
  (* keep *) logic b_count_clock, b_shift_clock, b_clock;
  (* keep *) logic trim_clock;

  (* keep *) sg13g2_lgcp_1 a_count_gate (.GCLK(a_count_clock), .CLK(hit_pulse), .GATE(a_count_enable));
  (* keep *) sg13g2_lgcp_1 a_shift_gate (.GCLK(a_shift_clock), .CLK(clk),       .GATE(a_shift_enable));
  (* keep *) sg13g2_or2_1  a_clock_or   (.X(a_clock), .A(a_count_clock), .B(a_shift_clock));

  (* keep *) sg13g2_lgcp_1 b_count_gate (.GCLK(b_count_clock), .CLK(hit_pulse), .GATE(b_count_enable));
  (* keep *) sg13g2_lgcp_1 b_shift_gate (.GCLK(b_shift_clock), .CLK(clk),       .GATE(b_shift_enable));
  (* keep *) sg13g2_or2_1  b_clock_or   (.X(b_clock), .A(b_count_clock), .B(b_shift_clock));

  (* keep *) sg13g2_lgcp_1 trim_gate    (.GCLK(trim_clock), .CLK(clk), .GATE(cfg));

  // counters
  logic [14:0] a_state, b_state;

  lfsr_counter counter_a (
    .clock(a_clock), .reset_n(rst_n), .shift(sel_high), .serial_in(sin), .state(a_state)
  );

  lfsr_counter counter_b (
    .clock(b_clock), .reset_n(rst_n), .shift(sel_low), .serial_in(sin), .state(b_state)
  );

  // trim register
  // Reset sets code 16, the middle of the DAC, so a pixel that was never written sits
  // untrimmed. The code shifts in most significant bit first, as the counter words do.
  logic [4:0] trim_code;

  always_ff @(posedge trim_clock or negedge rst_n)
    if (!rst_n) trim_code <= 5'b10000;
    else        trim_code <= {trim_code[3:0], sin};

  assign {trim4, trim3, trim2, trim1, trim0} = trim_code;

  // serial out, most significant bit first
  (* keep *) logic counter_out;

  (* keep *) sg13g2_mux2_1 sout_select (.X(counter_out), .A0(b_state[14]), .A1(a_state[14]), .S(sel));
  (* keep *) sg13g2_mux2_1 sout_config (.X(sout), .A0(counter_out), .A1(trim_code[4]), .S(cfg));

  // injection switch gates
  (* keep *) sg13g2_buf_1 test_buffer   (.X(test_p), .A(test));
  (* keep *) sg13g2_inv_1 test_inverter (.Y(test_n), .A(test));

endmodule
