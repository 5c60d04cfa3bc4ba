.subckt necpix_disc vdda vss en enb vbn pre_out th_global th_local first mirror disc_out
* first and mirror are the first stage's output and mirror-diode nodes, where the
* threshold trim sinks its current
* power switch
xheader supply enb vdda vdda sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; about 20 mV drop at 15 uA
xdischarge supply enb vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* input pair
* pre_out drains into the mirror diode and the threshold devices into the output. At rest
* the output sits below its trip, where the clamp finger conducts more and holds it about
* 40 mV away; a pulse turns the clamp finger off, so the output swings on the firing side.
xinput mirror pre_out tail vss sg13_lv_nmos w=10.8u l=2u ng=18 as=3.672p ad=3.672p ps=33.84u pd=33.84u ; 22 um2, about 0.9 mV offset per side
xglobal first th_global tail vss sg13_lv_nmos w=9.6u l=2u ng=16 as=3.264p ad=3.264p ps=30.08u pd=30.08u ; 16 of 18 fingers
xlocal first th_local tail vss sg13_lv_nmos w=1.2u l=2u ng=2 as=0.408p ad=0.408p ps=3.76u pd=3.76u ; 2 of 18 fingers
xtail tail vbn vss vss sg13_lv_nmos w=12u l=2u ng=12 as=4.08p ad=4.08p ps=32.16u pd=32.16u ; twelve units, 12 uA

* mirror load
xdiode mirror mirror supply supply sg13_lv_pmos w=5u l=0.7u ng=8 as=1.7p ad=1.7p ps=15.44u pd=15.44u ; 3.5 um2, against the speed of the first stage
xcopy first mirror supply supply sg13_lv_pmos w=4.375u l=0.7u ng=7 as=1.4875p ad=1.4875p ps=13.51u pd=13.51u
xclamp first first supply supply sg13_lv_pmos w=0.625u l=0.7u as=0.2125p ad=0.2125p ps=1.93u pd=1.93u ; one finger of eight

* second stage
xsecond second first supply supply sg13_lv_pmos w=2.5u l=0.7u ng=4 as=0.85p ad=0.85p ps=7.72u pd=7.72u ; four mirror fingers, 3 uA at the trip
xsink second vbn vss vss sg13_lv_nmos w=3u l=2u ng=3 as=1.02p ad=1.02p ps=8.04u pd=8.04u ; three units, as fingered as the tail
xrest second enb vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.1005p ad=0.1005p ps=1.34u pd=1.34u

* hysteresis
xswitch mirror disc_out hysteresis vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhysteresis hysteresis vbn vss vss sg13_lv_nmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; about 0.1 uA, 1 to 2 mV, well inside the threshold

* output inverter with the blanking input
xreadyp middle ready vdda vdda sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long l, it stands off vdda when off
xoutp disc_out second middle vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; strong, so the trip sits high
xoutn disc_out second vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.1005p ad=0.1005p ps=1.34u pd=1.34u
xreadyn disc_out ready vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* power-up blanking
* Off, xrest holds the second stage output low, which reads as a hit, and at enable the
* mirror needs some nanoseconds to pull it up. ready holds disc_out low until a vbn current
* has discharged it, so the blanking also waits for the bias.
xreadyup ready en vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xreadyenable ready en release vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stacked to cut off-state leakage
xreadydown release vbn vss vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; about 0.3 uA, 60 to 90 ns of blanking
xreadycap ready vss cap_cmim w=3.6u l=3.6u ; 19 fF; a mos capacitor would leak about 6 nA through its gate at ff when off

.ends
