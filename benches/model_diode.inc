* Model parameters: body-diode drops at code 000, pwm held low
* The caller's long period leaves pwm high only for its first 100 ns. The current drawn out
* of sw steps through a tenth of diode_current and diode_current, then the same pushed into
* sw, each held for 300 ns and taken over its last 100 ns.

.param i_small={diode_current/10} i_large={diode_current}
idiode sw 0 pwl(0 {i_small} 400n {i_small} 410n {i_large} 700n {i_large} 710n {-i_small}
+ 1000n {-i_small} 1010n {-i_large} 1300n {-i_large})

.csparam i_small={i_small}
.csparam i_large={i_large}

.control
set num_threads=1
save v(sw) v(pvin)
tran 1n 1300n 0 1n
meas tran vsw_out_small avg v(sw) from=300n to=400n
meas tran vsw_out_large avg v(sw) from=600n to=700n
meas tran vsw_in_small avg v(sw) from=900n to=1000n
meas tran vsw_in_large avg v(sw) from=1200n to=1300n
meas tran vin_small avg v(pvin) from=900n to=1000n
meas tran vin_large avg v(pvin) from=1200n to=1300n
let vf_n_small = -vsw_out_small
let vf_n_large = -vsw_out_large
let vf_p_small = vsw_in_small - vin_small
let vf_p_large = vsw_in_large - vin_large
echo "current_small = $&i_small" > model_diode.meta
echo "current_large = $&i_large" >> model_diode.meta
echo "vf_n_small = $&vf_n_small" >> model_diode.meta
echo "vf_n_large = $&vf_n_large" >> model_diode.meta
echo "vf_p_small = $&vf_p_small" >> model_diode.meta
echo "vf_p_large = $&vf_p_large" >> model_diode.meta
.endc
