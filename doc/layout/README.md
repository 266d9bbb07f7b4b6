# Pictures of the drawn blocks

Generated files: `make pictures` renders them with KLayout (layout/picture.py, in the kit's layer colours)
from the GDS that `make layout` writes from the scripts in layout/.

- pixel.png: one pixel, 20 x 20 um.
- pixel_tile.png: the 2 x 2 tile at the 20 um pitch.
- column_amp.png: the column amplifier, a strip 39.66 um wide and 611.66 um tall.
- c2c_dac.png: the C-2C DAC, 37.2 x 376.1 um, the ladder above its trim units and plate drivers.
- segment_selector.png: the segment selector, 26.0 x 35.3 um.
