// Parameter file reader and assertion count shared by the real-number models.
// The file named by +params= holds one "key value" a line, as written by benches/model.py.

`timescale 1ns / 1fs

package rnm_params;

  string names[$];
  real   values[$];
  bit    loaded = 1'b0;
  int    violations = 0;

  function automatic void load();
    string path;
    string line;
    string name;
    real   value;
    int    handle;
    int    fields;

    if (loaded) return;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "rnm_params: no +params=FILE");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "rnm_params: cannot open %s", path);
    while ($fgets(line, handle) != 0) begin
      if (line.len() < 2 || line[0] == "#") continue;
      fields = $sscanf(line, "%s %g", name, value);
      if (fields != 2) $fatal(1, "rnm_params: unreadable line in %s: %s", path, line);
      names.push_back(name);
      values.push_back(value);
    end
    $fclose(handle);
    if (names.size() == 0) $fatal(1, "rnm_params: %s holds no value", path);
    loaded = 1'b1;
  endfunction

  function automatic bit has(string key);
    load();
    foreach (names[k]) if (names[k] == key) return 1'b1;
    return 1'b0;
  endfunction

  function automatic real get(string key);
    load();
    foreach (names[k]) if (names[k] == key) return values[k];
    $fatal(1, "rnm_params: no %s in the parameter file", key);
    return 0.0;
  endfunction

  // Element count of a list written as key.0, key.1, ...
  function automatic int count(string key);
    int size = 0;
    while (has($sformatf("%s.%0d", key, size))) size++;
    return size;
  endfunction

  function automatic void violation(string what);
    violations++;
    $display("ASSERTION %s at %.3f ns", what, $realtime);
  endfunction

endpackage
