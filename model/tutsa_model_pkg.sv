// Unit-size file reader and true group spreads, shared by the model testbenches.
package tutsa_model_pkg;

  localparam logic [31:0] RESET_GROUPING = 32'h1bb1_4ee4;

  // SIZES FILE
  // Sixteen differential unit sizes in fF, one a line, unit 0 first. Returns an empty string or the problem.
  function automatic string read_unit_sizes(input string path, output real sizes [16]);
    int  file;
    int  count;
    real value;
    string rest;
    file = $fopen(path, "r");
    if (file == 0)
      return $sformatf("cannot open %s", path);
    for (int unit = 0; unit < 16; unit++) begin
      count = $fscanf(file, "%f", value);
      if (count != 1) begin
        $fclose(file);
        return $sformatf("%s: unit %0d is missing or not a number", path, unit);
      end
      if (!(value > 1.0 && value < 1000.0)) begin
        $fclose(file);
        return $sformatf("%s: unit %0d is %g fF", path, unit, value);
      end
      sizes[unit] = value * 1e-15;
    end
    count = $fscanf(file, "%s", rest);
    $fclose(file);
    if (count == 1)
      return $sformatf("%s: more than sixteen values (%s)", path, rest);
    return "";
  endfunction

  // TRUE SPREADS
  function automatic real group_size(input real sizes [16], input logic [31:0] grouping, input int group);
    real sum;
    sum = 0.0;
    for (int unit = 0; unit < 16; unit++)
      if (grouping[2*unit +: 2] == 2'(group))
        sum += sizes[unit];
    return sum;
  endfunction

  function automatic bit valid_grouping(input logic [31:0] grouping);
    int count [4];
    count = '{0, 0, 0, 0};
    for (int unit = 0; unit < 16; unit++)
      count[grouping[2*unit +: 2]]++;
    return count[0] == 4 && count[1] == 4 && count[2] == 4 && count[3] == 4;
  endfunction

  // largest less smallest group, as a percentage of the mean unit
  function automatic real spread_pct(input real sizes [16], input logic [31:0] grouping);
    real largest, smallest, size, mean;
    mean = 0.0;
    for (int unit = 0; unit < 16; unit++)
      mean += sizes[unit] / 16.0;
    largest  = group_size(sizes, grouping, 0);
    smallest = largest;
    for (int group = 1; group < 4; group++) begin
      size = group_size(sizes, grouping, group);
      if (size > largest)
        largest = size;
      if (size < smallest)
        smallest = size;
    end
    return 100.0 * (largest - smallest) / mean;
  endfunction

endpackage
