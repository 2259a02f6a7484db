// Directed self-checking testbench for pixel_logic
`timescale 1ns / 10ps

module tb_pixel_logic;

  // 50 MHz, the shortest legal waits from a SEL or CFG edge to a CLK rise, and
  // the wait after which a hit goes to the counter that SEL has just started
  localparam real CLOCK_HALF = 10.0;
  localparam real SEL_TO_CLOCK = 6.0;
  localparam real CFG_TO_CLOCK = 2.0;
  localparam real SEL_SETTLE = 4.0;
  localparam real HIT_HIGH = 150.0;
  localparam real HIT_LOW = 100.0;

  logic hit, clk, sel, rst_n, sin, test, cfg;
  wire  sout, test_p, test_n, trim0, trim1, trim2, trim3, trim4;
  wire [4:0] trim = {trim4, trim3, trim2, trim1, trim0};

  pixel_logic dut (.*);

  int passed = 0;
  int failed = 0;
  int unknown_outputs = 0;
  int lost_hits = 0;
  int hit_high_shifts_min = 1000;
  int hit_high_shifts_max = 0;
  int sweep_steps = 0;
  int sweep_corrupted_words = 0;
  int cfg_sweep_steps = 0;
  int cfg_corrupted_words = 0;

  // clock edges seen by each counter
  int a_edges = 0;
  int b_edges = 0;
  always @(posedge dut.a_clock) a_edges++;
  always @(posedge dut.b_clock) b_edges++;

  // LFSR reference
  logic [14:0] state_of_count [0:32766];
  int          count_of_state [0:32767];

  function automatic logic [14:0] next_state(logic [14:0] state);
    return {state[13:0], ~(state[14] ^ state[13])};
  endfunction

  initial begin : build_table
    logic [14:0] state;
    state = '0;
    for (int i = 0; i < 32768; i++) count_of_state[i] = -1;
    for (int count = 0; count < 32767; count++) begin
      state_of_count[count] = state;
      count_of_state[state] = count;
      state = next_state(state);
    end
  end

  function automatic int decode(logic [14:0] word);
    if (^word === 1'bx) return -2;
    return count_of_state[word];
  endfunction

  task automatic check(string name, bit ok);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0.1f ns: %s", $realtime, name);
    end
  endtask

  // stimulus
  task automatic pulse_hit(real high = HIT_HIGH, real low = HIT_LOW);
    hit = 1;
    #(high);
    hit = 0;
    #(low);
  endtask

  task automatic hits(int number, real high = HIT_HIGH, real low = HIT_LOW);
    repeat (number) pulse_hit(high, low);
  endtask

  // Fifteen clocks at 50 MHz. SOUT is taken just before each rising edge and SIN
  // is set just after each falling edge, both most significant bit first.
  task automatic read_word(input logic [14:0] word_in, output logic [14:0] word_out,
                           input real first_low = CLOCK_HALF);
    for (int i = 14; i >= 0; i--) begin
      sin = word_in[i];
      #((i == 14) ? first_low : CLOCK_HALF);
      word_out[i] = sout;
      if (sout !== 1'b0 && sout !== 1'b1) unknown_outputs++;
      clk = 1;
      #(CLOCK_HALF);
      clk = 0;
    end
    sin = 0;
  endtask

  task automatic swap_to(logic value);
    #(CLOCK_HALF);
    sel = value;
    #(SEL_SETTLE);
  endtask

  task automatic reset_all();
    hit = 0;
    clk = 0;
    sin = 0;
    sel = 0;
    rst_n = 0;
    #(20);
    rst_n = 1;
    #(20);
  endtask

  // read the counter that SEL now puts on the chain
  task automatic expect_count(string name, int count, real first_low = CLOCK_HALF);
    logic [14:0] word;
    read_word('0, word, first_low);
    check($sformatf("%s: read %0d (0x%04h), expected %0d", name, decode(word), word, count),
          decode(word) == count);
  endtask

  // HIT offsets from the SEL edge (ns)
  real offsets [11] = '{-5.0, -2.0, -1.0, -0.5, -0.2, 0.0, 0.2, 0.5, 1.0, 2.0, 5.0};

  // cases
  task automatic test_reset();
    bit unknown;
    rst_n = 0;
    #(20);
    unknown = (^{sout, test_p, test_n, trim} === 1'bx);
    unknown_outputs += unknown;
    check($sformatf("outputs known during reset, %b%b%b %b", sout, test_p, test_n, trim), !unknown);
    rst_n = 1;
    #(20);
    unknown = (^{sout, test_p, test_n, trim} === 1'bx);
    unknown_outputs += unknown;
    check($sformatf("outputs known after reset, %b%b%b %b", sout, test_p, test_n, trim), !unknown);
    check($sformatf("trim code 16 after reset, %b", trim), trim === 5'b10000);

    hits(3);
    rst_n = 0;
    #(20);
    rst_n = 1;
    #(20);
    expect_count("reset clears B", 0);
    swap_to(1);
    expect_count("reset clears A", 0);
    swap_to(0);
  endtask

  task automatic test_injection_gates();
    test = 1;
    #(1);
    check("test high", test_p === 1'b1 && test_n === 1'b0);
    test = 0;
    #(1);
    check("test low", test_p === 1'b0 && test_n === 1'b1);
  endtask

  task automatic test_count(int number_a, int number_b);
    reset_all();
    hits(number_a, 20.0, 20.0);
    swap_to(1);
    expect_count($sformatf("A counts %0d", number_a), number_a);
    hits(number_b, 20.0, 20.0);
    swap_to(0);
    expect_count($sformatf("B counts %0d", number_b), number_b);
    swap_to(1);
    expect_count("A cleared by its readout", 0);
    swap_to(0);
  endtask

  task automatic test_count_while_reading();
    logic [14:0] word;
    reset_all();
    hits(7);
    swap_to(1);
    fork
      read_word('0, word);
      hits(3, 40.0, 60.0);
    join
    check($sformatf("A reads 7 while B counts, read %0d", decode(word)), decode(word) == 7);
    swap_to(0);
    expect_count("B counted during readout", 3);
  endtask

  task automatic test_shift_through();
    localparam logic [14:0] FIRST = 15'b101_1001_0110_0011;
    localparam logic [14:0] SECOND = 15'b000_0000_0000_0001;
    logic [14:0] word;
    reset_all();
    hits(5);
    read_word(FIRST, word);
    check("B empty before the word", word == '0);
    read_word(SECOND, word);
    check($sformatf("word through B, read 0x%04h", word), word == FIRST);
    read_word('0, word);
    check($sformatf("second word through B, read 0x%04h", word), word == SECOND);
    swap_to(1);
    expect_count("A kept its count while B shifted", 5);
  endtask

  // HIT held high across the swap, its pulse long over
  task automatic test_swap_hit_high(logic from);
    string direction = from ? "1 to 0" : "0 to 1";
    reset_all();
    swap_to(from);
    hits(4);
    hit = 1;
    #(50);
    swap_to(!from);
    #(50);
    hit = 0;
    #(HIT_LOW);
    expect_count({"swap ", direction, " with HIT high, old counter"}, 5);
    swap_to(from);
    expect_count({"swap ", direction, " with HIT high, new counter"}, 0);
  endtask

  // HIT rises at offset (ns) from the SEL edge
  task automatic test_swap_hit_rising(logic from, real offset);
    string name = $sformatf("swap %0d to %0d, HIT at %+0.1f ns", from, !from, offset);
    logic [14:0] word;
    int old_count, new_count;
    reset_all();
    swap_to(from);
    hits(4);
    #(CLOCK_HALF);
    fork
      begin
        #(100.0 + offset);
        pulse_hit();
      end
      begin
        #(100.0);
        sel = !from;
        read_word('0, word, SEL_TO_CLOCK);
      end
    join
    old_count = decode(word) - 4;
    swap_to(from);
    read_word('0, word);
    new_count = decode(word);

    check({name, $sformatf(": old +%0d, new +%0d", old_count, new_count)},
          old_count >= 0 && new_count >= 0 && old_count + new_count <= 1);
    if (offset <= -1.0)
      check({name, ": counted by the old counter"}, old_count == 1 && new_count == 0);
    if (offset >= SEL_SETTLE)
      check({name, ": counted by the new counter"}, old_count == 0 && new_count == 1);
    if (old_count + new_count == 0) lost_hits++;
  endtask

  // A hit swept across the SEL edge in 20 ps steps. Both counters hold count 1
  // and SIN is low, so a bit clocked in from SIN in place of the feedback gives
  // 0x0002, far from counts 1 and 2. From count 0 it would pass for a lost hit.
  task automatic test_swap_sweep(logic from);
    logic [14:0] stopped_word, started_word;
    int stopped, started;
    for (int step = -15; step <= 15; step++) begin
      real offset;
      string name;
      offset = 0.02 * step;
      name = $sformatf("swap %0d to %0d, HIT at %+0.2f ns", from, !from, offset);

      reset_all();
      sel = !from;
      #(SEL_SETTLE);
      pulse_hit(5.0, 5.0);
      sel = from;
      #(SEL_SETTLE);
      pulse_hit(5.0, 5.0);

      fork
        begin
          #(20.0 + offset);
          pulse_hit();
        end
        begin
          #(20.0);
          sel = !from;
          read_word('0, stopped_word, SEL_TO_CLOCK);
        end
      join
      swap_to(from);
      read_word('0, started_word);

      stopped = decode(stopped_word);
      started = decode(started_word);
      if (stopped != 1 && stopped != 2) sweep_corrupted_words++;
      if (started != 1 && started != 2) sweep_corrupted_words++;
      sweep_steps++;
      check({name, $sformatf(": stopped counter 0x%04h, started counter 0x%04h", stopped_word, started_word)},
            (stopped == 1 || stopped == 2) && (started == 1 || started == 2) && stopped + started <= 3);
    end
  endtask

  // Readout starts while a long hit still holds HIT high. The counter must shift
  // exactly 15 times and end up holding the word shifted in. Edges are counted
  // from SEL_SETTLE on, because with cell delays the clock of a hit just before
  // the SEL edge comes after it.
  task automatic test_readout_during_hit(real offset);
    localparam logic [14:0] PATTERN = 15'b110_0101_0011_1010;
    string name = $sformatf("readout with HIT high from %+0.1f ns", offset);
    logic [14:0] word;
    int edges, other_edges;
    reset_all();
    hits(9);
    #(CLOCK_HALF);
    fork
      begin
        #(100.0 + offset);
        pulse_hit(HIT_HIGH, 0.0);
      end
      begin
        #(100.0);
        sel = 1;
        #(SEL_SETTLE);
        edges = a_edges;
        other_edges = b_edges;
        read_word(PATTERN, word, SEL_TO_CLOCK - SEL_SETTLE);
        edges = a_edges - edges;
        other_edges = b_edges - other_edges;
      end
    join
    #(HIT_LOW);
    if (edges < hit_high_shifts_min) hit_high_shifts_min = edges;
    if (edges > hit_high_shifts_max) hit_high_shifts_max = edges;
    check({name, $sformatf(": %0d shifts", edges)}, edges == 15);
    check({name, $sformatf(": %0d edges on B", other_edges)}, other_edges == 0);
    check({name, $sformatf(": count %0d", decode(word))}, decode(word) == 10);
    swap_to(0);
    #(100);
    swap_to(1);
    read_word('0, word);
    check({name, $sformatf(": A holds 0x%04h", word)}, word == PATTERN);
  endtask

  // Five clocks with CFG high, from CFG_TO_CLOCK after its rising edge. CFG falls
  // CFG_TO_CLOCK before the next clock's rising edge if the caller gives that one.
  task automatic configure(input logic [4:0] code_in, output logic [4:0] code_out);
    #(CLOCK_HALF - CFG_TO_CLOCK);
    cfg = 1;
    for (int i = 4; i >= 0; i--) begin
      sin = code_in[i];
      #((i == 4) ? CFG_TO_CLOCK : CLOCK_HALF);
      code_out[i] = sout;
      clk = 1;
      #(CLOCK_HALF);
      clk = 0;
    end
    sin = 0;
    #(CLOCK_HALF - CFG_TO_CLOCK);
    cfg = 0;
  endtask

  // B holds a word and A counts through a configuration, hits in it not counted
  task automatic test_configuration();
    localparam logic [14:0] PATTERN = 15'b011_0110_1001_1101;
    logic [14:0] word;
    logic [4:0]  code;
    reset_all();
    check($sformatf("trim code 16 after reset, %b", trim), trim === 5'b10000);
    hits(3, 20.0, 20.0);
    read_word(PATTERN, word);
    fork
      begin
        #(15.0);
        hits(2, 20.0, 20.0);
      end
      configure(5'b01101, code);
    join
    check($sformatf("reset code read in configuration, %b", code), code === 5'b10000);
    check($sformatf("code written, %b", trim), trim === 5'b01101);
    read_word('0, word, CFG_TO_CLOCK);
    check($sformatf("B held its word through configuration, read 0x%04h", word), word == PATTERN);
    swap_to(1);
    expect_count("A counted 3, none in configuration", 3);
    configure(5'b00000, code);
    check($sformatf("written code read back, %b", code), code === 5'b01101);
    check($sformatf("code cleared, %b", trim), trim === 5'b00000);
    #(CLOCK_HALF);
  endtask

  // A hit swept across a CFG edge. The counting counter holds count 1, so a bit
  // from SIN in place of the feedback shows as 0x0002. A hit clear of the edge is
  // counted outside configuration and not in it.
  task automatic test_configuration_edge(logic rising, real offset);
    string name = $sformatf("CFG %s, HIT at %+0.2f ns", rising ? "rising" : "falling", offset);
    logic [14:0] word;
    int count;
    reset_all();
    pulse_hit(5.0, 5.0);
    cfg = !rising;
    #(SEL_SETTLE);
    fork
      begin
        #(20.0 + offset);
        pulse_hit(20.0, 20.0);
      end
      begin
        #(20.0);
        cfg = rising;
      end
    join
    #(HIT_LOW);
    cfg = 0;
    swap_to(1);
    read_word('0, word);
    count = decode(word);
    cfg_sweep_steps++;
    if (count != 1 && count != 2) cfg_corrupted_words++;
    check({name, $sformatf(": read 0x%04h", word)}, count == 1 || count == 2);
    if (offset <= -1.0 || offset >= 1.0)
      check({name, $sformatf(": count %0d", count)}, count == 1 + ((offset < 0.0) == rising));
  endtask

  // Inputs are set at time zero, not in their declarations, so that RST_N
  // falls from unknown and the flops see a reset edge.
  initial begin
    {hit, clk, sel, sin, test, cfg} = '0;
    rst_n = 0;
    #(1);
    test_reset();
    test_injection_gates();
    test_count(1, 2);
    test_count(37, 1000);
    test_count(32766, 15);
    test_count_while_reading();
    test_shift_through();
    test_swap_hit_high(0);
    test_swap_hit_high(1);
    for (int from = 0; from < 2; from++)
      foreach (offsets[i]) test_swap_hit_rising(from[0], offsets[i]);
    test_readout_during_hit(-60.0);
    test_readout_during_hit(-1.0);
    test_readout_during_hit(-0.2);
    test_swap_sweep(0);
    test_swap_sweep(1);
    test_configuration();
    for (int rising = 0; rising < 2; rising++) begin
      foreach (offsets[i]) test_configuration_edge(rising[0], offsets[i]);
      for (int step = -15; step <= 15; step++) test_configuration_edge(rising[0], 0.02 * step);
    end

    $display("lost_hits = %0d", lost_hits);
    $display("hit_high_shifts_min = %0d", hit_high_shifts_min);
    $display("hit_high_shifts_max = %0d", hit_high_shifts_max);
    $display("sweep_steps = %0d", sweep_steps);
    $display("sweep_corrupted_words = %0d", sweep_corrupted_words);
    $display("cfg_sweep_steps = %0d", cfg_sweep_steps);
    $display("cfg_corrupted_words = %0d", cfg_corrupted_words);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0 || unknown_outputs != 0) $fatal(1, "pixel_logic testbench failed");
    $finish;
  end

endmodule
