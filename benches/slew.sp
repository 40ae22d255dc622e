gastrimamp slew, 0.25 V to 0.75 V and back in unity gain
.include $ROOT/spice/gastrimamp.spice
.include $ROOT/benches/normal_mode.inc
.option klu

* FOLLOWER INTO 100 PF || 25 KOHM
Vinp inp_src 0 pwl(0 0.25 0.5u 0.25 0.505u 0.75 4.5u 0.75 4.505u 0.25)
Rinp inp_src inp 1k
Cload out 0 100p
Rload out 0 25k

xdut vdda vccd 0 inp out out ibias trim0 trim1 trim2 trim3 trim4 trim5 cal dec half cmp gain0 gain1 gain2 pga_ref gastrimamp

.control
save v(out) v(inp)
tran 2n 8.5u 0 3n
set wr_singlescale
set wr_vecnames
let out = v(out)
let in = v(inp)
wrdata slew.txt out in
rusage netloadtime netpreptime netparsetime time
.endc
.end
