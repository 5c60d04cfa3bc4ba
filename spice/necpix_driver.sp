.subckt necpix_driver vdda vss enb vbn pre_out aout
* header
xm1 follower_drain enb vdda vdda sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* source follower
xm2 follower_drain pre_out aout vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; longer l lowers vt, raising aout for the sink and the gain

* sink, 10 units
xm3 aout vbn vss vss sg13_lv_nmos w=1u l=2u m=10 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pull-down when off
xm4 aout enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* wire load estimate
xc1 aout vss cparasitic c=5f
xc2 follower_drain vss cparasitic c=2f
.ends
