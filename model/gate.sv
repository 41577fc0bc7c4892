`timescale 1ps / 1fs

// Switch gate as a slew-limited ramp between 0 and vdd. Each event places a
// full-swing ramp so that its 50% crossing falls at the event time, and the
// ramp starts from wherever the gate is then.
module gate;

  real vdd, fall_swing, rise_swing;

  // Ramp starts, in the order of the bits
  real starts [$];
  bit rising [$];
  int next;
  real next_start;

  // Present ramp, level0 at time0 and then slope until a rail
  real level0, time0, slope;

  // The level holds until this time, so the caller can skip level()
  real steady_until;

  task automatic setup(input real supply, input real fall_edge, input real rise_edge);
    vdd = supply;
    fall_swing = fall_edge / 0.8;
    rise_swing = rise_edge / 0.8;
    starts.delete();
    rising.delete();
    next = 0;
    next_start = 1.0e30;
    level0 = supply;
    time0 = -1.0e30;
    slope = 0.0;
    steady_until = next_start;
  endtask

  task automatic post(input real crossing, input bit up);
    starts.push_back(crossing - 0.5 * (up ? rise_swing : fall_swing));
    rising.push_back(up);
    next_start = starts[next];
    if (slope == 0.0) steady_until = next_start;
  endtask

  function real ramp(input real t);
    real v;
    v = level0 + slope * (t - time0);
    if (v > vdd) return vdd;
    if (v < 0.0) return 0.0;
    return v;
  endfunction

  function real level(input real t);
    real at, swing, v;

    while (t >= next_start) begin
      // A start earlier than the present one (a pulse shorter than the
      // difference of the two half swings) is taken at the present one, so
      // the gate never steps back in time.
      at = next_start > time0 ? next_start : time0;
      swing = rising[next] ? rise_swing : fall_swing;
      if (swing == 0.0) begin
        level0 = rising[next] ? vdd : 0.0;
        slope = 0.0;
      end else begin
        level0 = ramp(at);
        slope = (rising[next] ? vdd : -vdd) / swing;
      end
      time0 = at;
      next++;
      next_start = next < starts.size() ? starts[next] : 1.0e30;
    end

    // Settle on the rail, else look again at the next step
    v = level0 + slope * (t - time0);
    if (v >= vdd && slope >= 0.0) begin
      v = vdd;
      level0 = vdd;
      slope = 0.0;
    end else if (v <= 0.0 && slope <= 0.0) begin
      v = 0.0;
      level0 = 0.0;
      slope = 0.0;
    end
    steady_until = slope == 0.0 ? next_start : t;
    return v;
  endfunction

endmodule
