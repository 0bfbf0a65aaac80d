`timescale 1ns / 1ps

// Real-number model of the converter's analog part: sampling switches, array and drivers,
// comparator. Every figure comes from a parameter file that the block simulations of one
// corner write, one "name value" pair a line. Voltages are differential, in volts.
module sar_adc_model #(
    parameter PARAMETERS = "model_parameters.txt",
    parameter bit NOISE = 1'b1,
    parameter integer SEED = 1
) (
    input  real        vin,
    input  logic       sample,
    input  logic       rejoin,
    input  logic       latch_clk,
    input  logic [9:0] dac_p,
    input  logic [9:0] dac_n,
    output logic       cmp_p,
    output logic       cmp_n
);

  localparam integer BITS = 10;
  localparam integer MAX_POINTS = 32;
  localparam real HALF_SCALE_CODES = 512.0;
  localparam real BOLTZMANN = 1.380649e-23;

  real weight[BITS];
  real curve_input_v[MAX_POINTS];
  real switch_error_v[MAX_POINTS];
  real rejoin_error_lsb[MAX_POINTS];
  integer points;
  real full_scale_v, switch_offset_v, sampling_capacitance_f, temperature_c;
  real comparator_noise_v, comparator_offset_v, top_plate_lsb_v;

  // parameter file
  initial begin : read_parameters
    integer file, fields, found;
    reg [8*48:1] name;
    real value;
    // one flag a value, so that a name given twice fails as one left out would
    bit [8 + BITS + 3 * MAX_POINTS - 1:0] seen;
    integer slot;

    points = 0;
    found = 0;
    seen = '0;
    file = $fopen(PARAMETERS, "r");
    if (file == 0) $fatal(1, "sar_adc_model: cannot open %0s", PARAMETERS);
    while (!$feof(file)) begin
      fields = $fscanf(file, "%s %f\n", name, value);
      if (fields != 2) $fatal(1, "sar_adc_model: %0s: unreadable line after %0d values", PARAMETERS, found);
      found = found + 1;
      slot = -1;
      if (name == "full_scale_v") begin full_scale_v = value; slot = 0; end
      else if (name == "switch_offset_v") begin switch_offset_v = value; slot = 1; end
      else if (name == "sampling_capacitance_f") begin sampling_capacitance_f = value; slot = 2; end
      else if (name == "temperature_c") begin temperature_c = value; slot = 3; end
      else if (name == "comparator_noise_v") begin comparator_noise_v = value; slot = 4; end
      else if (name == "comparator_offset_v") begin comparator_offset_v = value; slot = 5; end
      else if (name == "top_plate_lsb_v") begin top_plate_lsb_v = value; slot = 6; end
      else if (name == "curve_points") begin points = $rtoi(value); slot = 7; end
      else begin
        for (int i = 0; i < MAX_POINTS; i++) begin
          if (i < BITS && name == indexed_name("weight", i)) begin
            weight[i] = value;
            slot = 8 + i;
          end
          if (name == indexed_name("curve_input_v", i)) begin
            curve_input_v[i] = value;
            slot = 8 + BITS + i;
          end
          if (name == indexed_name("switch_error_v", i)) begin
            switch_error_v[i] = value;
            slot = 8 + BITS + MAX_POINTS + i;
          end
          if (name == indexed_name("rejoin_error_lsb", i)) begin
            rejoin_error_lsb[i] = value;
            slot = 8 + BITS + 2 * MAX_POINTS + i;
          end
        end
      end
      if (slot < 0) $fatal(1, "sar_adc_model: %0s: unknown name %0s", PARAMETERS, name);
      if (seen[slot]) $fatal(1, "sar_adc_model: %0s: %0s given twice", PARAMETERS, name);
      seen[slot] = 1'b1;
    end
    $fclose(file);
    if (found != 8 + BITS + 3 * points || points < 3 || points > MAX_POINTS)
      $fatal(1, "sar_adc_model: %0s holds %0d values for %0d curve points", PARAMETERS, found, points);
    if (!(full_scale_v > 0.0 && top_plate_lsb_v > 0.0 && sampling_capacitance_f > 0.0))
      $fatal(1, "sar_adc_model: %0s: full scale, top-plate LSB and sampling capacitance must be positive",
             PARAMETERS);
    for (int i = 1; i < points; i++)
      if (!(curve_input_v[i] > curve_input_v[i-1]))
        $fatal(1, "sar_adc_model: %0s: curve inputs must rise", PARAMETERS);
  end

  function automatic [8*48:1] indexed_name(input [8*24:1] stem, input integer index);
    reg [8*48:1] text;
    $sformat(text, "%0s%0d", stem, index);
    return text;
  endfunction

  // piecewise-linear curve, held at its end values outside the measured inputs
  function automatic real curve(input real x, input bit rejoin_term);
    real low, high, fraction;
    if (x <= curve_input_v[0]) return rejoin_term ? rejoin_error_lsb[0] : switch_error_v[0];
    if (x >= curve_input_v[points-1])
      return rejoin_term ? rejoin_error_lsb[points-1] : switch_error_v[points-1];
    for (int i = 1; i < points; i++) begin
      if (x <= curve_input_v[i]) begin
        fraction = (x - curve_input_v[i-1]) / (curve_input_v[i] - curve_input_v[i-1]);
        low = rejoin_term ? rejoin_error_lsb[i-1] : switch_error_v[i-1];
        high = rejoin_term ? rejoin_error_lsb[i] : switch_error_v[i];
        return low + fraction * (high - low);
      end
    end
    return 0.0;
  endfunction

  // gaussian draw from integer microvolts, which is what $dist_normal takes
  integer seed = SEED;
  function automatic real gaussian(input real sigma_v);
    if (!NOISE || sigma_v <= 0.0) return 0.0;
    return $dist_normal(seed, 0, $rtoi(sigma_v * 1e6 + 0.5)) * 1e-6;
  endfunction

  function automatic real ktc_noise_v();
    return $sqrt(2.0 * BOLTZMANN * (temperature_c + 273.15) / sampling_capacitance_f);
  endfunction

  // bottom-plate words: a driver input low puts its plate at the reference
  logic [9:0] bottom_p, bottom_n, sampled_p, sampled_n;
  assign bottom_p = ~dac_p;
  assign bottom_n = ~dac_n;

  // held sample, in LSB of the array about its mid code
  real sampled_v, held_lsb;
  always @(negedge sample) begin
    sampled_v = vin + gaussian(ktc_noise_v());
    sampled_p = bottom_p;
    sampled_n = bottom_n;
    held_lsb = (sampled_v + switch_offset_v + curve(sampled_v, 1'b0)) * HALF_SCALE_CODES / full_scale_v;
  end

  // charge that the preamplifier's gates and the released well leave on the top plates
  always @(posedge rejoin) held_lsb = held_lsb + curve(sampled_v, 1'b1);

  // each bit moves the top plates by half its weight on either side
  function automatic real array_lsb();
    real sum = 0.0;
    for (int k = 0; k < BITS; k++)
      sum += weight[k] * (($itor(bottom_p[k]) - $itor(sampled_p[k])) - ($itor(bottom_n[k]) - $itor(sampled_n[k]))) / 2.0;
    return sum;
  endfunction

  // the SR latch behind the comparator holds each decision until the next clock
  real residue_lsb;
  always @(posedge latch_clk) begin
    residue_lsb = held_lsb + array_lsb() - (comparator_offset_v + gaussian(comparator_noise_v)) / top_plate_lsb_v;
    cmp_p <= residue_lsb > 0.0;
    cmp_n <= !(residue_lsb > 0.0);
  end

  initial begin
    cmp_p = 1'b0;
    cmp_n = 1'b0;
  end

endmodule
