PYTHON ?= python3
CONFIG := signoff/pavleak.toml
SPEED ?= fast
CORNER ?= tt
KP ?=
KN ?=

.PHONY: all cosim sizing gds extract rules wake leaktest solve kcount-negative crossings flow pytest signoff test

all: cosim

# BUILD
cosim:
	$(PYTHON) model/build_cosim.py

sizing:
	$(PYTHON) -m sizing

LEAVES := pavleak_bias pavleak_ota pavleak_cmfb pavleak_sc pavleak_trim

# The core's drawn leaves, into build/gds (never committed)
gds:
	$(PYTHON) layout/draw.py $(LEAVES)

# Each drawn leaf's extracted netlist with its parallel fingers merged and its shorted dummies dropped, which
# the configurations simulate in place of Magic's devices (the trim's 3,700, the OTA's 94); every capacitor
# of the extraction is kept
extract: gds
	signoff extract layout/extract.toml $(LEAVES)
	mkdir -p build/reduced
	for cell in $(LEAVES); do \
	  $(PYTHON) layout/reduce.py build/extracted/$$cell.spice build/reduced/$$cell.spice || exit 1; \
	done

# RUNS
wake: cosim extract
ifeq ($(SPEED),fast)
	signoff sim $(CONFIG) wake --corner $(CORNER) -j 2 --out build/wake
else ifeq ($(SPEED),slow)
	signoff sim $(CONFIG) wake_slow --corner $(CORNER) -j 2 --out build/wake
else
	@echo "wake: SPEED is fast or slow, not '$(SPEED)'" >&2
	@exit 1
endif

leaktest:
	$(PYTHON) model/run.py leaktest

solve:
	@test -n "$(KP)" -a -n "$(KN)" || { echo "solve: give KP=.. KN=.." >&2; exit 2; }
	PYTHONPATH=tester $(PYTHON) -m pavleak_tester.solve $(KP) $(KN)

kcount-negative: cosim extract
	signoff sim $(CONFIG) kcount_negative --corner tt -j 1 --out build/kcount_negative

# Crossings of the ranges, outside CI (crossings/crossings.toml; figures in doc/crossings.md). Each block's
# shortest bench at each crossing, the trim search (offset_trimmed_hot) at ff 1.08 V 105 C, ipd and mean128
# at split supplies. Every run goes on after a failed one, and the target fails if any did.
CROSS_CORNERS := ff_hot_low ss_passive_bcs ff_passive_wcs split_low_analog split_low_digital
CROSS_BENCHES := ota_dc cm_loop trim_range sc_ron comp_delay clk_gap drive_decode ota_step
crossings: cosim extract
	status=0; \
	for c in $(CROSS_CORNERS); do \
	  signoff sim crossings/crossings.toml $(CROSS_BENCHES) --corner $$c -j 8 --out build/crossings/$$c || status=1; \
	done; \
	signoff sim crossings/crossings.toml trim --corner ff_hot_low --samples 8 -j 8 --out build/crossings/trim_ff_hot_low || status=1; \
	for c in split_low_analog_hot split_low_digital_hot; do \
	  signoff sim crossings/crossings.toml ipd --corner $$c -j 1 --out build/crossings/ipd_$$c || status=1; \
	done; \
	for c in split_low_analog split_low_digital; do \
	  signoff sim crossings/crossings.toml mean128 --corner $$c --at vin=-0.5,0,0.5 -j 3 --out build/crossings/mean128_$$c || status=1; \
	done; \
	exit $$status

# The logic through the kit's OpenROAD flow, into build/flow
flow:
	bash flow/run.sh

# CHECKS
pytest:
	$(PYTHON) -m pytest -q tests

# LU.b and the wide-metal spacing rules, measured by our own script on each drawn leaf
rules: gds
	$(PYTHON_EXE) layout/rules.py $(LEAVES:%=build/gds/%.gds)

signoff: cosim extract
	signoff run $(CONFIG)

# Both configurations run whatever the other's verdict; the pending list is printed, and the worst verdict
# decides the exit code.
test: pytest cosim extract rules
	status=0; \
	signoff run $(CONFIG) || status=$$?; \
	signoff run signoff/core.toml || { code=$$?; [ $$code -gt $$status ] && status=$$code; }; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status
