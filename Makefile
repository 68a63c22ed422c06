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

# the tests run beside the sign-off, which keeps both cores busy from the start
test: all $(VENV)/installed
	$(VENV)/bin/python -m pytest -q > build/pytest.log 2>&1 & tests=$$!; \
	signoff run signoff/qmix.toml; signed=$$?; \
	wait $$tests; passed=$$?; \
	echo; echo "pytest:"; cat build/pytest.log; \
	test $$signed -eq 0 -a $$passed -eq 0

clean:
	rm -rf build

.PHONY: all analysis test clean
