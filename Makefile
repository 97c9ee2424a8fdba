PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
SPICEINIT := build/spice/.spiceinit
CORNERS := tt slow_cold fast_hot
BLOCKS := error_amp bias_gen vref_div por inv_amp

.PHONY: all check test signoff sim budget blocks clean

all: check

$(SPICEINIT):
	mkdir -p $(dir $@)
	{ echo 'set num_threads=1'; echo 'set ng_nomodcheck'; echo 'set norefvalue'; \
	  for model in $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $$model"; done; \
	  echo 'setcs sourcepath = ( $$sourcepath $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models $(CURDIR) )'; } > $@

test:
	$(PYTHON) -m pytest -q tests

signoff:
	status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

check: test signoff

sim:
	signoff sim signoff/preamp.toml burst --corner tt

budget:
	$(PYTHON) -m preamp.budget

# block benches at the three corners, outside CI
blocks: $(SPICEINIT)
	mkdir -p build/blocks
	for block in $(BLOCKS); do for corner in $(CORNERS); do \
	  sed "s/corners.lib tt/corners.lib $$corner/" benches/blocks/$$block.sp > build/blocks/$$block.$$corner.sp; \
	  SPICE_USERINIT_DIR=$(CURDIR)/build/spice ngspice -b build/blocks/$$block.$$corner.sp > build/blocks/$$block.$$corner.log 2>&1; \
	  echo "== $$block $$corner"; grep -E '^[a-z_0-9]+ *= *[-+0-9.e]+' build/blocks/$$block.$$corner.log; done; done

clean:
	rm -rf build
