// hilock lane model

package hilock_model_pkg;
  function automatic real absolute(real x);
    return x < 0 ? -x : x;
  endfunction

  `include "params.svh"
  `include "source.svh"
  `include "channel.svh"
  `include "amplifier.svh"
  `include "crossings.svh"
  `include "decision.svh"
  `include "detector.svh"
  `include "pump.svh"
  `include "loop_filter.svh"
  `include "ring.svh"
  `include "pfd.svh"
  `include "delay_line.svh"
  `include "deserialiser.svh"
  `include "measure.svh"
  `include "lane.svh"
endpackage
