// Edges of a 4x oversampled word, counted by class and voted once a word.
module ospd (
  input  logic        clk_word,
  input  logic [31:0] samples,
  output logic [15:0] edge_counts,   // class b in [4b+3:4b], 0 to 8
  output logic [1:0]  position,      // class with the most edges
  output logic        no_edge
);

  logic        last_sample;
  logic [31:0] edges;
  logic [3:0]  class_count [4];
  logic [3:0]  best_count;

  // The kept sample has no reset because it is refilled every word, and a reset value would add
  // a false edge at class 0 in the first word after reset.
  always_ff @(posedge clk_word)
    last_sample <= samples[31];

  // EDGE MARKS
  assign edges   = samples ^ {samples[30:0], last_sample};
  assign no_edge = ~|edges;

  // COUNT BY CLASS
  always_comb begin
    for (int b = 0; b < 4; b++) begin
      class_count[b] = 4'd0;
      for (int i = 0; i < 8; i++)
        class_count[b] = class_count[b] + {3'd0, edges[4*i + b]};
    end
  end

  assign edge_counts = {class_count[3], class_count[2], class_count[1], class_count[0]};

  // VOTE
  // A tie goes to the lowest class.
  always_comb begin
    position   = 2'd0;
    best_count = class_count[0];
    for (int b = 1; b < 4; b++) begin
      if (class_count[b] > best_count) begin
        position   = 2'(b);
        best_count = class_count[b];
      end
    end
  end

endmodule
