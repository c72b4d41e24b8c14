`timescale 1ns / 1ps

module ctrl_tb;
  logic clk = 1'b0, rst_n = 1'b1, test = 1'b1;
  logic [1:0] stride = 2'd0;
  logic [4:0] phase = 5'd0;
  logic [39:0] g;
  logic [4:0] state;
  logic [2:0] reading;
  logic done;

  logic [39:0] table_words[32];
  integer failures = 0;
  integer unknown_outputs = 0;

  ctrl dut (.*);

  // the clock stops low
  logic clock_on = 1'b1;
  integer edges = 0;
  always #1 clk = clock_on ? ~clk : 1'b0;
  always @(posedge clk) edges++;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t ps: %s", $time, what);
  endtask

  // expected word of a reading, from the code table
  function automatic logic [39:0] expected(input logic [4:0] code, input logic shifter, input logic ref_i, input logic ref_q);
    logic [39:0] word;
    word = shifter ? table_words[code] : {4'h9, 16'h9999, 4'h9, 16'h9999};
    word[19:16] = ref_i ? 4'hf : 4'h9;
    word[39:36] = ref_q ? 4'hf : 4'h9;
    return word;
  endfunction

  task automatic check_reading(input logic [4:0] code, input logic [2:0] step);
    logic shifter, ref_i, ref_q;
    shifter = step == 2 || step == 4 || step == 6;
    ref_i = step == 1 || step == 3 || step == 4;
    ref_q = step == 1 || step == 5 || step == 6;
    if (done) fail($sformatf("done high during code %0d reading %0d", code, step));
    if (state !== code || reading !== step)
      fail($sformatf("expected state %0d reading %0d, got %0d %0d", code, step, state, reading));
    if (g !== expected(code, shifter, ref_i, ref_q))
      fail($sformatf("state %0d reading %0d: word %010x, expected %010x", code, step, g, expected(code, shifter, ref_i, ref_q)));
  endtask

  task automatic check_cleared(input string where);
    if (state !== 5'd0 || reading !== 3'd0 || done !== 1'b0)
      fail($sformatf("%s: state %0d reading %0d done %0d, expected all zero", where, state, reading, done));
  endtask

  // outside a pass: the phase decode, and the sequencer cleared
  task automatic check_idle(input string where);
    if (g !== table_words[phase]) fail($sformatf("%s: word %010x, expected the phase decode %010x", where, g, table_words[phase]));
    check_cleared(where);
  endtask

  // test high before the pass starts: the dark word, and the sequencer cleared
  task automatic check_waiting(input string where);
    if (g !== expected(5'd0, 1'b0, 1'b0, 1'b0)) fail($sformatf("%s: word %010x, expected the dark word", where, g));
    check_cleared(where);
  endtask

  // the two edges of the synchroniser, then one whole pass; the caller has raised test
  // before the first of them
  task automatic check_pass(input logic [1:0] held_stride, input logic change_stride);
    repeat (2) begin
      @(posedge clk) #0.1;
      check_waiting("test synchronised");
    end
    @(posedge clk) #0.1;
    check_reading(5'd0, 3'd0);
    @(posedge clk) #0.1;
    check_reading(5'd0, 3'd1);
    for (int code = 0; code < 32; code += 1 << held_stride) begin
      for (int step = 2; step <= 6; step++) begin
        @(posedge clk) #0.1;
        check_reading(code[4:0], step[2:0]);
        if (change_stride && code == 0 && step == 3) stride = ~held_stride;
      end
    end
    @(posedge clk) #0.1;
    if (done !== 1'b1) fail($sformatf("stride %0d: done low after the last reading", held_stride));
    if (g !== expected(5'd0, 1'b0, 1'b0, 1'b0)) fail("word after the pass is not dark");
    repeat (3) @(posedge clk);
    #0.1;
    if (done !== 1'b1) fail("done fell while test stayed high");
  endtask

  // test falls with the clock stopped: back to the phase decode within 1 ns, with no edge
  task automatic check_stopped_exit(input string where);
    integer seen;
    @(negedge clk) clock_on = 1'b0;
    #3.3;
    seen = edges;
    test = 1'b0;
    #0.9;
    check_idle($sformatf("%s, 0.9 ns after test fell", where));
    phase = phase + 5'd7;
    #0.05;
    check_idle($sformatf("%s, phase changed", where));
    #20;
    check_idle($sformatf("%s, 20 ns later", where));
    if (edges != seen) fail($sformatf("%s: the clock ran", where));
  endtask

  // re-entry: test rises with the clock stopped, and the pass starts on the third edge
  task automatic check_reentry(input logic [1:0] held_stride);
    stride = held_stride;
    #1.1 test = 1'b1;
    #5;
    check_waiting("test raised with the clock stopped");
    clock_on = 1'b1;
    check_pass(held_stride, 1'b0);
  endtask

  initial begin
    $readmemh("build/ctrl/table_words.hex", table_words);
    if ($isunknown(table_words[31])) $fatal(1, "ctrl_tb: no code table in build/ctrl/table_words.hex");

    // reset: every output known. test starts high so that the reset falls after time
    // zero, since Icarus can miss the edge of a net that is low from the start.
    #0.3 rst_n = 1'b0;
    test = 1'b0;
    #0.5;
    foreach (g[index]) if ($isunknown(g[index])) unknown_outputs++;
    if ($isunknown(state)) unknown_outputs++;
    if ($isunknown(reading)) unknown_outputs++;
    if ($isunknown(done)) unknown_outputs++;
    #2 rst_n = 1'b1;

    // normal mode: every code, combinational
    for (int code = 0; code < 32; code++) begin
      phase = code[4:0];
      #0.05;
      if (g !== table_words[code]) fail($sformatf("phase %0d gives %010x, expected %010x", code, g, table_words[code]));
    end

    // a pass at each stride, test raised 0.2 ns before an edge; test falls with the
    // clock running and the word returns before the next edge
    for (int held = 0; held < 4; held++) begin
      @(negedge clk);
      stride = held[1:0];
      #0.8 test = 1'b1;
      check_pass(held[1:0], 1'b0);
      @(negedge clk) test = 1'b0;
      #0.05;
      check_idle("test fell with the clock running");
    end

    // stride changed in mid-pass: the latched stride holds
    @(negedge clk);
    stride = 2'd2;
    test = 1'b1;
    check_pass(2'd2, 1'b1);
    @(negedge clk) test = 1'b0;
    @(posedge clk);

    // exit with the clock stopped after a finished pass, then a pass at a new stride
    phase = 5'd13;
    @(negedge clk);
    stride = 2'd1;
    test = 1'b1;
    check_pass(2'd1, 1'b0);
    check_stopped_exit("exit after a finished pass");
    check_reentry(2'd3);

    // exit with the clock stopped in mid-pass (state 2, shifter plus ref_i), then a new stride
    check_stopped_exit("exit after a finished pass at the new stride");
    clock_on = 1'b1;
    @(negedge clk);
    stride = 2'd0;
    #0.8 test = 1'b1;
    repeat (2 + 2 + 2 * 5 + 3) @(posedge clk);
    #0.1;
    check_reading(5'd2, 3'd4);
    check_stopped_exit("exit in mid-pass");
    check_reentry(2'd2);
    @(negedge clk) test = 1'b0;
    #0.05;
    check_idle("test fell after the last pass");

    // test pulses shorter than the synchroniser never start a pass: one between
    // edges, one across a single edge
    @(negedge clk);
    #0.3 test = 1'b1;
    #0.3 test = 1'b0;
    repeat (3) @(posedge clk);
    #0.1;
    check_idle("a test pulse between edges");
    @(negedge clk);
    #0.5 test = 1'b1;
    #1.0 test = 1'b0;
    repeat (3) @(posedge clk);
    #0.1;
    check_idle("a test pulse across one edge");

    $display("failures = %0d", failures);
    $display("reset_unknown_outputs = %0d", unknown_outputs);
    $finish;
  end
endmodule
