gastrimamp idle current after calibration
.include $ROOT/spice/gastrimamp.spice

.param vstart=0.5
.param gain_code=0
.param pga_ref=0.5
.param vin=0.5
.include $ROOT/benches/whole_circuit.inc

.control
save v(out) v(ibias) i(vdda) v(done)
tran 10n 70u 0 10n

* VDDA AND IBIAS, LESS THE LOAD CURRENT
meas tran t_done when v(done)=0.8 rise=1
meas tran i_vdda avg i(vdda) from=66u to=70u
meas tran v_ibias avg v(ibias) from=66u to=70u
meas tran v_out avg v(out) from=66u to=70u
let iq = 1e6 * (-i_vdda + 10u - v_ibias / 10meg - v_out / 25k)
echo "iq_ua = $&iq"
.endc
.end
