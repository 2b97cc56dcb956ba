// Half-rate Hogge detector into the data pump

class detector;
  real up;
  real down;
  real error_extra;

  // Widen the Error pulse so that the net charge is zero exactly pd_zero after the bit centre
  function new(params p, real ui);
    up = p.cp_data_up;
    down = p.cp_data_dn;
    error_extra = down * ui / up - (ui / 2 + p.pd_zero);
  endfunction

  // Error runs from the data transition to the next clock edge, Reference for the clock's next half period
  function void pulses(real data_edge, real clock_edge, real next_edge,
                       output real error_start, output real error_end, output real reference_end);
    error_start = data_edge - error_extra;
    error_end = clock_edge;
    if (error_start > error_end) error_start = error_end;
    reference_end = next_edge;
  endfunction

  // Average pump current per second of clock lead, with the given transition density
  function real gain(real density, real ui);
    return density * up / ui;
  endfunction
endclass
