CONFIG := signoff/gainmatch.toml
CORNER ?= tt
BENCH ?= op

DRAWN := gm_core gm_ota_err gm_outmirror gm_ota_vbe gm_divider gm_startup gm_load gm_control gm_ready
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
RECORDS := benches/records.toml
CROSSINGS := ss_lowr_cold ff_lowr_hot_lowv ff_highr_hot_lowv sf_cold fs_cold_lowv sf_hot_highv fs_hot_highv ss_highr_hot_lowv
CROSSING_BENCHES := op psrr stb_core stb_vbe startup
JOBS ?= 6

.PHONY: setup test pytest signoff op bench layout crossings ramp mismatch model plots clean

# every target that simulates draws the layouts first, since the drawn cells are
# simulated from their extraction

setup:
	python3 -m pip install -q -r requirements.txt

test: setup pytest layout signoff

pytest:
	python3 -m pytest -q

# the last line of a run is its verdict, and only SIGNOFF PASS is signed off
# every configuration in signoff/; a SIGNOFF FAIL in any of them fails the target
# four runs at a time, because eight on the 8-thread machines here each ran half as slow
# again as four and took half as much CPU time again to save a quarter of the wall time
SIGNOFF_JOBS ?= 4

signoff:
	@echo "== signoff/pending =="; grep -v '^\s*\(#\|$$\)' signoff/pending || true
	status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run -j $(SIGNOFF_JOBS) $$config || status=1; \
	done; exit $$status

op: setup layout
	signoff sim $(CONFIG) op --corner tt --samples 0

bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

layout: $(DRAWN:%=build/layout/%.gds) build/layout/gm_top.gds

# the block reads its leaves' layouts and writes its LEF beside its GDS
build/layout/gm_top.gds: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null

# each run's figures, misses and failures are printed; the target itself does not judge
crossings: layout
	mkdir -p build/crossings
	printf '%s\n' $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),"$(corner) $(bench)")) | \
	  xargs -P $(JOBS) -L 1 sh -c 'signoff sim $(RECORDS) $$1 --corner $$0 --samples 0 --out build/crossings/$$0_$$1 >build/crossings/$$0_$$1.txt 2>&1; true'
	grep -h -v '^Not a sign-off' build/crossings/*.txt

ramp: layout
	mkdir -p build/ramp
	printf '%s\n' tt slow fast | xargs -P 3 -I CORNER sh -c 'signoff sim $(RECORDS) supply_ramp --corner CORNER --out build/ramp/CORNER >build/ramp/CORNER.txt 2>&1; true'
	grep -h -v '^Not a sign-off' build/ramp/*.txt

mismatch: layout
	signoff sim $(CONFIG) op --corner tt --samples 300 --out build/mismatch
	python3 doc/mismatch.py build/mismatch

# the model's records: Vref over temperature at every corner, over supply and
# temperature at tt, and its mismatch and noise terms at tt
MODEL_CORNERS := tt,slow,fast,sf_cold
MODEL_TEMPERATURES := 0,5,10,15,20,25,30,35,40,45,50,55,60,65,70
MODEL_SUPPLIES := 1.62,1.71,1.8,1.89,1.98

model: layout
	signoff sim $(RECORDS) model_blocks --corner $(MODEL_CORNERS) --at temp=$(MODEL_TEMPERATURES) -j $(JOBS) --out build/model/temperature
	signoff sim $(RECORDS) model_blocks --corner tt --at vdd=$(MODEL_SUPPLIES) --at temp=$(MODEL_TEMPERATURES) -j $(JOBS) --out build/model/grid
	signoff sim $(RECORDS) model_terms --corner tt --out build/model/terms
	python3 doc/model_records.py build/model

# the datasheet's curves from the last sign-off run, make mismatch and make model
plots:
	python3 doc/plots.py

clean:
	rm -rf build
