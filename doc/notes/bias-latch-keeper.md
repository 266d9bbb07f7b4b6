# Power-up: the shifters' latches drew 270 uA as vddl came up

## Seen

The powerup bench brings vdda and vddp up with vddl at 0 and enable low. A 2 fF capacitor from each shifter's q to vdda makes every latch come up high, as if every phase were requested at once. Enable held every 5 V phase off in both supply orders, but vdda carried 269 uA at fast and 181 uA at tt, averaged over 1 us, while vddl passed from about 0.7 to 0.95 V. The channel's own vdda peak in the same run is about 20 uA.

## Cause

A shifter whose latch holds the wrong state is overwritten through xmb, whose gate is vddl. While vddl sits near the NMOS threshold, xmb fights the latch PMOS xpa, and the current is xpa's full current from vdda, about 18 uA a shifter at fast. Fifteen wrong latches draw 270 uA a channel, or 86 mA over 320 channels, for as long as vddl takes to cross that band, which with a real supply ramp is far longer than in the bench. The enable gating after the latches cannot limit it.

## Fix

The latches in cells/bias_level_shift.spice run from their own rail, vlatch. While enable is high a 4/0.5 PMOS ties vlatch to vdda. While enable is low only a keeper of the latch PMOS's own size (0.42/1) feeds it, so the overwrites together draw what one latch would. A single latch still flips as fast as before. With all eleven inputs of the shifters bench switching together at slow while disabled, vlatch recovers in about 30 ns.

A keeper of 0.42/20 was tried first. At slow it could not lift a switching latch: vlatch collapsed to 0.8 V, both nodes of every latch stayed low, and the block drew 3.2 uA while disabled.

## Bound of the power-up rows

The peak rows judge the largest 1 us average of each rail current over the whole powerup run, so they also hold the channel's normal peaks: about 20 uA on vdda, 134 to 168 uA on vddp at transfer and 0.2 uA on vddl. vddl feeds only the sequencer's output buffers in this bench, since the sequencer itself runs in Icarus and draws nothing. The bounds are 100 uA on vdda, 350 uA on vddp and 1 uA on vddl, about five, two and five times those peaks and far below the 1.7 mA of a channel whose phases come up at random with nothing gating them. The 1 us average leaves out the spikes of a few nanoseconds at the row drivers' edges (25 mA on vddp at fast), which local decoupling serves.

The phase rows count a switch as on from 0.4 V of gate drive (its gate above vss, or its PMOS gate below the rail), once both 5 V rails are above 1.5 V. Below that the drivers' own PMOS cannot yet hold their outputs, and every PMOS gate trails its rail by up to a threshold. A DC sweep of one 0.42/0.5 device at 200 nA/um put the thresholds at 0.56 to 0.81 V (nfet) and 0.69 to 0.98 V (pfet) over the three corners, through `signoff sim` of a deck that is not kept.

The bench ramps vddp together with vdda. vddp ahead of vdda is a separate hazard, described in the note on that order.

## Runs

`signoff sim signoff/iseline.toml powerup --corner tt,slow,fast -j 2`, and `signoff sim signoff/iseline.toml shifters --corner tt,slow,fast`, before and after the change. Before it, the powerup bench ran on a copy of the block without vlatch.

| figure | corner | before | after |
|---|---|---|---|
| powerup peak_vdda_ua | tt | 181.1 | 39.2 |
| powerup peak_vdda_ua | slow | not run | 20.1 |
| powerup peak_vdda_ua | fast | 268.6 | 67.7 |
| shifters delay_max_ns | tt, slow, fast | 2.44, 2.84, 2.27 | 2.50, 2.91, 2.33 |
| shifters skew_max_ns | tt, slow, fast | 1.15, 1.36, 1.13 | 1.21, 1.41, 1.18 |
| shifters idle_disabled_ua | tt, slow, fast | 0.013, 0.003, 0.114 | 0.003, 0.003, 0.091 |
