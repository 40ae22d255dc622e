gastrimamp idle current after calibration
.include $ROOT/spice/gastrimamp.spice

.param vstart=0.5
.param gain_code=0
.param pga_ref=0.5
.param vin=0.5
.include $ROOT/benches/whole_circuit.inc

* DONE comes at most 31.7 us after EN, and the current is read 3 us after DONE.
.csparam t_stop = {t_en + 31.7u + 4.3u}

.option klu noopiter
.control
* trtol back to 7 from the 1 that XSPICE parts set (doc/notes/bench-whole-reads.md)
set xtrtol=7
save v(out) v(ibias) i(vdda) v(done)
tran 40n $&t_stop 0 40n

* VDDA AND IBIAS, LESS THE LOAD CURRENT
meas tran t_done when v(done)=0.8 rise=1
let read_from = t_done + 3u
let read_to = t_done + 4u
meas tran i_vdda avg i(vdda) from=$&read_from to=$&read_to
meas tran v_ibias avg v(ibias) from=$&read_from to=$&read_to
meas tran v_out avg v(out) from=$&read_from to=$&read_to
let iq = 1e6 * (-i_vdda + 10u - v_ibias / 10meg - v_out / 25k)
echo "iq_ua = $&iq"
rusage netloadtime netpreptime netparsetime time
.endc
.end
