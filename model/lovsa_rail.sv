`timescale 1ps/1fs

module lovsa_rail (
  output real dv
);

  real step_ps = 0.0;
  real values [$];

  initial dv = 0.0;

  // title line, then one deviation in volts a line
  function automatic void load(string file);
    int fd;
    string magic;
    real step_ns, value;
    int count;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "rail sequence %s: cannot open the file", file);
    if ($fscanf(fd, "%s %f %d", magic, step_ns, count) != 3 || magic != "lovsa-rail")
      $fatal(1, "rail sequence %s does not begin with 'lovsa-rail STEP_NS COUNT'", file);
    if (!(step_ns > 0.0) || count < 2) $fatal(1, "rail sequence %s: step %g ns, count %0d", file, step_ns, count);
    values.delete();
    while ($fscanf(fd, "%f", value) == 1) values.push_back(value);
    if (!$feof(fd)) $fatal(1, "rail sequence %s: a value is not a number after line %0d", file, values.size() + 1);
    $fclose(fd);
    if (values.size() != count)
      $fatal(1, "rail sequence %s gives %0d values and holds %0d", file, count, values.size());
    step_ps = step_ns * 1000.0;
  endfunction

  function automatic real span_ps();
    return values.size() > 1 ? step_ps * (values.size() - 1) : 0.0;
  endfunction

  // linear between the grid's points
  function automatic real deviation(real now);
    real position;
    int i;
    if (values.size() == 0) return 0.0;
    position = now / step_ps;
    i = int'($floor(position));
    if (i < 0 || i >= values.size() - 1) $fatal(1, "rail sequence ends at %g ns, before %g ns", span_ps() / 1000.0,
                                              now / 1000.0);
    return values[i] + (values[i + 1] - values[i]) * (position - i);
  endfunction

  task automatic step();
    dv = deviation($realtime);
  endtask

endmodule
