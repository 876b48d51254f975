`timescale 1ns/1ps
// Real-number model of the sram32x8 macro at one corner. Writes store DIN in the array.
// A read builds its access time from the block delays (clock to wordline, the replica
// wordline's lag, the selected chain tap, tap to SAE, the sense amplifier at the
// differential it sees, the output stage) and drives DOUT at that time. Each bit's
// differential is its cell's current over the bitline capacitance from the wordline's
// turn-on lag to SAE, and the bit reads wrong when the differential does not beat its
// column's offset, or when the sense amplifier would resolve only after the next edge.
module sram32x8_model (input CLK, input [4:0] ADDR, input [7:0] DIN, input WE, input TM,
                       output reg [7:0] DOUT);

  localparam int ROWS = 16;
  localparam int COLUMNS = 16;
  localparam int BITS = 8;
  localparam int MAX_POINTS = 16;
  localparam int MAX_KEYS = 128;

  // Block parameters. The defaults are the tt figures of the model bench
  // (signoff sim signoff/sram32x8.toml model --corner tt, extracted slice, commit 4f9e60b).
  real clk_to_wl_ns = 0.5031;     // path deck, CLK 50% to the far wordline's 50%
  real wl_to_wlr_ns = 0.0126;     // path deck, far wordline to the replica wordline
  real tap_normal_ns = 0.4676;    // path deck, TM = 0, replica wordline to TAP
  real tap_early_ns = 0.1934;     // path deck, TM = 1, replica wordline to TAP
  real tap_to_sae_ns = 0.1182;    // path deck, TAP to SAE
  real cell_current_ua = 18.31;   // bitcell read current deck, bitlines at VDD
  real c_bl_ff = 51.12;           // column deck, a stored 0 discharging BL and DL
  real c_blb_ff = 50.88;          // column deck, a stored 1 discharging BLB and DLB
  real t0_ns = 0.0935;            // column deck, start of the differential after the wordline
  real c_cross_ff = 715.9;        // capacitance deck, the unselected column's pull on DL - DLB
  real kick0_mv = -0.13;          // column deck, DL - DLB before the wordline, column 0 selected
  real kick1_mv = 0.49;           // column deck, the same with column 1 selected
  real offset_mv = -0.081;        // offset testbench, nominal extracted slice
  real offset_sigma_mv = 5.82;    // A_VT fit and the input weights of the sense amplifier
  real out_rise_ns = 0.1771;      // sense deck, latch to DOUT rising into 10 fF
  real out_fall_ns = 0.1412;      // sense deck, latch to DOUT falling into 10 fF
  // sense deck, SAE 50% to the latch's 50% against the differential at SAE,
  // index 1 for a decision to read 1 and 0 for a 0
  int sense_points [0:1];
  real sense_mv [0:2*MAX_POINTS-1];
  real sense_ns [0:2*MAX_POINTS-1];

  // cell and column state
  reg stored [0:ROWS*COLUMNS-1];
  real cell_amps [0:ROWS*COLUMNS-1];
  bit cell_planted [0:ROWS*COLUMNS-1];
  real extra_offset_v [0:BITS-1];

  // figures of the last read
  real access_ns;
  real dv_mv [0:BITS-1];
  real window_last_ns;

  realtime last_edge;
  real period_ns;
  bit seen_edge;

  // default sense curve, tt
  task automatic default_curve();
    real one_mv [0:6];
    real one_ns [0:6];
    real zero_mv [0:6];
    real zero_ns [0:6];
    one_mv = '{5.634, 10.65, 20.68, 50.76, 100.8, 200.6, 395.2};
    one_ns = '{0.8151, 0.7629, 0.7041, 0.6210, 0.5611, 0.5185, 0.4839};
    zero_mv = '{4.383, 9.394, 19.42, 49.46, 99.44, 199.0, 392.8};
    zero_ns = '{1.0653, 0.9669, 0.8816, 0.7777, 0.7084, 0.6611, 0.6276};
    sense_points[0] = 7;
    sense_points[1] = 7;
    for (int k = 0; k < 7; k++) begin
      sense_mv[k] = zero_mv[k];
      sense_ns[k] = zero_ns[k];
      sense_mv[MAX_POINTS + k] = one_mv[k];
      sense_ns[MAX_POINTS + k] = one_ns[k];
    end
  endtask

  // parameter file
  string file_keys [0:MAX_KEYS-1];
  real file_values [0:MAX_KEYS-1];
  bit file_used [0:MAX_KEYS-1];
  int file_count;

  function automatic real need(input string key);
    for (int k = 0; k < file_count; k++)
      if (file_keys[k] == key) begin
        file_used[k] = 1;
        return file_values[k];
      end
    $fatal(1, "sram32x8_model: parameter %s missing from the parameter file", key);
    return 0.0;
  endfunction

  task automatic load_parameters(input string path);
    int handle, fields;
    string line, key, rest;
    real value;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "sram32x8_model: cannot open parameter file %s", path);
    file_count = 0;
    while ($fgets(line, handle)) begin
      fields = $sscanf(line, "%s", key);
      if (fields != 1 || key.substr(0, 0) == "#") continue;
      fields = $sscanf(line, "%s = %f%s", key, value, rest);
      if (fields != 2) $fatal(1, "sram32x8_model: cannot read line '%s' of %s", line, path);
      if (file_count == MAX_KEYS) $fatal(1, "sram32x8_model: more than %0d parameters in %s", MAX_KEYS, path);
      file_keys[file_count] = key;
      file_values[file_count] = value;
      file_used[file_count] = 0;
      file_count++;
    end
    $fclose(handle);

    clk_to_wl_ns = need("clk_to_wl_ns");
    wl_to_wlr_ns = need("wl_to_wlr_ns");
    tap_normal_ns = need("tap_normal_ns");
    tap_early_ns = need("tap_early_ns");
    tap_to_sae_ns = need("tap_to_sae_ns");
    t0_ns = need("t0_ns");
    cell_current_ua = need("cell_current_ua");
    c_bl_ff = need("c_bl_ff");
    c_blb_ff = need("c_blb_ff");
    c_cross_ff = need("c_cross_ff");
    kick0_mv = need("kick0_mv");
    kick1_mv = need("kick1_mv");
    offset_mv = need("offset_mv");
    offset_sigma_mv = need("offset_sigma_mv");
    out_rise_ns = need("out_rise_ns");
    out_fall_ns = need("out_fall_ns");
    for (int side = 0; side < 2; side++) begin
      sense_points[side] = $rtoi(need($sformatf("sense%0d_points", side)));
      if (sense_points[side] < 2 || sense_points[side] > MAX_POINTS)
        $fatal(1, "sram32x8_model: sense%0d_points must be 2 to %0d", side, MAX_POINTS);
      for (int k = 0; k < sense_points[side]; k++) begin
        sense_mv[side*MAX_POINTS + k] = need($sformatf("sense%0d_mv_%0d", side, k));
        sense_ns[side*MAX_POINTS + k] = need($sformatf("sense%0d_ns_%0d", side, k));
        if (sense_mv[side*MAX_POINTS + k] <= 0.0 ||
            (k > 0 && sense_mv[side*MAX_POINTS + k] <= sense_mv[side*MAX_POINTS + k - 1]))
          $fatal(1, "sram32x8_model: sense%0d differentials must rise from above 0", side);
      end
    end
    for (int k = 0; k < file_count; k++)
      if (!file_used[k]) $fatal(1, "sram32x8_model: unknown parameter %s in %s", file_keys[k], path);
    if (c_bl_ff <= 0.0 || c_blb_ff <= 0.0 || c_cross_ff <= 0.0 || cell_current_ua <= 0.0)
      $fatal(1, "sram32x8_model: capacitance and cell current must be positive");
  endtask

  // planting weak cells and poor amplifiers
  task set_cell_current(input integer row, input integer column, input real amps);
    if (row < 0 || row >= ROWS || column < 0 || column >= COLUMNS)
      $fatal(1, "sram32x8_model: no cell at row %0d, column %0d", row, column);
    cell_amps[row*COLUMNS + column] = amps;
    cell_planted[row*COLUMNS + column] = 1;
  endtask

  task set_offset(input integer bit_index, input real volts);
    if (bit_index < 0 || bit_index >= BITS) $fatal(1, "sram32x8_model: no bit %0d", bit_index);
    extra_offset_v[bit_index] = volts;
  endtask

  // one function a term of the access
  function automatic real tap_ns(input bit margin);
    return margin ? tap_early_ns : tap_normal_ns;
  endfunction

  // wordline 50% to SAE 50%
  function automatic real window_ns(input bit margin);
    return wl_to_wlr_ns + tap_ns(margin) + tap_to_sae_ns;
  endfunction

  // The data lines start each read slightly apart, by an amount that depends on the
  // selected column, because the extracted slice couples PRE_N's release unequally.
  function automatic real startup_v(input bit column);
    return 1e-3 * (column ? kick1_mv : kick0_mv);
  endfunction

  // Signed differential at SAE in volts, positive toward reading 1. A stored 1 pulls
  // BLB, so it develops on the complement's capacitance. The cell of the unselected
  // column on the same row pulls its own line, which couples weakly into the data line
  // on that side; an unwritten neighbour adds nothing.
  function automatic real differential_v(input bit value, input bit column, input real amps,
                                         input logic neighbour, input real neighbour_amps, input real window);
    real develop_ns, own, coupled;
    develop_ns = window - t0_ns;
    if (develop_ns < 0.0) develop_ns = 0.0;
    own = (value ? 1.0 : -1.0) * amps / (1e-15 * (value ? c_blb_ff : c_bl_ff));
    coupled = (neighbour === 1'bx) ? 0.0 : (neighbour ? 1.0 : -1.0) * neighbour_amps / (1e-15 * c_cross_ff);
    return startup_v(column) + (own + coupled) * develop_ns * 1e-9;
  endfunction

  function automatic real column_offset_v(input int bit_index);
    return 1e-3 * offset_mv + extra_offset_v[bit_index];
  endfunction

  // Interpolated in the log of the differential, since regeneration time grows with
  // log(1/dv). Below the first point the first segment's slope carries on, so a
  // vanishing overdrive gives a delay without bound. Above the last point it stays flat.
  function automatic real sense_delay_ns(input bit decided, input real overdrive_mv);
    int base, last, k;
    real x, x0, x1;
    base = decided * MAX_POINTS;
    last = sense_points[decided] - 1;
    if (overdrive_mv >= sense_mv[base + last]) return sense_ns[base + last];
    if (overdrive_mv < 1e-6) overdrive_mv = 1e-6;
    k = 0;
    for (int j = 1; j < last; j++)
      if (overdrive_mv >= sense_mv[base + j]) k = j;
    x = $ln(overdrive_mv);
    x0 = $ln(sense_mv[base + k]);
    x1 = $ln(sense_mv[base + k + 1]);
    return sense_ns[base + k] + (x - x0) * (sense_ns[base + k + 1] - sense_ns[base + k]) / (x1 - x0);
  endfunction

  function automatic real output_ns(input bit decided);
    return decided ? out_rise_ns : out_fall_ns;
  endfunction

  function automatic real read_access_ns(input bit margin, input bit decided, input real overdrive_mv);
    return clk_to_wl_ns + window_ns(margin) + sense_delay_ns(decided, overdrive_mv) + output_ns(decided);
  endfunction

  initial begin
    string path;
    DOUT = 8'bx;
    access_ns = 0.0;
    window_last_ns = 0.0;
    seen_edge = 0;
    period_ns = 0.0;
    for (int b = 0; b < BITS; b++) dv_mv[b] = 0.0;
    default_curve();
    if ($value$plusargs("sram_params=%s", path)) load_parameters(path);
    for (int k = 0; k < ROWS*COLUMNS; k++) begin
      stored[k] = 1'bx;
      if (!cell_planted[k]) cell_amps[k] = 1e-6 * cell_current_ua;
    end
  end

  // The timing check uses the period between the last two edges, so the first read of
  // a run is never failed for being late.
  always @(posedge CLK) begin
    int row, column;
    bit value, decided, late;
    real signed_v, margin_v, delay_ns, worst_ns;
    if (seen_edge) period_ns = $realtime - last_edge;
    last_edge = $realtime;
    seen_edge = 1;

    if (WE === 1'b1 && !$isunknown(ADDR)) begin
      row = ADDR[4:1];
      for (int b = 0; b < BITS; b++) stored[row*COLUMNS + 2*b + ADDR[0]] = DIN[b];
    end else if (WE === 1'b0 && !$isunknown(ADDR) && !$isunknown(TM)) begin
      row = ADDR[4:1];
      window_last_ns = window_ns(TM);
      worst_ns = 0.0;
      for (int b = 0; b < BITS; b++) begin
        column = 2*b + ADDR[0];
        if (stored[row*COLUMNS + column] === 1'bx) begin
          dv_mv[b] = 0.0;
          DOUT[b] <= #(read_access_ns(TM, 1'b0, 1e-3)) 1'bx;
        end else begin
          value = stored[row*COLUMNS + column];
          signed_v = differential_v(value, ADDR[0], cell_amps[row*COLUMNS + column],
                                    stored[row*COLUMNS + (column ^ 1)], cell_amps[row*COLUMNS + (column ^ 1)],
                                    window_last_ns);
          margin_v = signed_v - column_offset_v(b);
          decided = margin_v > 0.0;
          delay_ns = read_access_ns(TM, decided, 1e3 * (margin_v < 0.0 ? -margin_v : margin_v));
          late = period_ns > 0.0 && delay_ns > period_ns;
          dv_mv[b] = 1e3 * signed_v;
          if (delay_ns > worst_ns) worst_ns = delay_ns;
          DOUT[b] <= #(delay_ns) (late ? !value : decided);
        end
      end
      access_ns = worst_ns;
    end else if (WE !== 1'b1) begin
      DOUT <= #(clk_to_wl_ns) 8'bx;
    end
  end

endmodule
