column line capacitance against the extracted pixel

.include ../cells/pixel.spice
.include column.spice

.param vh = {vdd}
.param sink_bias = 1.1

* every line is driven through 10 ohm and read by the current of its source

* column
vcol_vddp col_vddp 0 {vh}
vcol_write col_write_drive 0 dc 2.2 ac 0
vcol_sense col_sense_drive 0 dc 1.6 ac 0
vcol_wr col_wr_drive 0 dc 0 ac 0
vcol_wr_b col_wr_b_drive 0 dc {vh} ac 0
vcol_rd col_rd_drive 0 dc 0 ac 0
vcol_rd_b col_rd_b_drive 0 dc {vh} ac 0
vcol_xf col_xf_drive 0 dc 0 ac 0
vcol_xf_b col_xf_b_drive 0 dc {vh} ac 0
vcol_nsink col_nsink_drive 0 dc {sink_bias} ac 0
vcol_nsink_g col_nsink_g_drive 0 dc {sink_bias} ac 0
rcol_write col_write_drive col_write 10
rcol_sense col_sense_drive col_sense 10
rcol_wr col_wr_drive col_wr 10
rcol_wr_b col_wr_b_drive col_wr_b 10
rcol_rd col_rd_drive col_rd 10
rcol_rd_b col_rd_b_drive col_rd_b 10
rcol_xf col_xf_drive col_xf 10
rcol_xf_b col_xf_b_drive col_xf_b 10
rcol_nsink col_nsink_drive col_nsink 10
rcol_nsink_g col_nsink_g_drive col_nsink_g 10
xcol col_write col_sense col_electrode col_wr col_wr_b col_rd col_rd_b col_xf col_xf_b col_nsink col_nsink_g
+ col_vddp 0 column

* one pixel load
vload_vddp load_vddp 0 {vh}
vload_write load_write_drive 0 dc 2.2 ac 0
vload_sense load_sense_drive 0 dc 1.6 ac 0
vload_xf load_xf_drive 0 dc 0 ac 0
vload_xf_b load_xf_b_drive 0 dc {vh} ac 0
vload_nsink load_nsink_drive 0 dc {sink_bias} ac 0
rload_write load_write_drive load_write 10
rload_sense load_sense_drive load_sense 10
rload_xf load_xf_drive load_xf 10
rload_xf_b load_xf_b_drive load_xf_b 10
rload_nsink load_nsink_drive load_nsink 10
xload load_write load_sense 0 load_xf load_xf_b load_nsink load_vddp 0 pixel_load n=1

* one pixel, as the live one
vpix_vddp pix_vddp 0 {vh}
vpix_write pix_write_drive 0 dc 2.2 ac 0
vpix_sense pix_sense_drive 0 dc 1.6 ac 0
vpix_wr pix_wr_drive 0 dc 0 ac 0
vpix_wr_b pix_wr_b_drive 0 dc {vh} ac 0
vpix_rd pix_rd_drive 0 dc 0 ac 0
vpix_rd_b pix_rd_b_drive 0 dc {vh} ac 0
vpix_xf pix_xf_drive 0 dc 0 ac 0
vpix_xf_b pix_xf_b_drive 0 dc {vh} ac 0
vpix_nsink pix_nsink_drive 0 dc {sink_bias} ac 0
rpix_write pix_write_drive pix_write 10
rpix_sense pix_sense_drive pix_sense 10
rpix_wr pix_wr_drive pix_wr 10
rpix_wr_b pix_wr_b_drive pix_wr_b 10
rpix_rd pix_rd_drive pix_rd 10
rpix_rd_b pix_rd_b_drive pix_rd_b 10
rpix_xf pix_xf_drive pix_xf 10
rpix_xf_b pix_xf_b_drive pix_xf_b 10
rpix_nsink pix_nsink_drive pix_nsink 10
xpix pix_write pix_sense pix_electrode pix_wr pix_wr_b pix_rd pix_rd_b pix_xf pix_xf_b pix_nsink pix_vddp 0 pixel

* the own wire of the global sink line, which no pixel port reaches
vwire_sink_line wire_sink_line 0 dc 0 ac 1
cwire_sink_line wire_sink_line 0 {column_sink_line_c}

.control
set num_threads=1
set rndseed=1
let omega = 2*pi*1e6
echo "line state column load pixel" > caps.txt

ac lin 1 1meg 1meg
let sink_line = -imag(i(vwire_sink_line))/omega
echo "wire_sink_line dc $&sink_line 0 0" >> caps.txt

* column lines and global lines
foreach line write sense xf xf_b
  alter vcol_$line acmag=1
  alter vload_$line acmag=1
  alter vpix_$line acmag=1
  ac lin 1 1meg 1meg
  let column = -imag(i(vcol_$line))/omega
  let load = -imag(i(vload_$line))/omega
  let pixel = -imag(i(vpix_$line))/omega
  echo "$line dc $&column $&load $&pixel" >> caps.txt
  alter vcol_$line acmag=0
  alter vload_$line acmag=0
  alter vpix_$line acmag=0
end

* the loads' sink gates
alter vcol_nsink_g acmag=1
alter vload_nsink acmag=1
ac lin 1 1meg 1meg
let column = -imag(i(vcol_nsink_g))/omega
let load = -imag(i(vload_nsink))/omega
echo "nsink_g dc $&column $&load 0" >> caps.txt
alter vcol_nsink_g acmag=0
alter vload_nsink acmag=0

* live row lines, with the row off and then on
foreach line wr wr_b rd rd_b nsink
  alter vcol_$line acmag=1
  alter vpix_$line acmag=1
  ac lin 1 1meg 1meg
  let column = -imag(i(vcol_$line))/omega
  let pixel = -imag(i(vpix_$line))/omega
  echo "$line off $&column 0 $&pixel" >> caps.txt
  alter vcol_$line acmag=0
  alter vpix_$line acmag=0
end

op
let high = v(col_vddp)
alter vcol_wr dc=$&high
alter vpix_wr dc=$&high
alter vcol_rd dc=$&high
alter vpix_rd dc=$&high
alter vcol_wr_b dc=0
alter vpix_wr_b dc=0
alter vcol_rd_b dc=0
alter vpix_rd_b dc=0
foreach line wr wr_b rd rd_b nsink
  alter vcol_$line acmag=1
  alter vpix_$line acmag=1
  ac lin 1 1meg 1meg
  let column = -imag(i(vcol_$line))/omega
  let pixel = -imag(i(vpix_$line))/omega
  echo "$line on $&column 0 $&pixel" >> caps.txt
  alter vcol_$line acmag=0
  alter vpix_$line acmag=0
end
.endc

.end
