* One array unit: the source's gate stays on VBP and the drain switch turns it on.
* MIDDLE is a port so that a dummy unit can be shorted whole.
.subckt bangbang_unit VBP DRIVE MIDDLE BB VDDP
XM_SOURCE MIDDLE VBP VDDP VDDP sg13_hv_pmos w=480u l=0.4u ng=24 as=97.2p ad=91.2p ps=529.7u pd=489.1u $ 5.8 mA with 0.7 V across it at 2.1 V out, slow_hot
XM_SWITCH BB DRIVE MIDDLE VDDP sg13_hv_pmos w=300u l=0.4u ng=15 as=60p ad=60p ps=326u pd=326u $ 0.25 V at 6.2 mA and 2.1 V out
.ends bangbang_unit

.subckt bangbang ENV FB BB EN BB_EN IBIAS IOFS VDDA VSSA VDDP VSSP

* dividers of 0.5
XR_ENV_TOP ENV env_mid VSSA rppd w=4u l=307u b=0 $ 20 k, 0.05 % matching, 40 k on the envelope
XR_ENV_BOTTOM env_mid VSSA VSSA rppd w=4u l=307u b=0 $ 20 k
XR_FB_TOP FB fb_mid VSSA rppd w=4u l=307u b=0 $ 20 k
XR_FB_BOTTOM fb_mid VSSA VSSA rppd w=4u l=307u b=0 $ 20 k

* offset resistor
* The 2 uA offset current flows through the divider's 10 k and these 9.5 k, so the trip
* point moves with the rppd corner only. The switch shorts 5 k while the array is on.
XR_HYSTERESIS env_mid hysteresis VSSA rppd w=4u l=80u b=0 $ 5 k, 10 mV of hysteresis
XR_OFFSET hysteresis env_input VSSA rppd w=4u l=66.4u b=0 $ 4.5 k, 40 mV in all at tt
XM_HYSTERESIS_SWITCH env_mid on hysteresis VSSA sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.5 k on at 1.1 V

* offset current
XM_OFFSET_DIODE IOFS IOFS VDDA VDDA sg13_hv_pmos w=40u l=10u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ 10 uA in
XM_OFFSET_MIRROR offset_ref IOFS VDDA VDDA sg13_hv_pmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 2 uA, 0.5 % matching
XM_OFFSET_REF offset_ref offset_ref VSSA VSSA sg13_hv_nmos w=40u l=10u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ 2 uA at 0.64 V, 0.9 % matching with the mirror
XM_OFFSET_SINK env_input offset_ref VSSA VSSA sg13_hv_nmos w=40u l=10u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ saturated down to 0.2 V, below the 0.26 V at a 0.6 V envelope

