# Where the machine keeps the kit and the flow, unless the shell says otherwise
export PDK_ROOT  ?= /opt/pdk
export PDK       ?= sky130A
export FLOW_HOME ?= /opt/orfs/flow

CONFIG  := signoff/gastrimamp.toml
CORE    := signoff/gastrimamp_core.toml
LADDER  := signoff/gastrimamp_pga.toml
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
GDS     := build/layout/gastrimamp_core.gds
PGA_GDS := build/layout/gastrimamp_pga.gds
CORNERS := $(shell awk '/^\[\[corner\]\]/{c=1} c && /^name *=/{gsub(/"/,"",$$3); print $$3; c=0}' signoff/gastrimamp.limits.toml)
BENCHES := whole decide loop loop_mim step slew idle noise noise_parts powerseq trimstep vddshift vcm biasup bgstart drift range reject powerup model
DRAWN   := loop step slew
VENV    := build/venv
PYTHON  := $(VENV)/bin/python

# The benches' own scripts call python3, so the project's environment goes first.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all build python layout typ corner mc pga report crossings test pytest logic signoff pex model cases flow datasheet clean check-corner check-seeds

all: build

include rtl/cosim.mk

build: build/cosim/trim_sar_cosim.so layout

# PYTHON PACKAGES
python: $(VENV)/ready

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy==2.4.6 pytest==8.3.4 matplotlib==3.11.2
	@touch $@

# LAYOUT
# Magic gets no standard input, so a Tcl error ends it instead of leaving a prompt.
layout: $(GDS) $(PGA_GDS)

$(GDS): layout/gastrimamp_core.tcl
	@mkdir -p $(dir $@)
	@rm -f $@
	$(MAGIC) layout/gastrimamp_core.tcl < /dev/null > build/layout/magic.log 2>&1 || true
	@test -s $@ || { echo "make layout: Magic wrote no GDS, see build/layout/magic.log" >&2; exit 1; }
	@tail -n 1 build/layout/magic.log

$(PGA_GDS): layout/gastrimamp_pga.tcl
	@mkdir -p $(dir $@)
	@rm -f $@
	$(MAGIC) layout/gastrimamp_pga.tcl < /dev/null > build/layout/magic_pga.log 2>&1 || true
	@test -s $@ || { echo "make layout: Magic wrote no GDS, see build/layout/magic_pga.log" >&2; exit 1; }
	@tail -n 1 build/layout/magic_pga.log

pex: build python
	signoff run $(CORE)
	signoff run $(LADDER)
	@for corner in $(CORNERS); do \
		for bench in $(DRAWN); do \
			signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
		done; \
	done

# SINGLE RUNS
# typ runs one calibration of the nominal devices in op-amp mode, and prints its figures and the
# rows that hold such a run. The mismatch samples, the high start and the PGA calibrations of the
# same bench are left to make mc and make test.
TYP_ROWS := main_corners|cal_time|done_error

typ: build python
	@rm -rf build/typ build/typ.log
	@status=0; \
	signoff sim $(CONFIG) whole --corner tt_3v3_27 --samples 0 --at gain_code=0 --at vstart=0.5 --at ref_end=0 \
		--out build/typ > build/typ.log 2>&1; \
	$(PYTHON) meas/figures.py --spec build/typ/spec whole.offset_mv whole.trim_code whole.cal_time_us whole.done_error_mv || status=1; \
	grep -E '^row ($(TYP_ROWS)),' build/typ.log > build/typ/rows.txt; cat build/typ/rows.txt; \
	test $$(wc -l < build/typ/rows.txt) -eq 3 || { echo "make typ: rows missing, see build/typ.log" >&2; status=1; }; \
	grep -vq ', met' build/typ/rows.txt && status=1; \
	exit $$status

corner: check-corner build python
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(C) || exit 1; \
	done

mc: check-corner check-seeds build
	signoff sim $(CONFIG) whole --corner $(C) --samples $(SEEDS)

# PGA
# Gain error, phase margins and bandwidth of every gain at corner C, nominal devices.
pga: check-corner build python
	signoff sim $(CONFIG) pga_gain pga_loop --corner $(C) --samples 0 --at ref_end=0 --out build/pga/$(C)
	$(PYTHON) meas/pga_table.py build/pga/$(C)/spec

