`timescale 1ps / 1fs

// Gate ramps of model/gate.sv at a few times, for tests/model.test
module gate_bench;

  gate ramp ();
  int times [6] = '{90, 100, 110, 290, 300, 310};

  initial begin
    // 20 ps falls and 40 ps rises, the last fall before the rise is done
    ramp.setup(1.2, 20e-12, 40e-12);
    ramp.post(100e-12, 0);
    ramp.post(300e-12, 1);
    ramp.post(310e-12, 0);
    foreach (times[k])
      $display("%.4f", ramp.level(times[k] * 1e-12));
  end

endmodule
