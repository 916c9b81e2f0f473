CONFIG := signoff/gainmatch.toml
CORNER ?= tt
BENCH ?= op

.PHONY: setup test pytest signoff op bench clean

setup:
	python3 -m pip install -q -r requirements.txt

test: setup pytest signoff

pytest:
	python3 -m pytest -q

# the last line of a run is its verdict, and only SIGNOFF PASS is signed off
signoff:
	@echo "== signoff/pending =="; grep -v '^\s*\(#\|$$\)' signoff/pending || true
	signoff run $(CONFIG)

op: setup
	signoff sim $(CONFIG) op --corner tt --samples 0

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
