.subckt necpix_trim vss vbn first mirror sign sign_b bit3 bit2 bit1 bit0
* A unit on first moves the trip about 1.27 times as far as the same current on
* mirror, so each side has its own unit length. Every unit is its own device for
* its own mismatch draw. The bits switch the units' sources, so that first and
* mirror see only the units' drains: switches in the drains put their channels
* on first and added 15% to the delay at 5 mv of overdrive at code +15 at ss.
* An off unit's source floats up, so a code change kicks vbn by a few millivolts
* per unit through the gate capacitance for about a microsecond; the code is
* static while armed.

* raising side, on the first stage's output
xsignup first sign_b raise vss sg13_lv_nmos w=0.3u l=0.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; half a square against leakage, small against the load on first
xup0 raise vbn up0 vss sg13_lv_nmos w=0.3u l=15u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; about 70 na at tt, 0.75 mv of trip
xup1a raise vbn up1 vss sg13_lv_nmos w=0.3u l=15u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xup1b raise vbn up1 vss sg13_lv_nmos w=0.3u l=15u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xup2a raise vbn up2 vss sg13_lv_nmos w=0.3u l=15u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xup2b raise vbn up2 vss sg13_lv_nmos w=0.3u l=15u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xup2c raise vbn up2 vss sg13_lv_nmos w=0.3u l=15u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xup2d raise vbn up2 vss sg13_lv_nmos w=0.3u l=15u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xup3a raise vbn up3 vss sg13_lv_nmos w=0.3u l=15u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xup3b raise vbn up3 vss sg13_lv_nmos w=0.3u l=15u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xup3c raise vbn up3 vss sg13_lv_nmos w=0.3u l=15u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xup3d raise vbn up3 vss sg13_lv_nmos w=0.3u l=15u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xup3e raise vbn up3 vss sg13_lv_nmos w=0.3u l=15u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xup3f raise vbn up3 vss sg13_lv_nmos w=0.3u l=15u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xup3g raise vbn up3 vss sg13_lv_nmos w=0.3u l=15u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xup3h raise vbn up3 vss sg13_lv_nmos w=0.3u l=15u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xupswitch0 up0 bit0 vss vss sg13_lv_nmos w=0.3u l=4.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; a sixteenth of a square per unit: the off bits' leakage shifts the trip, 20 na at ff with one square per unit
xupswitch1 up1 bit1 vss vss sg13_lv_nmos w=0.3u l=2.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xupswitch2 up2 bit2 vss vss sg13_lv_nmos w=0.3u l=1.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xupswitch3 up3 bit3 vss vss sg13_lv_nmos w=0.6u l=1.2u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; in proportion to its bit, so every unit sees the same drop

* lowering side, on the mirror diode
xsigndown mirror sign lower vss sg13_lv_nmos w=0.3u l=0.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xsignup
xdown0 lower vbn down0 vss sg13_lv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; about 85 na at tt, 1.25 times the raising unit
xdown1a lower vbn down1 vss sg13_lv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdown1b lower vbn down1 vss sg13_lv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdown2a lower vbn down2 vss sg13_lv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdown2b lower vbn down2 vss sg13_lv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdown2c lower vbn down2 vss sg13_lv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdown2d lower vbn down2 vss sg13_lv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdown3a lower vbn down3 vss sg13_lv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdown3b lower vbn down3 vss sg13_lv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdown3c lower vbn down3 vss sg13_lv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdown3d lower vbn down3 vss sg13_lv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdown3e lower vbn down3 vss sg13_lv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdown3f lower vbn down3 vss sg13_lv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdown3g lower vbn down3 vss sg13_lv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdown3h lower vbn down3 vss sg13_lv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdownswitch0 down0 bit0 vss vss sg13_lv_nmos w=0.3u l=4.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xupswitch0
xdownswitch1 down1 bit1 vss vss sg13_lv_nmos w=0.3u l=2.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdownswitch2 down2 bit2 vss vss sg13_lv_nmos w=0.3u l=1.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdownswitch3 down3 bit3 vss vss sg13_lv_nmos w=0.6u l=1.2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends
