`timescale 1ns / 1ps

module ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic [1:0] stride,
    input  logic [4:0] phase,
    output logic [39:0] g,
    output logic [4:0] state,
    output logic [2:0] reading,
    output logic       done
);

  localparam logic [2:0] DARK = 3'd0;
  localparam logic [2:0] REFERENCES = 3'd1;
  localparam logic [2:0] SHIFTER = 3'd2;
  localparam logic [2:0] REF_I_ONLY = 3'd3;
  localparam logic [2:0] SHIFTER_PLUS_REF_I = 3'd4;
  localparam logic [2:0] REF_Q_ONLY = 3'd5;
  localparam logic [2:0] SHIFTER_PLUS_REF_Q = 3'd6;

  // cosine of k * 11.25 degrees on a radius of 15, first quadrant
  function automatic logic [3:0] quarter(input logic [3:0] k);
    case (k)
      4'd0: quarter = 4'd15;
      4'd1: quarter = 4'd15;
      4'd2: quarter = 4'd14;
      4'd3: quarter = 4'd12;
      4'd4: quarter = 4'd11;
      4'd5: quarter = 4'd8;
      4'd6: quarter = 4'd6;
      4'd7: quarter = 4'd3;
      default: quarter = 4'd0;
    endcase
  endfunction

  // sign and magnitude of I and Q; Q leads I by 90 degrees
  function automatic logic [9:0] weights(input logic [4:0] code);
    logic [3:0] near, far;
    near = quarter({1'b0, code[2:0]});
    far = quarter(4'd8 - {1'b0, code[2:0]});
    case (code[4:3])
      2'd0: weights = {1'b0, near, 1'b0, far};
      2'd1: weights = {1'b1, far, 1'b0, near};
      2'd2: weights = {1'b1, near, 1'b1, far};
      default: weights = {1'b0, far, 1'b1, near};
    endcase
  endfunction

  // gate lines of one array: line 2h is a (dp to outp), 2h+1 is b (dn to outn)
  function automatic logic [19:0] array_lines(input logic negative, input logic [3:0] magnitude, input logic reference);
    logic [3:0] on, cancelled;
    on = negative ? 4'b0000 : 4'b1111;
    cancelled = 4'b1001;
    array_lines = {reference ? 4'b1111 : cancelled, magnitude[3] ? on : cancelled, magnitude[2] ? on : cancelled,
                   magnitude[1] ? on : cancelled, magnitude[0] ? on : cancelled};
  endfunction

  logic running;
  logic [1:0] stride_held;
  logic [4:0] state_count;
  logic [2:0] reading_count;
  logic [5:0] next_state;

  assign next_state = {1'b0, state_count} + (6'd1 << stride_held);

  // reset of the sequencer: asserted while test or rst_n is low, released on the
  // second edge after both are high
  logic clear_n;
  logic [1:0] release_sync;
  logic sequencer_rst_n;

  assign clear_n = rst_n & test;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};
  end

  assign sequencer_rst_n = release_sync[1];

  // sequencer
  always_ff @(posedge clk or negedge sequencer_rst_n) begin
    if (!sequencer_rst_n) begin
      running <= 1'b0;
      done <= 1'b0;
      stride_held <= 2'd0;
      state_count <= 5'd0;
      reading_count <= DARK;
    end else if (!running && !done) begin
      running <= 1'b1;
      stride_held <= stride;
    end else if (running) begin
      if (reading_count != SHIFTER_PLUS_REF_Q) begin
        reading_count <= reading_count + 3'd1;
      end else if (next_state[5]) begin
        running <= 1'b0;
        done <= 1'b1;
        reading_count <= DARK;
      end else begin
        state_count <= next_state[4:0];
        reading_count <= SHIFTER;
      end
    end
  end

  // word on the gate lines
  logic [9:0] normal_weights, test_weights;
  logic shifter_on, ref_i_on, ref_q_on;
  logic [39:0] normal_word, test_word;

  assign normal_weights = weights(phase);
  assign test_weights = shifter_on ? weights(state_count) : 10'd0;
  assign shifter_on = running && (reading_count == SHIFTER || reading_count == SHIFTER_PLUS_REF_I || reading_count == SHIFTER_PLUS_REF_Q);
  assign ref_i_on = running && (reading_count == REFERENCES || reading_count == REF_I_ONLY || reading_count == SHIFTER_PLUS_REF_I);
  assign ref_q_on = running && (reading_count == REFERENCES || reading_count == REF_Q_ONLY || reading_count == SHIFTER_PLUS_REF_Q);
  assign normal_word = {array_lines(normal_weights[4], normal_weights[3:0], 1'b0), array_lines(normal_weights[9], normal_weights[8:5], 1'b0)};
  assign test_word = {array_lines(test_weights[4], test_weights[3:0], ref_q_on), array_lines(test_weights[9], test_weights[8:5], ref_i_on)};
  // test alone selects, so the word leaves the test word as soon as test falls,
  // through no gate and without waiting for the reset to reach the sequencer's
  // flops. Until the pass starts the test word is the dark one.
  word_select output_select (
      .select(test),
      .test_word(test_word),
      .normal_word(normal_word),
      .g(g)
  );

  assign state = state_count;
  assign reading = reading_count;

endmodule

// Kept whole in synthesis, so that the select reaches each gate line through one
// gate instead of being merged into the decode.
(* keep_hierarchy *)
module word_select (
    input  logic select,
    input  logic [39:0] test_word,
    input  logic [39:0] normal_word,
    output logic [39:0] g
);
  assign g = select ? test_word : normal_word;
endmodule
