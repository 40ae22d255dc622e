gastrimamp input noise, calibration switches open
.include $ROOT/spice/gastrimamp.spice
.include $ROOT/benches/normal_mode.inc

* FOLLOWER AT 0.5 V INTO 100 PF || 25 KOHM
Vinp inp_src 0 dc 0.5 ac 1
Rinp inp_src inp 10
Cload out 0 100p
Rload out 0 25k

xdut vdda vccd 0 inp out out ibias trim0 trim1 trim2 trim3 trim4 trim5 cal dec half cmp gain0 gain1 gain2 pga_ref gastrimamp

.control
noise v(out) vinp lin 1 1k 1k
setplot noise1
let en_nv = 1e9 * inoise_spectrum
echo "en_nv = $&en_nv"

* DENSITY FROM 10 HZ TO 10 MHZ FOR THE DATASHEET
* The single-point run above makes no integrated-noise plot, so this sweep's densities land in noise2.
noise v(out) vinp dec 10 10 10meg
setplot noise2
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt inoise_spectrum onoise_spectrum
rusage netloadtime netpreptime netparsetime time
.endc
.end
