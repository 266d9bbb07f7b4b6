`timescale 1ns / 1ps

module logic_tb;

  localparam real COUNT = 62.5;
  localparam real LINE = 22400.0;
  localparam int FRAMES = 10;
  localparam int INDICES = 300;
  localparam int ROWS = 240;
  localparam real VCOM_LOW = 0.9;
  localparam real VCOM_HIGH = 2.9;
  localparam real LEVEL_TOLERANCE = 0.05;

  logic pclk = 1'b0;
  logic rst_n = 1'b1;
  logic hsync = 1'b0;
  logic vsync = 1'b0;
  logic [3:0] code = '0;
  logic [3:0] vbp = 4'd9;
  logic mode = 1'b0;
  logic [1:0] colour = '0;
  logic [7:0] light_delay = '0;
  logic set_red, set_green, set_blue, light_red, light_green, light_blue;

  logic sel0, sel1, sel2, sel3, b0, b1, b2, rst, fb_rep, fb_sen, pre, wr, rd, xf, sink, pol;
  logic [21:0] out;
  real vdac, vcom, electrode;

  int row;
  row_scanner #(.ROWS(ROWS)) scanner (.*);

  sequencer dut (.*);
  channel_model #(.ROWS(ROWS)) channel (.*);
  colour_watch #(.ROWS(ROWS)) watch (.*);

  assign out = {light_blue, light_green, light_red, set_blue, set_green, set_red, pol, sink, xf, rd, wr, pre,
                fb_sen, fb_rep, rst, b2, b1, b0, sel3, sel2, sel1, sel0};

  localparam int SEL0 = 0, B0 = 4, RST = 7, FB_REP = 8, FB_SEN = 9, PRE = 10, WR = 11, RD = 12, XF = 13,
      SINK = 14, POL = 15;

  always #(COUNT / 2) pclk = ~pclk;

  int passed = 0;
  int failed = 0;

  function automatic void check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      if (failed <= 30) $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endfunction

  // frame bookkeeping, driven side
  int frame = 0;
  int index = 0;
  int tag_frame = 0;
  int tag_index = 0;
  logic [3:0] tag_code = '0;
  int first_line[FRAMES];
  int last_line[FRAMES];
  int frame_vbp[FRAMES];
  int programmed[FRAMES][INDICES];
  bit cut_early[FRAMES][INDICES];
  logic [3:0] driven[FRAMES][INDICES];

  task automatic start_frame(input int lines);
    frame++;
    index = 0;
    first_line[frame] = vbp + 1;
    last_line[frame] = lines;
    frame_vbp[frame] = vbp;
  endtask

  task automatic pulse_hsync();
    index++;
    tag_frame = frame;
    tag_index = index;
    tag_code = code;
    if (index >= 0 && index < INDICES) driven[frame][index] = code;
    hsync = 1'b1;
    #1000 hsync = 1'b0;
  endtask

  // one line of the given length, with an optional vsync at an offset into it
  task automatic line(input real length, input real vsync_at = -1.0, input int frame_lines = 0);
    real rest;
    code = 4'((index * 5 + frame * 3 + 7) % 16);
    #500;
    rest = length - 500;
    if (vsync_at == 0.0) begin
      start_frame(frame_lines);
      index = -1;
      vsync = 1'b1;
      pulse_hsync();
      #1000 vsync = 1'b0;
      rest -= 2000;
    end else if (vsync_at > 0.0) begin
      fork
        pulse_hsync();
        begin
          #(vsync_at) start_frame(frame_lines);
          vsync = 1'b1;
          #2000 vsync = 1'b0;
        end
      join
      rest -= vsync_at + 2000;
    end else begin
      pulse_hsync();
      rest -= 1000;
    end
    #(rest);
  endtask

  task automatic lines(input int count);
    repeat (count) line(LINE);
  endtask

  // phase checks on every output change
  realtime rise_time[22];
  realtime fall_time[22];
  logic [21:0] out_last = '0;
  bit running = 1'b0;
  int unknown_cycles = 0;
  int transfers = 0;
  int reads = 0;
  int senses = 0;
  int bits = 0;

  initial begin
    foreach (rise_time[i]) begin
      rise_time[i] = -1.0e9;
      fall_time[i] = -1.0e9;
    end
  end

  function automatic bit rose(input int i);
    return out[i] && !out_last[i];
  endfunction

  function automatic bit fell(input int i);
    return !out[i] && out_last[i];
  endfunction

  function automatic bit apart(input realtime later, input realtime earlier);
    return later - earlier >= 2 * COUNT - 0.01;
  endfunction

  always @(out) begin
    if (running && !$isunknown(out)) begin
      realtime now;
      now = $realtime;
      foreach (out[i]) begin
        if (rose(i)) rise_time[i] = now;
        if (fell(i)) fall_time[i] = now;
      end

      // overlaps
      if (xf) check(!(pre || rst || wr || rd), "xf overlaps preset, write or read");
      if (fb_rep && fb_sen) check(1'b0, "fb_rep and fb_sen both on");
      if (pre && rd) check(1'b0, "pre and rd both on");
      if (sink) check(!(rd || wr || pre || fb_sen), "sink asserted during a line");

      // gaps of two counts
      if (rose(B0)) check(!rst && apart(now, fall_time[RST]), "rst off to b0 on under 2 counts");
      if (fell(RD)) check(!wr && apart(now, fall_time[WR]), "wr off to rd off under 2 counts");
      if (rose(FB_SEN)) check(apart(now, fall_time[FB_REP]), "fb_rep off to fb_sen on under 2 counts");
      if (rose(FB_REP)) check(apart(now, fall_time[FB_SEN]), "fb_sen off to fb_rep on under 2 counts");
      if (rose(RD)) check(apart(now, fall_time[PRE]), "pre off to rd on under 2 counts");
      if (rose(PRE)) check(apart(now, fall_time[RD]), "rd off to pre on under 2 counts");
      if (rose(WR)) check(apart(now, fall_time[RD]), "rd off to preset under 2 counts");
      if (rose(XF)) check(apart(now, fall_time[RD]) && apart(now, fall_time[WR]), "xf on too soon after a line");
      if (rose(XF)) check(sink && apart(now, rise_time[SINK]), "xf on before the sinks");
      if (fell(SINK) && fall_time[XF] > rise_time[RD])
        check(!xf && apart(now, fall_time[XF]), "sinks off before xf");
      if (fell(SINK)) check_transfer(frame - 1);
      if (rose(RD)) reads++;
      if (rose(FB_SEN)) senses++;
      if (rose(B0)) bits++;
      if (rose(POL) || fell(POL)) begin
        check(xf, "pol moved outside xf");
        transfers++;
      end

      // programmed line, its code and its polarity
      if (rose(RD)) begin
        logic [3:0] shown;
        logic [3:0] expected;
        shown = {2'(sel1 ? 1 : sel2 ? 2 : sel3 ? 3 : 0), b2, b1};
        expected = pol ? tag_code : 4'd15 - tag_code;
        check(int'(sel0) + int'(sel1) + int'(sel2) + int'(sel3) == 1 && b0,
              $sformatf("sel %b b0 %b in program", {sel3, sel2, sel1, sel0}, b0));
        check(shown == expected, $sformatf("line %0d of frame %0d shows code %0d, expected %0d (pol %0b)",
                                           tag_index, tag_frame, shown, expected, pol));
        if (tag_frame < FRAMES && tag_index < INDICES) programmed[tag_frame][tag_index]++;
      end
    end
    out_last = out;
  end

  always @(negedge pclk) if (rst_n && $isunknown(out)) unknown_cycles++;

  // monochrome: the red set alone from the first transfer on, and the three lights together
  logic [2:0] sets_last = '0;
  logic [2:0] lights_last = '0;
  logic sink_last = 1'b0;

  always begin
    @(set_red, set_green, set_blue, light_red, light_green, light_blue, sink);
    @(negedge pclk);
    if (running && rst_n && !$isunknown(out)) begin
      if ({set_blue, set_green, set_red} != sets_last)
        check(sets_last == 3'b000 && {set_blue, set_green, set_red} == 3'b001,
              $sformatf("monochrome set moved from %b to %b", sets_last, {set_blue, set_green, set_red}));
      if ({light_blue, light_green, light_red} != lights_last)
        check(light_red == light_green && light_green == light_blue,
              $sformatf("monochrome lights %b apart", {light_blue, light_green, light_red}));
      if (sink && !sink_last)
        check({set_blue, set_green, set_red} == 3'b001,
              $sformatf("set %b at a monochrome transfer", {set_blue, set_green, set_red}));
      sets_last = {set_blue, set_green, set_red};
      lights_last = {light_blue, light_green, light_red};
      sink_last = sink;
    end
  end

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic real level(input int n);
    real vref[5];
    vref = '{0.9, 1.3, 1.9, 2.5, 2.9};
    return vref[n / 4] + (vref[n / 4 + 1] - vref[n / 4]) * (n % 4 + 0.5) / 4.0;
  endfunction

  // every row of the frame just transferred shows its own code against vcom
  int inversion_checks = 0;
  int inversion_failed = 0;
  int transfers_checked = 0;

  task automatic check_transfer(input int f);
    transfers_checked++;
    for (int k = first_line[f]; k <= last_line[f]; k++) begin
      int r, nearest;
      real drive, seen;
      bit ok;
      r = k - frame_vbp[f] - 1;
      if (cut_early[f][k] || r < 0 || r >= ROWS) continue;

      // the level is 0.9 V plus the drive against the low vcom, 0.9 V less it against the high one
      drive = channel.electrode_at(r) - channel.vcom;
      if (magnitude(channel.vcom - VCOM_LOW) < 0.1) seen = VCOM_LOW + drive;
      else if (magnitude(channel.vcom - VCOM_HIGH) < 0.1) seen = VCOM_LOW - drive;
      else seen = -1.0;
      nearest = 0;
      for (int n = 1; n < 16; n++)
        if (magnitude(level(n) - seen) < magnitude(level(nearest) - seen)) nearest = n;
      ok = magnitude(level(nearest) - seen) <= LEVEL_TOLERANCE && nearest == driven[f][k];

      inversion_checks++;
      if (!ok) inversion_failed++;
      check(ok, $sformatf("row %0d of frame %0d shows %.3f V against vcom %.3f V, not code %0d",
                          r, f, channel.electrode_at(r), channel.vcom, driven[f][k]));
    end
  endtask

  // the whole frame must be programmed once, and nothing outside it
  task automatic check_frame(input int f);
    int wrong;
    wrong = 0;
    for (int k = 0; k < INDICES; k++) begin
      int want;
      want = (f > 0 && k >= first_line[f] && k <= last_line[f] && !cut_early[f][k]) ? 1 : 0;
      if (programmed[f][k] != want) begin
        wrong++;
        if (wrong <= 5)
          $display("frame %0d line %0d programmed %0d times, expected %0d", f, k, programmed[f][k], want);
      end
    end
    check(wrong == 0, $sformatf("frame %0d programmed lines %0d..%0d", f, first_line[f], last_line[f]));
  endtask

  initial begin
    foreach (programmed[f, k]) begin
      programmed[f][k] = 0;
      cut_early[f][k] = 1'b0;
      driven[f][k] = '0;
    end
    first_line[0] = 1;
    last_line[0] = 0;
    frame_vbp[0] = vbp;

    // reset
    #1 rst_n = 1'b0;
    #1;
    check(out === '0, "outputs not low in reset");
    #1000 rst_n = 1'b1;
    running = 1'b1;
    #(300.3);

    // locked until the first vsync
    lines(3);

    // two nominal sub-frames, vsync 3 us into the first blanking line
    line(LINE, 3000.0, 249);
    lines(249);
    line(LINE, 3000.0, 249);
    lines(249);

    // late vsync, so the next hsync lands in the transfer, then lines cut in program, preset and tail
    line(LINE, 15000.0, 249);
    lines(99);
    line(8000.0);
    lines(49);
    line(2000.0);
    cut_early[frame][index] = 1'b1;
    lines(49);
    line(17600.0);
    lines(49);

    // 130 lines, then vsync in the program of line 130
    line(LINE, 15000.0, 130);
    lines(129);

    // 50 lines, then vsync in the preset of line 50
    line(LINE, 10000.0, 50);
    lines(49);

    // 259 lines, past 240 locked out, then vsync together with an hsync
    line(LINE, 500.0, 249);
    lines(259);

    // nominal, then two short frames
    line(LINE, 0.0, 249);
    lines(249);
    line(LINE, 3000.0, 13);
    lines(12);

    // no back porch, so only the transfer holds off the hsync that lands in it
    vbp = 4'd0;
    line(LINE, 15000.0, 9);
    first_line[frame] = 2;
    lines(8);
    line(7000.0);

    // asynchronous reset in the middle of a program
    check(rd === 1'b1, "line before the final reset not in program");
    running = 1'b0;
    rst_n = 1'b0;
    #1;
    check(out === '0, "outputs not low at once after an asynchronous reset");
    #1000;

    for (int f = 0; f <= frame; f++) check_frame(f);
    check(senses == reads && bits == reads, $sformatf("%0d programs with %0d fb_sen and %0d b0 rises",
                                                      reads, senses, bits));
    check(transfers == frame, $sformatf("%0d pol toggles for %0d vsyncs", transfers, frame));
    check(unknown_cycles == 0, $sformatf("%0d cycles with an unknown output", unknown_cycles));
    check(transfers_checked == frame, $sformatf("%0d transfers ended for %0d vsyncs", transfers_checked, frame));
    check(watch.lit_expected > 0 && watch.lit_seen == watch.lit_expected,
          $sformatf("lights on after %0d of %0d monochrome transfers that should light them", watch.lit_seen,
                    watch.lit_expected));

    // the colour bench runs beside this one, with its own sequencer and channel
    wait (logic_colour_tb.finished);

    $display("rows checked after transfer: %0d, wrong: %0d", inversion_checks, inversion_failed);
    $display("colour rows checked after transfer: %0d, wrong: %0d", logic_colour_tb.row_checks,
             logic_colour_tb.row_failures);
    $display("channel model flags: %0d", channel.errors + logic_colour_tb.channel.errors);
    $display("checks = %0d", passed + failed + watch.passed + watch.failed + logic_colour_tb.passed
                              + logic_colour_tb.failed + logic_colour_tb.watch.passed + logic_colour_tb.watch.failed);
    $display("failures = %0d", failed + channel.errors + watch.failed + logic_colour_tb.failed
                                + logic_colour_tb.channel.errors + logic_colour_tb.watch.failed);
    $display("logic bench ran to the end");
    $finish;
  end

endmodule

// reference sets and light enables of one sequencer. Each change is taken at the next falling pclk
// edge, so that outputs that move on one edge are seen together.
module colour_watch #(
    parameter int ROWS = 240,
    parameter real COUNT = 62.5
) (
    input logic       pclk,
    input logic       rst_n,
    input logic       hsync,
    input logic       vsync,
    input logic       mode,
    input logic [7:0] light_delay,
    input logic       wr,
    input logic       rd,
    input logic       xf,
    input logic       sink,
    input logic       pol,
    input logic       set_red,
    input logic       set_green,
    input logic       set_blue,
    input logic       light_red,
    input logic       light_green,
    input logic       light_blue,
    input int         row
);

  int passed = 0;
  int failed = 0;

  function automatic void check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      if (failed <= 30) $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endfunction

  // each row at its last write off
  int write_row = -1;
  logic [2:0] written_set[ROWS];
  logic written_pol[ROWS];
  realtime written_at[ROWS];

  // the rows on the electrodes, and when the transfer that opened their frame ended
  logic [2:0] shown_set[ROWS];
  logic shown_pol[ROWS];
  realtime shown_written_at[ROWS];
  realtime shown_opened = -1.0;
  realtime opened = -1.0;

  // what the lights must do for the frame on show
  int transfers = 0;
  logic mode_at_transfer = 1'b0;
  logic mode_opened = 1'b0;
  logic mode_shown = 1'b0;
  bit expect_lit = 1'b0;
  logic [2:0] expect_lights = '0;
  bit vsync_seen = 1'b0;
  bit waiting = 1'b0;
  int lines_left = 0;
  realtime window_at = -1.0;
  int lit_expected = 0;
  int lit_seen = 0;

  initial begin
    foreach (written_set[r]) begin
      written_set[r] = '0;
      written_pol[r] = 1'b0;
      written_at[r] = -1.0;
      shown_set[r] = '0;
      shown_pol[r] = 1'b0;
      shown_written_at[r] = -1.0;
    end
  end

  // last samples
  logic [2:0] sets, lights;
  logic [2:0] sets_last = '0;
  logic [2:0] lights_last = '0;
  logic [2:0] set_last_on = '0;
  realtime sets_off_at = -1.0e9;
  logic wr_last = 1'b0, xf_last = 1'b0, sink_last = 1'b0, hsync_last = 1'b0, vsync_last = 1'b0;

  assign sets = {set_blue, set_green, set_red};
  assign lights = {light_blue, light_green, light_red};

  task automatic open_window(input realtime at);
    waiting = 1'b0;
    window_at = at;
  endtask

  realtime now;
  bit known, fresh, uniform;
  logic [2:0] needed;
  int wrong_set, stale;

  always begin
    @(sets, lights, wr, xf, sink, hsync, vsync, rst_n);
    @(negedge pclk);
    now = $realtime;

    // Icarus 13.0 can report a concatenation unknown when it is not, so bits are tested through their parity
    known = ^{sets, lights, wr, rd, xf, sink, pol} !== 1'bx;

    if (!rst_n) begin
      transfers = 0;
      opened = -1.0;
      expect_lit = 1'b0;
      waiting = 1'b0;
      window_at = -1.0;
      vsync_seen = 1'b0;
    end else if (known) begin

      // write off: the row keeps the set and polarity in force
      if (wr && !wr_last) write_row = row;
      if (!wr && wr_last) begin
        check($countones(sets) == 1, $sformatf("row %0d written with sets %b", write_row, sets));
        if (write_row >= 0 && write_row < ROWS) begin
          written_set[write_row] = sets;
          written_pol[write_row] = pol;
          written_at[write_row] = now;
        end
      end

      // sets one at a time, two counts with every set off between two, and none moving in a line
      if (sets != sets_last) begin
        check($countones(sets) <= 1, $sformatf("sets %b on together", sets));
        check(sets == 3'b000 || sets_last == 3'b000, $sformatf("set %b to %b with no gap", sets_last, sets));
        check(!wr && !rd, $sformatf("set %b to %b during a line", sets_last, sets));
        if (sets != 3'b000 && set_last_on != 3'b000 && sets != set_last_on)
          check(now - sets_off_at >= 2 * COUNT - 0.01,
                $sformatf("set %b to %b with every set off for %0.1f ns", set_last_on, sets, now - sets_off_at));
      end

      // lines of the light delay
      if (vsync && !vsync_last) vsync_seen = 1'b1;
      if (waiting && hsync && !hsync_last) begin
        lines_left--;
        if (lines_left == 0) open_window(now);
      end

      // transfer start: every light already off
      if (sink && !sink_last) begin
        check(lights == 3'b000, $sformatf("lights %b on at the transfer", lights));
        mode_at_transfer = mode;
        expect_lit = 1'b0;
        waiting = 1'b0;
        window_at = -1.0;
      end

      if (!xf && xf_last) begin
        foreach (shown_set[r]) begin
          shown_set[r] = written_set[r];
          shown_pol[r] = written_pol[r];
          shown_written_at[r] = written_at[r];
        end
        shown_opened = opened;
      end

      // transfer end: light only rows all written under one set since the transfer before, itself
      // after reset, with no mode change at this transfer
      if (!sink && sink_last) begin
        transfers++;
        fresh = shown_opened >= 0.0;
        uniform = 1'b1;
        foreach (shown_set[r]) begin
          if (shown_written_at[r] <= shown_opened) fresh = 1'b0;
          if (shown_set[r] != shown_set[0]) uniform = 1'b0;
        end
        mode_shown = mode_opened;
        expect_lit = fresh && uniform && mode_at_transfer == mode_shown;
        expect_lights = mode_shown ? shown_set[0] : 3'b111;
        mode_opened = mode_at_transfer;
        opened = now;
        vsync_seen = 1'b0;
        waiting = 1'b1;
        lines_left = light_delay;
        if (lines_left == 0) open_window(now);
      end

      // light enables
      if (lights != lights_last) begin
        if (lights != 3'b000) begin
          needed = lights == 3'b111 ? 3'b001 : lights;
          wrong_set = -1;
          stale = -1;
          foreach (shown_set[r]) begin
            if (wrong_set < 0 && shown_set[r] != needed) wrong_set = r;
            if (stale < 0 && shown_written_at[r] <= shown_opened) stale = r;
          end
          check(lights_last == 3'b000, $sformatf("lights %b to %b with no transfer between", lights_last, lights));
          check(!xf && !sink, $sformatf("lights %b on in the transfer", lights));
          check(lights == 3'b111 || $countones(lights) == 1, $sformatf("lights %b on together", lights));
          check(wrong_set < 0, $sformatf("lights %b on row %0d written under set %b", lights, wrong_set,
                                         shown_set[wrong_set < 0 ? 0 : wrong_set]));
          check(shown_opened >= 0.0 && stale < 0,
                $sformatf("lights %b on row %0d, not written since the transfer before", lights, stale));
          check(expect_lit && lights == expect_lights,
                $sformatf("lights %b on, expected %b", lights, expect_lit ? expect_lights : 3'b000));
          check(window_at >= 0.0 && now - window_at <= 5 * COUNT + 0.01,
                $sformatf("lights %b on outside the light delay's last line", lights));
        end else begin
          check(vsync_seen, $sformatf("lights %b off before the sub-frame ended", lights_last));
        end
      end

    end

    if (^sets !== 1'bx) begin
      if (sets == 3'b000 && sets_last != 3'b000) sets_off_at = now;
      if (sets != 3'b000) set_last_on = sets;
      sets_last = sets;
    end
    if (^lights !== 1'bx) lights_last = lights;
    wr_last = wr;
    xf_last = xf;
    sink_last = sink;
    hsync_last = hsync;
    vsync_last = vsync;
  end

  // the lights a few counts after the delay, unless the next vsync came first
  always @(window_at) begin
    realtime opened_window;
    opened_window = window_at;
    if (opened_window >= 0.0) begin
      #(6 * COUNT);
      if (rst_n && window_at == opened_window && !vsync_seen) begin
        check(lights == (expect_lit ? expect_lights : 3'b000),
              $sformatf("lights %b after the light delay, expected %b", lights, expect_lit ? expect_lights : 3'b000));
        if (expect_lit) begin
          lit_expected++;
          if (lights == expect_lights) lit_seen++;
        end
      end
    end
  end

endmodule

// field-sequential colour: the host names each sub-frame's colour with its vsync
module logic_colour_tb;

  localparam real COUNT = 62.5;
  localparam real LINE = 22400.0;
  localparam int ROWS = 240;
  localparam int FRAMES = 40;
  localparam real VCOM_LOW = 0.9;
  localparam real VCOM_HIGH = 2.9;
  localparam real LEVEL_TOLERANCE = 0.005;
  localparam logic [1:0] RED = 2'd0, GREEN = 2'd1, BLUE = 2'd2, RESERVED = 2'd3;

  logic pclk = 1'b0;
  logic rst_n = 1'b1;
  logic hsync = 1'b0;
  logic vsync = 1'b0;
  logic [3:0] code = '0;
  logic [3:0] vbp = 4'd9;
  logic mode = 1'b1;
  logic [1:0] colour = '0;
  logic [7:0] light_delay = 8'd40;
  logic set_red, set_green, set_blue, light_red, light_green, light_blue;
  logic sel0, sel1, sel2, sel3, b0, b1, b2, rst, fb_rep, fb_sen, pre, wr, rd, xf, sink, pol;
  real vdac, vcom, electrode;

  int row;
  row_scanner #(.ROWS(ROWS)) scanner (.*);

  sequencer dut (.*);
  channel_model #(.ROWS(ROWS)) channel (.*);
  colour_watch #(.ROWS(ROWS)) watch (.*);

  always #(COUNT / 2) pclk = ~pclk;

  int passed = 0;
  int failed = 0;
  bit finished = 1'b0;

  function automatic void check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      if (failed <= 30) $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endfunction

  // host side: the colour and mode of each sub-frame, and the code of each line
  int frame = 0;
  int sent = 0;
  logic [1:0] named[FRAMES];
  logic frame_mode[FRAMES];
  logic [3:0] tag_code = '0;
  logic [3:0] row_code[ROWS];

  task automatic open_frame(input logic [1:0] next);
    frame++;
    named[frame] = next;
    frame_mode[frame] = mode;
  endtask

  task automatic pulse_hsync();
    tag_code = code;
    hsync = 1'b1;
    #1000 hsync = 1'b0;
  endtask

  // one line, with no vsync
  task automatic line();
    sent++;
    code = 4'((sent * 7 + frame * 5) % 16);
    #500;
    pulse_hsync();
    #(LINE - 1500.0);
  endtask

  task automatic lines(input int count);
    repeat (count) line();
  endtask

  // a line with a vsync that far into it (0 with its hsync) naming the next colour, and a new light
  // delay set in the transfer, while no light waits
  task automatic vsync_line(input logic [1:0] next, input real vsync_at, input int delay = -1);
    sent++;
    code = 4'((sent * 7 + frame * 5) % 16);
    colour = next;
    #500;
    if (vsync_at == 0.0) begin
      open_frame(next);
      vsync = 1'b1;
      pulse_hsync();
      #1000 vsync = 1'b0;
    end else begin
      fork
        pulse_hsync();
        begin
          #(vsync_at) open_frame(next);
          vsync = 1'b1;
          #2000 vsync = 1'b0;
        end
      join
    end
    if (delay >= 0) begin
      #(8000.0) light_delay = 8'(delay);
      #(LINE - 10500.0 - vsync_at);
    end else begin
      #(LINE - 2500.0 - vsync_at);
    end
  endtask

  // a nominal sub-frame: vsync 3 us into the first line, 250 lines
  task automatic subframe(input logic [1:0] next, input int delay = -1);
    vsync_line(next, 3000.0, delay);
    lines(249);
  endtask

  always @(posedge wr) if (row >= 0 && row < ROWS) row_code[row] = tag_code;

  // the frame on show and the lights seen while it is
  int showing = 0;
  logic [2:0] lit[FRAMES];
  logic [2:0] frame_set[FRAMES];
  logic frame_pol[FRAMES];
  int frame_rows[FRAMES];

  initial begin
    foreach (lit[f]) begin
      lit[f] = '0;
      frame_set[f] = '0;
      frame_pol[f] = 1'b0;
      frame_rows[f] = 0;
    end
    foreach (row_code[r]) row_code[r] = '0;
  end

  always @(showing, light_red, light_green, light_blue)
    if (rst_n && !sink) lit[showing] |= {light_blue, light_green, light_red};

  function automatic logic [2:0] set_of(input logic [1:0] c, input logic m);
    if (!m || c == RED || c == RESERVED) return 3'b001;
    return c == GREEN ? 3'b010 : 3'b100;
  endfunction

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic real level(input logic [2:0] set, input int n);
    real vref[5];
    if (set == 3'b010) vref = '{1.1, 1.45, 1.9, 2.35, 2.7};
    else if (set == 3'b100) vref = '{1.3, 1.6, 1.9, 2.2, 2.5};
    else vref = '{0.9, 1.3, 1.9, 2.5, 2.9};
    return vref[n / 4] + (vref[n / 4 + 1] - vref[n / 4]) * (n % 4 + 0.5) / 4.0;
  endfunction

  // rows written since the transfer before: the set named for their frame, one polarity, and the
  // level of their code in that set against vcom
  int row_checks = 0;
  int row_failures = 0;

  always @(negedge sink) begin
    #1;
    if (rst_n) begin
      showing = frame - 1;
      if (showing >= 1 && watch.shown_opened >= 0.0) check_shown(showing);
    end
  end

  task automatic check_shown(input int f);
    logic [2:0] wanted;
    int first;
    wanted = set_of(named[f], frame_mode[f]);
    first = -1;
    for (int r = 0; r < ROWS; r++) begin
      real drive, seen;
      bit ok;
      if (watch.shown_written_at[r] <= watch.shown_opened) continue;
      if (first < 0) first = r;
      drive = channel.electrode_at(r) - channel.vcom;
      if (magnitude(channel.vcom - VCOM_LOW) < 0.1) seen = VCOM_LOW + drive;
      else if (magnitude(channel.vcom - VCOM_HIGH) < 0.1) seen = VCOM_LOW - drive;
      else seen = -1.0;
      ok = watch.shown_set[r] == wanted && watch.shown_pol[r] == watch.shown_pol[first]
           && magnitude(seen - level(wanted, row_code[r])) <= LEVEL_TOLERANCE;
      row_checks++;
      if (!ok) row_failures++;
      check(ok, $sformatf("row %0d of sub-frame %0d: set %b pol %b, %.4f V against vcom %.3f V, not set %b code %0d",
                          r, f, watch.shown_set[r], watch.shown_pol[r], channel.electrode_at(r), channel.vcom, wanted,
                          row_code[r]));
      frame_rows[f]++;
    end
    if (first >= 0) begin
      frame_set[f] = watch.shown_set[first];
      frame_pol[f] = watch.shown_pol[first];
    end
  endtask

  // timing table of the colour sequence, one row at each change
  int timing = 0;
  bit timing_pending = 1'b0;
  realtime timing_origin = 0.0;

  task automatic timing_row(input realtime at);
    $fdisplay(timing, "%.4f %b %b %b %b %b %b %b %b %b", (at - timing_origin) / 1000.0, vsync, xf, pol, set_red,
              set_green, set_blue, light_red, light_green, light_blue);
  endtask

  // changes on one edge make one row
  always @(vsync, xf, pol, set_red, set_green, set_blue, light_red, light_green, light_blue) begin
    if (timing != 0 && !timing_pending) begin
      timing_pending = 1'b1;
      #0.001;
      timing_row($realtime - 0.001);
      timing_pending = 1'b0;
    end
  end

  // what each sub-frame on show must light
  task automatic check_lit(input int f, input logic [2:0] lights, input string what);
    check(lit[f] === lights, $sformatf("%s: sub-frame %0d lit %b, expected %b", what, f, lit[f], lights));
  endtask

  int nominal_first;

  initial begin
    #1 rst_n = 1'b0;
    #1000 rst_n = 1'b1;
    #(300.3);

    // locked until the first vsync
    lines(3);

    // two sub-frames to start: the first after reset is never lit
    subframe(GREEN);
    subframe(BLUE);

    // six nominal sub-frames R+ G- B+ R- G+ B-, and the seventh's transfer, into the timing table
    timing = $fopen("colour_timing.txt", "w");
    if (timing == 0) $fatal(1, "cannot write colour_timing.txt");
    $fdisplay(timing, "time_us vsync xf pol set_red set_green set_blue light_red light_green light_blue");
    timing_origin = $realtime;
    timing_row($realtime);
    nominal_first = frame + 1;
    subframe(RED);
    subframe(GREEN);
    subframe(BLUE);
    subframe(RED);
    subframe(GREEN);
    subframe(BLUE);
    vsync_line(RED, 3000.0);
    lines(light_delay + 1);
    $fclose(timing);
    timing = 0;
    lines(247 - light_delay);

    // vsync at counts 10, 150 and 270 of line 240, so the transfer waits for its read off
    vsync_line(GREEN, 10 * COUNT);
    lines(248);
    vsync_line(BLUE, 150 * COUNT);
    lines(248);
    vsync_line(RED, 270 * COUNT);
    lines(248);

    // reset in the program of row 111 of a green sub-frame, and the host goes on with blue
    vsync_line(GREEN, 3000.0);
    lines(120);
    fork
      line();
      begin
        #(500.0 + 10000.0) rst_n = 1'b0;
        #1000 rst_n = 1'b1;
      end
    join
    lines(128);
    subframe(BLUE);
    subframe(RED);
    subframe(GREEN);

    // the blue sub-frame's vsync is lost, and the host names red with the next
    colour = BLUE;
    lines(250);
    subframe(RED);
    subframe(GREEN);

    // monochrome from the middle of a blue sub-frame, and back to colour in the middle of the next but one
    vsync_line(BLUE, 3000.0);
    lines(99);
    mode = 1'b0;
    lines(150);
    subframe(RED);
    vsync_line(GREEN, 3000.0);
    lines(99);
    mode = 1'b1;
    lines(150);
    subframe(GREEN);
    subframe(BLUE);

    // the reserved colour, and the light at once after each transfer
    subframe(RESERVED, 0);
    subframe(GREEN);

    // a light delay of 250 lines ends with the next hsync, which comes with the vsync
    subframe(BLUE, 250);
    vsync_line(RED, 0.0);
    lines(249);
    subframe(GREEN, 40);
    subframe(BLUE);
    vsync_line(RED, 3000.0);
    lines(60);

    // the six nominal sub-frames, their set and their polarity when written
    for (int k = 0; k < 6; k++) begin
      int f;
      logic [2:0] order[3];
      order = '{3'b001, 3'b010, 3'b100};
      f = nominal_first + k;
      check(frame_set[f] == order[k % 3] && frame_pol[f] == 1'(~k & 1) && frame_rows[f] == ROWS,
            $sformatf("nominal sub-frame %0d written with set %b pol %b in %0d rows, expected set %b pol %b", k + 1,
                      frame_set[f], frame_pol[f], frame_rows[f], order[k % 3], ~k & 1));
    end

    // what each sub-frame lit while it was shown
    check_lit(0, 3'b000, "first sub-frame after reset");
    check_lit(1, 3'b010, "green written after reset");
    check_lit(2, 3'b100, "blue");
    for (int k = 0; k < 6; k++)
      check_lit(nominal_first + k, k % 3 == 0 ? 3'b001 : k % 3 == 1 ? 3'b010 : 3'b100, "nominal");
    check_lit(9, 3'b001, "red ended by a vsync at count 10 of line 240");
    check_lit(10, 3'b010, "green ended at count 150");
    check_lit(11, 3'b100, "blue ended at count 270");
    check_lit(12, 3'b001, "red before the reset");
    check_lit(13, 3'b000, "green cut by the reset");
    check_lit(14, 3'b100, "blue after the reset");
    check_lit(15, 3'b001, "red after the reset");
    check_lit(15, 3'b001, "red shown through the lost vsync");
    check_lit(16, 3'b010, "green written before the lost vsync");
    check_lit(17, 3'b001, "red named after the lost vsync");
    check_lit(19, 3'b000, "blue written before the change to monochrome");
    check_lit(20, 3'b111, "monochrome");
    check_lit(21, 3'b000, "monochrome written before the change to colour");
    check_lit(22, 3'b010, "green after the return to colour");
    check_lit(23, 3'b100, "blue with no light delay");
    check_lit(24, 3'b001, "reserved colour with no light delay");
    check_lit(25, 3'b000, "green under a light delay that ends with the next vsync and its hsync");
    check_lit(26, 3'b100, "blue under a light delay that ends 3 us before the next vsync");
    check_lit(27, 3'b001, "red");
    check_lit(28, 3'b010, "green");
    check_lit(29, 3'b100, "blue");
    for (int f = 1; f <= 29; f++)
      if (f != 13) check(frame_rows[f] == ROWS, $sformatf("sub-frame %0d wrote %0d rows", f, frame_rows[f]));
    check(watch.lit_expected > 0 && watch.lit_seen == watch.lit_expected,
          $sformatf("lights on after %0d of %0d transfers that should light them", watch.lit_seen, watch.lit_expected));
    finished = 1'b1;
  end

endmodule

module logic_reset_tb;

  localparam real COUNT = 62.5;
  localparam real LINE = 22400.0;

  logic pclk = 1'b0;
  logic rst_n = 1'b1;
  logic hsync = 1'b0;
  logic vsync = 1'b0;
  logic [3:0] code = 4'd6;
  logic [3:0] vbp = 4'd1;
  logic mode = 1'b0;
  logic [1:0] colour = '0;
  logic [7:0] light_delay = '0;
  logic set_red, set_green, set_blue, light_red, light_green, light_blue;

  logic sel0, sel1, sel2, sel3, b0, b1, b2, rst, fb_rep, fb_sen, pre, wr, rd, xf, sink, pol;
  logic [21:0] out;

  sequencer dut (.*);

  assign out = {light_blue, light_green, light_red, set_blue, set_green, set_red, pol, sink, xf, rd, wr, pre,
                fb_sen, fb_rep, rst, b2, b1, b0, sel3, sel2, sel1, sel0};

  always #(COUNT / 2) pclk = ~pclk;

  // outputs seen unknown at any pclk edge from reset on
  logic [21:0] unknown = '0;
  bit sampling = 1'b0;

  always @(pclk) begin
    if (sampling) begin
      foreach (out[i]) if ($isunknown(out[i])) unknown[i] = 1'b1;
    end
  end

  task automatic lines(input int count);
    repeat (count) begin
      hsync = 1'b1;
      #1000 hsync = 1'b0;
      #(LINE - 1000);
    end
  endtask

  task automatic frame_start();
    vsync = 1'b1;
    #1000 vsync = 1'b0;
    #(LINE - 1000);
  endtask

  initial begin
    string names[22];
    names = '{"sel0", "sel1", "sel2", "sel3", "b0", "b1", "b2", "rst", "fb_rep", "fb_sen", "pre", "wr", "rd",
              "xf", "sink", "pol", "set_red", "set_green", "set_blue", "light_red", "light_green", "light_blue"};

    // a few clocks with reset never asserted, then reset between edges
    #(4 * COUNT + 10.0);
    rst_n = 1'b0;
    sampling = 1'b1;
    #(8 * COUNT);
    rst_n = 1'b1;

    // lines locked out before vsync, one frame of three rows, and its transfer
    lines(2);
    frame_start();
    lines(4);
    frame_start();
    lines(2);
    sampling = 1'b0;

    foreach (names[i]) if (unknown[i]) $display("unknown after reset: %s", names[i]);
    $display("unknown_outputs = %0d", $countones(unknown));
  end

endmodule

// the display's row scanner: the first hsync after vsync is blanking line 1, row 0 follows vbp of them
module row_scanner #(
    parameter int ROWS = 240
) (
    input logic hsync,
    input logic vsync,
    input logic [3:0] vbp,
    output int row
);

  int scanned = -1;
  int blanking = 0;
  bit restart = 1'b0;
  realtime vsync_rose = -1.0e9;

  initial row = -1;

  always @(posedge vsync) begin
    restart = 1'b1;
    vsync_rose = $realtime;
    blanking = vbp;
  end

  // a vsync that rises with this hsync starts the count one lower, so wait for its block first
  always @(posedge hsync) begin
    #0;
    if (restart) scanned = vsync_rose == $realtime ? 0 : 1;
    else if (scanned >= 0) scanned++;
    restart = 1'b0;
    row = scanned > blanking && scanned - blanking - 1 < ROWS ? scanned - blanking - 1 : -1;
  end

endmodule
