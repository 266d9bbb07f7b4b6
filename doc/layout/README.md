# Pictures of the drawn blocks

Generated files: `make pictures` renders them with KLayout (layout/picture.py, in the kit's layer colours)
from the GDS that `make layout` writes from layout/pixel.tcl and layout/column_amp.tcl.

- pixel.png: one pixel, 20 x 20 um.
- pixel_tile.png: the 2 x 2 tile at the 20 um pitch.
- column_amp.png: the column amplifier.
