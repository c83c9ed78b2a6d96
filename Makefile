SKY130    := sky130_fd_sc_hd sky130_fd_sc_hdll
LIBRARIES := $(SKY130) sg13g2_stdcell
# The specification's eight cells in every library, and the whole SG13G2 library (its combinational cells,
# ties and decaps) at one of its corners: what CI builds and signs off within its hour on 2 cores
SPEC_CELLS := nand3_1 nor3_2 a21oi_1 mux2i_1 einvp_1 inv_8 buf_1 nand2_1
CELLS     := $(SPEC_CELLS) sg13g2_stdcell:all
SKY130_CORNERS := tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95 tt_100C_1v80 tt_125C_1v80
SG13G2_CORNERS := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C typ_1p50V_25C slow_1p35V_125C fast_1p65V_m40C
CORNERS   := $(SKY130_CORNERS) slow_1p08V_125C
# The peer, OpenSTA and Yosys run on every written library; the reports, the stack model, the state search,
# the loading bench and the baselines on the specification's cells unless CELLS is named on the command line
CHECKED   := $(LIBRARIES)
CHECKED_CORNERS := $(CORNERS)
STUDY_CELLS = $(if $(filter command line,$(origin CELLS)),$(CELLS),$(SPEC_CELLS))
# The loading bench keeps its own corners and the MIS sweep its own cells and corners (erleak/study/loading.py,
# erleak/study/mis.py): GIVEN passes CELLS or CORNERS on to them only where it is named on the command line
GIVEN      = $(if $(filter command line,$(origin $(1))),--$(2) $($(1)))
VENV      := .venv
SYSTEM_PYTHON ?= python3
ERLEAK    := $(VENV)/bin/python -m erleak.cli
PYTHON    := $(VENV)/bin/python
BUILD     := build
JOBS      ?= $(shell nproc)
REPORTS   ?= $(BUILD)/reports
RUN        = $$(date -u +%Y-%m-%d), $$(ngspice -v | grep -o 'ngspice-[0-9.]*' | head -1)
ARGS       = --libraries $(LIBRARIES) --cells $(CELLS) --corners $(CORNERS) --build $(BUILD)
CHECKED_ARGS = --libraries $(CHECKED) --cells $(CELLS) --corners $(CHECKED_CORNERS) --build $(BUILD)
STUDY_ARGS = --libraries $(CHECKED) --cells $(STUDY_CELLS) --corners $(CHECKED_CORNERS) --build $(BUILD)

.PHONY: lib check map peer loading mis test setup characterize studied reports stack search baseline regress no-change clean \
	pending signoff-all audit block

# Characterise, gate, write and merge. build/lib and build/liberty are cleared first, so that they hold
# the libraries of this run only, and the summary says how the run ended.
lib: setup
	$(ERLEAK) lib $(ARGS) --jobs $(JOBS)

# OpenSTA's leakage of every written library against the ngspice states, vector by vector
check: lib
	$(ERLEAK) opensta $(CHECKED_ARGS)

# adder_mux mapped by Yosys onto every written library, proved equal to its RTL with the kit's cell models
map: lib
	$(ERLEAK) map $(CHECKED_ARGS)

# Every written state against the peer's own deck, run through InSpice in processes of its own
peer: lib
	$(ERLEAK) peer --libraries $(CHECKED) --cells $(CELLS) --corners $(CHECKED_CORNERS) --build $(BUILD) --jobs $(JOBS) \
	    --folder $(REPORTS) \
	    --run "make peer, $(RUN)"

# The loading bench of phase 2: every cell drives three inv_1 through R, at tt_025C_1v80 and tt_125C_1v80
# (SG13G2: typ_1p20V_25C and slow_1p08V_125C)
loading: setup
	$(ERLEAK) loading --libraries $(CHECKED) --cells $(STUDY_CELLS) $(call GIVEN,CORNERS,corners) --build $(BUILD) \
	    --jobs $(JOBS) --folder $(REPORTS) --run "make loading, $(RUN)"

# Delay of two or three inputs switching together against the single-input delay, swept in skew; by default
# the four cells whose inputs steer one edge through one stage, at two corners of each kit
mis: setup
	$(ERLEAK) mis --libraries $(CHECKED) $(call GIVEN,CELLS,cells) $(call GIVEN,CORNERS,corners) --build $(BUILD) \
	    --jobs $(JOBS) --folder $(REPORTS) --run "make mis, $(RUN)"

