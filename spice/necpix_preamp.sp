.subckt necpix_preamp vdda vss enb vbp ina sink hold sensor pre_out feedback
* pre_out carries the amplifier side of the output node and feedback the network
* returned to the base; the level above joins them, and the stability bench opens
* the loop between them

* sensor bias and coupling
* The element is a diode-connected pmos carrying the sensor's leakage. Its size is a window: narrower
* drops too far at ss, wider or shorter falls under 20 mohm at ff, longer couples vdda into the sensor.
xmsensor sensor sensor vdda vdda sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.19p ps=2.68u pd=1.38u
xcc base sensor cap_cmim w=31.6u l=31.6u ; 1.5 pf, top plate on the base node

* input transistor
* Q1 is four separate instances so that their area mismatch draws average out.
xq1a pre_out base vss vss npn13G2
xq1b pre_out base vss vss npn13G2
xq1c pre_out base vss vss npn13G2
xq1d pre_out base vss vss npn13G2

* load, 15 unit pmos
xmload pre_out vbp vdda vdda sg13_lv_pmos w=30u l=2u ng=15 as=9p ad=9p ps=64u pd=64u

* feedback capacitor
xcf base feedback cap_cmim w=1.4u l=1.4u ; 3 ff, 13 ff with cbc and junctions

* feedback transistor and its reference
* Both sit in an nwell tied to the output, so a pulse on pre_out does not move their threshold.
* Mfb is two rows of ten fingers in series and the reference six strings of six, so ifb is
* a fifth of mfb's saturation current. The second row adds area against mismatch without
* adding capacitance on the base.
xmrefa1 ifb ifb refa1 feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmrefa2 refa1 ifb refa2 feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmrefa3 refa2 ifb refa3 feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmrefa4 refa3 ifb refa4 feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmrefa5 refa4 ifb refa5 feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmrefa6 refa5 ifb feedback feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmrefb1 ifb ifb refb1 feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmrefb2 refb1 ifb refb2 feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmrefb3 refb2 ifb refb3 feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmrefb4 refb3 ifb refb4 feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmrefb5 refb4 ifb refb5 feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmrefb6 refb5 ifb feedback feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmrefc1 ifb ifb refc1 feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmrefc2 refc1 ifb refc2 feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmrefc3 refc2 ifb refc3 feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmrefc4 refc3 ifb refc4 feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmrefc5 refc4 ifb refc5 feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmrefc6 refc5 ifb feedback feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmrefd1 ifb ifb refd1 feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmrefd2 refd1 ifb refd2 feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmrefd3 refd2 ifb refd3 feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmrefd4 refd3 ifb refd4 feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmrefd5 refd4 ifb refd5 feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmrefd6 refd5 ifb feedback feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmrefe1 ifb ifb refe1 feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmrefe2 refe1 ifb refe2 feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmrefe3 refe2 ifb refe3 feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmrefe4 refe3 ifb refe4 feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmrefe5 refe4 ifb refe5 feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmrefe6 refe5 ifb feedback feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmreff1 ifb ifb reff1 feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmreff2 reff1 ifb reff2 feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmreff3 reff2 ifb reff3 feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmreff4 reff3 ifb reff4 feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmreff5 reff4 ifb reff5 feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmreff6 reff5 ifb feedback feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmfb0a base ifb string feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmfb0b string ifb feedback feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmfb1a base ifb string feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmfb1b string ifb feedback feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmfb2a base ifb string feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmfb2b string ifb feedback feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmfb3a base ifb string feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmfb3b string ifb feedback feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmfb4a base ifb string feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmfb4b string ifb feedback feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmfb5a base ifb string feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmfb5b string ifb feedback feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmfb6a base ifb string feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmfb6b string ifb feedback feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmfb7a base ifb string feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmfb7b string ifb feedback feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmfb8a base ifb string feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmfb8b string ifb feedback feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmfb9a base ifb string feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmfb9b string ifb feedback feedback sg13_lv_pmos w=0.3u l=0.6u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcref ifb feedback cap_cmim w=6.3u l=6.3u ; 60 ff, keeps mfb vsg within a few mv during a pulse

* ifb cascode
* It sits beside cref so that ifb stays inside the block; the wire from the replica ends on its
* source, which does not follow pre_out.
xmcascode ifb ina sink vss sg13_lv_nmos w=0.6u l=16u as=0.18p ad=0.18p ps=2.4u pd=2.4u ; matches the replica's level diode

* power-up charge
* Conducts only while the output is well above vbp, that is while q1 is still off at power-up,
* and charges the coupling capacitor far faster than mfb alone.
xmstart base vbp feedback vdda sg13_lv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* sensor hold
* The base rises by about 0.7 v at power-up and drags the sensor up through cc. The switch ties the
* sensor to hold, a copy of the element 400 times as wide carrying the replica's 400 na reference, so
* it sinks that charge in a few microseconds and leaves the sensor at the element's own level when a
* vbp current has charged settle.
xmhold hold hold vdda vdda sg13_lv_pmos w=400u l=0.2u ng=40 as=79p ad=76p ps=436u pd=415u ; fingers ten times the element, for forty devices
xmsettle sensor settle hold vdda sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.19p ps=2.68u pd=1.38u ; shares the sensor diffusion with the element
xmsetcharge settle vbp vdda vdda sg13_lv_pmos w=0.15u l=20u as=0.05p ad=0.05p ps=0.98u pd=0.98u ; about 7 na
xmsetreset settle enb vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xcsettle settle vss cap_cmim w=7.75u l=7.75u ; 90 ff, about 9 us

* power-down clamp
xmclamp pre_out enb vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u

.ends
