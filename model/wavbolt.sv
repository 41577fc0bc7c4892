`timescale 1ps / 1fs

// Real-number model of the wavbolt output stage. The bitstream places the
// ramps of the two switch gates, then the switch node and the series
// resonator are stepped at a fixed step, the node by backward Euler and the
// resonator by the trapezoidal rule, and the load voltage and VDDPA current
// are averaged over every output interval.
module wavbolt;

  params settings ();
  bitstream stream ();
  gate gate_p ();
  gate gate_n ();
  recorder table_out ();

  string params_file, bits_file, out_file;
  real vdd, dt, sample, r_load, edge_time;
  int steps, n, count, intervals, done;
  bit previous, crossing;

  // Gates and switches
  real t, change, p_gate, n_gate, drive_p, drive_n, g_p, g_n, pull_up, rail, inverse_node;
  real p_full, p_span, n_span, g_on_p, g_on_n;
  bit ideal_p, ideal_n, short_p, short_n, node_free;

  // State, and the trapezoidal resonator as i_l = a v_sw + b over one step
  real v_sw, i_l, v_c, i_new;
  real c_step, inverse_k, carry, a, b, half_step_c;

  // Output averaging, and the last row's values
  real boundary, boundary_at, fraction, i_start, v_c_start, i_boundary;
  real load_charge, supply_charge, supply_steps, v_sum, i_sum, v_start;
  real v_load, i_supply;

  // Steps from n + 1 on that end before time x
  function int steps_before(input real x);
    int last;
    if (x / dt > steps + 1.0) return steps - n;
    last = $rtoi(x / dt);
    while (last > n && last * dt >= x) last--;
    while (last < steps && (last + 1) * dt < x) last++;
    return last - n;
  endfunction

  initial begin
    if (!$value$plusargs("params=%s", params_file)) $fatal(1, "model: no +params=FILE given");
    if (!$value$plusargs("bits=%s", bits_file)) $fatal(1, "model: no +bits=FILE given");
    if (!$value$plusargs("out=%s", out_file)) $fatal(1, "model: no +out=FILE given");
    settings.load(params_file);
    stream.load(bits_file);
    vdd = settings.vdd;
    dt = settings.step;
    sample = settings.sample;
    r_load = settings.r_load;

    // Gate events. Both gates fall at a 0 to 1 bit edge and rise at a 1 to 0
    // edge, and the dead time delays the gate that turns its switch on.
    gate_p.setup(vdd, settings.edge_p_on, settings.edge_p_off);
    gate_n.setup(vdd, settings.edge_n_off, settings.edge_n_on);
    previous = 0;
    for (int k = 0; k < stream.bits.size(); k++) begin
      edge_time = k * settings.bit_time + settings.delay;
      if (stream.bits[k] && !previous) begin
        gate_n.post(edge_time, 0);
        gate_p.post(edge_time + settings.dead_rise, 0);
      end else if (!stream.bits[k] && previous) begin
        gate_p.post(edge_time, 1);
        gate_n.post(edge_time + settings.dead_fall, 1);
      end
      previous = stream.bits[k];
    end

    // Step constants
    c_step = settings.c_sw / dt;
    inverse_k = 1.0 / (settings.l_res / dt + 0.5 * (settings.r_res + r_load)
                       + 0.25 * dt / settings.c_res);
    carry = settings.l_res / dt - 0.5 * (settings.r_res + r_load) - 0.25 * dt / settings.c_res;
    a = 0.5 * inverse_k;
    half_step_c = 0.5 * dt / settings.c_res;

    // Triode law. An ideal switch gets g_on = 0, since its short is handled apart.
    p_full = vdd - settings.vth_p;
    p_span = 1.0 / (vdd - settings.vth_p);
    n_span = 1.0 / (vdd - settings.vth_n);
    ideal_p = settings.ron_p == 0.0;
    ideal_n = settings.ron_n == 0.0;
    g_on_p = ideal_p ? 0.0 : 1.0 / settings.ron_p;
    g_on_n = ideal_n ? 0.0 : 1.0 / settings.ron_n;

    // SW low with the N switch on, as after a 0 bit
    p_gate = vdd;
    n_gate = vdd;
    v_sw = 0.0;
    i_l = 0.0;
    v_c = 0.0;

    // Whole output intervals within the stream
    intervals = $rtoi(stream.bits.size() * settings.bit_time / sample + 1.0e-6);
    steps = $rtoi(intervals * sample / dt + 1.0 - 1.0e-6);
    table_out.open(out_file);
    done = 0;
    boundary = sample;
    boundary_at = boundary - 1.0e-6 * dt;
    load_charge = 0.0;
    supply_charge = 0.0;

    n = 0;
    change = 0.0;
    while (n < steps) begin
      t = (n + 1) * dt;

      // Switch conductances, recomputed only while a gate moves
      if (t >= change) begin
        if (t >= gate_p.steady_until) p_gate = gate_p.level(t);
        if (t >= gate_n.steady_until) n_gate = gate_n.level(t);
        change = gate_p.steady_until < gate_n.steady_until ? gate_p.steady_until
                                                           : gate_n.steady_until;
        drive_p = (p_full - p_gate) * p_span;
        drive_n = (n_gate - settings.vth_n) * n_span;
        if (drive_p < 0.0) drive_p = 0.0;
        if (drive_p > 1.0) drive_p = 1.0;
        if (drive_n < 0.0) drive_n = 0.0;
        if (drive_n > 1.0) drive_n = 1.0;

        // A switch with ron = 0 ties SW to its rail whenever it conducts at
        // all. Its conductance is never formed, so SW sits exactly on the rail.
        short_p = ideal_p && drive_p > 0.0;
        short_n = ideal_n && drive_n > 0.0;
        if (short_p && short_n)
          $fatal(1, "model: both switches have ron = 0 and conduct at once at %g s", t);
        node_free = !short_p && !short_n;
        rail = short_p ? vdd : 0.0;
        g_p = g_on_p * drive_p;
        g_n = g_on_n * drive_n;
        pull_up = g_p * vdd;
        inverse_node = 1.0 / (c_step + g_p + g_n + a);
      end

      // Steps that share these switch values and this output interval run
      // without any check. A step across an interval boundary, or one while
      // a gate moves, runs alone.
      crossing = t >= boundary_at;
      if (crossing || change <= t) begin
        count = 1;
      end else begin
        count = steps_before(change < boundary_at ? change : boundary_at);
        if (count < 1) count = 1;
      end
      i_start = i_l;
      v_c_start = v_c;
      supply_steps = 0.0;
      v_sum = 0.0;
      i_sum = 0.0;

      // SW node by backward Euler, with the resonator current of the same
      // step, then the resonator capacitor by the trapezoidal rule
      if (node_free) begin
        repeat (count) begin
          b = (0.5 * v_sw + carry * i_l - v_c) * inverse_k;
          v_sw = (c_step * v_sw + pull_up - b) * inverse_node;
          i_new = a * v_sw + b;
          v_c = v_c + half_step_c * (i_l + i_new);
          i_l = i_new;
          v_sum = v_sum + v_sw;
        end
        supply_steps = count * pull_up - g_p * v_sum;
      end else begin
        // SW tied to a rail. Where the P switch is the short, its current
        // comes from the node balance, so the resonator current is summed.
        v_start = v_sw;
        repeat (count) begin
          b = (0.5 * v_sw + carry * i_l - v_c) * inverse_k;
          i_new = a * rail + b;
          v_c = v_c + half_step_c * (i_l + i_new);
          i_l = i_new;
          v_sw = rail;
          i_sum = i_sum + i_new;
        end
        if (short_p)
          supply_steps = c_step * (rail - v_start) + count * g_n * rail + i_sum;
        else
          supply_steps = count * pull_up;
      end
      n = n + count;

      // Output intervals. The load current is linear over a step, as the
      // trapezoidal rule has it, so its charge over whole steps is that of
      // the resonator capacitor. The VDDPA current holds its end-of-step
      // value, as backward Euler has it.
      if (crossing) begin
        fraction = (boundary - (t - dt)) / dt;
        i_boundary = i_start + fraction * (i_l - i_start);
        load_charge = load_charge + 0.5 * fraction * dt * (i_start + i_boundary);
        supply_charge = supply_charge + fraction * dt * supply_steps;
        v_load = r_load * load_charge / sample;
        i_supply = supply_charge / sample;

        // Simulation time follows the rows, so a dump of v_load and i_supply
        // shows the table
        #(boundary * 1.0e12 - $realtime);
        table_out.write(boundary - 0.5 * sample, v_load, i_supply);

        load_charge = 0.5 * (1.0 - fraction) * dt * (i_boundary + i_l);
        supply_charge = (1.0 - fraction) * dt * supply_steps;
        done++;
        boundary = (done + 1) * sample;
        boundary_at = boundary - 1.0e-6 * dt;
      end else begin
        load_charge = load_charge + settings.c_res * (v_c - v_c_start);
        supply_charge = supply_charge + dt * supply_steps;
      end
    end

    table_out.close();
    $finish(0);
  end

endmodule
