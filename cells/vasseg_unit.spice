* One unit segment: a seventh of each power array with its drivers
.subckt vasseg_unit phase_p phase_nb en enb dp dn pvin avin vss

* drivers
xdrive_p phase_p en gate_p avin vss vasseg_drv_p
xdrive_n phase_nb enb gate_n avin vss vasseg_drv_n

* Power devices, 12 um fingers, drawn as rows of 50 with sources outside and 0.29 um stripes,
* which the junctions below follow. Rp + Rn at code 111 is 1.353 ohm at ss_hot with the routing
* (1.21 ohm of devices), inside the specification's 1.5 ohm. Wp/Wn = 2 comes from the 0.5 um
* NMOS gates, where it was near the ratio that gives the least gate charge.
xpower_p dp gate_p pvin pvin sky130_fd_pr__pfet_g5v0d10v5 w=2400 l=0.5 nf=200 ad=348 as=361.92 pd=2458 ps=2556.32 $ 11.1 kohm*um at ss_hot, 4.6 ohm a unit
* The NMOS gates are 0.65 um long, because at 0.5 um their subthreshold current put 1.55 uA
* into sw at ff_hot. At 0.65 um it is 0.75 uA, for 0.9 ohm more a unit.
xpower_n dn gate_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1200 l=0.65 nf=100 ad=174 as=180.96 pd=1229 ps=1278.16 $ 4.7 kohm*um at ss_hot, 3.9 ohm a unit

.ends vasseg_unit
