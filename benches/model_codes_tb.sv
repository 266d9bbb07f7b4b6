`timescale 1ns / 1ps

// the codes bench's seventeen one-line frames, played on the sequencer and the channel model
module model_codes_tb;

  localparam real T0 = 20000.0;
  localparam real FRAME = 44800.0;
  localparam int FRAMES = 17;
  localparam logic [4*FRAMES-1:0] CODE_ORDER = {4'd7, 4'd7, 4'd6, 4'd6, 4'd5, 4'd5, 4'd4, 4'd4, 4'd3, 4'd3,
                                                 4'd2, 4'd2, 4'd1, 4'd1, 4'd0, 4'd0, 4'd0};

  logic pclk = 1'b0;
  logic rst_n = 1'b0;
  logic hsync = 1'b0;
  logic vsync = 1'b0;
  logic [3:0] code = '0;
  logic [3:0] vbp = '0;
  logic mode = 1'b0;
  logic [1:0] colour = '0;
  logic [7:0] light_delay = '0;
  logic set_red, set_green, set_blue, light_red, light_green, light_blue;
  logic sel0, sel1, sel2, sel3, b0, b1, b2, rst, fb_rep, fb_sen, pre, wr, rd, xf, sink, pol;
  real vdac, vcom, electrode;

  sequencer sequencer (.*);
  channel_model #(.ROWS(1)) channel (.row(0), .*);

  always #31.25 pclk = ~pclk;

  // reset, then one vsync so that the first line is accepted
  initial begin
    #1000 rst_n = 1'b1;
    #500 vsync = 1'b1;
    #1000 vsync = 1'b0;
  end

  initial begin
    for (int k = 0; k < FRAMES; k++) begin
      #(T0 + k * FRAME - 5000.0 - $realtime) code = CODE_ORDER[4*k+:4];
    end
  end

  initial begin
    for (int k = 0; k < FRAMES; k++) begin
      #(T0 + k * FRAME - $realtime) hsync = 1'b1;
      #1000 hsync = 1'b0;
      #(T0 + k * FRAME + 22400.0 - $realtime) vsync = 1'b1;
      #1000 vsync = 1'b0;
    end
  end

  // electrode and vcom where the codes deck measures them, 43.5 us into each frame
  int out;
  initial begin
    string path;
    if (!$value$plusargs("table=%s", path)) path = "model_codes.txt";
    out = $fopen(path, "w");
    if (out == 0) $fatal(1, "cannot write %s", path);
    $fdisplay(out, "frame electrode vcom vdac_writeoff");
    for (int k = 0; k < FRAMES; k++) begin
      real vdac_writeoff;
      #(T0 + k * FRAME + 17400.0 - $realtime) vdac_writeoff = vdac;
      #(T0 + k * FRAME + 43500.0 - $realtime);
      $fdisplay(out, "%0d %.7f %.7f %.7f", k, electrode, vcom, vdac_writeoff);
    end
    $fclose(out);
    if (channel.errors != 0) $fatal(1, "the channel model flagged %0d errors", channel.errors);
    $finish;
  end

endmodule
