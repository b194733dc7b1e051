* Vasseg segmented push-pull power stage, schematic level

.subckt vasseg_stage pvin avin vddl vss pwm en0 en1 en2 dcm ibias sw vout

* Level shifters
xls_pwm pwm pwm_v pwm_vb vddl avin vss vasseg_ls
xls_en0 en0 en_ls0 en_lsb0 vddl avin vss vasseg_ls
xls_en1 en1 en_ls1 en_lsb1 vddl avin vss vasseg_ls
xls_en2 en2 en_ls2 en_lsb2 vddl avin vss vasseg_ls
xls_dcm dcm dcm_v dcm_vb vddl avin vss vasseg_ls

* Dead time and supervisor
xdtg pwm_v ibias phase_p phase_nb avin vss vasseg_dtg
xsup en_ls0 en_ls1 en_ls2 lsoff ibias en_0 en_1 en_2 enb_0 enb_1 enb_2 vddl avin vss vasseg_sup

* Zero-cross comparator, sensing the NMOS array's drain against its own vss
* Its trip units follow the group enables, so that its trip current is the same at every code.
xzcd dn vss phase_p phase_nb dcm_v dcm_vb en_0 en_1 en_2 ibias sw vout lsoff avin vss vasseg_zcd

* Group 1
xunit1 phase_p phase_nb en_0 enb_0 dp dn pvin avin vss vasseg_unit

* Group 2
xunit2 phase_p phase_nb en_1 enb_1 dp dn pvin avin vss vasseg_unit
xunit3 phase_p phase_nb en_1 enb_1 dp dn pvin avin vss vasseg_unit

* Group 4
xunit4 phase_p phase_nb en_2 enb_2 dp dn pvin avin vss vasseg_unit
xunit5 phase_p phase_nb en_2 enb_2 dp dn pvin avin vss vasseg_unit
xunit6 phase_p phase_nb en_2 enb_2 dp dn pvin avin vss vasseg_unit
xunit7 phase_p phase_nb en_2 enb_2 dp dn pvin avin vss vasseg_unit

* Routing to the switch pad
* Each strap is metal 5 at 1.82 squares, 50 mohm at 27 C (ngspice ignores the model's tref).
* It follows the kit's sheet resistance and temperature coefficient, so it reads about
* 78 mohm at ss_hot.
rroute_p dp sw sky130_fd_pr__res_generic_m5 w=50 l=90.9
rroute_n dn sw sky130_fd_pr__res_generic_m5 w=50 l=90.9

* Estimated wire loads
* Phase buses run past seven units (about 700 um of metal 2 each)
cwire_phase_p phase_p vss 100f
cwire_phase_nb phase_nb vss 100f
* Enable lines, longest to group 4
cwire_en0 en_0 vss 20f
cwire_enb0 enb_0 vss 20f
cwire_en1 en_1 vss 40f
cwire_enb1 enb_1 vss 40f
cwire_en2 en_2 vss 80f
cwire_enb2 enb_2 vss 80f
* Drain buses and switch pad
* The straps inside each unit are drawn and extracted (about 770 fF on dp and 350 fF on dn a
* unit), so only the bus along the seven units to the pad is estimated here.
cwire_dp dp vss 100f
cwire_dn dn vss 100f
cwire_sw sw vss 1p
* Level-shifted pwm from its shifter to the generator
cwire_pwm_v pwm_v vss 20f
* Diode-emulation lines between the shifters, the comparator beside the NMOS array and the
* supervisor, each about 300 um of metal 2
cwire_dcm_v dcm_v vss 40f
cwire_dcm_vb dcm_vb vss 40f
cwire_lsoff lsoff vss 40f
* The comparator's sense pair runs a few tens of um from the array to its inputs.
cwire_sense dn vss 10f

.ends vasseg_stage
