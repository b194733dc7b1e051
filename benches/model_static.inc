* Model parameters: static avin and vddl current at code 000 with pwm held low
* The caller's long period leaves pwm high only for its first 100 ns.

.control
set num_threads=1
save i(vavin) i(vvddl)
tran 5n 2u
meas tran current_avin avg i(vavin) from=1u to=2u
meas tran current_vddl avg i(vvddl) from=1u to=2u
let i_avin = -current_avin
let i_vddl = -current_vddl
echo "# mean current from 1 to 2 us" > model_static.meta
echo "i_avin = $&i_avin" >> model_static.meta
echo "i_vddl = $&i_vddl" >> model_static.meta
.endc
