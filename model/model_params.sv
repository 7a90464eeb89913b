// Parameter file reader shared by the block models.
`timescale 1ps/1fs

package model_params;

  string names[$];
  int    first[$];
  int    count[$];
  real   values[$];
  bit    loaded = 0;

  // LOAD
  // Lines are "name count v1 .. vcount"; a first token starting with '#' marks a comment.
  function automatic void load();
    string file;
    string token;
    string rest;
    int    fd;
    int    n;
    int    got;
    real   value;

    if (loaded) return;
    if (!$value$plusargs("params=%s", file)) $fatal(1, "model: no +params=FILE given");
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "model: cannot open parameter file %s", file);

    while (!$feof(fd)) begin
      got = $fscanf(fd, "%s", token);
      if (got != 1) break;
      if (token.substr(0, 0) == "#") begin
        got = $fgets(rest, fd);
        continue;
      end
      got = $fscanf(fd, "%d", n);
      if (got != 1 || n < 1) $fatal(1, "model: parameter %s has no valid count", token);
      names.push_back(token);
      first.push_back(values.size());
      count.push_back(n);
      for (int k = 0; k < n; k++) begin
        got = $fscanf(fd, "%f", value);
        if (got != 1) $fatal(1, "model: parameter %s has fewer than %0d values", token, n);
        values.push_back(value);
      end
    end
    $fclose(fd);
    loaded = 1;
  endfunction

  // LOOKUP
  function automatic int find(string name);
    load();
    for (int k = 0; k < names.size(); k++)
      if (names[k] == name) return k;
    $fatal(1, "model: parameter %s is missing from the parameter file", name);
    return -1;
  endfunction

  function automatic bit has(string name);
    load();
    for (int k = 0; k < names.size(); k++)
      if (names[k] == name) return 1;
    return 0;
  endfunction

  function automatic int size(string name);
    return count[find(name)];
  endfunction

  function automatic real value(string name, int index = 0);
    int k;
    k = find(name);
    if (index < 0 || index >= count[k]) $fatal(1, "model: parameter %s has no value %0d", name, index);
    return values[first[k] + index];
  endfunction

  function automatic real scalar(string name);
    int k;
    k = find(name);
    if (count[k] != 1) $fatal(1, "model: parameter %s needs one value, has %0d", name, count[k]);
    return values[first[k]];
  endfunction

endpackage
