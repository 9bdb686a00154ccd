* step
.include ../circuit/modulator.sp
