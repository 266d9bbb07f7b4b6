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
  logic [15:0] out;
  real vdac, vcom, electrode;

  // the display's row scanner: the first hsync after vsync is blanking line 1, row 0 follows vbp of them
  int row = -1;
  int scanned = -1;
  int blanking = 0;
  bit restart = 1'b0;
  realtime vsync_rose = -1.0e9;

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

  sequencer dut (.*);
  channel_model #(.ROWS(ROWS)) channel (.*);

  assign out = {pol, sink, xf, rd, wr, pre, fb_sen, fb_rep, rst, b2, b1, b0, sel3, sel2, sel1, sel0};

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
  realtime rise_time[16];
  realtime fall_time[16];
  logic [15:0] out_last = '0;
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
    check(out === 16'h0, "outputs not low in reset");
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
    check(out === 16'h0, "outputs not low at once after an asynchronous reset");
    #1000;

    for (int f = 0; f <= frame; f++) check_frame(f);
    check(senses == reads && bits == reads, $sformatf("%0d programs with %0d fb_sen and %0d b0 rises",
                                                      reads, senses, bits));
    check(transfers == frame, $sformatf("%0d pol toggles for %0d vsyncs", transfers, frame));
    check(unknown_cycles == 0, $sformatf("%0d cycles with an unknown output", unknown_cycles));
    check(transfers_checked == frame, $sformatf("%0d transfers ended for %0d vsyncs", transfers_checked, frame));

    $display("rows checked after transfer: %0d, wrong: %0d", inversion_checks, inversion_failed);
    $display("channel model flags: %0d", channel.errors);
    $display("checks = %0d", passed + failed);
    $display("failures = %0d", failed + channel.errors);
    $display("logic bench ran to the end");
    $finish;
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
  logic [15:0] out;

  sequencer dut (.*);

  assign out = {pol, sink, xf, rd, wr, pre, fb_sen, fb_rep, rst, b2, b1, b0, sel3, sel2, sel1, sel0};

  always #(COUNT / 2) pclk = ~pclk;

  // outputs seen unknown at any pclk edge from reset on
  logic [15:0] unknown = '0;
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
    string names[16];
    names = '{"sel0", "sel1", "sel2", "sel3", "b0", "b1", "b2", "rst", "fb_rep", "fb_sen", "pre", "wr", "rd",
              "xf", "sink", "pol"};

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
