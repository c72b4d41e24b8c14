`timescale 1ns / 1ps

module words;
  logic clk = 1'b0, rst_n = 1'b1, test = 1'b0;
  logic [1:0] stride = 2'd0;
  logic [4:0] phase;
  logic [39:0] g;
  logic [4:0] state;
  logic [2:0] reading;
  logic done;
  integer out;

  ctrl dut (.*);

  initial begin
    string path;
    if (!$value$plusargs("out=%s", path)) $fatal(1, "words: give +out=FILE");
    out = $fopen(path, "w");
    if (out == 0) $fatal(1, "words: can't write %s", path);
    #1 rst_n = 1'b0;
    #1 rst_n = 1'b1;
    for (int code = 0; code < 32; code++) begin
      phase = code[4:0];
      #1;
      if ($isunknown(g)) $fatal(1, "words: code %0d gives an unknown word", code);
      $fdisplay(out, "%02x %010x", code, g);
    end
    $fclose(out);
    $finish;
  end
endmodule
