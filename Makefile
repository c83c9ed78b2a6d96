LIBRARIES := sky130_fd_sc_hd sky130_fd_sc_hdll
CELLS     := nand3_1 nor3_2 a21oi_1 mux2i_1 einvp_1 inv_8 buf_1 nand2_1
CORNERS   := tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95 tt_100C_1v80 tt_125C_1v80
VENV      := .venv
SYSTEM_PYTHON ?= python3
ERLEAK    := $(VENV)/bin/python -m erleak.cli
PYTHON    := $(VENV)/bin/python
BUILD     := build
ARGS       = --libraries $(LIBRARIES) --cells $(CELLS) --corners $(CORNERS) --build $(BUILD)

.PHONY: lib check map test setup characterize liberty reports stack search baseline regress no-change clean

# Only the corners that erleak liberty wrote (those that pass the kit gate, and those the kit ships
# no Liberty for) are merged: one header, the cell fragments, the closing brace, then the header check.
lib: liberty
	rm -rf $(BUILD)/lib
	mkdir -p $(BUILD)/lib
	for header in $(BUILD)/liberty/*/*/header.lib; do \
	    [ -f "$$header" ] || { echo "no corner was written" >&2; exit 1; }; \
	    folder=$${header%/header.lib}; corner=$${folder##*/}; library=$$(basename $$(dirname $$folder)); \
	    out=$(BUILD)/lib/erleak_$${library}__$${corner}.lib; \
	    { cat $$header; cat $$folder/cells/*.lib; echo "}"; } > $$out.tmp || exit 1; \
	    $(ERLEAK) check-header $$out.tmp --library $$library --corner $$corner || exit 1; \
	    mv $$out.tmp $$out; \
	done
	@cat $(BUILD)/liberty/summary.txt

# OpenSTA's leakage of every written library against the ngspice states, vector by vector
check: lib
	$(ERLEAK) opensta $(ARGS)

# adder_mux mapped by Yosys onto every written library, proved equal to its RTL with the kit's cell models
map: lib
	$(ERLEAK) map $(ARGS)

# The regression: baselines from the cached results, a check that nothing moved, and the report of
# the fixed list of changes
baseline: characterize
	$(ERLEAK) baseline --libraries $(LIBRARIES) --cells $(CELLS) --corners tt_025C_1v80 tt_125C_1v80 --build $(BUILD)

no-change: setup
	$(ERLEAK) regress --libraries $(LIBRARIES) --build $(BUILD)

regress: setup
	$(ERLEAK) regression-report --libraries $(LIBRARIES) --build $(BUILD) \
	    --run "make regress, $$(date -u +%Y-%m-%d), $$(ngspice -v | grep -o 'ngspice-[0-9.]*' | head -1)"

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	@$(SYSTEM_PYTHON) -c 'import sys; sys.exit(0 if sys.version_info[:2] == (3, 11) else \
	    f"erleak needs Python 3.11, and $(SYSTEM_PYTHON) is {sys.version.split()[0]}; name another with SYSTEM_PYTHON=")'
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test,peer]'
	touch $@

characterize: setup
	$(ERLEAK) characterize $(ARGS)

liberty: characterize
	$(ERLEAK) liberty $(ARGS)

# The run named in every report: the command, the date and the simulator.
reports: characterize
	$(ERLEAK) report $(ARGS) --run "make reports, $$(date -u +%Y-%m-%d), $$(ngspice -v | grep -o 'ngspice-[0-9.]*' | head -1)"

stack: characterize
	$(ERLEAK) stack-model $(ARGS) --run "make stack, $$(date -u +%Y-%m-%d), $$(ngspice -v | grep -o 'ngspice-[0-9.]*' | head -1)"

search: characterize
	$(ERLEAK) search $(ARGS) --run "make search, $$(date -u +%Y-%m-%d), $$(ngspice -v | grep -o 'ngspice-[0-9.]*' | head -1)"

test: setup
	$(PYTHON) -m pytest -q

clean:
	rm -rf $(BUILD)
