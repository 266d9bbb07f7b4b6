`timescale 1ns / 1ps

// Real-number model of one column channel and the pixels of its column. Levels are in volts and
// times in ns. The error terms are parameters that the model bench fits from block simulations at
// the corner that it runs; load_parameters() takes them from a file of "name value" lines, and the
// defaults are the ideal design.
module channel_model #(
    parameter int ROWS = 240
) (
    input logic sel0,
    input logic sel1,
    input logic sel2,
    input logic sel3,
    input logic b0,
    input logic b1,
    input logic b2,
    input logic rst,
    input logic fb_rep,
    input logic fb_sen,
    input logic pre,
    input logic wr,
    input logic rd,
    input logic xf,
    input logic sink,
    input logic pol,
    input logic set_red,
    input logic set_green,
    input logic set_blue,
    input int   row,
    output real vdac,
    output real vcom,
    output real electrode
);

  // reference sets of the gamma set multiplexer, and the bus that the selected set drives
  real red_vref[5] = '{0.9, 1.3, 1.9, 2.5, 2.9};
  real green_vref[5] = '{1.1, 1.45, 1.9, 2.35, 2.7};
  real blue_vref[5] = '{1.3, 1.6, 1.9, 2.2, 2.5};
  real vref[5] = '{0.0, 0.0, 0.0, 0.0, 0.0};

  // vcom driver levels
  real vcom_low = 0.9;
  real vcom_high = 2.9;

  // c-2c ladder, shares of vhi - vlo
  real dac_weight_msb = 0.5;
  real dac_weight_lsb = 0.25;
  real dac_weight_half = 0.125;
  real dac_offset_mv = 0.0;
  real dac_offset_slope_mv_per_v = 0.0;

  // column amplifier in the pixel loop, at the lowest, middle and highest levels
  real level_low = 0.95;
  real level_middle = 1.9;
  real level_high = 2.85;
  real amp_offset_low_mv = 0.0;
  real amp_offset_middle_mv = 0.0;
  real amp_offset_high_mv = 0.0;
  real amp_gain_low_db = 200.0;
  real amp_gain_middle_db = 200.0;
  real amp_gain_high_db = 200.0;

  // switch charge, as seen at the follower's source (write) and on the electrode (transfer)
  real write_step_low_mv = 0.0;
  real write_step_middle_mv = 0.0;
  real write_step_high_mv = 0.0;
  real transfer_step_low_mv = 0.0;
  real transfer_step_middle_mv = 0.0;
  real transfer_step_high_mv = 0.0;
  real transfer_memory = 0.0;

  // leakage at 70 C, mV per ms, for an electrode level held at the bottom and the top of the range
  real c1_hold_low_mv_per_ms = 0.0;
  real c1_hold_high_mv_per_ms = 0.0;
  real droop_low_mv_per_ms = 0.0;
  real droop_high_mv_per_ms = 0.0;

  // preset through the replica follower, below the target
  real preset_margin_mv = 150.0;

  task automatic load_parameters(input string path);
    int fd, found;
    string name;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "channel_model: cannot open %s", path);
    while (!$feof(fd)) begin
      found = $fscanf(fd, "%s %f\n", name, value);
      if (found == 2) set_parameter(name, value);
      else if (found > 0) $fatal(1, "channel_model: unreadable line in %s after %s", path, name);
    end
    $fclose(fd);
  endtask

  // Icarus matches a case on a string against its first item alone, so names are compared one by one
  task automatic set_parameter(input string name, input real value);
    if (name == "red_vref0") red_vref[0] = value;
    else if (name == "red_vref1") red_vref[1] = value;
    else if (name == "red_vref2") red_vref[2] = value;
    else if (name == "red_vref3") red_vref[3] = value;
    else if (name == "red_vref4") red_vref[4] = value;
    else if (name == "green_vref0") green_vref[0] = value;
    else if (name == "green_vref1") green_vref[1] = value;
    else if (name == "green_vref2") green_vref[2] = value;
    else if (name == "green_vref3") green_vref[3] = value;
    else if (name == "green_vref4") green_vref[4] = value;
    else if (name == "blue_vref0") blue_vref[0] = value;
    else if (name == "blue_vref1") blue_vref[1] = value;
    else if (name == "blue_vref2") blue_vref[2] = value;
    else if (name == "blue_vref3") blue_vref[3] = value;
    else if (name == "blue_vref4") blue_vref[4] = value;
    else if (name == "vcom_low") vcom_low = value;
    else if (name == "vcom_high") vcom_high = value;
    else if (name == "dac_weight_msb") dac_weight_msb = value;
    else if (name == "dac_weight_lsb") dac_weight_lsb = value;
    else if (name == "dac_weight_half") dac_weight_half = value;
    else if (name == "dac_offset_mv") dac_offset_mv = value;
    else if (name == "dac_offset_slope_mv_per_v") dac_offset_slope_mv_per_v = value;
    else if (name == "amp_offset_low_mv") amp_offset_low_mv = value;
    else if (name == "amp_offset_middle_mv") amp_offset_middle_mv = value;
    else if (name == "amp_offset_high_mv") amp_offset_high_mv = value;
    else if (name == "amp_gain_low_db") amp_gain_low_db = value;
    else if (name == "amp_gain_middle_db") amp_gain_middle_db = value;
    else if (name == "amp_gain_high_db") amp_gain_high_db = value;
    else if (name == "write_step_low_mv") write_step_low_mv = value;
    else if (name == "write_step_middle_mv") write_step_middle_mv = value;
    else if (name == "write_step_high_mv") write_step_high_mv = value;
    else if (name == "transfer_step_low_mv") transfer_step_low_mv = value;
    else if (name == "transfer_step_middle_mv") transfer_step_middle_mv = value;
    else if (name == "transfer_step_high_mv") transfer_step_high_mv = value;
    else if (name == "transfer_memory") transfer_memory = value;
    else if (name == "c1_hold_low_mv_per_ms") c1_hold_low_mv_per_ms = value;
    else if (name == "c1_hold_high_mv_per_ms") c1_hold_high_mv_per_ms = value;
    else if (name == "droop_low_mv_per_ms") droop_low_mv_per_ms = value;
    else if (name == "droop_high_mv_per_ms") droop_high_mv_per_ms = value;
    else if (name == "preset_margin_mv") preset_margin_mv = value;
    else $fatal(1, "channel_model: unknown parameter %s", name);
  endtask

  // a term known at the three levels, quadratic through them
  function automatic real across_levels(input real v, input real low, input real middle, input real high);
    real u0, u1, u2;
    u0 = (v - level_middle) * (v - level_high) / ((level_low - level_middle) * (level_low - level_high));
    u1 = (v - level_low) * (v - level_high) / ((level_middle - level_low) * (level_middle - level_high));
    u2 = (v - level_low) * (v - level_middle) / ((level_high - level_low) * (level_high - level_middle));
    return low * u0 + middle * u1 + high * u2;
  endfunction

  // a rate known at the bottom and top levels, straight between them
  function automatic real between_ends(input real v, input real low, input real high);
    return low + (high - low) * (v - level_low) / (level_high - level_low);
  endfunction

  // dac level: vlo + (vhi - vlo) (w_half b0 + w_lsb b1 + w_msb b2), and the charge that the
  // amplifier's input leaves on vdac when the loop moves from the replica to the sense line
  function automatic real dac_level(input real vlo, input real vhi, input logic [2:0] bits);
    real ideal;
    ideal = vlo + (vhi - vlo) * (dac_weight_half * bits[0] + dac_weight_lsb * bits[1] + dac_weight_msb * bits[2]);
    return ideal + 1e-3 * (dac_offset_mv + dac_offset_slope_mv_per_v * (ideal - level_middle));
  endfunction

  // loop error: vsense = vdac + vos - vsense / A
  function automatic real amp_error(input real v);
    real offset, inverse_gain;
    offset = 1e-3 * across_levels(v, amp_offset_low_mv, amp_offset_middle_mv, amp_offset_high_mv);
    inverse_gain = across_levels(v, 10.0 ** (-amp_gain_low_db / 20.0), 10.0 ** (-amp_gain_middle_db / 20.0),
                                 10.0 ** (-amp_gain_high_db / 20.0));
    return (v + offset) / (1.0 + inverse_gain) - v;
  endfunction

  function automatic real write_step(input real v);
    return 1e-3 * across_levels(v, write_step_low_mv, write_step_middle_mv, write_step_high_mv);
  endfunction

  // the new level, its switch charge, and the share of the swing from the old level that stays
  function automatic real transferred(input real c1_level, input real old_level);
    real step;
    step = 1e-3 * across_levels(c1_level, transfer_step_low_mv, transfer_step_middle_mv, transfer_step_high_mv);
    return c1_level + step + transfer_memory * (c1_level - old_level);
  endfunction

  function automatic real c1_hold(input real v, input realtime held_ns);
    return 1e-9 * held_ns * between_ends(v, c1_hold_low_mv_per_ms, c1_hold_high_mv_per_ms);
  endfunction

  function automatic real droop(input real v, input realtime held_ns);
    return 1e-9 * held_ns * between_ends(v, droop_low_mv_per_ms, droop_high_mv_per_ms);
  endfunction

  // vcom driver
  function automatic real vcom_level(input logic polarity);
    return polarity ? vcom_high : vcom_low;
  endfunction

  // column state
  real c1[ROWS];
  real c2[ROWS];
  realtime written_at[ROWS];
  realtime transferred_at;
  bit settled[ROWS];
  int write_row = -1;
  int errors = 0;
  real vlo, vhi;

  initial begin
    string path;
    if ($value$plusargs("model_parameters=%s", path)) load_parameters(path);
    foreach (c1[r]) begin
      c1[r] = 0.0;
      c2[r] = 0.0;
      written_at[r] = 0.0;
      settled[r] = 1'b0;
    end
    transferred_at = 0.0;
    vdac = vref[0];
    vlo = vref[0];
    vhi = vref[0];
    vcom = vcom_level(1'b0);
  end

  function automatic void flag(input string what);
    errors++;
    if (errors <= 20) $display("channel_model at %0.1f ns: %s", $realtime, what);
  endfunction

  // gamma set multiplexer. With no set selected the bus floats on its capacitance and keeps its
  // levels, from 0 V before the first selection. Two sets together fight through their switches and
  // leave the bus between them.
  event bus_moved;

  always @(set_red, set_green, set_blue) begin
    logic [2:0] sets;
    sets = {set_blue, set_green, set_red};
    if (^sets !== 1'bx && sets != 3'b000) begin
      if ($countones(sets) > 1) flag($sformatf("reference sets %b selected together", sets));
      foreach (vref[k])
        vref[k] = (set_red * red_vref[k] + set_green * green_vref[k] + set_blue * blue_vref[k]) / $countones(sets);
      -> bus_moved;
    end
  end

  // segment selector, which follows the bus as well as the selects
  always @(sel0, sel1, sel2, sel3, bus_moved) begin
    case ({sel3, sel2, sel1, sel0})
      4'b0001: begin vlo = vref[0]; vhi = vref[1]; end
      4'b0010: begin vlo = vref[1]; vhi = vref[2]; end
      4'b0100: begin vlo = vref[2]; vhi = vref[3]; end
      4'b1000: begin vlo = vref[3]; vhi = vref[4]; end
      4'b0000: ;
      default: flag($sformatf("segments %b selected together", {sel3, sel2, sel1, sel0}));
    endcase
  end

  // c-2c dac: reset clamps every plate to vlo, the bits then share charge onto vdac
  always @(rst, b0, b1, b2, vlo, vhi) begin
    if (rst) vdac = vlo;
    else if (b0 || b1 || b2) vdac = dac_level(vlo, vhi, {b2, b1, b0});
    else vdac = vlo;
  end

  // the row selected when write opens keeps it until write closes, because a short line moves the
  // scanner on a few counts before its write ends
  always @(posedge wr) begin
    write_row = row;
    if (row < 0 || row >= ROWS) flag($sformatf("write with row %0d outside the column", row));
  end

  // that row's frame buffer: preset through the replica, then the loop through its follower
  always @(wr, rd, fb_rep, fb_sen, vdac) begin
    if (wr && write_row >= 0 && write_row < ROWS) begin
      if (rd && fb_sen && !fb_rep) begin
        c1[write_row] = vdac + amp_error(vdac);
        settled[write_row] = 1'b1;
      end else if (fb_rep && !fb_sen) begin
        c1[write_row] = vdac - 1e-3 * preset_margin_mv;
        settled[write_row] = 1'b0;
      end
    end
  end

  always @(negedge wr) begin
    if (write_row >= 0 && write_row < ROWS) begin
      if (settled[write_row]) c1[write_row] += write_step(c1[write_row]);
      written_at[write_row] = $realtime;
    end
  end

  // global transfer: every follower copies its C1 onto C2 while xf and the sinks conduct
  always @(posedge xf) if (!sink) flag("transfer without the sinks");
  always @(posedge wr, posedge rd, posedge pre) if (xf) flag("line phase during the transfer");

  always @(negedge xf) begin
    foreach (c2[r]) begin
      real held;
      held = c1[r] + c1_hold(c1[r], $realtime - written_at[r]);
      c2[r] = transferred(held, electrode_at(r));
    end
    transferred_at = $realtime;
  end

  always @(pol) vcom = vcom_level(pol);

  function automatic real electrode_at(input int r);
    return c2[r] + droop(c2[r], $realtime - transferred_at);
  endfunction

  always @(row, xf, vcom) electrode = (row >= 0 && row < ROWS) ? electrode_at(row) : 0.0;

endmodule
