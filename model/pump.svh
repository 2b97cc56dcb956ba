// Charge pump with enable and output compliance

class charge_pump;
  // The output devices leave saturation within about this much of either rail
  localparam real HEADROOM = 0.2;
  real up;
  real down;
  real vdd;
  bit enable;

  function new(real up_current, real down_current, real supply);
    up = up_current;
    down = down_current;
    vdd = supply;
  endfunction

  function real sourced(real vctrl);
    real scale = (vdd - vctrl) / HEADROOM;
    if (!enable) return 0;
    return up * (scale > 1 ? 1 : scale < 0 ? 0 : scale);
  endfunction

  function real sunk(real vctrl);
    real scale = vctrl / HEADROOM;
    if (!enable) return 0;
    return down * (scale > 1 ? 1 : scale < 0 ? 0 : scale);
  endfunction
endclass
