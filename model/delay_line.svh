// Delay lines: decision clock at each code, detector clock at its fixed count

class delay_line;
  real decision[params::CODES];
  real detector;
  real data;

  function new(params p);
    foreach (decision[i]) decision[i] = p.dly_dec[i];
    detector = p.dly_pd;
    data = p.data_pd;
  endfunction
endclass
