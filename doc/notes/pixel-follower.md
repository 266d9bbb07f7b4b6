# Pixel follower operating point

The follower is a 10/0.5 nfet_g5v0d10v5 (W/L 20) in its own p-well with the body on the source, at the 0.5 uA of a 0.42/4 sink. An operating point on the device alone gives the following, with no body effect.

| temperature | Vgs (V) | gm (uS) |
|---|---|---|
| 0 C | 0.65 | 9.9 |
| 27 C | 0.60 | 9.0 |
| 70 C | 0.52 | 7.9 |

The planned range was 0.8 to 0.95 V and 11 to 15 uS. The kit's weak-inversion slope at this current holds gm near 9 uS whatever the W/L (10/0.5, 20/1, 16/0.8, 5/0.5 and 4/1 all gave 7.7 to 9.9 uS), so the larger gm can't be reached at 0.5 uA. The lower Vgs puts C1 about 0.3 V lower than planned for the same electrode level, which gives the write TG and the amplifier more headroom. The follower's pole on 1.3 pF of sense line falls to about 1 MHz at 70 C, against 1.3 MHz in the plan, and the loop's phase margin must allow for it.

The sink's diode at 0.5 uA sits at 1.11 V at 27 C and 1.09 V at 70 C (tt), an overdrive of 0.32 to 0.35 V.

Run: `char.sp` and `char2.sp` in `build/work/pixel_dev/char`, plain ngspice at tt.
