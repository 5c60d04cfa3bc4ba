.subckt necpix_replica vdda vss enb vbp vbn ina sink hold collector sense
* collector and sense are joined by the level above; the stability bench opens
* the loop between them

* replica transistor, 1.25 ua
xmir collector vbp vdda vdda sg13_lv_pmos w=2.5u l=2u as=0.75p ad=0.75p ps=5.6u pd=5.6u
xqr collector qbase vss vss npn13G2 selft=0 ; no self-heating: 1.5 uw warms it by millikelvins, and its thermal node stalled the operating point
xcm collector qbase cap_cmim w=13.2u l=13.2u ; 260 ff miller, 79 degrees at tt
* The operating point starts the base, the collector and the lift near their levels at tt: from
* zero, one mismatch sample of thirty, and a bench at ss, found no solution with any stepping method.
.nodeset v(qbase)=0.67 v(collector)=0.55 v(lift)=0.27

* collector level sense
* The sense is an nmos on a diode-connected lift, so the collector rests 0.42 to 0.69 v above
* ground and need not follow a vdda step through the miller capacitor. Its current less the
* 0.3 ua from xmextra flows in the diode xmdiode, which xmb mirrors into the replica base; the
* fixed share raises the sense's gm and the loop's crossover to about 100 khz.
xmdiode gate gate vdda vdda sg13_lv_pmos w=20u l=0.5u ng=4 as=3.6p ad=3.6p ps=24.8u pd=24.8u ; twice the current of xmb's copy, for the gate pole
xmshift fold fold gate vdda sg13_lv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; wide, leaves the sense 0.13 v at ss
xmextra fold vbp vdda vdda sg13_lv_pmos w=0.6u l=2u as=0.2p ad=0.2p ps=2.6u pd=2.6u ; 0.3 ua
xmsense fold sense lift vss sg13_lv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmlift lift lift foot vss sg13_lv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; strong, or the start slews at ss
xmfoot foot vbn vss vss sg13_lv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; off with vbn, a few mv on

* base current source and its copy
* The copy is 16/7 of the replica's base current for a fifth of q1's, not the 12/5 that the
* 1.25 ua to 15 ua ratio implies, because the replica's beta is about 5 % lower at its lower
* current density.
xmb0 qbase gate vdda vdda sg13_lv_pmos w=0.6u l=2u as=0.2p ad=0.2p ps=2.6u pd=2.6u ; large fingers: an ifb error moves the baseline
xmb1 qbase gate vdda vdda sg13_lv_pmos w=0.6u l=2u as=0.2p ad=0.2p ps=2.6u pd=2.6u
xmb2 qbase gate vdda vdda sg13_lv_pmos w=0.6u l=2u as=0.2p ad=0.2p ps=2.6u pd=2.6u
xmb3 qbase gate vdda vdda sg13_lv_pmos w=0.6u l=2u as=0.2p ad=0.2p ps=2.6u pd=2.6u
xmb4 qbase gate vdda vdda sg13_lv_pmos w=0.6u l=2u as=0.2p ad=0.2p ps=2.6u pd=2.6u
xmb5 qbase gate vdda vdda sg13_lv_pmos w=0.6u l=2u as=0.2p ad=0.2p ps=2.6u pd=2.6u
xmb6 qbase gate vdda vdda sg13_lv_pmos w=0.6u l=2u as=0.2p ad=0.2p ps=2.6u pd=2.6u
xmc0 ina gate vdda vdda sg13_lv_pmos w=0.6u l=2u as=0.2p ad=0.2p ps=2.6u pd=2.6u
xmc1 ina gate vdda vdda sg13_lv_pmos w=0.6u l=2u as=0.2p ad=0.2p ps=2.6u pd=2.6u
xmc2 ina gate vdda vdda sg13_lv_pmos w=0.6u l=2u as=0.2p ad=0.2p ps=2.6u pd=2.6u
xmc3 ina gate vdda vdda sg13_lv_pmos w=0.6u l=2u as=0.2p ad=0.2p ps=2.6u pd=2.6u
xmc4 ina gate vdda vdda sg13_lv_pmos w=0.6u l=2u as=0.2p ad=0.2p ps=2.6u pd=2.6u
xmc5 ina gate vdda vdda sg13_lv_pmos w=0.6u l=2u as=0.2p ad=0.2p ps=2.6u pd=2.6u
xmc6 ina gate vdda vdda sg13_lv_pmos w=0.6u l=2u as=0.2p ad=0.2p ps=2.6u pd=2.6u
xmc7 ina gate vdda vdda sg13_lv_pmos w=0.6u l=2u as=0.2p ad=0.2p ps=2.6u pd=2.6u
xmc8 ina gate vdda vdda sg13_lv_pmos w=0.6u l=2u as=0.2p ad=0.2p ps=2.6u pd=2.6u
xmc9 ina gate vdda vdda sg13_lv_pmos w=0.6u l=2u as=0.2p ad=0.2p ps=2.6u pd=2.6u
xmc10 ina gate vdda vdda sg13_lv_pmos w=0.6u l=2u as=0.2p ad=0.2p ps=2.6u pd=2.6u
xmc11 ina gate vdda vdda sg13_lv_pmos w=0.6u l=2u as=0.2p ad=0.2p ps=2.6u pd=2.6u
xmc12 ina gate vdda vdda sg13_lv_pmos w=0.6u l=2u as=0.2p ad=0.2p ps=2.6u pd=2.6u
xmc13 ina gate vdda vdda sg13_lv_pmos w=0.6u l=2u as=0.2p ad=0.2p ps=2.6u pd=2.6u
xmc14 ina gate vdda vdda sg13_lv_pmos w=0.6u l=2u as=0.2p ad=0.2p ps=2.6u pd=2.6u
xmc15 ina gate vdda vdda sg13_lv_pmos w=0.6u l=2u as=0.2p ad=0.2p ps=2.6u pd=2.6u

* summing node and ifb sink
* The stacked diodes set the gate of the ifb sink's cascode, which sits in the preamplifier.
xmlevel ina ina sum vss sg13_lv_nmos w=0.6u l=16u as=0.18p ad=0.18p ps=2.4u pd=2.4u
xmsum sum sum vss vss sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.4u pd=2.4u ; 19 um2 against the baseline spread, long to keep sum above 4 ut
xmifb sink sum vss vss sg13_lv_nmos w=0.6u l=32u as=0.18p ad=0.18p ps=2.4u pd=2.4u

* sensor hold reference
xmhold hold vbn vss vss sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about 400 na

* power-down
* Off, the collector is held at vdda by a switch whose gate comes from a vdda inverter, so the
* state at enable does not depend on vddd; the level sense then turns full on at power-up.
xmreleasep release enb vdda vdda sg13_lv_pmos w=0.15u l=2u as=0.05p ad=0.05p ps=0.98u pd=0.98u ; long: enb sits under vdda when off
xmreleasen release enb vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xmoff collector release vdda vdda sg13_lv_pmos w=0.15u l=0.5u as=0.05p ad=0.05p ps=0.98u pd=0.98u
* At enable xmboost charges the base from the collector until the collector falls to within a
* threshold of vbp; the copies alone took 30 us at ss. At rest it carries femtoamps.
xmboost qbase vbp collector vdda sg13_lv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; about 0.5 ua at enable
* The base switch returns to vbn, not vss: on, its gate sits 0.3 v below its source and it leaks
* picoamps instead of the nanoamps a grounded switch would take from the base at ff 60 c.
xmbaseoff qbase enb vbn vss sg13_lv_nmos w=0.15u l=4u as=0.05p ad=0.05p ps=1u pd=1u
.ends
