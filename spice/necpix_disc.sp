.subckt necpix_disc vdda vss en enb vbn pre_out th_global th_local disc_out
* power switch
xheader supply enb vdda vdda sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; about 10 mV drop at 6 uA
xdischarge supply enb vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* input pair
xinput first pre_out tail vss sg13_lv_nmos w=10.8u l=2u ng=9 as=2.232p ad=2.232p ps=17.58u pd=17.58u ; 22 um2, about 0.9 mV offset per side
xglobal mirror th_global tail vss sg13_lv_nmos w=9.6u l=2u ng=8 as=2.184p ad=1.824p ps=17.46u pd=14.16u ; 8 of 9 fingers
xlocal mirror th_local tail vss sg13_lv_nmos w=1.2u l=2u as=0.408p ad=0.408p ps=3.42u pd=3.42u ; 1 of 9 fingers
xtail tail vbn vss vss sg13_lv_nmos w=5u l=2u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u ; five units, 5 uA

* mirror load
xdiode mirror mirror supply supply sg13_lv_pmos w=5u l=1u ng=4 as=1.325p ad=0.95p ps=9.62u pd=6.52u ; weak inversion keeps the pair out of triode at ss
xcopy first mirror supply supply sg13_lv_pmos w=3.75u l=1u ng=3 as=0.9p ad=0.9p ps=6.44u pd=6.44u
xclamp first first supply supply sg13_lv_pmos w=1.25u l=1u as=0.425p ad=0.425p ps=3.18u pd=3.18u
* One finger of the four on the output side is diode-connected. This holds the first-stage
* gain near five, so the output rests about 30 mV from its trip point instead of at the rail
* and a small pulse does not have to slew it back.

* second stage
xsecond second first supply supply sg13_lv_pmos w=2.5u l=1u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u ; two mirror fingers, 1.25 uA at balance
xsink second vbn vss vss sg13_lv_nmos w=1.25u l=2u as=0.425p ad=0.425p ps=3.18u pd=3.18u ; matches the two fingers
xrest second enb vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* hysteresis
xswitch first disc_out hysteresis vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhysteresis hysteresis vbn vss vss sg13_lv_nmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; about 0.1 uA, 3 mV

* output
xinvertp below second supply supply sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinvertn below second vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xreadyp middle ready vdda vdda sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long l, it holds vdda when off
xbelowp disc_out below middle vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbelown disc_out below vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xreadyn disc_out ready vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* power-up blanking
* At enable the second stage output is pulled high for 10 to 20 ns while the mirror nodes
* catch up with the supply. ready holds disc_out low until a vbn current has discharged it,
* so the blanking also waits for the bias.
xreadyup ready en vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xreadyenable ready en release vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stacked to cut off-state leakage
xreadydown release vbn vss vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; about 0.3 uA, 60 to 90 ns of blanking
xreadycap ready vss cap_cmim w=3.6u l=3.6u ; 19 fF; a mos capacitor would leak about 6 nA through its gate at ff when off

* estimated wire loads
xcfirst first vss cparasitic c=3f
xcmirror mirror vss cparasitic c=3f
xctail tail vss cparasitic c=3f
xcsecond second vss cparasitic c=2f
xcsupply supply vss cparasitic c=5f
.ends
