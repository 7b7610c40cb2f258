// Fitted block parameters, read from the text file named by +params=FILE.
package model_params;

  // Time runs in femtoseconds, because some simulators round $realtime to the
  // time unit.
  localparam real PS = 1e3;
  localparam real NS = 1e6;
  localparam real US = 1e9;

  // Each line of the file is "name value". scan returns the value of the
  // last line of that name, and found tells whether there was one.
  bit found;

  function automatic real scan(input string name);
    string path;
    string key;
    real   number;
    real   value;
    int    fd;
    int    fields;
    found = 0;
    value = 0.0;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "model: no +params=FILE given");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "model: cannot open parameter file %s", path);
    while (!$feof(fd)) begin
      fields = $fscanf(fd, "%s %f\n", key, number);
      if (fields == 2 && key == name) begin
        value = number;
        found = 1;
      end
    end
    $fclose(fd);
    return value;
  endfunction

  function automatic real get(input string name);
    real value;
    value = scan(name);
    if (!found)
      $fatal(1, "model: parameter %s missing from the parameter file", name);
    return value;
  endfunction

  function automatic real get_or(input string name, input real fallback);
    real value;
    value = scan(name);
    return found ? value : fallback;
  endfunction

  function automatic real plusarg(input string name, input real fallback);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      return fallback;
    return value;
  endfunction

endpackage