# REPORT-ONLY BENCHES
# Figures that no row judges, at every corner, kept with their run folders in build/report.
REPORT_FIGURES := powerup.done_us powerup.offset_mv reject.cmrr_db reject.psrr_db pga_noise.en_nv \
	pga_settle.settle_exit_us pga_settle.exit_move_mv pga_settle.settle_step_us pga_settle.settle_gain_us
RANGE_FIGURES  := range.icmr_low_v range.icmr_high_v range.swing_low_v range.swing_high_v
comma := ,
empty :=
space := $(empty) $(empty)

report: build python
	@rm -rf build/report
	@mkdir -p build/report
	signoff sim $(CONFIG) powerup reject pga_noise pga_settle --corner $(subst $(space),$(comma),$(CORNERS)) \
		--samples 0 --out build/report/benches > build/report/benches.log 2>&1 || { tail -n 20 build/report/benches.log; exit 1; }
	@# The input and output ranges are stated at the lowest VDDA.
	signoff sim $(CONFIG) range --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 --at vdd=2.7 \
		--out build/report/range > build/report/range.log 2>&1 || { tail -n 20 build/report/range.log; exit 1; }
	$(PYTHON) meas/figures.py --spec build/report/benches/spec $(REPORT_FIGURES) > build/report/summary.md
	$(PYTHON) meas/figures.py --spec build/report/range/spec $(RANGE_FIGURES) >> build/report/summary.md
	@cat build/report/summary.md

check-seeds:
	@case "$(SEEDS)" in \
		''|*[!0-9]*|0*) echo "make $(MAKECMDGOALS): SEEDS must be a positive integer, got '$(SEEDS)'" >&2; exit 2;; \
	esac

check-corner:
	@if [ -z "$(filter $(C),$(CORNERS))" ] || [ -z "$(C)" ]; then \
		echo "make: unknown corner '$(C)'; the corners are: $(CORNERS)" >&2; exit 2; \
	fi

# CROSSINGS
# Run by hand and kept out of make test. Two cores leave the machine free for other runs.
crossings:
	signoff run benches/crossings.toml -j 2

# TEST COMMAND
test: pytest logic signoff

pytest: python
	$(PYTHON) -m pytest -q tests

logic:
	bash tests/logic/run.sh

# The drawn cells' own sign-offs spend most of their time in single-threaded DRC, LVS and
# extraction, so they run beside the main one and print their logs once it is done.
signoff: build python
	@start=$$(date +%s); status=0; \
	signoff run $(CORE) > build/signoff_core.log 2>&1 & core=$$!; \
	signoff run $(LADDER) > build/signoff_ladder.log 2>&1 & ladder=$$!; \
	/usr/bin/time -f "signoff run $(CONFIG): user %U s, system %S s, elapsed %e s" -o build/signoff_time.txt \
		signoff run $(CONFIG) || status=$$?; \
	wait $$core || status=$$?; \
	wait $$ladder || status=$$?; \
	echo; echo "== signoff run $(CORE) =="; cat build/signoff_core.log; \
	echo; echo "== signoff run $(LADDER) =="; cat build/signoff_ladder.log; \
	cat build/signoff_time.txt; \
	$(PYTHON) meas/cost.py --config $(CONFIG) build/signoff/gastrimamp > build/signoff_cost.txt || status=1; \
	cat build/signoff_cost.txt; \
	echo "signoff run took $$(( $$(date +%s) - start )) s"; exit $$status

# DATASHEET
# RESULTS names another sign-off folder, RUN labels it in the sheet and ABOUT says what it was.
RESULTS ?= build/signoff/gastrimamp
datasheet: python
	$(PYTHON) doc/datasheet.py $(RESULTS) $(if $(RUN),--run "$(RUN)") $(if $(ABOUT),--about "$(ABOUT)")

# MODEL
# Fits the model at corner C from the nominal devices and SEEDS mismatch samples, into
# build/model/C. cases then types the logic bench's cases from the fits found there.
model: check-corner check-seeds build python
	$(PYTHON) model/report.py --corner $(C) --seeds $(SEEDS)

cases: python
	$(PYTHON) model/cases.py --fitted $(wildcard build/model/*/parameters.json)

# TRIM LOGIC FLOW
flow: python
	bash flow/run.sh build/flow
	$(PYTHON) flow/read_reports.py build/flow

clean:
	rm -rf build
