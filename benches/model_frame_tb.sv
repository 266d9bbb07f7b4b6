`timescale 1ns / 1ps

// sub-frames of 250 lines on the sequencer and the channel model, each of the first JUDGED judged while
// it is shown, from its transfer to the next. In the field-sequential mode the colours run R G B from
// the first, so six sub-frames are R+ G- B+ R- G+ B-, and the table adds each sub-frame's colour and
// the light seen once the liquid crystal has had its delay.
module model_frame_tb #(
    parameter bit MODE = 1'b0,
    parameter int SUBFRAMES = 3,
    parameter int JUDGED = 2
);

  localparam int ROWS = 240;
  localparam int LINES = 250;
  localparam real LINE = 22400.0;
  localparam real T0 = 20000.0;
  localparam int BLANKING = 9;

  logic pclk = 1'b0;
  logic rst_n = 1'b0;
  logic hsync = 1'b0;
  logic vsync = 1'b0;
  logic [3:0] code = '0;
  logic [3:0] vbp = 4'(BLANKING);
  logic mode = MODE;
  logic [1:0] colour = '0;
  logic [7:0] light_delay = 8'd40;
  logic set_red, set_green, set_blue, light_red, light_green, light_blue;
  logic sel0, sel1, sel2, sel3, b0, b1, b2, rst, fb_rep, fb_sen, pre, wr, rd, xf, sink, pol;
  real vdac, vcom, electrode;
  int row = -1;

  sequencer sequencer (.*);
  channel_model #(.ROWS(ROWS)) channel (.*);

  always #31.25 pclk = ~pclk;

  function automatic logic [3:0] row_code(input int frame, input int r);
    return 4'((7 * r + 5 * frame) % 16);
  endfunction

  function automatic realtime line_start(input int frame, input int line);
    return T0 + (frame * LINES + line) * LINE;
  endfunction

  // display timing: vsync 3 us into the first line of each sub-frame, the rows after the blanking lines,
  // and the host's colour named with each vsync
  initial begin
    #1000 rst_n = 1'b1;
    for (int frame = 0; frame <= SUBFRAMES; frame++) begin
      for (int line = 0; line < LINES; line++) begin
        if (frame == SUBFRAMES && line > 0) break;
        #(line_start(frame, line) - 500.0 - $realtime);
        row = (line > BLANKING && frame < SUBFRAMES) ? line - BLANKING - 1 : -1;
        if (row >= 0) code = row_code(frame, row);
        if (line == 0) colour = 2'(frame % 3);
        #500 hsync = 1'b1;
        #1000 hsync = 1'b0;
        if (line == 0) begin
          #2000 vsync = 1'b1;
          #1000 vsync = 1'b0;
        end
      end
    end
  end

  // each judged frame from just after its transfer to just before the next one
  int out;
  initial begin
    string path;
    if (!$value$plusargs("table=%s", path)) path = "model_frame.txt";
    out = $fopen(path, "w");
    if (out == 0) $fatal(1, "cannot write %s", path);
    if (MODE) $fdisplay(out, "frame row code colour lit vcom electrode_start electrode_end");
    else $fdisplay(out, "frame row code vcom electrode_start electrode_end");
    for (int frame = 0; frame < JUDGED; frame++) begin
      real start[ROWS];
      int lit;
      if ($realtime < line_start(frame + 1, 0)) #(line_start(frame + 1, 0) - $realtime);
      @(negedge xf);
      #1000;
      foreach (start[r]) start[r] = channel.electrode_at(r);
      #((light_delay + 5) * LINE);
      case ({light_blue, light_green, light_red})
        3'b001: lit = 0;
        3'b010: lit = 1;
        3'b100: lit = 2;
        default: lit = -1;
      endcase
      #(line_start(frame + 2, 0) + 3000.0 - $realtime);
      foreach (start[r])
        if (MODE)
          $fdisplay(out, "%0d %0d %0d %0d %0d %.7f %.7f %.7f", frame, r, row_code(frame, r), frame % 3, lit, vcom,
                    start[r], channel.electrode_at(r));
        else
          $fdisplay(out, "%0d %0d %0d %.7f %.7f %.7f", frame, r, row_code(frame, r), vcom, start[r],
                    channel.electrode_at(r));
    end
    $fclose(out);
    if (channel.errors != 0) $fatal(1, "the channel model flagged %0d errors", channel.errors);
    $finish;
  end

endmodule
