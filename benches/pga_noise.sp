gastrimamp PGA input noise at G = 64
.include $ROOT/spice/gastrimamp.spice

.param pga_ref=0.5
.include $ROOT/benches/pga_mode.inc
Vpgaref pga_ref 0 {pga_ref}
Vgain0 gain_src0 0 {vccd}
Vgain1 gain_src1 0 {vccd}
Vgain2 gain_src2 0 {vccd}

* PGA AT G = 64 WITH INP AT PGA_REF, INTO 100 PF || 25 KOHM
Vinp inp_src 0 dc 0.5 ac 1
Rinp inp_src inp 10
Rinn inn 0 1g
Cload out 0 100p
Rload out 0 25k
xdut vdda vccd 0 inp inn out ibias trim0 trim1 trim2 trim3 trim4 trim5 cal dec half cmp gain0 gain1 gain2 pga_ref gastrimamp

.control
* The tap switch of G = 64 sits in the loop at zero current. The kit's thick nMOS reads low
* there, as SW_IN does, so this figure is an estimate from .noise and may read low.
noise v(out) vinp lin 1 1k 1k
setplot noise1
let en_nv = 1e9 * inoise_spectrum
echo "en_nv = $&en_nv"
rusage netloadtime netpreptime netparsetime time
.endc
.end
