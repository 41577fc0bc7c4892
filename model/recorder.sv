`timescale 1ps / 1fs

// Output table, one row an interval
module recorder;

  integer channel;

  task automatic open(input string file);
    channel = $fopen(file, "w");
    if (channel == 0) $fatal(1, "model: cannot write output file %s", file);
    $fdisplay(channel, "time v_load i_vddpa");
  endtask

  task automatic write(input real t, input real load, input real supply);
    $fdisplay(channel, "%.10e %.6e %.6e", t, load, supply);
  endtask

  task automatic close;
    $fclose(channel);
  endtask

endmodule
