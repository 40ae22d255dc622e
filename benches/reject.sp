gastrimamp DC common-mode and supply rejection, follower offset at the reset code
.include $ROOT/spice/gastrimamp.spice
.include $ROOT/benches/normal_mode.inc

* FOLLOWER AT 0.5 V INTO 100 PF || 25 KOHM
Vinp inp_src 0 dc 0.5
Rinp inp_src inp 1k
Cload out 0 100p
Rload out 0 25k

xdut vdda vccd 0 inp out out ibias trim0 trim1 trim2 trim3 trim4 trim5 cal dec half cmp gain0 gain1 gain2 pga_ref gastrimamp

.control

* AT 0.5 V AND THE CORNER'S VDDA
op
let offset = v(out) - v(inp)
let supply = v(vdda)

* INP AT 1.0 V
alter vinp dc = 1.0
op
let offset = v(out) - v(inp)

* VDDA MOVED 0.2 V TOWARD THE MIDDLE OF 2.7 V TO 3.6 V
alter vinp dc = 0.5
let moved = op1.supply + 0.2
if op1.supply gt 3.15
  let moved = op1.supply - 0.2
end
alter vdda dc = $&moved
op
let offset = v(out) - v(inp)

let cm_shift_uv = 1e6 * (op2.offset - op1.offset)
let supply_shift_uv = 1e6 * (op3.offset - op1.offset)
let cmrr_db = 20 * log10(0.5 / abs(op2.offset - op1.offset))
let psrr_db = 20 * log10(0.2 / abs(op3.offset - op1.offset))
let offset_mv = 1000 * op1.offset
echo "offset_mv = $&offset_mv"
echo "cm_shift_uv = $&cm_shift_uv"
echo "supply_shift_uv = $&supply_shift_uv"
echo "cmrr_db = $&cmrr_db"
echo "psrr_db = $&psrr_db"
rusage netloadtime netpreptime netparsetime time
.endc
.end
