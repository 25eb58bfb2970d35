CONFIG := signoff/raslna28.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_hot ss_cold ff_cold ff_hot
VENV := build/venv
CROSSING_DECKS := benches/blocks/bias_feed.sp benches/blocks/cascode_bias.sp benches/blocks/amplifier.sp
post_input_device := --post "python3 -m raslna28.device_noise"
post_lna_compression := --post "python3 -m raslna28.compression"
post_amplifier := --post "python3 -m raslna28.amplifier_post --core build/extracted/lna_core.spice --core-path xlna.xcore --feed xfeed_in --feed xfeed_out"

# the posts and tests run on the project's own Python environment
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON := $(CURDIR)/$(VENV)/bin/python3

# the kit's PCells load from KLAYOUT_PATH
PDK_ROOT ?= /opt/pdk
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all check layout model extract plot sim test signoff blocks crossings straps long_tone curves clean

all: check layout model

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	PIP_DISABLE_PIP_VERSION_CHECK=1 $(VENV)/bin/pip install -q -r requirements.txt
	touch $@

check: $(VENV)/ready
	@for config in $(CONFIGS); do signoff validate $$config || exit 1; done
	$(PYTHON) -m compileall -q raslna28 tools

layout: build/gds/lna_core.gds

model: build/lna.osdi

build/lna.osdi: model/lna.va
	@mkdir -p build
	openvaf model/lna.va -o $@

# the kit's PCell library writes its preprocessed modules under TMPDIR, which two layouts built at
# once (the faults) would share, so each run gets its own
build/gds/lna_core.gds: layout/lna_core.py
	@scratch=$$(mktemp -d) && TMPDIR=$$scratch klayout -zz -r layout/lna_core.py; status=$$?; rm -rf $$scratch; exit $$status

# the flat extracted core that the amplifier's block testbench includes
extract: all
	signoff extract signoff/lna_core.toml

# the committed picture of the drawn core, outside CI
plot: layout
	@scratch=$$(mktemp -d) && TMPDIR=$$scratch klayout -zz -r layout/plot.py; status=$$?; rm -rf $$scratch; exit $$status

sim: all
	signoff sim $(CONFIG) rf --corner tt
	signoff sim $(CONFIG) tran --corner tt
	signoff sim $(CONFIG) tran_pd --corner tt
	signoff sim $(CONFIG) tran_late --corner tt
	signoff sim $(CONFIG) model --corner tt --samples 0

# the pending list is printed whatever the verdict, and the verdict sets the exit code
test: all
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=$$?; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=$$?; done; exit $$status

# block testbenches at every corner, outside CI
blocks: extract
	@for corner in $(CORNERS); do \
	  $(foreach deck,$(wildcard benches/blocks/*.sp),echo "== $(deck) $$corner"; \
	  $(PYTHON) tools/blockrun.py $(deck) --corner $$corner $(post_$(basename $(notdir $(deck)))) || exit 1; ) \
	done

# each block's shortest testbench at every crossing of tools/crossings.toml, outside CI
crossings: extract
	@names=$$($(PYTHON) tools/blockrun.py --list-crossings) || exit 1; \
	for corner in $$names; do \
	  $(foreach deck,$(CROSSING_DECKS),echo "== $(deck) $$corner"; \
	  $(PYTHON) tools/blockrun.py $(deck) --corner $$corner --figures $(post_$(basename $(notdir $(deck)))) || exit 1; ) \
	done

# estimated strap and ground inductances on a copy of the extracted core, every corner, outside CI
straps: all
	$(PYTHON) -u tools/straps.py

# a -22 dBm tone held for 700 ns at ss_hot, outside CI (about 17 minutes)
long_tone: extract
	$(PYTHON) tools/blockrun.py benches/long_tone.sp --corner ss_hot

# the datasheet's curves in doc/, after signoff run and the compression testbench at ss_hot, outside CI
# (CURVES_ARGS="--rf DIR --model CSV" takes other inputs)
curves: check
	$(PYTHON) tools/curves.py $(CURVES_ARGS)

clean:
	rm -rf build spec
