`timescale 1ps / 1fs

// Input bitstream, one bit a line
module bitstream;

  bit bits [$];

  function automatic string trim(input string text);
    int first, last;
    first = 0;
    last = text.len() - 1;
    while (first <= last && (text[first] == " " || text[first] == "\t" || text[first] == 8'd13 || text[first] == "\n")) first++;
    while (last >= first && (text[last] == " " || text[last] == "\t" || text[last] == 8'd13 || text[last] == "\n")) last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  task automatic load(input string file);
    integer channel, number;
    string text;

    channel = $fopen(file, "r");
    if (channel == 0) $fatal(1, "model: cannot open bit file %s", file);

    number = 0;
    while ($fgets(text, channel) > 0) begin
      number++;
      text = trim(text);
      if (text.len() == 0) continue;
      if (text == "0" || text == "1")
        bits.push_back(text == "1");
      else
        $fatal(1, "model: %s line %0d: not a bit: %s", file, number, text);
    end
    $fclose(channel);

    if (bits.size() == 0) $fatal(1, "model: %s holds no bits", file);
  endtask

endmodule
