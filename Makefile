PYTHON ?= python3
CONFIG := signoff/pavleak.toml
SPEED ?= fast
CORNER ?= tt
KP ?=
KN ?=

.PHONY: all cosim sizing gds extract rules wake leaktest solve kcount-negative crossings pytest signoff test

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

# The trim's extracted netlist with its parallel fingers merged and its dummies dropped, which the
# configurations simulate in place of Magic's 3,700 devices
extract: gds
	signoff extract layout/extract.toml pavleak_trim
	mkdir -p build/reduced
	$(PYTHON) layout/reduce.py build/extracted/pavleak_trim.spice build/reduced/pavleak_trim.spice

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
# shortest bench at each crossing, ipd and mean128 at split supplies. Every run goes on after a failed one,
# and the target fails if any did.
CROSS_CORNERS := ff_hot_low ss_passive_bcs ff_passive_wcs split_low_analog split_low_digital
CROSS_BENCHES := ota_dc cm_loop trim_range sc_ron comp_delay clk_gap drive_decode ota_step
crossings: cosim extract
	status=0; \
	for c in $(CROSS_CORNERS); do \
	  signoff sim crossings/crossings.toml $(CROSS_BENCHES) --corner $$c -j 8 --out build/crossings/$$c || status=1; \
	done; \
	for c in split_low_analog_hot split_low_digital_hot; do \
	  signoff sim crossings/crossings.toml ipd --corner $$c -j 1 --out build/crossings/ipd_$$c || status=1; \
	done; \
	for c in split_low_analog split_low_digital; do \
	  signoff sim crossings/crossings.toml mean128 --corner $$c --at vin=-0.5,0,0.5 -j 3 --out build/crossings/mean128_$$c || status=1; \
	done; \
	exit $$status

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
