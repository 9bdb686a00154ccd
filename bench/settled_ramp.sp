* Settled state of the ramp's amplitude loop at the corner's supply: its control voltage as read on the step deck's
* plateaus, and the ramp, replica and peak at the top of a period.
.param settled_control = {vdd < 3.15 ? 1.0 : (vdd > 3.45 ? 0.895 : 0.945)}
.param settled_ramp = {vdd / 4.5}
