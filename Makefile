BASE_PYTHON ?= /usr/bin/python3
PYTHON := .venv/bin/python
CONFIG := signoff/emmpipe.toml
JOBS ?= $(shell nproc)
BENCH ?= staircase
CORNER ?= tt

.PHONY: all setup test pytest signoff pending sim switches cputime clean
all: rtl

include mk/rtl.mk
include mk/crossings.mk

setup: .venv/ready
.venv/ready: requirements.txt
	$(BASE_PYTHON) -m venv .venv
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# pytest, then the whole sign-off; the open list is printed whatever the verdict
test: setup rtl pytest
	@status=0; signoff run $(CONFIG) -j $(JOBS) || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff: setup rtl
	signoff run $(CONFIG) -j $(JOBS)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

sim: setup rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# on-resistance at ss_cold and leakage at ff_hot of every signal-path switch
switches: setup
	signoff sim $(CONFIG) switches --corner ss_cold --out build/switches_ss_cold
	signoff sim $(CONFIG) switches --corner ff_hot --out build/switches_ff_hot

# processor time of one staircase run at tt, on one core
cputime: setup rtl
	/usr/bin/time -f "staircase at tt: %U s user, %S s system, %e s elapsed" \
	  signoff sim $(CONFIG) staircase --corner tt -j 1 --out build/cputime

clean:
	rm -rf build
