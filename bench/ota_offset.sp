* Tuprise output error from OTA and network mismatch, DC
.include ../circuit/bias.sp
.include ../circuit/ota.sp
.include ../circuit/compensation.sp
.include board.sp

* supply and package
Vsupply supply 0 {vdd}
Xvdda vdda supply package_pin
Xvssa vssa 0 package_pin

* reference current, envelope and enable through their pins
Iref supply iref_pad 20u
Rref supply iref_pad 10meg
Xiref iref iref_pad package_pin
Venv env_source 0 1.65
Renv env_source env_pad 50
Xenv env env_pad package_pin
Ven en_source 0 {vdd}
Ren en_source en_pad 50
Xen en en_pad package_pin

Xbias iref ib_ota ib_cmp ib_bb ib_ofs vdda vssa bias
Xota inp inn vc ib_ota vdda vssa ota
Xcompensation env fb inp inn vc en vdda vssa compensation

* the other bias outputs, each into its PMOS diode
XM_CMP ib_cmp ib_cmp vdda vdda sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM_BB ib_bb ib_bb vdda vdda sg13_hv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM_OFS ib_ofs ib_ofs vdda vdda sg13_hv_pmos w=40u l=10u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* The switch node stands for the buck's average, 4.4 V a volt of VC, which closes the loop at DC
* with VC near 0.4 V, as in the OTA bench.
Elx lx 0 vol='v(env_source) + 4.4*(v(vc) - 0.4)'

* output filter, load and sense pin
Lbuck lx inductor 470n
Rseries inductor out 0.5
Racross lx out 3k
Cout out esr 4.7n
Resr esr 0 20m
Rload out 0 50
Xfb fb out package_pin

.control
save v(env) v(fb)
foreach envelope 0.6 1.65 2.2
  alter venv dc=$envelope
  op
  let error_mv = abs(v(fb) - v(env))*1000
  echo "error_mv = $&error_mv"
end
.endc
.end
