CONFIG := signoff/gainmatch.toml
CORNER ?= tt

.PHONY: test pytest signoff op bench pending clean

test: pytest signoff

pytest:
	python3 -m pytest -q

# the last line of a run is its verdict, and only SIGNOFF PASS is signed off
signoff:
	@echo "== signoff/pending =="; grep -v '^\s*\(#\|$$\)' signoff/pending || true
	signoff run $(CONFIG)

op:
	signoff sim $(CONFIG) op --corner $(CORNER)

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
