// Charge pump with enable and output compliance

class charge_pump;
  // The pumps hold their current from 0.35 V to vdd - 0.35 V, and fall to zero at the rails
  localparam real HEADROOM = 0.35;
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
