CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
PLOT_PYTHON ?= /usr/bin/python3
BENCH ?= trim
CORNER ?= tt
RTL := rtl/trim_ctrl.sv rtl/trim_cosim.sv
MODEL := $(wildcard model/*.sv)
PARAM_CORNERS := tt ss_cold ff_hot

.PHONY: all cosim model layout flow sim test unit logic params params-install crossings records transistor-records plots clean

all: cosim model layout

cosim: build/rtl/trim_cosim.vvp

build/rtl/trim_cosim.vvp: $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s trim_cosim $(RTL)

model: build/model/logread_trim.vvp

build/model/logread_trim.vvp: $(MODEL) rtl/trim_ctrl.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s logread_trim $^

layout: build/layout/azstage.gds

build/layout/azstage.gds: layout/azstage.tcl
	@mkdir -p $(dir $@)
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/azstage.tcl > magic.log 2>&1 < /dev/null
	@test -s $@

flow:
	sh flow/run.sh build/flow

sim: all
	signoff sim signoff/logread.toml $(BENCH) --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

logic:
	sh tb/logic.sh

# The model bench writes its corner's parameter file into its run folder, and
# fails until that file is installed, so the run's status is not taken here.
params: $(PARAM_CORNERS:%=params-%)

params-%: all
	-signoff sim signoff/logread.toml model --corner $* -j 1 --out build/model-params-$*
	$(PYTHON) model/params.py build/model-params-$*

params-install:
	$(PYTHON) model/params.py $(RUNS)

crossings: all
	sh scripts/crossings.sh

test: all
	PYTHON=$(PYTHON) sh scripts/test.sh $(CONFIGS)

records: all
	$(PYTHON) model/records.py

transistor-records: all
	$(PYTHON) benches/records.py

plots:
	$(PLOT_PYTHON) doc/plot_records.py

clean:
	rm -rf build
