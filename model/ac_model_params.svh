// Parameter file reader, included inside each block model

// Every line of the file must be blank, a comment or exactly "name value", so a garbled
// file stops the run instead of leaving a parameter at a default.
function automatic real ac_param(input string name);
  string file, line, key, rest;
  int fd, fields, found, number;
  real value, result;

  if (!$value$plusargs("params=%s", file))
    $fatal(1, "no parameter file: run with +params=FILE");
  fd = $fopen(file, "r");
  if (fd == 0)
    $fatal(1, "cannot open parameter file %s", file);

  found = 0;
  number = 0;
  while ($fgets(line, fd)) begin
    number++;
    key = "";
    rest = "";
    fields = $sscanf(line, "%s %f %s", key, value, rest);
    if (fields <= 0 || key.len() == 0 || key.substr(0, 0) == "#")
      continue;
    if (fields != 2)
      $fatal(1, "%s line %0d is not 'name value': %s", file, number, line);
    if (key == name) begin
      found++;
      result = value;
    end
  end
  $fclose(fd);

  if (found != 1)
    $fatal(1, "parameter %s appears %0d times in %s", name, found, file);
  return result;
endfunction

function automatic string ac_indexed(input string prefix, input int index, input string suffix);
  return $sformatf("%s%0d%s", prefix, index, suffix);
endfunction

