`timescale 1ps/1ps

module lane_replay;

  localparam int RESET_WORDS = 2;   // words that the selector takes while in reset

  // DESIGN
  logic        clk_word = 1'b1;
  logic        rst_n    = 1'b0;
  logic [15:0] d16      = 16'd0;
  logic [31:0] samples;
  logic [15:0] edge_counts;
  logic [1:0]  position;
  logic        no_edge;
  logic [8:0]  data;
  logic [3:0]  count;
  logic [1:0]  phase;

  deser_1to2 deser (.clk_word, .d16, .samples);

  ospd detector (.clk_word, .samples, .edge_counts, .position, .no_edge);

  bit_selector selector (
    .clk_word, .rst_n, .samples, .edge_counts, .position, .no_edge, .centre(1'b0), .data, .count,
    .phase
  );

  // LINE PARSER
  // Carriage return is written as a number because "\r" is no escape in SystemVerilog.
  function automatic bit is_blank(input byte c);
    return c == " " || c == "\t" || c == "\n" || c == 8'd13;
  endfunction

  // A line is exactly four hex digits, with surrounding blanks and the line end allowed.
  // The value is returned, or -1 for a line that does not parse.
  function automatic int parse_line(input string text);
    int  first, last, value;
    byte c;

    first = 0;
    last  = text.len() - 1;
    while (first <= last && is_blank(text[first]))
      first++;
    while (last >= first && is_blank(text[last]))
      last--;
    if (last - first != 3)
      return -1;

    value = 0;
    for (int i = first; i <= last; i++) begin
      c = text[i];
      if (c >= "0" && c <= "9")
        value = 16 * value + (c - "0");
      else if (c >= "a" && c <= "f")
        value = 16 * value + (c - "a" + 10);
      else if (c >= "A" && c <= "F")
        value = 16 * value + (c - "A" + 10);
      else
        return -1;
    end
    return value;
  endfunction

  // REPLAY
  initial begin
    string       samples_file, bits_file, text;
    int          in_fd, out_fd, line_number, words, value;
    logic [15:0] halves [$];

    if (!$value$plusargs("samples=%s", samples_file))
      $fatal(1, "lane_replay: no +samples=FILE given");
    if (!$value$plusargs("bits=%s", bits_file))
      $fatal(1, "lane_replay: no +bits=FILE given");

    in_fd = $fopen(samples_file, "r");
    if (in_fd == 0)
      $fatal(1, "lane_replay: cannot open %s", samples_file);
    line_number = 0;
    while ($fgets(text, in_fd) > 0) begin
      line_number++;
      value = parse_line(text);
      if (value < 0) begin
        if (text.len() > 0 && text[text.len() - 1] == "\n")
          text = text.substr(0, text.len() - 2);
        $fatal(1, "lane_replay: %s line %0d is not four hex digits: \"%s\"", samples_file,
               line_number, text);
      end
      halves.push_back(16'(value));
    end
    $fclose(in_fd);
    if (halves.size() == 0)
      $fatal(1, "lane_replay: %s is empty", samples_file);

    // The first line is a falling-edge capture, so a word is a pair of lines and an odd last
    // line has no rising half to go with it.
    words = halves.size() / 2;
    if (words == 0)
      $fatal(1, "lane_replay: %s holds no complete word", samples_file);
    if (halves.size() % 2 != 0)
      $display("lane_replay: last line of %s has no rising-edge half and is not replayed", samples_file);

    out_fd = $fopen(bits_file, "w");
    if (out_fd == 0)
      $fatal(1, "lane_replay: cannot write %s", bits_file);

    // clk_word edges every 500 ps with d16 moved halfway between them. The selector output
    // for word w is registered on the rising edge that ends word w + 1, so two words are flushed.
    d16 = halves[0];
    for (int w = 0; w < words + 2; w++) begin
      #250;
      if (w >= 2)
        $fdisplay(out_fd, "%0d %03h %0d", count, data, phase);
      if (w < words)
        d16 = halves[2*w];
      #250 clk_word = 1'b0;
      #250 if (w < words) d16 = halves[2*w + 1];
      rst_n = (w > RESET_WORDS);
      #250 clk_word = 1'b1;
    end
    $fclose(out_fd);

    $display("lane_replay: %0d words from %s written to %s", words, samples_file, bits_file);
    $finish;
  end

endmodule
