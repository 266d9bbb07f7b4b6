* the channel's share of the array's reference bus and of its gamma set multiplexer

* Each set's switch is the multiplexer's bound at slow, 50 ohm, times 320, in series with the channel's
* 10 kohm and 2 pF share of the bus (31 ohm and 640 pF for the array). The switches follow the
* sequencer's set selects, gated by enable as the multiplexer gates them; its transistors, shifters
* and their timing are judged on the whole multiplexer in the gamma_mux bench.
.subckt reference_share red0 red1 red2 red3 red4 green0 green1 green2 green3 green4 blue0 blue1 blue2 blue3 blue4
+ set_red set_green set_blue enable vref0 vref1 vref2 vref3 vref4 vddl vss
.model share_switch sw vt=0.5 vh=0.05 ron={320 * 50} roff=1e12

bred red_on vss v = (v(set_red, vss) > 0.5 * v(vddl, vss)) * (v(enable, vss) > 0.5 * {vdd})
bgreen green_on vss v = (v(set_green, vss) > 0.5 * v(vddl, vss)) * (v(enable, vss) > 0.5 * {vdd})
bblue blue_on vss v = (v(set_blue, vss) > 0.5 * v(vddl, vss)) * (v(enable, vss) > 0.5 * {vdd})

sred0 red0 bus0 red_on vss share_switch
sred1 red1 bus1 red_on vss share_switch
sred2 red2 bus2 red_on vss share_switch
sred3 red3 bus3 red_on vss share_switch
sred4 red4 bus4 red_on vss share_switch
sgreen0 green0 bus0 green_on vss share_switch
sgreen1 green1 bus1 green_on vss share_switch
sgreen2 green2 bus2 green_on vss share_switch
sgreen3 green3 bus3 green_on vss share_switch
sgreen4 green4 bus4 green_on vss share_switch
sblue0 blue0 bus0 blue_on vss share_switch
sblue1 blue1 bus1 blue_on vss share_switch
sblue2 blue2 bus2 blue_on vss share_switch
sblue3 blue3 bus3 blue_on vss share_switch
sblue4 blue4 bus4 blue_on vss share_switch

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
