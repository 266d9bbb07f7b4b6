* the field-sequential mode's three reference sets, red (the specification's), green and blue. In each
* set vref[k] + vref[4-k] = 3.8 V, so that inversion by code gives every colour the same drive in both
* polarities.
vred0 red0 0 0.9
vred1 red1 0 1.3
vred2 red2 0 1.9
vred3 red3 0 2.5
vred4 red4 0 2.9
vgreen0 green0 0 1.1
vgreen1 green1 0 1.45
vgreen2 green2 0 1.9
vgreen3 green3 0 2.35
vgreen4 green4 0 2.7
vblue0 blue0 0 1.3
vblue1 blue1 0 1.6
vblue2 blue2 0 1.9
vblue3 blue3 0 2.2
vblue4 blue4 0 2.5
