CONFIG := signoff/raslna28.toml
CORNERS := tt ss_hot ss_cold ff_cold ff_hot
PYTHON ?= python3

.PHONY: all check sim test signoff blocks clean

all: check

check:
	signoff validate $(CONFIG)
	$(PYTHON) -m compileall -q raslna28 tools

sim: all
	signoff sim $(CONFIG) rf --corner tt
	signoff sim $(CONFIG) tran --corner tt

test: all
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

signoff: all
	signoff run $(CONFIG)

# block testbenches at every corner, outside CI
blocks:
	@for deck in benches/blocks/*.sp; do \
	  for corner in $(CORNERS); do \
	    echo "== $$deck $$corner"; \
	    $(PYTHON) tools/blockrun.py $$deck --corner $$corner || exit 1; \
	  done; \
	done

clean:
	rm -rf build spec
