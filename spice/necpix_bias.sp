.subckt necpix_bias vdda vss en enb vbp vbn ina
* beta multiplier core
* The core current sets q1's collector current and so its vbe, which moves the baseline
* one for one. xm1 and xm3 are two strings of two units, one unit's w/l at four times its
* area, and xm2 is eight separate units.
xm1a1 vbn vbn diode_a vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm1a2 diode_a vbn vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm1b1 vbn vbn diode_b vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm1b2 diode_b vbn vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2a core_drain vbn core_source vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 8 units for delta vgs
xm2b core_drain vbn core_source vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2c core_drain vbn core_source vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2d core_drain vbn core_source vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2e core_drain vbn core_source vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2f core_drain vbn core_source vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2g core_drain vbn core_source vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2h core_drain vbn core_source vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr1 core_source vss vss rppd w=0.5u l=186u ; 1 ua at tt
xm3a1 vbp vbp vbp_a vdda sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit pmos, two strings of two
xm3a2 vbp_a vbp vdda vdda sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm3b1 vbp vbp vbp_b vdda sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm3b2 vbp_b vbp vdda vdda sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm4a1 vbn vbp mirror_a vdda sg13_lv_pmos w=1.7u l=2u as=0.578p ad=0.578p ps=4.08u pd=4.08u ; narrowed to offset its higher vds
xm4a2 mirror_a vbp vdda vdda sg13_lv_pmos w=1.7u l=2u as=0.578p ad=0.578p ps=4.08u pd=4.08u
xm4b1 vbn vbp mirror_b vdda sg13_lv_pmos w=1.7u l=2u as=0.578p ad=0.578p ps=4.08u pd=4.08u
xm4b2 mirror_b vbp vdda vdda sg13_lv_pmos w=1.7u l=2u as=0.578p ad=0.578p ps=4.08u pd=4.08u

* enable switches
xm5 vbp enb core_drain vdda sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; keeps vdda off the m2 drain when off
xm6 vbp en vdda vdda sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm7 vbn enb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u ; small gate, which leaks when off

* start-up latch
* kick is set by en low, or by c4 on a supply ramp with en tied to vdda, and is reset once two units on vbn
* overcome the weak hold (near a quarter of the final current). Set or reset, the latch draws no current.
* Gates at vdda when off leak about 3 na/um2 at ff 60 c, so the nmos that see it are kept small.
xm8 kick en vdda vdda sg13_lv_pmos w=0.15u l=0.5u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xc4 vdda kick cap_cmim w=4u l=4u
xm9 kick kick_bar vdda vdda sg13_lv_pmos w=0.15u l=10u as=0.05p ad=0.05p ps=0.98u pd=0.98u ; weak hold, 0.5 ua
xm10 kick_bar kick vdda vdda sg13_lv_pmos w=0.15u l=2u as=0.05p ad=0.05p ps=0.98u pd=0.98u ; weak, so kick leads on a ramp
xm11 kick_bar kick vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xm12 sense vbn vss vss sg13_lv_nmos w=1u l=2u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two units
xm13 kick en sense vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; stacked with m12 against leakage when off

* kick
xm14 core_drain kick vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* ina, 4 nA for an idis of 20 nA
xm15 ina_mirror vbn vss vss sg13_lv_nmos w=0.6u l=40u as=0.2p ad=0.2p ps=2.56u pd=2.56u ; about 60 na
xm16 ina_gate enb ina_mirror vdda sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeps vdda off m15 when off
xm17 ina_gate ina_gate vdda vdda sg13_lv_pmos w=0.6u l=20u m=10 as=0.2p ad=0.2p ps=2.56u pd=2.56u
xm18 ina ina_gate vdda vdda sg13_lv_pmos w=1.2u l=60u as=0.4p ad=0.4p ps=3.08u pd=3.08u ; about 15:1 from m17, large for matching
xm19 ina_gate en vdda vdda sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* the wires of vbp, vbn and ina to the blocks are loaded in necpix_wires
.ends
