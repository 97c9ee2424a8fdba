PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
SPICEINIT := build/spice/.spiceinit
CORNERS := tt slow_cold fast_hot
BLOCKS := error_amp bias_gen vref_div por inv_amp vga envelope lowpass comparator
CROSSINGS := ss_hot ff_hot_low tt_cold_narrow tt_hot_narrow ss_bcs ff_wcs
AMPLIFIER_BENCHES := ac noise startup bulk_loop servo_loop
DATASHEET_BENCHES := ac noise startup cap_loop bulk_loop ripple
RIPPLE_AMPLITUDES := 20m,40m,80m,160m
SENSITIVITY_PEAKS := 40,50,70,100
DRAWN_CHAIN := envelope lowpass comparator

.PHONY: all check test model packet datasheet layout picture coupling signoff sim budget blocks crossings crossing-blocks ripple-samples ripple-tolerance sensitivity long-runs clean

all: check

$(SPICEINIT):
	mkdir -p $(dir $@)
	{ echo 'set num_threads=1'; echo 'set ng_nomodcheck'; echo 'set norefvalue'; \
	  for model in $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $$model"; done; \
	  echo 'setcs sourcepath = ( $$sourcepath $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models $(CURDIR) )'; } > $@

# the stand-in check of a fault runs ngspice with the kit's models through the init file
test: $(SPICEINIT)
	$(PYTHON) -m pytest -q tests

model: build/model/preamp.osdi build/model/chain.osdi

build/model/%.osdi: model/%.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# the drawn chain blocks, and their schematics without the estimated wire loads for LVS (one VGA
# stage, whose schematic carries none, is compared within circuits/vga_open.spice)
layout:
	$(PYTHON) layout/preamp.py
	@mkdir -p build/lvs
	for block in $(DRAWN_CHAIN) vga_stage; do $(PYTHON) layout/$$block.py || exit 1; done
	for block in $(DRAWN_CHAIN); do sed '/ cparasitic /d' circuits/$$block.spice > build/lvs/$$block.spice; done

# the committed picture of the drawn amplifier
picture:
	$(PYTHON) layout/preamp.py --png doc/layout.png

# wiring capacitance into the gate nodes, from signoff's extraction of the drawn amplifier
coupling: layout
	signoff extract signoff/preamp.toml preamp_open
	$(PYTHON) -m preamp.coupling build/extracted/preamp_open.spice preamp_open

# The receiver's rows take most of the time. Its configuration starts first; once its spec check
# has ended and its fault copies run on two cores each, the other configurations start beside
# them, all at once. Each report is kept in build/logs and printed as soon as its run has ended,
# after a line with the minutes since the start, so that a run stopped from outside still shows
# which configurations had ended. A missing report or exit code fails.
signoff: layout model
	@rm -rf build/signoff/receiver build/logs; mkdir -p build/logs
	@status=0; start=$$(date +%s); \
	minutes() { echo $$(( ($$(date +%s) - start) / 60 )); }; \
	launch() { { signoff run signoff/$$1.toml > build/logs/$$1.log 2>&1; echo $$? > build/logs/$$1.rc; } & \
	  echo $$! > build/logs/$$1.pid; }; \
	launch receiver; \
	while kill -0 $$(cat build/logs/receiver.pid) 2>/dev/null && [ ! -d build/signoff/receiver/faults ]; do sleep 10; done; \
	echo "receiver: spec check over after $$(minutes) min"; \
	names=$$(ls signoff/*.toml | grep -v '\.limits\.toml$$' | sed 's|^signoff/||; s|\.toml$$||' | grep -vx receiver); \
	for name in $$names; do launch $$name; done; \
	left="$$names receiver"; \
	while [ -n "$$left" ]; do \
	  rest=""; \
	  for name in $$left; do \
	    if [ -f build/logs/$$name.rc ] || ! kill -0 $$(cat build/logs/$$name.pid) 2>/dev/null; then \
	      echo "== $$name ended after $$(minutes) min"; cat build/logs/$$name.log || status=1; \
	      [ "$$(cat build/logs/$$name.rc 2>/dev/null)" = 0 ] || { echo "$$name: exit code $$(cat build/logs/$$name.rc 2>/dev/null || echo missing)"; status=1; }; \
	    else rest="$$rest $$name"; fi; \
	  done; \
	  left=$$rest; [ -z "$$left" ] || sleep 10; \
	done; \
	echo "signoff/pending:"; if [ -s signoff/pending ]; then cat signoff/pending; else echo "(no open row)"; fi; \
	exit $$status

# The Python tests run on one core beside the signoff runs, and their report follows them.
check:
	@mkdir -p build; rm -f build/test.log build/test.rc; \
	{ $(MAKE) test > build/test.log 2>&1; echo $$? > build/test.rc; } & \
	status=0; $(MAKE) signoff || status=1; wait; \
	echo "python tests:"; cat build/test.log || status=1; [ "$$(cat build/test.rc 2>/dev/null)" = 0 ] || status=1; \
	exit $$status

# the 128-bit packet through the model at tt, then through the chain model behind it, each with its
# run time
packet: layout model
	@start=$$(date +%s); signoff sim signoff/preamp.toml packet --corner tt --out build/packet || exit 1; \
	echo "packet run: $$(($$(date +%s) - start)) s"
	@start=$$(date +%s); signoff sim signoff/receiver.toml chain_packet --corner tt --out build/chain-packet || exit 1; \
	echo "chain packet run: $$(($$(date +%s) - start)) s"

# the chain packet at four carrier levels at the pins, at tt, outside CI
sensitivity: layout model
	signoff sim signoff/receiver.toml chain_packet --corner tt --at pin_peak_uv=$(SENSITIVITY_PEAKS) -j 4 \
	  --out build/sensitivity

# the datasheet's plots, from the extracted amplifier at three corners and the packet through
# the model, and its table of rows from the last make signoff, outside CI
datasheet: layout model
	$(PYTHON) -m pip install --quiet matplotlib
	signoff sim signoff/preamp.toml $(DATASHEET_BENCHES) --corner tt,slow_cold,fast_hot --samples 0 -j 4 \
	  --out build/datasheet/runs
	signoff sim signoff/preamp.toml packet --corner tt --out build/datasheet/packet
	$(PYTHON) -m preamp.plots build/datasheet/runs build/datasheet/packet/spec/packet/tt doc
	$(PYTHON) -m preamp.results doc/results.rst "the last make signoff, at revision $$(git describe --always --dirty)" \
	  signoff/preamp.toml:build/signoff/preamp signoff/preamp_drawn.toml:build/signoff/preamp_drawn

sim:
	signoff sim signoff/preamp.toml burst --corner tt

# the budget beside the as-built amplifier: extracted benches at tt and fast_hot, and the
# noise of every schematic device at fast_hot
budget: layout model $(SPICEINIT)
	@mkdir -p build/budget/terms
	signoff sim signoff/preamp.toml ac noise power bulk_loop --corner tt,fast_hot --samples 0 -j 4 \
	  --out build/budget/runs > build/budget/runs.log 2>&1 || { cat build/budget/runs.log; exit 1; }
	sed "s/corners.lib tt/corners.lib fast_hot/" benches/noise_terms.sp > build/budget/terms/noise_terms.sp
	cd build/budget/terms && SPICE_USERINIT_DIR=$(CURDIR)/build/spice ngspice -b noise_terms.sp > noise_terms.log 2>&1
	@if grep -E '^Error|[Tt]imestep too small' build/budget/terms/noise_terms.log; then exit 1; fi
	$(PYTHON) -m preamp.budget build/budget

# the receiver's ripple rows on five mismatch samples at tt, outside CI
ripple-samples: layout model
	signoff sim signoff/receiver.toml ripple --corner tt --samples 5 -j 5 --out build/ripple-samples

# the square supply ripple that the receiver tolerates at 48 dB, nominal devices at tt, outside CI
ripple-tolerance: layout model
	signoff sim signoff/receiver.toml ripple --corner tt --samples 0 --at ripple_amplitude=$(RIPPLE_AMPLITUDES) \
	  -j 4 --out build/ripple-tolerance

# the receiver's long runs in noise on nominal devices, outside CI: 50 ms of quiet at tt and
# slow_cold with DOUT's edges counted, and a 10-bit on-off keyed pattern at 70 uV and 250 b/s at
# the same corners, read in the middle of each bit; 45 to 55 CPU-minutes a run (revision f950a96)
long-runs: layout model
	signoff sim signoff/long/receiver_long.toml long_quiet long_pattern --corner tt,slow_cold -j 4 \
	  --out build/long-runs

# every block bench at every corner named in the argument
# A run fails on a non-zero exit, an ngspice error or a bench that printed no figure.
define block_runs
	@mkdir -p build/blocks
	@status=0; for block in $(BLOCKS); do for corner in $(1); do \
	  bench=build/blocks/$$block.$$corner; echo "== $$block $$corner"; \
	  sed "s/corners.lib tt/corners.lib $$corner/" benches/blocks/$$block.sp > $$bench.sp; \
	  SPICE_USERINIT_DIR=$(CURDIR)/build/spice ngspice -b $$bench.sp > $$bench.log 2>&1 || { echo "ngspice failed, see $$bench.log"; status=1; }; \
	  grep -E '^[a-z_0-9]+ *= *[-+0-9.e]+' $$bench.log || status=1; \
	  if grep -E '^Error|operating point failed|[Tt]imestep too small' $$bench.log; then status=1; fi; \
	done; done; exit $$status
endef

# block benches at the three corners, outside CI
blocks: $(SPICEINIT)
	$(call block_runs,$(CORNERS))

# block benches and the whole amplifier at the crossings, outside CI
# The amplifier runs go last, two at a time, and both parts run even when one fails.
crossings: $(SPICEINIT)
	@mkdir -p build/crossings
	@start=$$(date +%s); status=0; \
	$(MAKE) --no-print-directory crossing-blocks > build/crossings/blocks.log 2>&1 || status=1; \
	cat build/crossings/blocks.log; middle=$$(date +%s); \
	echo "block benches: $$((middle - start)) s"; \
	signoff sim benches/crossings.toml $(AMPLIFIER_BENCHES) -j 2 --out build/signoff/crossings \
	  > build/crossings/amplifier.log 2>&1 || status=1; \
	cat build/crossings/amplifier.log; \
	echo "amplifier benches: $$(($$(date +%s) - middle)) s"; \
	exit $$status

crossing-blocks: $(SPICEINIT)
	$(call block_runs,$(CROSSINGS))

clean:
	rm -rf build
