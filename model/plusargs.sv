// Model plusargs

package plusargs;

  // Read a number that the run must supply
  function automatic real required(string name);
    string text;
    real value;
    if (!$value$plusargs({name, "=%s"}, text))
      $fatal(1, "missing parameter %s", name);
    if ($sscanf(text, "%f", value) != 1)
      $fatal(1, "parameter %s is not a number: %s", name, text);
    return value;
  endfunction

  // Read a number that the run must supply above zero
  function automatic real positive(string name);
    real value;
    value = required(name);
    if (value <= 0.0)
      $fatal(1, "parameter %s must be above zero, not %g", name, value);
    return value;
  endfunction

  // Read a number that has a default
  function automatic real optional(string name, real fallback);
    string text;
    real value;
    if (!$value$plusargs({name, "=%s"}, text))
      return fallback;
    if ($sscanf(text, "%f", value) != 1)
      $fatal(1, "plusarg %s is not a number: %s", name, text);
    return value;
  endfunction

  // Read a whole count that the run must supply
  function automatic int required_count(string name);
    real value;
    value = required(name);
    if (value < 0.0 || value != $floor(value))
      $fatal(1, "parameter %s is not a whole count: %g", name, value);
    return int'(value);
  endfunction

  // Read the number of points of a gain staircase
  function automatic int staircase_points(string ota);
    int points;
    points = required_count({ota, "_points"});
    if (points < 2 || points > 64)
      $fatal(1, "parameter %s_points must be 2 to 64, not %0d", ota, points);
    return points;
  endfunction

  // Read one output of a staircase, which must ascend from 0
  function automatic real staircase_vout(string ota, int i, real below);
    real value;
    value = required($sformatf("%s_vout_%0d", ota, i));
    if ((i == 0 && value != 0.0) || (i > 0 && value <= below))
      $fatal(1, "parameter %s_vout_%0d must ascend from 0", ota, i);
    return value;
  endfunction

  // Read one 1/A of a staircase
  function automatic real staircase_inverse(string ota, int i);
    real value;
    value = required($sformatf("%s_inv_gain_%0d", ota, i));
    if (value <= 0.0)
      $fatal(1, "parameter %s_inv_gain_%0d must be positive", ota, i);
    return value;
  endfunction

endpackage
