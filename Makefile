PYTHON ?= python3
CONFIG := signoff/pavleak.toml
SPEED ?= fast
CORNER ?= tt
KP ?=
KN ?=

.PHONY: all cosim sizing gds wake leaktest solve kcount-negative pytest signoff test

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

# CHECKS
pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim
	signoff run $(CONFIG)

# The pending list is printed whatever the verdict, and the verdict decides the exit code.
test: pytest cosim
	status=0; signoff run $(CONFIG) || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status
