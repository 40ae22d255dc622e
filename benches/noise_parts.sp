gastrimamp input noise by device, calibration switches open
.include $ROOT/spice/gastrimamp.spice
.include $ROOT/benches/normal_mode.inc

* FOLLOWER AT 0.5 V INTO 100 PF || 25 KOHM
Vinp inp_src 0 dc 0.5 ac 1
Rinp inp_src inp 10
Cload out 0 100p
Rload out 0 25k

xdut vdda vccd 0 inp out out ibias trim0 trim1 trim2 trim3 trim4 trim5 cal dec half cmp gain0 gain1 gain2 pga_ref gastrimamp

.control
noise v(out) vinp lin 1 1k 1k 1
setplot noise1
let en_nv = 1e9 * inoise_spectrum
echo "en_nv = $&en_nv"
print all > noise_parts.txt

* TABLE OF CONTRIBUTIONS
* ngspice expands dollar signs and braces and drops backslashes on a control line, so the
* table is one line of Python written without them. A part whose noise power is negative
* (the kit's fully-on nfet_g5v0d10v5) reads nan and is listed by name. parts_pct above 100
* gives the size of that negative power.
shell python3 -c "import re, math, collections; v = dict((k.strip(), float(x)) for k, s, x in (l.partition('=') for l in open('noise_parts.txt')) if s); out = v['onoise_spectrum']; en = 1e9 * v['inoise_spectrum']; gens = [k for k in v if k + '.1overf' in v or k + '_1overf' in v]; flicker = dict((k, v.get(k + '.1overf', v.get(k + '_1overf'))) for k in gens); trim = lambda k: [c for c in re.sub('^onoise[._]([a-z][.])?', '', k).split('.') if not re.fullmatch('x[0-9]+', c)]; path = lambda p: '.'.join('dac' if re.fullmatch('xb[0-9]+u[0-9]+', c) else c for c in (p[2:] if p[:2] == ['xdut', 'xcore'] else p)); elem = dict((k, path(trim(k)[:-1] or trim(k))) for k in gens); stems = collections.Counter(e.rstrip('0123456789') for e in set(elem.values()) if re.search('[a-z][0-9]+(?!.)', e)); group = dict((k, e.rstrip('0123456789') if re.search('[a-z][0-9]+(?!.)', e) and stems[e.rstrip('0123456789')] > 2 else re.sub('_[0-9]+(?!.)', '', e)) for k, e in elem.items()); power = dict((k, 100 * (v[k] / out) ** 2 if math.isfinite(v[k]) else 0.0) for k in gens); fpower = dict((k, 100 * (flicker[k] / out) ** 2 if math.isfinite(flicker[k]) else 0.0) for k in gens); nan = sorted(set(group[k] for k in gens if not math.isfinite(v[k]))); rows = sorted(((sum(power[k] for k in gens if group[k] == g), sum(fpower[k] for k in gens if group[k] == g), len(set(elem[k] for k in gens if group[k] == g)), g) for g in set(group.values())), reverse=True); print('Output noise power at 1 kHz by device, en_nv = %.2f nV/rtHz' % en); print('%8s %12s %9s %8s  %s' % ('share %', 'nV/rtHz in', 'flicker %', 'devices', 'device')); [print('%8.2f %12.2f %9.0f %8d  %s' % (r[0], en * math.sqrt(max(r[0], 0) / 100), 100 * r[1] / r[0] if r[0] > 0 else 0, r[2], r[3])) for r in rows[:16]]; print('%8.2f %12s %9s %8d  %s' % (sum(r[0] for r in rows[16:]), '', '', sum(r[2] for r in rows[16:]), 'all other devices')); print('Flicker noise is %.1f %% of the output noise power.' % sum(fpower.values())); print('Devices with negative noise power (nan): %s' % (' '.join(nan) or 'none')); print('parts_pct = %.3f' % sum(power.values()))"
rusage netloadtime netpreptime netparsetime time
.endc
.end
