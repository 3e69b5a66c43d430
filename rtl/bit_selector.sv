// Picks the sample phase nearest the eye centre and emits 7, 8 or 9 bits a word.
module bit_selector (
  input  logic        clk_word,
  input  logic        rst_n,
  input  logic [31:0] samples,
  input  logic [15:0] edge_counts,   // from ospd, same word
  input  logic [1:0]  position,
  input  logic        no_edge,
  input  logic        centre,        // loop tracking and centred, so bring the phase to sample 0
  output logic [8:0]  data,          // data[0] is the earliest bit
  output logic [3:0]  count,         // 0 until the first word with edges
  output logic [1:0]  phase          // bits are taken at samples 4i + phase
);

  logic       acquired;
  logic       last_sample;
  logic [1:0] next_phase;
  logic [3:0] count_at, count_after, zone_peak, centre_peak;
  logic       centre_ok;
  logic [8:0] word_data;
  logic [3:0] word_count;

  // CLASSES AROUND THE PHASE
  // The zone is the two classes next to the sample 0.5 UI before the phase (phase - 2 and phase - 1).
  function automatic logic [3:0] class_count(input logic [1:0] edge_class);
    return edge_counts[{edge_class, 2'b00} +: 4];
  endfunction

  always_comb begin
    count_at    = class_count(phase);
    count_after = class_count(phase + 2'd1);
    zone_peak   = class_count(phase + 2'd2);
    if (class_count(phase + 2'd3) > zone_peak)
      zone_peak = class_count(phase + 2'd3);
    centre_peak = (class_count(2'd3) > class_count(2'd2)) ? class_count(2'd3) : class_count(2'd2);
    centre_ok   = centre_peak >= class_count(2'd0) && centre_peak >= class_count(2'd1);
  end

  // PHASE RULE
  // Hold while the zone has the most edges (ties included), else step once toward the centre.
  // A tie between classes phase and phase + 1 steps to phase + 1.
  // While the loop tracks, it centres sample 0, so phase 1 or 3 steps to 0 when the edges also
  // suit phase 0. The hold zone alone could keep the phase 0.25 UI off centre for a whole burst.
  // A word with no edge never moves the phase, because a 3 to 0 step there would drop a bit.
  always_comb begin
    next_phase = phase;
    if (!acquired)
      next_phase = position + 2'd2;
    else if (zone_peak < count_at || zone_peak < count_after)
      next_phase = (count_at >= count_after) ? phase + 2'd1 : phase - 2'd1;
    else if (centre && !no_edge && phase[0] && centre_ok)
      next_phase = 2'd0;
  end

  // BIT PICK
  // A step from 3 to 0 drops sample 0, which is the bit already taken at the last word's sample 31.
  // A step from 0 to 3 adds the last word's sample 31, whose bit fell between the two phases.
  always_comb begin
    word_data  = 9'd0;
    word_count = 4'd8;
    if (acquired && phase == 2'd3 && next_phase == 2'd0) begin
      word_count = 4'd7;
      for (int i = 0; i < 7; i++)
        word_data[i] = samples[4*i + 4];
    end else if (acquired && phase == 2'd0 && next_phase == 2'd3) begin
      word_count   = 4'd9;
      word_data[0] = last_sample;
      for (int i = 0; i < 8; i++)
        word_data[i + 1] = samples[4*i + 3];
    end else begin
      for (int i = 0; i < 8; i++)
        word_data[i] = samples[4*i + int'(next_phase)];
    end
  end

  // STATE
  always_ff @(posedge clk_word)
    last_sample <= samples[31];

  always_ff @(posedge clk_word) begin
    if (!rst_n) begin
      acquired <= 1'b0;
      phase    <= 2'd0;
      data     <= 9'd0;
      count    <= 4'd0;
    end else if (acquired || !no_edge) begin
      acquired <= 1'b1;
      phase    <= next_phase;
      data     <= word_data;
      count    <= word_count;
    end
  end

endmodule
