LIBRARIES := sky130_fd_sc_hd sky130_fd_sc_hdll
CELLS     := nand3_1 inv_8
CORNERS   := tt_025C_1v80
VENV      := .venv
ERLEAK    := $(VENV)/bin/erleak
PYTHON    := $(VENV)/bin/python
BUILD     := build

LIBS := $(foreach l,$(LIBRARIES),$(foreach c,$(CORNERS),$(BUILD)/lib/erleak_$(l)__$(c).lib))

.PHONY: lib test setup characterize liberty clean

lib: $(LIBS)

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test,peer]'
	touch $@

characterize: setup
	$(ERLEAK) characterize --libraries $(LIBRARIES) --cells $(CELLS) --corners $(CORNERS) --build $(BUILD)

liberty: characterize
	$(ERLEAK) liberty --libraries $(LIBRARIES) --cells $(CELLS) --corners $(CORNERS) --build $(BUILD)

# One header, the cell fragments, the closing brace; then the header against the kit and the corner.
$(BUILD)/lib/erleak_%.lib: liberty
	@mkdir -p $(dir $@)
	$(eval library := $(firstword $(subst __, ,$*)))
	$(eval corner := $(lastword $(subst __, ,$*)))
	{ cat $(BUILD)/liberty/$(library)/$(corner)/header.lib; \
	  cat $(foreach c,$(CELLS),$(BUILD)/liberty/$(library)/$(corner)/cells/$(c).lib); \
	  echo "}"; } > $@.tmp
	$(ERLEAK) check-header $@.tmp --library $(library) --corner $(corner)
	mv $@.tmp $@

test: setup
	$(PYTHON) -m pytest -q

clean:
	rm -rf $(BUILD)