# The regression: baselines of the specification's cells at every corner of each kit, a check that nothing
# moved, and the report of the fixed list of changes
BASELINE_ARGS = --libraries $(LIBRARIES) --cells $(STUDY_CELLS) --corners $(SKY130_CORNERS) $(SG13G2_CORNERS) \
	--build $(BUILD)
baseline: setup
	$(ERLEAK) characterize $(BASELINE_ARGS) --jobs $(JOBS)
	$(ERLEAK) baseline $(BASELINE_ARGS)

# The whole hd and hdll libraries are built outside CI by make lib LIBRARIES="$(SKY130)" CELLS=all. make pending
# writes their sign-off configurations and their generated rows of signoff/pending from that build's tables, and
# make signoff-all signs them off.
pending: setup
	$(ERLEAK) pending --libraries $(SKY130) --cells all --corners $(SKY130_CORNERS) --build $(BUILD) \
	    --run "make lib LIBRARIES=\"$(SKY130)\" CELLS=all, $(RUN)"

# The kit audit of the whole hd and hdll libraries, from the same build's tables
audit: setup
	$(ERLEAK) audit --libraries $(SKY130) --cells all --corners $(SKY130_CORNERS) --build $(BUILD) --folder $(REPORTS) \
	    --run "make audit, $(RUN), on the tables of make lib LIBRARIES=\"$(SKY130)\" CELLS=all"

signoff-all: pending
	signoff run signoff/erleak_hd_all.toml
	signoff run signoff/erleak_hdll_all.toml

# The block report of a gate-level netlist: make block DESIGN=netlist.v TOP=name [DEF=placed.def], one library
# (LIBRARY, default hd) at the corners of CORNERS where the kit ships a Liberty (default tt_025C_1v80)
LIBRARY   ?= sky130_fd_sc_hd
BLOCK_CORNERS = $(if $(filter command line,$(origin CORNERS)),$(CORNERS),tt_025C_1v80)
block: setup
	$(if $(and $(DESIGN),$(TOP)),,$(error make block needs DESIGN=<gate-level Verilog> and TOP=<its top module>))
	$(ERLEAK) block $(DESIGN) --top $(TOP) --library $(LIBRARY) --corners $(BLOCK_CORNERS) $(if $(DEF),--def $(DEF)) \
	    --build $(BUILD) --jobs $(JOBS) --folder $(REPORTS) --run "make block DESIGN=$(DESIGN) TOP=$(TOP), $(RUN)"

no-change: setup
	$(ERLEAK) regress --libraries $(LIBRARIES) --build $(BUILD) --jobs $(JOBS)

regress: setup
	$(ERLEAK) regression-report --libraries $(LIBRARIES) --build $(BUILD) --jobs $(JOBS) --folder $(REPORTS) \
	    $(if $(CHANGES),--changes $(CHANGES)) --run "make regress, $(RUN)"

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	@$(SYSTEM_PYTHON) -c 'import sys; sys.exit(0 if sys.version_info[:2] == (3, 11) else \
	    f"erleak needs Python 3.11, and $(SYSTEM_PYTHON) is {sys.version.split()[0]}; name another with SYSTEM_PYTHON=")'
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test,peer]'
	touch $@

characterize: setup
	$(ERLEAK) characterize $(ARGS) --jobs $(JOBS)

# Every report names its run: the command, the date and the simulator. Reports go beside the build
# ($(BUILD)/reports) unless REPORTS names another folder; REPORTS=reports rewrites the committed ones.
studied: setup
	$(ERLEAK) characterize $(STUDY_ARGS) --jobs $(JOBS)

reports: studied
	$(ERLEAK) report $(STUDY_ARGS) --folder $(REPORTS) --run "make reports, $(RUN)"

stack: studied
	$(ERLEAK) stack-model $(STUDY_ARGS) --folder $(REPORTS) --run "make stack, $(RUN)"

search: studied
	$(ERLEAK) search $(STUDY_ARGS) --folder $(REPORTS) --run "make search, $(RUN)"

test: setup
	$(PYTHON) -m pytest -q

clean:
	rm -rf $(BUILD)
