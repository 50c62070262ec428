# ----------------------------------------------------------------------------
# Makefile  build, simulate and sign off the comwilk channel
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/comwilk.toml
COSIM   := build/cosim
CORNER  ?= typical

RTL := rtl/wilkinson_ctrl.sv rtl/wilkinson_cosim.sv

.PHONY: all setup cosim pytest test signoff channel bench range-corners crossings clean

all: cosim

setup: cosim
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ----------------------------------------------------------------------------
# Logic for d_cosim
# ----------------------------------------------------------------------------
# vlnggen names the library after the first .v file it is given, so the
# sources are copied under that extension and compiled as SystemVerilog.
cosim: $(COSIM)/wilkinson_cosim.so

$(COSIM)/wilkinson_cosim.so: $(RTL)
	rm -rf $(COSIM) && mkdir -p $(COSIM)
	cp rtl/wilkinson_cosim.sv $(COSIM)/wilkinson_cosim.v
	cp rtl/wilkinson_ctrl.sv $(COSIM)/wilkinson_ctrl.v
	cd $(COSIM) && ngspice vlnggen -- -sv --top-module wilkinson_cosim \
	    wilkinson_cosim.v wilkinson_ctrl.v > vlnggen.log 2>&1 \
	    || { tail -40 vlnggen.log; exit 1; }
	test -s $@ || { tail -40 $(COSIM)/vlnggen.log; exit 1; }

.PHONY: lint
lint:
	verilator --lint-only -Wall -sv --top-module wilkinson_cosim $(RTL)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim
	signoff run $(CONFIG)

test: pytest signoff

# ----------------------------------------------------------------------------
# Single benches
# ----------------------------------------------------------------------------
# The short channel deck: three hits in high gain, about 6.5 us simulated,
# a few minutes at the typical corner. The full channel deck runs in CI.
channel: cosim
	signoff sim $(CONFIG) channel_short --corner $(CORNER) --out build/channel_short
	cat build/channel_short/spec/channel_short/$(CORNER)/post.log

bench: cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ----------------------------------------------------------------------------
# Sweeps outside CI
# ----------------------------------------------------------------------------
# The change from low to high gain at the corners that CI leaves out, and
# the range testbenches at the crossings of the specification's ranges.
CROSSINGS := slow_hot,fast_hot_low,fast_wcs,slow_bcs
RANGE_BENCHES := range channel_low channel_to_high

range-corners: cosim
	signoff sim $(CONFIG) channel_to_high --corner slow,fast --out build/range-corners
	cat build/range-corners/spec/table.md

crossings: cosim
	signoff sim sweeps/crossings.toml $(RANGE_BENCHES) --corner $(CROSSINGS) --out build/crossings
	cat build/crossings/spec/table.md

clean:
	rm -rf build
