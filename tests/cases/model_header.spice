* fast_cold
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.option seed=1 method=gear reltol=1e-3 trtol=20 rshunt=1e12
.temp -20
.param vdd=3.6
