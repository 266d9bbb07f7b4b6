* the channel's share of the array's reference bus and of its gamma set multiplexer

* The whole multiplexer drives a copy of this channel's node, and a 320th of its current comes back
* into the node, so the channel sees 320 times the multiplexer's on-resistance in series with its
* 10 kohm and 2 pF share of the bus (31 ohm and 640 pF for the array). The multiplexer's supplies are
* the bench's own, outside the channel's rail probes.
.subckt reference_share red0 red1 red2 red3 red4 green0 green1 green2 green3 green4 blue0 blue1 blue2 blue3 blue4
+ set_red set_green set_blue enable vref0 vref1 vref2 vref3 vref4 vdda_mux vddl_mux vss

xmux red0 red1 red2 red3 red4 green0 green1 green2 green3 green4 blue0 blue1 blue2 blue3 blue4
+ set_red set_green set_blue enable line0 line1 line2 line3 line4 vdda_mux vddl_mux vss gamma_mux

vcopy0 line0 copy0 0
vcopy1 line1 copy1 0
vcopy2 line2 copy2 0
vcopy3 line3 copy3 0
vcopy4 line4 copy4 0
ecopy0 copy0 vss bus0 vss 1
ecopy1 copy1 vss bus1 vss 1
ecopy2 copy2 vss bus2 vss 1
ecopy3 copy3 vss bus3 vss 1
ecopy4 copy4 vss bus4 vss 1
fshare0 vss bus0 vcopy0 {1/320}
fshare1 vss bus1 vcopy1 {1/320}
fshare2 vss bus2 vcopy2 {1/320}
fshare3 vss bus3 vcopy3 {1/320}
fshare4 vss bus4 vcopy4 {1/320}

rb0 bus0 vref0 10k
rb1 bus1 vref1 10k
rb2 bus2 vref2 10k
rb3 bus3 vref3 10k
rb4 bus4 vref4 10k
cb0 vref0 vss 2p
cb1 vref1 vss 2p
cb2 vref2 vss 2p
cb3 vref3 vss 2p
cb4 vref4 vss 2p
.ends reference_share
