`timescale 1ps / 1fs

// Model parameters, read from a file of "name = value" lines in SI units
module params;

  localparam int COUNT = 20;
  string names [COUNT] = '{
    "vdd", "ron_p", "ron_n", "vth_p", "vth_n", "c_sw",
    "edge_p_on", "edge_p_off", "edge_n_on", "edge_n_off",
    "dead_rise", "dead_fall", "delay", "bit_time",
    "l_res", "r_res", "c_res", "r_load", "step", "sample"
  };
  real values [COUNT];
  integer lines [COUNT];
  string path;

  real vdd, ron_p, ron_n, vth_p, vth_n, c_sw;
  real edge_p_on, edge_p_off, edge_n_on, edge_n_off;
  real dead_rise, dead_fall, delay, bit_time;
  real l_res, r_res, c_res, r_load, step, sample;

  function automatic bit is_space(input byte c);
    return c == " " || c == "\t" || c == 8'd13 || c == "\n";
  endfunction

  function automatic bit is_digit(input byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic string trim(input string text);
    int first, last;
    first = 0;
    last = text.len() - 1;
    while (first <= last && is_space(text[first])) first++;
    while (last >= first && is_space(text[last])) last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  // Plain decimal number with an optional exponent, nothing after it
  function automatic bit is_number(input string text);
    int at, digits;
    at = 0;
    digits = 0;
    if (at < text.len() && (text[at] == "+" || text[at] == "-")) at++;
    while (at < text.len() && is_digit(text[at])) begin
      at++;
      digits++;
    end
    if (at < text.len() && text[at] == ".") begin
      at++;
      while (at < text.len() && is_digit(text[at])) begin
        at++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (at < text.len() && (text[at] == "e" || text[at] == "E")) begin
      at++;
      if (at < text.len() && (text[at] == "+" || text[at] == "-")) at++;
      digits = 0;
      while (at < text.len() && is_digit(text[at])) begin
        at++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return at == text.len();
  endfunction

  function automatic int index_of(input string name);
    foreach (names[i])
      if (names[i] == name) return i;
    return -1;
  endfunction

  function automatic string where(input int index);
    return $sformatf("model: %s line %0d: %s", path, lines[index], names[index]);
  endfunction

  task automatic require(input int index, input bit good, input string rule);
    if (!good)
      $fatal(1, "%s must be %s: %g", where(index), rule, values[index]);
  endtask

  task automatic load(input string file);
    integer channel, number, split, index;
    string text, name, value;

    path = file;
    foreach (lines[i]) lines[i] = 0;
    channel = $fopen(file, "r");
    if (channel == 0) $fatal(1, "model: cannot open parameter file %s", file);

    number = 0;
    while ($fgets(text, channel) > 0) begin
      number++;

      // Strip the comment, skip blank lines
      for (int at = 0; at < text.len(); at++)
        if (text[at] == "#") begin
          if (at == 0) text = "";
          else text = text.substr(0, at - 1);
          break;
        end
      text = trim(text);
      if (text.len() == 0) continue;

      split = -1;
      for (int at = 0; at < text.len(); at++)
        if (text[at] == "=") begin
          split = at;
          break;
        end
      if (split <= 0 || split == text.len() - 1)
        $fatal(1, "model: %s line %0d: expected name = value: %s", file, number, text);
      name = trim(text.substr(0, split - 1));
      value = trim(text.substr(split + 1, text.len() - 1));

      index = index_of(name);
      if (index < 0)
        $fatal(1, "model: %s line %0d: unknown parameter %s", file, number, name);
      if (lines[index] != 0)
        $fatal(1, "model: %s line %0d: %s is given again (first on line %0d)",
               file, number, name, lines[index]);
      if (!is_number(value))
        $fatal(1, "model: %s line %0d: %s is not a number: %s", file, number, name, value);
      lines[index] = number;
      values[index] = value.atoreal();
    end
    $fclose(channel);

    foreach (names[i])
      if (lines[i] == 0) $fatal(1, "model: %s: %s is missing", file, names[i]);

    vdd = values[0];
    ron_p = values[1];
    ron_n = values[2];
    vth_p = values[3];
    vth_n = values[4];
    c_sw = values[5];
    edge_p_on = values[6];
    edge_p_off = values[7];
    edge_n_on = values[8];
    edge_n_off = values[9];
    dead_rise = values[10];
    dead_fall = values[11];
    delay = values[12];
    bit_time = values[13];
    l_res = values[14];
    r_res = values[15];
    c_res = values[16];
    r_load = values[17];
    step = values[18];
    sample = values[19];

    // Ranges
    require(0, vdd > 0, "above 0");
    require(1, ron_p >= 0, "0 or more");
    require(2, ron_n >= 0, "0 or more");
    require(3, vth_p >= 0 && vth_p < vdd, "from 0 to below vdd");
    require(4, vth_n >= 0 && vth_n < vdd, "from 0 to below vdd");
    require(5, c_sw >= 0, "0 or more");
    for (int i = 6; i <= 9; i++) require(i, values[i] >= 0, "0 or more");
    require(13, bit_time > 0, "above 0");
    require(14, l_res > 0, "above 0");
    require(15, r_res >= 0, "0 or more");
    require(16, c_res > 0, "above 0");
    require(17, r_load > 0, "above 0");
    require(18, step > 0, "above 0");
    require(19, sample >= step, "at least step");
  endtask

endmodule
