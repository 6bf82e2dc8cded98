# deltanoise

PYTHON ?= python3
CORNER ?= tt
JOBS ?= $(shell nproc)
export PYTHONDONTWRITEBYTECODE = 1

.PHONY: install demo test extract thevenin signoff pending clean

install:
	$(PYTHON) -m pip install --quiet -e '.[test]'

extract: install
	deltanoise extract --jobs $(JOBS)

thevenin: extract
	deltanoise thevenin --corner $(CORNER) --jobs $(JOBS)

demo: thevenin

signoff: extract
	signoff run signoff/deltanoise.toml

pending: install
	$(PYTHON) -m deltanoise.pending signoff/pending

test: install
	$(PYTHON) -m pytest -v tests
	$(MAKE) extract
	signoff run signoff/deltanoise.toml; status=$$?; \
	$(PYTHON) -m deltanoise.pending signoff/pending || status=1; \
	exit $$status

clean:
	rm -rf build
