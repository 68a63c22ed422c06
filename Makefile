ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif

export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

PYTHON ?= python3
VENV := build/venv
LIBRARY := $(wildcard henquad/*.py henquad/*/*.py)
CELLS := switch_quad

all: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py $(LIBRARY)
	klayout -zz -r $< -rd output=$@

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

analysis: $(VENV)/installed
	$(VENV)/bin/python -m henquad.analysis.report --runs build/analysis

# the transconductor's in-place IIP3 at the CI corners, at least +20 dBm at each
gm-check: $(VENV)/installed
	rm -rf build/gm_check
	signoff sim signoff/qmix.toml gm_iip3 --schematic --out build/gm_check
	$(VENV)/bin/python benches/gm_check.py build/gm_check

# the tests and the transconductor check run beside the sign-off, which keeps both cores busy from the start
test: all $(VENV)/installed
	$(VENV)/bin/python -m pytest -q > build/pytest.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory gm-check > build/gm_check.log 2>&1 & transconductor=$$!; \
	signoff run signoff/qmix.toml; signed=$$?; \
	wait $$tests; passed=$$?; \
	wait $$transconductor; checked=$$?; \
	echo; echo "pytest:"; cat build/pytest.log; \
	echo; echo "gm-check:"; cat build/gm_check.log; \
	test $$signed -eq 0 -a $$passed -eq 0 -a $$checked -eq 0

clean:
	rm -rf build

.PHONY: all analysis gm-check test clean
