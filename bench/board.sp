* Tuprise board: off-chip parts, package and reference current

* One bond wire, lead and pad
.subckt package_pin chip board
Lwire chip middle 1n
Rwire middle board 0.1
.ends package_pin

* Power pins are bonded four times, so each carries four package_pin paths in parallel.
.subckt board VDDA VSSA VDDP VSSP ENV CLK IREF EN BB_EN LX FB BB
+ SUPPLY_CONTROL SUPPLY_POWER ENV_SOURCE CLK_SOURCE EN_SOURCE BB_EN_SOURCE OUT

* supply rails with their bulk capacitors
Rcontrol SUPPLY_CONTROL control 10m
Ccontrol control control_esr 1u
Rcontrol_esr control_esr 0 10m
Rpower SUPPLY_POWER power 10m
Cpower power power_esr 10u
Rpower_esr power_esr 0 5m

* package
Xvdda VDDA control package_pin
Xvssa VSSA 0 package_pin
Xvddp1 VDDP power package_pin
Xvddp2 VDDP power package_pin
Xvddp3 VDDP power package_pin
Xvddp4 VDDP power package_pin
Xvssp1 VSSP 0 package_pin
Xvssp2 VSSP 0 package_pin
Xvssp3 VSSP 0 package_pin
Xvssp4 VSSP 0 package_pin
Xenv ENV env_pad package_pin
Xclk CLK clk_pad package_pin
Xiref IREF iref_pad package_pin
Xen EN en_pad package_pin
Xbb_en BB_EN bb_en_pad package_pin
Xlx LX lx_pad package_pin
Xfb FB OUT package_pin
Xbb BB OUT package_pin

* 50 ohm sources (envelope DAC and logic drivers)
Renv ENV_SOURCE env_pad 50
Rclk CLK_SOURCE clk_pad 50
Ren EN_SOURCE en_pad 50
Rbb_en BB_EN_SOURCE bb_en_pad 50

* reference current, 20 uA with 10 Mohm and the board trace across
Iref control iref_pad 20u
Rref control iref_pad 10meg
Cref iref_pad 0 5p

* 470 nH with Q of 20 at 50 MHz
Lbuck lx_pad inductor 470n
Rseries inductor OUT 0.5
Racross lx_pad OUT 3k

* 4.7 nF with its ESR, and the 50 ohm PA driver
Cout OUT esr 4.7n
Resr esr 0 20m
Rload OUT 0 50
.ends board
