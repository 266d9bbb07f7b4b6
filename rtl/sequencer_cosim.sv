`timescale 1ns / 1ps

module sequencer_cosim (
    input  logic [22:0] in,
    output logic [21:0] out
);

  sequencer core (
      .pclk(in[0]),
      .hsync(in[1]),
      .vsync(in[2]),
      .rst_n(in[3]),
      .code(in[7:4]),
      .vbp(in[11:8]),
      .mode(in[12]),
      .colour(in[14:13]),
      .light_delay(in[22:15]),
      .sel0(out[0]),
      .sel1(out[1]),
      .sel2(out[2]),
      .sel3(out[3]),
      .b0(out[4]),
      .b1(out[5]),
      .b2(out[6]),
      .rst(out[7]),
      .fb_rep(out[8]),
      .fb_sen(out[9]),
      .pre(out[10]),
      .wr(out[11]),
      .rd(out[12]),
      .xf(out[13]),
      .sink(out[14]),
      .pol(out[15]),
      .set_red(out[16]),
      .set_green(out[17]),
      .set_blue(out[18]),
      .light_red(out[19]),
      .light_green(out[20]),
      .light_blue(out[21])
  );

endmodule
