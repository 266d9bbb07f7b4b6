c-2c dac bit weights, the amplifier's input as its mean load
.include benches/dac_weights.spice

* the amplifier's input as the load at which the ladder alone gives the weights that it gives with the
* extracted amplifier in its replica loop, the four segments' mean at tt (doc/notes/dac-layout-trim.md)
cin vdac 0 60f
.end
