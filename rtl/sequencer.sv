`timescale 1ns / 1ps

module sequencer #(
    parameter int LINES = 240
) (
    input  logic       pclk,
    input  logic       rst_n,
    input  logic       hsync,
    input  logic       vsync,
    input  logic [3:0] code,
    input  logic [3:0] vbp,
    input  logic       mode,
    input  logic [1:0] colour,
    input  logic [7:0] light_delay,
    output logic       sel0,
    output logic       sel1,
    output logic       sel2,
    output logic       sel3,
    output logic       b0,
    output logic       b1,
    output logic       b2,
    output logic       rst,
    output logic       fb_rep,
    output logic       fb_sen,
    output logic       pre,
    output logic       wr,
    output logic       rd,
    output logic       xf,
    output logic       sink,
    output logic       pol,
    output logic       set_red,
    output logic       set_green,
    output logic       set_blue,
    output logic       light_red,
    output logic       light_green,
    output logic       light_blue
);

  // line phases, pclk counts after the registered hsync rise
  localparam int SEL_ON = 2;
  localparam int PRESET = 4;
  localparam int PRE_OFF = 68;
  localparam int SAMPLE = 72;
  localparam int BITS_ON = 74;
  localparam int PROGRAM = 88;
  localparam int REPLICA_OFF = 90;
  localparam int SENSE_ON = 92;
  localparam int WRITE_OFF = 280;
  localparam int SENSE_OFF = 284;
  localparam int REPLICA_ON = 286;
  localparam int READ_OFF = 288;

  // transfer phases, pclk counts after vsync is taken
  localparam int SET_ON = 4;
  localparam int XF_SINK_ON = 8;
  localparam int XF_ON = 16;
  localparam int POL_TOGGLE = 32;
  localparam int XF_OFF = 256;
  localparam int XF_SINK_OFF = 272;

  // input synchronisers and edge detect
  logic [2:0] hsync_sync, vsync_sync;
  logic hsync_rise, vsync_rise;

  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      hsync_sync <= '0;
      vsync_sync <= '0;
    end else begin
      hsync_sync <= {hsync_sync[1:0], hsync};
      vsync_sync <= {vsync_sync[1:0], vsync};
    end
  end

  assign hsync_rise = hsync_sync[1] & ~hsync_sync[2];
  assign vsync_rise = vsync_sync[1] & ~vsync_sync[2];

  // frame and line state
  logic [8:0] line_count;
  logic [8:0] xfer_count;
  logic [8:0] active_lines;
  logic [3:0] blank_left;
  logic       line_busy, line_pending;
  logic       vsync_pending, xfer_busy, frame_hold;
  logic [3:0] code_latched, code_next;
  logic [8:0] line_step, xfer_step;
  logic       line_accept, line_cut, xfer_start;

  // colour state: the write set selects the references, the display lights show what was written
  logic [1:0] colour_sampled;
  logic       mode_held;
  logic [2:0] write_set, next_set, display_lights;
  logic       armed, frame_complete, lit_next, light_waiting;
  logic [7:0] light_lines;

  assign line_busy = line_count < 9'(READ_OFF);
  assign line_step = line_count + 9'd1;
  assign xfer_step = xfer_count + 9'd1;
  assign line_accept = hsync_rise & ~vsync_rise & ~frame_hold & (blank_left == 4'd0)
                     & (active_lines < 9'(LINES));
  assign line_cut = line_accept & line_busy & (line_count < 9'(WRITE_OFF - 1));
  assign xfer_start = vsync_pending & ~line_busy & ~line_pending;

  // colour 3 is reserved and takes the red set
  always_comb begin
    if (!mode) next_set = 3'b001;
    else if (colour_sampled == 2'd1) next_set = 3'b010;
    else if (colour_sampled == 2'd2) next_set = 3'b100;
    else next_set = 3'b001;
  end

  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      line_count <= 9'(READ_OFF);
      xfer_count <= 9'(XF_SINK_OFF);
      active_lines <= 9'(LINES);
      blank_left <= '0;
      line_pending <= 1'b0;
      vsync_pending <= 1'b0;
      xfer_busy <= 1'b0;
      frame_hold <= 1'b0;
      code_latched <= '0;
      code_next <= '0;
      {sel3, sel2, sel1, sel0} <= '0;
      {b2, b1, b0} <= '0;
      {rst, fb_rep, fb_sen, pre, wr, rd, xf, sink, pol} <= '0;
      colour_sampled <= '0;
      mode_held <= 1'b0;
      write_set <= '0;
      display_lights <= '0;
      armed <= 1'b0;
      frame_complete <= 1'b0;
      lit_next <= 1'b0;
      light_waiting <= 1'b0;
      light_lines <= '0;
      {set_blue, set_green, set_red} <= '0;
      {light_blue, light_green, light_red} <= '0;
    end else begin

      // vsync opens the blanking, later hsync rises count down vbp
      if (vsync_rise && !frame_hold) begin
        frame_hold <= 1'b1;
        vsync_pending <= 1'b1;
        blank_left <= vbp;
        active_lines <= '0;
        colour_sampled <= colour;
        frame_complete <= active_lines == 9'(LINES);
      end else if (hsync_rise && !vsync_rise && blank_left != 4'd0) begin
        blank_left <= blank_left - 4'd1;
      end

      // line sequence, code inverted while pol = 0, since the transfer then shows it against the high vcom
      if (line_accept) begin
        active_lines <= active_lines + 9'd1;
        if (line_busy || line_pending) begin
          // a short line closes write, then read, before the new preset
          code_next <= pol ? code : ~code;
          line_pending <= 1'b1;
          if (line_cut) begin
            line_count <= 9'(WRITE_OFF);
            {wr, pre, rst} <= '0;
          end else if (line_busy) begin
            line_count <= line_step;
          end
        end else begin
          code_latched <= pol ? code : ~code;
          line_count <= '0;
        end
      end else if (line_pending && !line_busy) begin
        line_pending <= 1'b0;
        code_latched <= code_next;
        line_count <= '0;
      end else if (line_busy) begin
        line_count <= line_step;
      end

      // the replica loop holds the write line whenever no line runs, so it never rails after reset
      if (!line_busy && !fb_rep && !fb_sen) fb_rep <= 1'b1;

      if (line_busy && !line_cut) begin
        case (int'(line_step))
          SEL_ON: begin
            sel0 <= code_latched[3:2] == 2'd0;
            sel1 <= code_latched[3:2] == 2'd1;
            sel2 <= code_latched[3:2] == 2'd2;
            sel3 <= code_latched[3:2] == 2'd3;
          end
          PRESET: {rst, wr, fb_rep, pre} <= 4'b1111;
          PRE_OFF: pre <= 1'b0;
          SAMPLE: rst <= 1'b0;
          BITS_ON: {b2, b1, b0} <= {code_latched[1:0], 1'b1};
          PROGRAM: rd <= 1'b1;
          REPLICA_OFF: fb_rep <= 1'b0;
          SENSE_ON: fb_sen <= 1'b1;
          WRITE_OFF: wr <= 1'b0;
          SENSE_OFF: fb_sen <= 1'b0;
          REPLICA_ON: fb_rep <= 1'b1;
          READ_OFF: {rd, b2, b1, b0} <= '0;
          default: ;
        endcase
      end

      // global transfer, deferred to read off when vsync falls in a line. The frame just written
      // goes to the electrodes under the light of its own set, and the next set is switched here
      // with every set off for SET_ON counts, never at the raw vsync, which may fall inside a line.
      // A mode change, or a frame not written whole since reset, leaves the lights off.
      if (xfer_start) begin
        vsync_pending <= 1'b0;
        xfer_busy <= 1'b1;
        xfer_count <= '0;
        mode_held <= mode;
        write_set <= next_set;
        display_lights <= mode_held ? write_set : 3'b111;
        lit_next <= armed & frame_complete & (mode == mode_held);
        armed <= 1'b1;
        light_waiting <= 1'b0;
        {light_blue, light_green, light_red} <= '0;
        if ({set_blue, set_green, set_red} != next_set) {set_blue, set_green, set_red} <= '0;
      end else if (xfer_busy) begin
        xfer_count <= xfer_step;
        case (int'(xfer_step))
          SET_ON: {set_blue, set_green, set_red} <= write_set;
          XF_SINK_ON: sink <= 1'b1;
          XF_ON: xf <= 1'b1;
          POL_TOGGLE: pol <= ~pol;
          XF_OFF: xf <= 1'b0;
          XF_SINK_OFF: begin
            sink <= 1'b0;
            xfer_busy <= 1'b0;
            frame_hold <= 1'b0;
            light_waiting <= lit_next;
            light_lines <= '0;
          end
          default: ;
        endcase
      end

      // light of the shown colour, a programmed number of lines after the transfer. A delay that
      // ends in the count of the next transfer start is dropped, since its frame is leaving the
      // electrodes and its light would stay on through the next sub-frame.
      if (light_waiting && !xfer_start) begin
        if (light_lines == light_delay) begin
          light_waiting <= 1'b0;
          {light_blue, light_green, light_red} <= display_lights;
        end else if (hsync_rise) begin
          light_lines <= light_lines + 8'd1;
        end
      end
    end
  end

endmodule
