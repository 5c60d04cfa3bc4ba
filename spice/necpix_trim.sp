.subckt necpix_trim vss vbn first mirror raise3 raise2 raise1 raise0 lower3 lower2 lower1 lower0
* A unit on first moves the trip about 1.27 times as far as the same current on
* mirror, so each side has its own unit length. Every unit is its own device for
* its own mismatch draw. Each group of units hangs from its node through its own
* switch, enabled by the decoded bit and sign, so that an open group rests at vss
* through its units and no node is left on leakage alone.

* raising side, on the first stage's output
xup0 up0 vbn vss vss sg13_lv_nmos w=0.3u l=15u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; about 70 na at tt, 0.75 mv of trip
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
xupswitch0 first raise0 up0 vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; short, for the load on first
xupswitch1 first raise1 up1 vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xupswitch2 first raise2 up2 vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xupswitch3 first raise3 up3 vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* lowering side, on the mirror diode
xdown0 down0 vbn vss vss sg13_lv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; about 85 na at tt, 0.74 mv of trip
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
xdownswitch0 mirror lower0 down0 vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as the raising side's, so their leakage cancels
xdownswitch1 mirror lower1 down1 vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdownswitch2 mirror lower2 down2 vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdownswitch3 mirror lower3 down3 vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends
