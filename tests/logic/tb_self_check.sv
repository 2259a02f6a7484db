// Self-checking testbench: a chain of pixel_logic against the reference model
`timescale 1ns / 10ps

module tb_self_check;

  localparam int PIXELS = 2;
  localparam int SEED = 5;
  localparam int OPERATIONS = 4000;
  localparam int LEAST_WORDS = 1500;

  // timing rules
  // A hit may rise no closer to a SEL, CFG or RST_N edge than the guards. Closer
  // hits are counted or lost, which the directed test covers.
  localparam real CLOCK_HIGH = 10.0;
  localparam real CLOCK_LOW = 10.0;
  localparam real SEL_TO_CLOCK = 6.0;
  localparam real CFG_TO_CLOCK = 2.0;
  localparam real RESET_TO_CLOCK = 6.0;
  localparam real CLOCK_TO_CONTROL = 1.0;
  localparam real GUARD_BEFORE = 3.0;
  localparam real GUARD_AFTER = 5.0;
  localparam real HIT_LEAST = 5.0;
  localparam real SAMPLE_LEAD = 1.0;

  logic clk, sel, rst_n, sin, test, cfg;
  logic [PIXELS-1:0] hit;
  logic [PIXELS:0]   chain;
  logic [PIXELS:0]   model_chain;
  logic [4:0]        trim [PIXELS];
  logic [4:0]        model_trim [PIXELS];
  logic [PIXELS-1:0] test_p, test_n, model_test_p, model_test_n;

  assign chain[0] = sin;
  assign model_chain[0] = sin;

  for (genvar p = 0; p < PIXELS; p++) begin : pixel
    pixel_logic dut (
      .hit(hit[p]), .clk, .sel, .rst_n, .sin(chain[p]), .test, .cfg,
      .sout(chain[p+1]), .test_p(test_p[p]), .test_n(test_n[p]),
      .trim0(trim[p][0]), .trim1(trim[p][1]), .trim2(trim[p][2]), .trim3(trim[p][3]), .trim4(trim[p][4])
    );

    pixel_logic_reference model (
      .hit(hit[p]), .clk, .sel, .rst_n, .sin(model_chain[p]), .test, .cfg,
      .sout(model_chain[p+1]), .test_p(model_test_p[p]), .test_n(model_test_n[p]), .trim(model_trim[p])
    );
  end

  int seed = SEED;
  int failures = 0;
  int words = 0;
  int bits_compared = 0;
  int output_checks = 0;
  int hits_sent = 0;
  int hits_in_configuration = 0;
  int hits_in_reset = 0;
  int configurations = 0;
  int resets = 0;
  int swaps = 0;

  function automatic int uniform(int low, int high);
    return low + int'({$random(seed)} % (high - low + 1));
  endfunction

  function automatic real uniform_ns(real low, real high);
    return low + 0.1 * uniform(0, int'((high - low) * 10.0));
  endfunction

  // LFSR decode for the known-answer cases
  int count_of_state [0:32767];

  initial begin : build_table
    logic [14:0] state;
    state = '0;
    for (int i = 0; i < 32768; i++) count_of_state[i] = -1;
    for (int count = 0; count < 32767; count++) begin
      count_of_state[state] = count;
      state = {state[13:0], ~(state[14] ^ state[13])};
    end
  end

  function automatic int decode(logic [14:0] word);
    if (^word === 1'bx) return -2;
    return count_of_state[word];
  endfunction

  // hit guard windows around control edges
  real guard_start [8];
  real guard_end [8];
  int  guard_next = 0;

  initial
    for (int i = 0; i < 8; i++) begin
      guard_start[i] = -1.0;
      guard_end[i] = -1.0;
    end

  function automatic bit hit_allowed(real now);
    for (int i = 0; i < 8; i++)
      if (now >= guard_start[i] && now < guard_end[i]) return 0;
    return 1;
  endfunction

  task automatic announce(real edge_time);
    guard_start[guard_next] = edge_time - GUARD_BEFORE;
    guard_end[guard_next] = edge_time + GUARD_AFTER;
    guard_next = (guard_next + 1) % 8;
  endtask

  // hit sources, one for each pixel
  bit  hits_on = 0;
  real hit_gap_max = 100.0;
  real hit_high_max = 100.0;

  for (genvar p = 0; p < PIXELS; p++) begin : source
    int hit_seed = SEED * 1000 + p;

    initial begin
      hit[p] = 0;
      forever begin
        #(HIT_LEAST + 0.1 * ({$random(hit_seed)} % int'((hit_gap_max - HIT_LEAST) * 10.0 + 1.0)));
        wait (hits_on);
        while (!hit_allowed($realtime)) #(0.5);
        hit[p] = 1;
        hits_sent++;
        if (cfg) hits_in_configuration++;
        if (!rst_n) hits_in_reset++;
        #(HIT_LEAST + 0.1 * ({$random(hit_seed)} % int'((hit_high_max - HIT_LEAST) * 10.0 + 1.0)));
        hit[p] = 0;
      end
    end
  end

  // Each word collects SOUT at the chain's end just before every rising CLK edge,
  // with the model's bit beside it. Trim and injection outputs of every pixel are
  // compared at the same times.
  logic [127:0] read_bits, model_bits;
  int  read_length = 0;
  bit  outputs_differ = 0;
  int  reported = 0;

  task automatic report(string message);
    if (reported < 20) $display("FAIL at %0.1f ns: %s", $realtime, message);
    reported++;
  endtask

  task automatic compare_outputs();
    output_checks++;
    for (int p = 0; p < PIXELS; p++)
      if (trim[p] !== model_trim[p] || test_p[p] !== model_test_p[p] || test_n[p] !== model_test_n[p]) begin
        if (!outputs_differ)
          report($sformatf("pixel %0d: trim %b test %b%b, model trim %b test %b%b", p, trim[p],
                           test_p[p], test_n[p], model_trim[p], model_test_p[p], model_test_n[p]));
        outputs_differ = 1;
      end
  endtask

  task automatic sample();
    read_bits = {read_bits[126:0], chain[PIXELS]};
    model_bits = {model_bits[126:0], model_chain[PIXELS]};
    read_length++;
    compare_outputs();
  endtask

  task automatic close_word(string what);
    logic [127:0] mask;
    compare_outputs();
    if (read_length > 0) begin
      mask = (read_length >= 128) ? '1 : ((128'd1 << read_length) - 1);
      words++;
      bits_compared += read_length;
      if ((read_bits & mask) !== (model_bits & mask)) begin
        failures++;
        report($sformatf("%s, %0d bits: read %h, model %h", what, read_length, read_bits & mask,
                         model_bits & mask));
      end
    end
    if (outputs_differ) failures++;
    outputs_differ = 0;
    read_length = 0;
    read_bits = '0;
    model_bits = '0;
  endtask

  // clock cycles
  // planned_rise, when set, is the time of the next rising CLK edge, so that a
  // control edge can come exactly its least wait before it.
  real last_fall = 0.0;
  real planned_rise = -1.0;

  task automatic clock_cycle(logic bit_in, real high_max = 20.0);
    real rise;
    sin = bit_in;
    rise = last_fall + uniform_ns(CLOCK_LOW, 25.0);
    if (planned_rise > 0.0) rise = planned_rise;
    if (rise < last_fall + CLOCK_LOW) rise = last_fall + CLOCK_LOW;
    if (rise < $realtime + SAMPLE_LEAD + 0.5) rise = $realtime + SAMPLE_LEAD + 0.5;
    planned_rise = -1.0;
    #(rise - SAMPLE_LEAD - $realtime);
    sample();
    #(SAMPLE_LEAD);
    clk = 1;
    #(uniform_ns(CLOCK_HIGH, high_max));
    clk = 0;
    last_fall = $realtime;
  endtask

  task automatic clock_word(int length, logic [127:0] word_in);
    for (int i = length - 1; i >= 0; i--) clock_cycle(word_in[i]);
  endtask

  task automatic clock_random(int length);
    for (int i = 0; i < length; i++) clock_cycle(uniform(0, 1));
  endtask

  // control edges, each with CLK low and announced to the hit sources
  task automatic reach_edge(real spread);
    real edge_time;
    edge_time = $realtime + GUARD_BEFORE + 0.5 + uniform_ns(0.0, spread);
    if (edge_time < last_fall + CLOCK_TO_CONTROL) edge_time = last_fall + CLOCK_TO_CONTROL;
    announce(edge_time);
    #(edge_time - $realtime);
  endtask

  task automatic set_sel(logic value);
    reach_edge(8.0);
    sel = value;
    planned_rise = $realtime + uniform_ns(SEL_TO_CLOCK, SEL_TO_CLOCK + 4.0);
    swaps++;
  endtask

  task automatic set_cfg(logic value);
    reach_edge(8.0);
    cfg = value;
    planned_rise = $realtime + uniform_ns(CFG_TO_CLOCK, CFG_TO_CLOCK + 4.0);
  endtask

  task automatic set_reset(logic value);
    reach_edge(8.0);
    rst_n = value;
    planned_rise = $realtime + uniform_ns(RESET_TO_CLOCK, RESET_TO_CLOCK + 4.0);
  endtask

  task automatic idle(real time_ns);
    #(time_ns);
  endtask

  // operations
  task automatic reset_pulse();
    set_reset(0);
    if (uniform(0, 3) == 0) clock_random(uniform(1, 4));
    else #(uniform_ns(5.0, 50.0));
    set_reset(1);
    resets++;
    close_word("reset");
  endtask

  task automatic configure(int length);
    set_cfg(1);
    clock_random(length);
    set_cfg(0);
    configurations++;
    close_word("configuration");
  endtask

  task automatic frame();
    set_sel(!sel);
    clock_random(15 * PIXELS);
    close_word($sformatf("frame with SEL %0d", sel));
  endtask

  // known answers, independent of the model
  task automatic check_known(string name, bit ok);
    if (!ok) begin
      failures++;
      report(name);
    end
  endtask

  task automatic read_known(int length, logic [127:0] word_in, output logic [127:0] word_out);
    for (int i = length - 1; i >= 0; i--) begin
      clock_cycle(word_in[i]);
      word_out[i] = read_bits[0];
    end
  endtask

  task automatic directed();
    logic [127:0] word;
    hits_on = 0;
    reset_pulse();

    // codes 16 after reset, read on the chain while two codes go in
    set_cfg(1);
    read_known(5 * PIXELS, {5'b01011, 5'b10110}, word);
    set_cfg(0);
    close_word("directed configuration");
    check_known($sformatf("reset codes read %b", word[9:0]), word[9:0] === 10'b10000_10000);
    check_known($sformatf("codes written %b %b", trim[1], trim[0]),
                trim[1] === 5'b01011 && trim[0] === 5'b10110);

    // counts 3 and 7, the far pixel's word first
    #(GUARD_AFTER);
    for (int i = 0; i < 7; i++) begin
      hit[0] = 1;
      if (i < 3) hit[1] = 1;
      #(20.0);
      hit = '0;
      #(20.0);
    end
    set_sel(1);
    read_known(15 * PIXELS, '0, word);
    close_word("directed frame");
    check_known($sformatf("counts read %0d and %0d", decode(word[29:15]), decode(word[14:0])),
                decode(word[29:15]) == 3 && decode(word[14:0]) == 7);

    // hits in configuration are not counted, and the codes come back out
    set_cfg(1);
    #(GUARD_AFTER);
    for (int i = 0; i < 4; i++) begin
      hit = '1;
      #(20.0);
      hit = '0;
      #(20.0);
    end
    read_known(5 * PIXELS, {5'b00000, 5'b11111}, word);
    set_cfg(0);
    close_word("directed readback");
    check_known($sformatf("codes read back %b", word[9:0]), word[9:0] === 10'b01011_10110);
    set_sel(0);
    read_known(15 * PIXELS, '0, word);
    close_word("directed frame after configuration");
    check_known($sformatf("counts after configuration %0d and %0d", decode(word[29:15]), decode(word[14:0])),
                decode(word[29:15]) == 0 && decode(word[14:0]) == 0);
  endtask

  task automatic random_operation();
    int choice;
    choice = uniform(0, 99);
    if (choice < 10) begin
      hit_gap_max = uniform_ns(HIT_LEAST, 200.0);
      hit_high_max = uniform_ns(HIT_LEAST, 200.0);
    end
    else if (choice < 30) idle(uniform_ns(1.0, 400.0));
    else if (choice < 55) frame();
    else if (choice < 70) clock_random(uniform(1, 40));
    else if (choice < 74) set_sel(!sel);
    else if (choice < 90) configure(uniform(1, 12));
    else if (choice < 93) reset_pulse();
    else if (choice < 96) test = !test;
    else begin
      hits_on = !hits_on;
      close_word("hits switched");
    end
    if (read_length >= 100) close_word("long shift");
  endtask

  // RST_N falls from unknown at time zero, and once more from high in the
  // directed part, so that the model sees a reset edge too.
  initial begin
    {clk, sel, sin, test, cfg} = '0;
    rst_n = 0;
    #(1);
    rst_n = 1;
    #(1);
    directed();

    hits_on = 1;
    for (int i = 0; i < OPERATIONS; i++) random_operation();
    hits_on = 0;
    #(250.0);
    close_word("end");

    if (words < LEAST_WORDS) begin
      failures++;
      $display("FAIL: %0d words compared, fewer than %0d", words, LEAST_WORDS);
    end
    $display("words = %0d", words);
    $display("bits_compared = %0d", bits_compared);
    $display("output_checks = %0d", output_checks);
    $display("hits_sent = %0d", hits_sent);
    $display("hits_in_configuration = %0d", hits_in_configuration);
    $display("hits_in_reset = %0d", hits_in_reset);
    $display("configurations = %0d", configurations);
    $display("resets = %0d", resets);
    $display("swaps = %0d", swaps);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
