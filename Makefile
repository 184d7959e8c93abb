PYTHON ?= python3
CONFIG := signoff/pavleak.toml
SPEED ?= fast
CORNER ?= tt
KP ?=
KN ?=

.PHONY: all cosim sizing gds wake leaktest solve kcount-negative crossings pytest signoff test

all: cosim

# BUILD
cosim:
	$(PYTHON) model/build_cosim.py

sizing:
	$(PYTHON) -m sizing

# The drawn core is not built yet; see signoff/pending.
gds:
	@echo "gds: the drawn integrator core is not built yet (signoff/pending, layout)" >&2
	@exit 1

# RUNS
wake: cosim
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

kcount-negative: cosim
	signoff sim $(CONFIG) kcount_negative --corner tt -j 1 --out build/kcount_negative

# Crossings of the ranges, outside CI (crossings/crossings.toml; figures in doc/crossings.md). Each block's
# shortest bench at each crossing, ipd and mean128 at split supplies. Every run goes on after a failed one,
# and the target fails if any did.
CROSS_CORNERS := ff_hot_low ss_passive_bcs ff_passive_wcs split_low_analog split_low_digital
CROSS_BENCHES := ota_dc cm_loop trim_range sc_ron comp_delay clk_gap drive_decode ota_step
crossings: cosim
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

signoff: cosim
	signoff run $(CONFIG)

# The pending list is printed whatever the verdict, and the verdict decides the exit code.
test: pytest cosim
	status=0; signoff run $(CONFIG) || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status
