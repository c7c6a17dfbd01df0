`timescale 1ps/1fs

module weirlane_model #(
  parameter        TABLES = "model/tables",
  parameter int    STEP_PS = 20,
  // output voltage at time zero, as a bench's .ic sets it; the filters start settled on it
  parameter real   VOUT_START = 0.0
) (
  input  logic        clk_fast,
  input  logic        clk_fine,
  input  logic        en,
  input  logic [1:0]  range_code,
  input  real         vref,
  input  real         load_current,
  output real         vout,
  output logic        ready,
  output logic        burst,

  // comparator offsets in volts, each added to its own trip (VREF - VOUT for main and LOW, VOUT - VREF for HIGH)
  input  real         offset_main,
  input  real         offset_high,
  input  real         offset_low,

  // codes as the units see them, and the comparator outputs
  output logic [63:0] coarse,
  output logic [31:0] fine,
  output logic        main_en,
  output logic        up,
  output logic        high,
  output logic        low
);

  localparam int ROWS = 256;
  localparam real DT = STEP_PS * 1.0e-12;

  // The filters ahead of every comparator input are 5436 Ohm and 0.2 pF. The tap nodes of the
  // window strings have the same source resistance by design.
  localparam real FILTER_TAU = 1.09e-9;

  // controller clock to a unit gate: input bridge 60 ps, controller 150 ps, output bridge edge
  // and NAND2 driver
  localparam real CODE_DELAY = 0.35e-9;

  // the lane load folds back to zero below 0.3 V
  localparam real LOAD_KNEE = 0.3;

  // tables
  real vin;
  real vds_grid [ROWS];
  real fine_unit [ROWS];
  real coarse_unit [ROWS];
  real off_array [ROWS];
  int  array_rows;
  real vout_grid [ROWS];
  real discharge_current [ROWS];
  int  discharge_rows;
  real trip, inner_trip;
  real overdrive_grid [ROWS];
  real delay_grid [ROWS];
  int  delay_rows;
  real out_ratio [4];
  real ref_ratio [4];
  real capacitance;

  // linear interpolation, clamped at both ends
  // Icarus cannot pass unpacked arrays to a function, so each table has its own lookup. The
  // start row comes from the mean spacing and is then walked to the right segment.
  function automatic real array_lookup(input int column, input real vds);
    int  i;
    real weight, low_value, high_value;
    if (vds <= vds_grid[0])
      i = 0;
    else if (vds >= vds_grid[array_rows - 1])
      i = array_rows - 2;
    else begin
      i = int'($floor((vds - vds_grid[0]) / (vds_grid[array_rows - 1] - vds_grid[0])
                      * (array_rows - 1)));
      if (i > array_rows - 2)
        i = array_rows - 2;
      while (i > 0 && vds_grid[i] > vds)
        i--;
      while (i < array_rows - 2 && vds_grid[i + 1] < vds)
        i++;
    end
    weight = (vds - vds_grid[i]) / (vds_grid[i + 1] - vds_grid[i]);
    if (weight < 0.0)
      weight = 0.0;
    if (weight > 1.0)
      weight = 1.0;
    case (column)
      0: begin low_value = fine_unit[i]; high_value = fine_unit[i + 1]; end
      1: begin low_value = coarse_unit[i]; high_value = coarse_unit[i + 1]; end
      default: begin low_value = off_array[i]; high_value = off_array[i + 1]; end
    endcase
    return low_value + weight * (high_value - low_value);
  endfunction

  function automatic real discharge_lookup(input real level);
    int  i;
    real weight;
    i = 0;
    while (i < discharge_rows - 2 && vout_grid[i + 1] < level)
      i++;
    weight = (level - vout_grid[i]) / (vout_grid[i + 1] - vout_grid[i]);
    if (weight < 0.0)
      weight = 0.0;
    if (weight > 1.0)
      weight = 1.0;
    return discharge_current[i] + weight * (discharge_current[i + 1] - discharge_current[i]);
  endfunction

  // decision delay against overdrive
  // Below the smallest tabled overdrive the delay grows with the log of the overdrive, as a
  // regenerative latch does, with the slope of the first two rows.
  function automatic real decision_delay(input real overdrive);
    int  i;
    real magnitude, slope, weight;
    magnitude = overdrive < 0.0 ? -overdrive : overdrive;
    if (magnitude < overdrive_grid[0]) begin
      slope = (delay_grid[0] - delay_grid[1]) / $ln(overdrive_grid[1] / overdrive_grid[0]);
      if (magnitude < 1.0e-12)
        magnitude = 1.0e-12;
      return delay_grid[0] + slope * $ln(overdrive_grid[0] / magnitude);
    end
    i = 0;
    while (i < delay_rows - 2 && overdrive_grid[i + 1] < magnitude)
      i++;
    weight = (magnitude - overdrive_grid[i]) / (overdrive_grid[i + 1] - overdrive_grid[i]);
    if (weight > 1.0)
      weight = 1.0;
    return delay_grid[i] + weight * (delay_grid[i + 1] - delay_grid[i]);
  endfunction

  // table reading
  function automatic int open_table(input string name);
    int    handle;
    string path;
    // Icarus opens a concatenation as given but then reads nothing from it, so the path is
    // built in a string first.
    path = {TABLES, "/", name};
    handle = $fopen(path, "r");
    if (handle == 0) begin
      $display("error: cannot read %s/%s", TABLES, name);
      $fatal(1);
    end
    return handle;
  endfunction

  initial begin
    int    handle, fields, code;
    string line, key;
    real   a, b, c, d;

    vin = 0.0;
    array_rows = 0;
    handle = open_table("array.txt");
    while ($fgets(line, handle) != 0) begin
      if (line.len() < 2 || line[0] == "#")
        continue;
      fields = $sscanf(line, "%s %f %f %f %f", key, a, b, c, d);
      if (key == "vin" && fields == 2)
        vin = a;
      else if (key == "unit" && fields == 5 && array_rows < ROWS) begin
        vds_grid[array_rows] = a;
        fine_unit[array_rows] = b;
        coarse_unit[array_rows] = c;
        off_array[array_rows] = d;
        array_rows++;
      end else begin
        $display("error: unreadable line in array.txt: %s", line);
        $fatal(1);
      end
    end
    $fclose(handle);

    discharge_rows = 0;
    handle = open_table("powerdown.txt");
    while ($fgets(line, handle) != 0) begin
      if (line.len() < 2 || line[0] == "#")
        continue;
      fields = $sscanf(line, "%s %f %f", key, a, b);
      if (key == "discharge" && fields == 3 && discharge_rows < ROWS) begin
        vout_grid[discharge_rows] = a;
        discharge_current[discharge_rows] = b;
        discharge_rows++;
      end else begin
        $display("error: unreadable line in powerdown.txt: %s", line);
        $fatal(1);
      end
    end
    $fclose(handle);

    trip = 1.0;
    inner_trip = 1.0;
    delay_rows = 0;
    handle = open_table("comparator.txt");
    while ($fgets(line, handle) != 0) begin
      if (line.len() < 2 || line[0] == "#")
        continue;
      fields = $sscanf(line, "%s %f %f", key, a, b);
      if (key == "offset" && fields == 2)
        trip = a;
      else if (key == "inner_offset" && fields == 2)
        inner_trip = a;
      else if (key == "delay" && fields == 3 && delay_rows < ROWS) begin
        overdrive_grid[delay_rows] = a;
        delay_grid[delay_rows] = b;
        delay_rows++;
      end else begin
        $display("error: unreadable line in comparator.txt: %s", line);
        $fatal(1);
      end
    end
    $fclose(handle);

    foreach (out_ratio[i]) begin
      out_ratio[i] = 0.0;
      ref_ratio[i] = 0.0;
    end
    handle = open_table("window.txt");
    while ($fgets(line, handle) != 0) begin
      if (line.len() < 2 || line[0] == "#")
        continue;
      fields = $sscanf(line, "%s %d %f %f", key, code, a, b);
      if (key == "ratio" && fields == 4 && code >= 0 && code < 4) begin
        out_ratio[code] = a;
        ref_ratio[code] = b;
      end else begin
        $display("error: unreadable line in window.txt: %s", line);
        $fatal(1);
      end
    end
    $fclose(handle);

    capacitance = 0.0;
    handle = open_table("output.txt");
    while ($fgets(line, handle) != 0) begin
      if (line.len() < 2 || line[0] == "#")
        continue;
      fields = $sscanf(line, "%s %f", key, a);
      if (key == "capacitance" && fields == 2)
        capacitance = a;
      else begin
        $display("error: unreadable line in output.txt: %s", line);
        $fatal(1);
      end
    end
    $fclose(handle);

    if (vin <= 0.0 || array_rows < 8 || discharge_rows < 8 || delay_rows < 2 || trip > 0.1
        || inner_trip > 0.1 || capacitance <= 0.0 || out_ratio[0] * out_ratio[1] * out_ratio[2]
        * out_ratio[3] * ref_ratio[0] * ref_ratio[1] * ref_ratio[2] * ref_ratio[3] <= 0.0) begin
      $display("error: incomplete tables in %s", TABLES);
      $fatal(1);
    end
  end

  // power-down block
  // EN gates both clocks and holds the controller in reset, and the array is enabled once the
  // controller is awake. MAIN_EN gates the main comparator's clock through a latch that is open
  // while CLK_FAST is low. CLK_FINE reaches the controller FINE_LAG_PS after CLK_FAST, as the hold
  // repair on its input delays it behind the clock tree.
  localparam int FINE_LAG_PS = 300;

  logic clk, clk_fine_gated, clk_main, main_open, awake, ena;

  assign clk = clk_fast & en;
  assign #(FINE_LAG_PS) clk_fine_gated = clk_fine & en;

  always_latch
    if (!clk)
      main_open = main_en;

  assign clk_main = clk & main_open;
  assign ena = en & awake;

  // A reset pulse at 1 ps starts the controller from a known state, because EN held at one level
  // from time 0 gives no reset edge.
  logic rst_n;

  initial begin
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #1 rst_n = en;
  end

  always @(en)
    rst_n = en;

  // controller
  logic [63:0] coarse_code;
  logic [31:0] fine_code;

  weirlane_ctrl controller (
    .clk        (clk),
    .clk_fine   (clk_fine_gated),
    .rst_n      (rst_n),
    .up         (up),
    .high       (high),
    .low        (low),
    .coarse     (coarse_code),
    .fine_array (fine_code),
    .ready      (ready),
    .burst      (burst),
    .main_en    (main_en),
    .awake      (awake)
  );

  // bridge and unit drivers
  initial begin
    coarse = '0;
    fine = '0;
  end

  always @(coarse_code)
    coarse <= #(CODE_DELAY * 1.0e12) coarse_code;

  always @(fine_code)
    fine <= #(CODE_DELAY * 1.0e12) fine_code;

  int coarse_on, fine_on;

  always_comb begin
    coarse_on = 0;
    fine_on = 0;
    for (int i = 0; i < 64; i++)
      coarse_on += int'(coarse[i]);
    for (int i = 0; i < 32; i++)
      fine_on += int'(fine[i]);
  end

  // output node
  // Forward Euler on C dV/dt = I_array - I_load - I_discharge. A 20 ps step moves VOUT by at most
  // 0.7 mV at the full array, and the array's output conductance stays far inside the step's
  // stability bound.
  real vout_filtered, vref_filtered;
  real array_current, lane_current, discharge;

  initial begin
    vout = VOUT_START;
    vout_filtered = VOUT_START;
    vref_filtered = VOUT_START > 0.0 ? vref : 0.0;
    array_current = 0.0;
    lane_current = 0.0;
    discharge = 0.0;
  end

  always #(STEP_PS) begin
    real vds, share;
    vds = vin - vout;
    array_current = array_lookup(2, vds);
    if (ena)
      array_current += coarse_on * array_lookup(1, vds) + fine_on * array_lookup(0, vds);
    share = vout / LOAD_KNEE;
    lane_current = load_current * (share < 0.0 ? 0.0 : share > 1.0 ? 1.0 : share);
    discharge = en ? 0.0 : discharge_lookup(vout);
    vout += (array_current - lane_current - discharge) * DT / capacitance;
    share = 1.0 - $exp(-DT / FILTER_TAU);
    vout_filtered += (vout - vout_filtered) * share;
    vref_filtered += (vref - vref_filtered) * share;
  end

  // comparators
  // Each decides on the rising edge of its clock, from the filtered pins, and its SR latch
  // holds the output until a different decision lands after the decision delay.
  initial begin
    up = 1'b0;
    high = 1'b0;
    low = 1'b0;
  end

  always @(posedge clk_main) begin
    real overdrive;
    overdrive = vref_filtered - vout_filtered - inner_trip - offset_main;
    up <= #(decision_delay(overdrive) * 1.0e12) overdrive > 0.0;
  end

  always @(posedge clk) begin
    real ratio, overdrive;
    ratio = out_ratio[range_code];
    overdrive = ratio * vout_filtered - vref_filtered - inner_trip - ratio * offset_high;
    high <= #(decision_delay(overdrive) * 1.0e12) overdrive > 0.0;
    ratio = ref_ratio[range_code];
    overdrive = ratio * vref_filtered - vout_filtered - inner_trip - offset_low;
    low <= #(decision_delay(overdrive) * 1.0e12) overdrive > 0.0;
  end

endmodule
