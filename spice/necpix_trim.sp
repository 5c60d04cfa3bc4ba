.subckt necpix_trim vss vbn first mirror sign sign_b bit3 bit2 bit1 bit0
* A unit on first moves the trip about 1.27 times as far as the same current on
* mirror, so each side has its own unit length. Every unit is its own device for
* its own mismatch draw. The bits switch the units' drains: a switch in the
* source let the off units' sources float up and back, and each code change
* kicked vbn by a few millivolts per unit through their gate capacitance.

* raising side, on the first stage's output
xsignup first sign_b raise vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long against leakage, 50 mv at full code
xup0 up0 vbn vss vss sg13_lv_nmos w=0.3u l=15u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; about 70 na at tt, 0.79 mv of trip
xup1a up1 vbn vss vss sg13_lv_nmos w=0.3u l=15u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xup1b up1 vbn vss vss sg13_lv_nmos w=0.3u l=15u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xup2a up2 vbn vss vss sg13_lv_nmos w=0.3u l=15u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xup2b up2 vbn vss vss sg13_lv_nmos w=0.3u l=15u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xup2c up2 vbn vss vss sg13_lv_nmos w=0.3u l=15u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xup2d up2 vbn vss vss sg13_lv_nmos w=0.3u l=15u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xup3a up3 vbn vss vss sg13_lv_nmos w=0.3u l=15u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xup3b up3 vbn vss vss sg13_lv_nmos w=0.3u l=15u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xup3c up3 vbn vss vss sg13_lv_nmos w=0.3u l=15u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xup3d up3 vbn vss vss sg13_lv_nmos w=0.3u l=15u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xup3e up3 vbn vss vss sg13_lv_nmos w=0.3u l=15u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xup3f up3 vbn vss vss sg13_lv_nmos w=0.3u l=15u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xup3g up3 vbn vss vss sg13_lv_nmos w=0.3u l=15u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xup3h up3 vbn vss vss sg13_lv_nmos w=0.3u l=15u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xupswitch0 raise bit0 up0 vss sg13_lv_nmos w=0.3u l=4.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; a sixteenth of a square per unit, as its off leakage shifts the trip
xupswitch1 raise bit1 up1 vss sg13_lv_nmos w=0.3u l=2.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xupswitch2 raise bit2 up2 vss sg13_lv_nmos w=0.3u l=1.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xupswitch3 raise bit3 up3 vss sg13_lv_nmos w=0.6u l=1.2u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; each switch in proportion to its bit

* lowering side, on the mirror diode
xsigndown mirror sign lower vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xsignup
xdown0 down0 vbn vss vss sg13_lv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; about 88 na at tt, 1.25 times the raising unit
xdown1a down1 vbn vss vss sg13_lv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdown1b down1 vbn vss vss sg13_lv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdown2a down2 vbn vss vss sg13_lv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdown2b down2 vbn vss vss sg13_lv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdown2c down2 vbn vss vss sg13_lv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdown2d down2 vbn vss vss sg13_lv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdown3a down3 vbn vss vss sg13_lv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdown3b down3 vbn vss vss sg13_lv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdown3c down3 vbn vss vss sg13_lv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdown3d down3 vbn vss vss sg13_lv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdown3e down3 vbn vss vss sg13_lv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdown3f down3 vbn vss vss sg13_lv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdown3g down3 vbn vss vss sg13_lv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdown3h down3 vbn vss vss sg13_lv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdownswitch0 lower bit0 down0 vss sg13_lv_nmos w=0.3u l=4.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xupswitch0
xdownswitch1 lower bit1 down1 vss sg13_lv_nmos w=0.3u l=2.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdownswitch2 lower bit2 down2 vss sg13_lv_nmos w=0.3u l=1.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdownswitch3 lower bit3 down3 vss sg13_lv_nmos w=0.6u l=1.2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends
