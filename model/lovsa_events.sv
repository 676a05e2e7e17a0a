`timescale 1ps/1fs

package lovsa_events;

  int  fd = 0;
  int  assertion_failures = 0;

  // reference stops, for the loss-of-reference check
  int  ref_stops = 0;
  bit  ref_stopped = 0;
  real ref_missing_ps = 0.0;
  real ref_period_ps = 4000.0;

  function automatic void note(string kind, string text);
    if (fd != 0) $fwrite(fd, "%.6f %s %s\n", $realtime / 1000.0, kind, text);
  endfunction

  function automatic void assertion(string text);
    assertion_failures++;
    note("assertion", text);
  endfunction

endpackage
