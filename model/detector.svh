// Half-rate Hogge detector into the data pump

class detector;
  real up;
  real down;
  real centre;
  real zero_width;
  real slope;

  // Error width for zero net charge, reached exactly pd_zero after the bit centre
  // pd_zero is measured with the lane's own data pump at the lock point, so it already holds the shift from
  // the pump's up/down ratio. The ratio only sets the width here, and must not move the zero a second time.
  // The width moves pd_gain / (density * up / ui) times as fast as the clock, so the average current follows the measured gain.
  function new(params p, real ui, real density);
    up = p.cp_data_up;
    down = p.cp_data_dn;
    centre = ui / 2 + p.pd_zero;
    zero_width = down * ui / up;
    slope = p.pd_gain * ui / (density * up);
  endfunction

  // Error runs up to the next clock edge, Reference for the clock's next half period
  function void pulses(real data_edge, real clock_edge, real next_edge,
                       output real error_start, output real error_end, output real reference_end);
    real width = zero_width + slope * ((clock_edge - data_edge) - centre);
    error_start = clock_edge - (width > 0 ? width : 0);
    error_end = clock_edge;
    reference_end = next_edge;
  endfunction
endclass
