// Main and auxiliary charge pumps

`timescale 1fs / 1fs

module pump (
  input  logic       up,
  input  logic       down,
  input  logic       aux_en,
  input  logic       cal_up,
  input  logic [2:0] trim,
  input  real        vc,
  input  real        vx,
  output real        main_current,
  output real        aux_current
);

  localparam int MAX_POINTS = 64;

  real grid [0:MAX_POINTS-1];
  real main_up [0:MAX_POINTS-1];
  real main_down [0:MAX_POINTS-1];
  real aux_up [0:MAX_POINTS-1];
  real aux_down [0:MAX_POINTS-1];
  real trim_scale [0:7];
  real vdd;
  real used_vc, used_vx;
  int  points;
  bit  ready = 1'b0;

  initial begin
    string path, line, key;
    int file, row, column, found;
    real value;

    points = 0;
    found = 0;
    vdd = 0.0;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "pump: no +params file");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "pump: cannot open %s", path);
    while ($fgets(line, file)) begin
      if ($sscanf(line, "%s %d %d %f", key, row, column, value) != 4)
        continue;
      if (column >= MAX_POINTS)
        $fatal(1, "pump: %s has more than %0d points", key, MAX_POINTS);
      if (key == "pump_vc") begin
        grid[column] = value;
        if (column + 1 > points) points = column + 1;
      end else if (key == "pump_main_up") main_up[column] = value;
      else if (key == "pump_main_dn") main_down[column] = value;
      else if (key == "pump_aux_up") aux_up[column] = value;
      else if (key == "pump_aux_dn") aux_down[column] = value;
      else if (key == "trim_scale") begin
        trim_scale[column] = value;
        found++;
      end else if (key == "vdd") vdd = value;
    end
    $fclose(file);
    if (points < 2 || found != 8 || vdd <= 0.0)
      $fatal(1, "pump: need pump_vc with two or more points, eight trim_scale values and vdd");
    main_current = 0.0;
    aux_current = 0.0;
    used_vc = 0.0;
    used_vx = 0.0;
    ready = 1'b1;
  end

  // Interpolate one table at v. Beyond the measured range toward its own
  // rail a source falls linearly from its end value to zero at that rail,
  // so an open loop cannot pump a node past the supply. Toward the other
  // rail it keeps its end value.
  function automatic real current(input int which, input real v);
    real low, high, value;
    int k;
    bit sink;
    k = 0;
    while (k < points - 2 && v > grid[k + 1]) k++;
    case (which)
      0: begin low = main_up[k]; high = main_up[k + 1]; end
      1: begin low = main_down[k]; high = main_down[k + 1]; end
      2: begin low = aux_up[k]; high = aux_up[k + 1]; end
      default: begin low = aux_down[k]; high = aux_down[k + 1]; end
    endcase
    sink = which % 2;
    if (v <= grid[0])
      value = sink ? low * v / grid[0] : low;
    else if (v >= grid[points - 1])
      value = sink ? high : high * (vdd - v) / (vdd - grid[points - 1]);
    else
      value = low + (high - low) * (v - grid[k]) / (grid[k + 1] - grid[k]);
    return value > 0.0 ? value : 0.0;
  endfunction

  // Follow vc and vx in steps of a millivolt, so a pump edge does not
  // update the filter twice. A millivolt moves a current that drifts 8% over
  // 0.3 V by less than 0.03%.
  always @(vc or vx)
    if (ready && ($abs(vc - used_vc) >= 1.0e-3 || $abs(vx - used_vx) >= 1.0e-3))
      evaluate();

  always @(up or down or aux_en or cal_up or trim)
    if (ready) evaluate();

  task automatic evaluate();
    real scale, source, sink;
    used_vc = vc;
    used_vx = vx;
    scale = (^trim) === 1'bx ? 0.0 : trim_scale[trim];
    source = (up === 1'b1 || cal_up === 1'b1) ? current(0, vc) : 0.0;
    sink = (down === 1'b1) ? current(1, vc) : 0.0;
    main_current = scale * (source - sink);
    if (aux_en === 1'b1)
      aux_current = -scale * ((up === 1'b1 ? current(2, vx) : 0.0)
                              - (down === 1'b1 ? current(3, vx) : 0.0));
    else
      aux_current = 0.0;
  endtask

endmodule
