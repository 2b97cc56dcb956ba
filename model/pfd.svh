// Reference loop: divide by 4 of the Q phase, three-state PFD, balanced pump

class pfd;
  bit up_on;
  bit down_on;
  real since;
  int q_count;
  real feedback[$];

  // Every fourth rising edge of Q is a rising edge of the divider
  function void q_edge(real t);
    if (q_count == 0) feedback.push_back(t);
    q_count = (q_count + 1) % 4;
  endfunction

  // Reference edge: end DN, or start UP
  function void reference_edge(real t, charge_pump pump, loop_filter filter);
    if (down_on) begin
      filter.inject(since, t, -pump.sunk(filter.vctrl));
      down_on = 0;
    end else if (!up_on) begin
      up_on = 1;
      since = t;
    end
  endfunction

  // Divider edge: end UP, or start DN
  function void feedback_edge(real t, charge_pump pump, loop_filter filter);
    if (up_on) begin
      filter.inject(since, t, pump.sourced(filter.vctrl));
      up_on = 0;
    end else if (!down_on) begin
      down_on = 1;
      since = t;
    end
  endfunction

  // Pass the charge of a pulse still open up to t
  function void flush(real t, charge_pump pump, loop_filter filter);
    if (t <= since) return;
    if (up_on) filter.inject(since, t, pump.sourced(filter.vctrl));
    if (down_on) filter.inject(since, t, -pump.sunk(filter.vctrl));
    if (up_on || down_on) since = t;
  endfunction
endclass