* hand-over hold-off
* Each turn-off charges HOLD, which then runs down over about 300 ns. Until it does, 4 uA more flow in the offset
* resistors while the comparator is off, which lifts the trip point by about 160 mV at the output (180 to 206 mV with
* the comparator's lag, model bench), so that the dip while the buck takes the load over cannot turn the array on again.
* The timer takes its gates from NAND, which moves only once the decision is complete. Taken from the third
* stage's inverter, it charged while a slow crossing was half way, the sink pulled env_input down, and the
* comparator gave up and tried again up to 300 ns later.
XM_HOLD_CHARGE hold nand VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ charges 0.22 pF within the array's on-time
XM_HOLD_DISCHARGE hold offset_ref VSSA VSSA sg13_hv_nmos w=40u l=10u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ 2 uA, a copy of the offset sink
XC_HOLD_TIMER hold VSSA cap_cmim w=12.1u l=12.1u $ 0.22 pF, 300 ns at 2 uA down to the switch threshold
XM_HOLD_GATE env_input nand hold_gate VSSA sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM_HOLD_SWITCH hold_gate hold hold_sink VSSA sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM_HOLD_SINK hold_sink offset_ref VSSA VSSA sg13_hv_nmos w=80u l=10u ng=8 as=18.2p ad=15.2p ps=104.5u pd=83.04u $ 4 uA, two offset sinks

* comparator bias
XM_BIAS_DIODE IBIAS IBIAS VDDA VDDA sg13_hv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 10 uA in
XM_TAIL tail IBIAS VDDA VDDA sg13_hv_pmos w=32u l=4u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ 40 uA
XM_SECOND_TAIL second_tail IBIAS VDDA VDDA sg13_hv_pmos w=32u l=4u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ 40 uA
XM_THIRD_LOAD third IBIAS VDDA VDDA sg13_hv_pmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ 20 uA

* first stage
* Resistor loads hold the drains at 0.6 V, so the pair stays saturated with its gates at 0.26 V.
XM_INPUT_ENV first_env env_input tail tail sg13_hv_pmos w=48u l=1u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u $ 0.9 mV pair mismatch
XM_INPUT_FB first_fb fb_mid tail tail sg13_hv_pmos w=48u l=1u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u $ 0.9 mV pair mismatch
XM_PAIR_DUMMY_LEFT tail tail tail tail sg13_hv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ pair's edge, shorted
XM_PAIR_DUMMY_RIGHT tail tail tail tail sg13_hv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ pair's edge, shorted
XR_LOAD_ENV first_env VSSA VSSA rppd w=1u l=115u b=0 $ 30 k, gain of 6
XR_LOAD_FB first_fb VSSA VSSA rppd w=1u l=115u b=0 $ 30 k, gain of 6

* second and third stages
XM_SECOND_ENV second_fold first_env second_tail second_tail sg13_hv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ fast, offset divided by 6
XM_SECOND_FB decision_b first_fb second_tail second_tail sg13_hv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ fast, offset divided by 6
XM_SECOND_DIODE second_fold second_fold VSSA VSSA sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.8 V, below the pair's drain limit
XM_SECOND_MIRROR decision_b second_fold VSSA VSSA sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.8 V, below the pair's drain limit
XM_THIRD third decision_b VSSA VSSA sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ switches at 0.75 V, inside the second stage's swing
* A plain inverter follows the third stage. The hysteresis switch already turns a slow crossing
* into one clean edge, and a Schmitt trigger here snapped in about 0.1 ns, which made the trip
* deck's Newton iterations run to NaN at steps of 0.5 to 1 ns.
XM_INVERTER_P sharp third VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ minimum
XM_INVERTER_N sharp third VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
XM_DECISION_P on sharp VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives the NAND and the hysteresis switch
XM_DECISION_N on sharp VSSA VSSA sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the NAND and the hysteresis switch
* The 10 ohm damps the bond wires' resonance with the decoupling, which otherwise rings at 1 GHz.
XM_DECOUPLE VSSA decouple VSSA VSSA sg13_hv_nmos w=100u l=20u ng=5 as=22p ad=22p ps=122.2u pd=122.2u $ 10 pF against bond wire bounce
XR_DECOUPLE VDDA decouple VSSA rppd w=20u l=0.77u b=0 $ 10 ohm, near the 14 ohm of 2 nH and 10 pF

* enable gate
* The NAND and the driver sit on VDDP, so that their edges do not bounce VSSA under the dividers.
* Their bodies are the substrate, which the layout ties to VSSA alone.
XM_NAND_P_ON nand on VDDP VDDP sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ balanced against three in series
XM_NAND_P_EN nand EN VDDP VDDP sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ balanced against three in series
XM_NAND_P_BB_EN nand BB_EN VDDP VDDP sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ balanced against three in series
XM_NAND_N_ON nand on nand_1 VSSA sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ three in series
XM_NAND_N_EN nand_1 EN nand_2 VSSA sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ three in series
XM_NAND_N_BB_EN nand_2 BB_EN VSSP VSSA sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ three in series

* switch driver
XM_BUFFER_P drive_b nand VDDP VDDP sg13_hv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ taper of 2
XM_BUFFER_N drive_b nand VSSP VSSA sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ taper of 2
XM_DRIVER_P drive drive_b VDDP VDDP sg13_hv_pmos w=24u l=0.4u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ 2 ns edges into 12 pF, gentle on the BB bond wire
XM_DRIVER_N drive drive_b VSSP VSSA sg13_hv_nmos w=16u l=0.45u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ 2 ns edges into 12 pF, gentle on the BB bond wire

* current-source bias
XM_REPLICA_FEED replica_ref IBIAS VDDA VDDA sg13_hv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 10 uA
XM_REPLICA_REF replica_ref replica_ref VSSA VSSA sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 10 uA
XM_REPLICA_SINK VBP replica_ref VSSA VSSA sg13_hv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ 100 uA
XM_REPLICA VBP VBP VDDP VDDP sg13_hv_pmos w=7.74u l=0.4u ng=1 as=2.63p ad=2.63p ps=16.16u pd=16.16u $ 1/62 of a unit, 6.2 mA a unit
XC_HOLD VBP VDDP cap_cmim w=60u l=60u m=9 $ 49 pF against the switch coupling, in pieces under the 5625 um2 MIM limit

* charge cancel
* When the switches close, the unit drains fall by 1.4 V and pull about 3.5 pC out of VBP
* through the sources' gate-drain capacitance. An inverter on the switch gates puts it back.
XM_CANCEL_P cancel drive VDDP VDDP sg13_hv_pmos w=24u l=0.4u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u $ rises as the switches close
XM_CANCEL_N cancel drive VSSP VSSA sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ weak, so it trips early on the falling gates
XC_CANCEL VBP cancel cap_cmim w=27u l=27u $ 1.1 pF, sized in the envelope step bench

* array, rows b to e and columns 2 to 5 inside a ring of shorted dummies
Xdummy_a1 VDDP VDDP VDDP VDDP VDDP bangbang_unit
Xdummy_a2 VDDP VDDP VDDP VDDP VDDP bangbang_unit
Xdummy_a3 VDDP VDDP VDDP VDDP VDDP bangbang_unit
Xdummy_a4 VDDP VDDP VDDP VDDP VDDP bangbang_unit
Xdummy_a5 VDDP VDDP VDDP VDDP VDDP bangbang_unit
Xdummy_a6 VDDP VDDP VDDP VDDP VDDP bangbang_unit
Xdummy_b1 VDDP VDDP VDDP VDDP VDDP bangbang_unit
Xunit_b2 VBP drive middle_b2 BB VDDP bangbang_unit
Xunit_b3 VBP drive middle_b3 BB VDDP bangbang_unit
Xunit_b4 VBP drive middle_b4 BB VDDP bangbang_unit
Xunit_b5 VBP drive middle_b5 BB VDDP bangbang_unit
Xdummy_b6 VDDP VDDP VDDP VDDP VDDP bangbang_unit
Xdummy_c1 VDDP VDDP VDDP VDDP VDDP bangbang_unit
Xunit_c2 VBP drive middle_c2 BB VDDP bangbang_unit
Xunit_c3 VBP drive middle_c3 BB VDDP bangbang_unit
Xunit_c4 VBP drive middle_c4 BB VDDP bangbang_unit
Xunit_c5 VBP drive middle_c5 BB VDDP bangbang_unit
Xdummy_c6 VDDP VDDP VDDP VDDP VDDP bangbang_unit
Xdummy_d1 VDDP VDDP VDDP VDDP VDDP bangbang_unit
Xunit_d2 VBP drive middle_d2 BB VDDP bangbang_unit
Xunit_d3 VBP drive middle_d3 BB VDDP bangbang_unit
Xunit_d4 VBP drive middle_d4 BB VDDP bangbang_unit
Xunit_d5 VBP drive middle_d5 BB VDDP bangbang_unit
Xdummy_d6 VDDP VDDP VDDP VDDP VDDP bangbang_unit
Xdummy_e1 VDDP VDDP VDDP VDDP VDDP bangbang_unit
Xunit_e2 VBP drive middle_e2 BB VDDP bangbang_unit
Xunit_e3 VBP drive middle_e3 BB VDDP bangbang_unit
Xunit_e4 VBP drive middle_e4 BB VDDP bangbang_unit
Xunit_e5 VBP drive middle_e5 BB VDDP bangbang_unit
Xdummy_e6 VDDP VDDP VDDP VDDP VDDP bangbang_unit
Xdummy_f1 VDDP VDDP VDDP VDDP VDDP bangbang_unit
Xdummy_f2 VDDP VDDP VDDP VDDP VDDP bangbang_unit
Xdummy_f3 VDDP VDDP VDDP VDDP VDDP bangbang_unit
Xdummy_f4 VDDP VDDP VDDP VDDP VDDP bangbang_unit
Xdummy_f5 VDDP VDDP VDDP VDDP VDDP bangbang_unit
Xdummy_f6 VDDP VDDP VDDP VDDP VDDP bangbang_unit
.ends bangbang
