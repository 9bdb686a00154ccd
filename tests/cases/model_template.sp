* Tuprise model bench test deck
.include ../circuit/modulator.sp
.include board.sp
.include /absolute/settled.sp
Vsupply SUPPLY 0 {vdd}
.end
