.subckt necpix_trim vss vbn first mirror sign sign_b bit3 bit2 bit1 bit0
* A unit on first raises the trip about 1.27 times as far as the same current on
* mirror lowers it, so each side has its own unit: 65 na on first, 83 na on mirror,
* both about 0.75 mV of trip at tt. Every unit is a separate device for its own
* mismatch draw; each bit switches its units' sources to vss.

* raising side, on the first stage's output
xsignup first sign_b raise vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long l against leakage when off
xup0 raise vbn up0 vss sg13_lv_nmos w=0.5u l=15u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 65 na unit
xup1a raise vbn up1 vss sg13_lv_nmos w=0.5u l=15u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup1b raise vbn up1 vss sg13_lv_nmos w=0.5u l=15u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup2a raise vbn up2 vss sg13_lv_nmos w=0.5u l=15u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup2b raise vbn up2 vss sg13_lv_nmos w=0.5u l=15u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup2c raise vbn up2 vss sg13_lv_nmos w=0.5u l=15u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup2d raise vbn up2 vss sg13_lv_nmos w=0.5u l=15u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup3a raise vbn up3 vss sg13_lv_nmos w=0.5u l=15u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup3b raise vbn up3 vss sg13_lv_nmos w=0.5u l=15u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup3c raise vbn up3 vss sg13_lv_nmos w=0.5u l=15u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup3d raise vbn up3 vss sg13_lv_nmos w=0.5u l=15u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup3e raise vbn up3 vss sg13_lv_nmos w=0.5u l=15u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup3f raise vbn up3 vss sg13_lv_nmos w=0.5u l=15u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup3g raise vbn up3 vss sg13_lv_nmos w=0.5u l=15u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup3h raise vbn up3 vss sg13_lv_nmos w=0.5u l=15u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xupswitch0 up0 bit0 vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xupswitch1 up1 bit1 vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xupswitch2 up2 bit2 vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xupswitch3 up3 bit3 vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* lowering side, on the mirror diode
xsigndown mirror sign lower vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdown0 lower vbn down0 vss sg13_lv_nmos w=0.5u l=12u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 83 na unit
xdown1a lower vbn down1 vss sg13_lv_nmos w=0.5u l=12u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdown1b lower vbn down1 vss sg13_lv_nmos w=0.5u l=12u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdown2a lower vbn down2 vss sg13_lv_nmos w=0.5u l=12u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdown2b lower vbn down2 vss sg13_lv_nmos w=0.5u l=12u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdown2c lower vbn down2 vss sg13_lv_nmos w=0.5u l=12u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdown2d lower vbn down2 vss sg13_lv_nmos w=0.5u l=12u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdown3a lower vbn down3 vss sg13_lv_nmos w=0.5u l=12u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdown3b lower vbn down3 vss sg13_lv_nmos w=0.5u l=12u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdown3c lower vbn down3 vss sg13_lv_nmos w=0.5u l=12u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdown3d lower vbn down3 vss sg13_lv_nmos w=0.5u l=12u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdown3e lower vbn down3 vss sg13_lv_nmos w=0.5u l=12u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdown3f lower vbn down3 vss sg13_lv_nmos w=0.5u l=12u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdown3g lower vbn down3 vss sg13_lv_nmos w=0.5u l=12u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdown3h lower vbn down3 vss sg13_lv_nmos w=0.5u l=12u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdownswitch0 down0 bit0 vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdownswitch1 down1 bit1 vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdownswitch2 down2 bit2 vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdownswitch3 down3 bit3 vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends
