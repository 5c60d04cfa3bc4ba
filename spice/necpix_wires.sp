.subckt necpix_wires vss pre_out sink hold vbp vbn ina en enb disc_out first mirror
* Estimated from a floorplan of the assembly until the macro is drawn. Placement, lower-left
* corner and size in um: preamp (0, 0) 86 x 40 with pre_out on its right edge at y = 20; driver
* (90, 24) 15 x 14 beside pre_out; discriminator (90, -92) 60 x 89 with its input pair at the
* top edge under pre_out; replica (0, 44) 40 x 30 over the preamp's reference strings; bias
* (44, 44) 36 x 40 beside it; trim (90, -118) 60 x 24 under the discriminator; the sequencer and the pins at the right edge, x = 155. Lengths
* are manhattan routes between pin centres at 0.1 ff/um: metal2 or metal3 at 0.2 um width
* gives 65 to 73 af/um to substrate by the kit's extraction rules, plus a third for neighbours.
xpre_driver pre_out vss cparasitic c=1f ; 10 um to the follower gate
xpre_disc pre_out vss cparasitic c=3f ; 30 um to the input pair, shielded
xsink sink vss cparasitic c=4.5f ; 45 um from the replica's ifb sink to the cascode source
xhold hold vss cparasitic c=4.5f ; 45 um from the replica's hold sink to the hold copy
xvbp vbp vss cparasitic c=6f ; star, 25 um to the preamp loads and 35 um to the replica
xvbn vbn vss cparasitic c=16f ; star, 30 um to the replica, 50 um to the driver, 80 um to the tail
xina ina vss cparasitic c=6f ; 20 um to the replica, 40 um to the cascode gate
xen en vss cparasitic c=25f ; trunk from the pins with a branch to every block, 250 um
xenb enb vss cparasitic c=25f ; beside en
xdisc_out disc_out vss cparasitic c=3f ; 30 um to the pins, away from pre_out
xfirst first vss cparasitic c=2f ; 20 um to the trim beside the discriminator
xmirror mirror vss cparasitic c=2f ; beside first
.ends
