# elskew make targets

PYTHON ?= python3
ELSKEW = $(PYTHON) -m elskew

.PHONY: install lib ci-lib lib-sample patterns-report check test signoff-ci fault-sis cpu clean

# install the package and its Python dependencies once
install: build/.installed
build/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	mkdir -p build && touch $@

# full job: patterns and the SIS libraries of every cell and corner
lib: install
	$(ELSKEW) run --sample full

# CI sample: a22oi_1 and xor2_1 at tt
ci-lib: install
	$(ELSKEW) run --sample ci

# committed sample, held equal to a fresh CI build by signoff's rebuilt check
lib-sample: ci-lib
	mkdir -p lib/tt
	cp build/ci/lib/tt/elskew_max.lib lib/tt/elskew_max.lib

patterns-report:
	$(ELSKEW) patterns --sample full --report reports/patterns.md

# /usr/bin/time keeps the CPU time of each command and all its processes for elskew cpu
TIMED = mkdir -p build/ci/time && /usr/bin/time -f "%U %S" -o build/ci/time/$@.txt

test: install
	$(TIMED) $(PYTHON) -m pytest -v -p no:cacheprovider tests

signoff-ci:
	$(TIMED) signoff run signoff/ci.toml

# tests, the CI sample and its sign-off
check: test ci-lib signoff-ci

# what the PMOS fault rebuilds: the A2 arcs of a22oi_1 and the library
fault-sis:
	$(ELSKEW) sis --sample fault
	$(ELSKEW) liberty --sample fault

cpu:
	$(ELSKEW) cpu --sample ci

clean:
	rm -rf build
