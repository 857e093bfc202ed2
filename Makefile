CELLS := pqc_bias pqc_rtrim pqc_scdet pqc_ota pqc_filter pqc_vco pqc_buf
CONFIG := signoff/pipquietclock.toml
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

CORNER ?= tt
TEMP ?= 27
VDD ?= 1.2
CORNERS := tt ss ss_cold ff ff_hot
temp_tt := 27
temp_ss := 105
temp_ss_cold := -40
temp_ff := -40
temp_ff_hot := 105

.PHONY: all netlists sim ripple reenable ota-mc crossings gds layout model test signoff clean check-args

all: netlists

netlists: $(CELLS:%=build/xschem/%.spice)

# xschem exits 0 on a missing symbol, so the netlist is checked for its subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(CURDIR)/build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit, see build/xschem/$*.log"; rm -f $@; exit 1; }
	@! grep -q 'sub!' $@ || { echo "netlist of $* has an unconnected body net sub!"; rm -f $@; exit 1; }

# corner, temperature and supply from the command line
check-args:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "error: unknown CORNER '$(CORNER)'; allowed: $(CORNERS)"; exit 2;; esac
	@$(PYTHON) -c 'import sys; t = float("$(TEMP)"); sys.exit(0 if -40 <= t <= 105 else 1)' 2>/dev/null \
	  || { echo "error: TEMP '$(TEMP)' is outside -40 to 105 (C)"; exit 2; }
	@$(PYTHON) -c 'import sys; v = float("$(VDD)"); sys.exit(0 if 1.08 <= v <= 1.32 else 1)' 2>/dev/null \
	  || { echo "error: VDD '$(VDD)' is outside 1.08 to 1.32 (V)"; exit 2; }

sim: check-args netlists gds
	signoff sim $(CONFIG) sim --corner $(CORNER) --at temp=$(TEMP) --at vdd=$(VDD) --samples 0 \
		--out build/sim/$(CORNER)

# parts of the trimmed bench at the corner's own temperature: the search, lock and ripple burst
# (ripple), or the search, lock, 1 us disable and second lock (reenable); signoff judges every row
# of the bench and so ends unmet, while the recipe shows the bench's lines as they come
figure_ripple := ripple_pp_pct
figure_reenable := lock_again_us

ripple reenable: check-args netlists gds
	@rm -rf build/$@/$(CORNER)
	@mkdir -p build/$@
	@{ signoff sim $(CONFIG) trimmed -D phases=$@ --corner $(CORNER) --at temp=$(temp_$(CORNER)) --samples 0 \
		--out build/$@/$(CORNER) > build/$@/$(CORNER).log 2>&1 & \
	  $(PYTHON) tools/follow.py $$! build/$@/$(CORNER) $(figure_$@); echo $$? > build/$@/$(CORNER).status; } \
	  | tee build/$@/$(CORNER).steps
	@[ "$$(cat build/$@/$(CORNER).status)" = 0 ] || { echo "$@: no $(figure_$@) printed, see build/$@/$(CORNER).log"; exit 1; }
	@echo "$(figure_$@) at $(CORNER): $$(grep '^$(figure_$@) = ' build/$@/$(CORNER).steps | cut -d' ' -f3)"

ota-mc: netlists gds
	signoff sim $(CONFIG) ota_dc --corner tt --samples 40 --out build/ota-mc

# one run of each block bench where the ranges cross, recorded in doc/crossings.md
crossings: netlists
	$(PYTHON) tools/crossings.py

# amplifier layout: drawn by Magic, checked by KLayout and Magic, matched by Netgen
LAYOUT := build/layout
TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech
MAGIC := magic -dnull -noconsole -rcfile $(TECH)/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
CPU := /usr/bin/time -a -o $(LAYOUT)/cpu.log -f "%U s user %S s system"

gds: $(LAYOUT)/pqc_ota.gds

$(LAYOUT)/pqc_ota.gds: layout/pqc_ota.tcl
	@mkdir -p $(LAYOUT)
	@rm -f $@
	/usr/bin/time -o $(LAYOUT)/draw_cpu.log -f "magic draw	%U s user %S s system" $(MAGIC) layout/pqc_ota.tcl > $(LAYOUT)/draw.log 2>&1
	@test -s $@ || { echo "layout: Magic wrote no GDS, see $(LAYOUT)/draw.log"; exit 1; }

doc/layout/pqc_ota.png: $(LAYOUT)/pqc_ota.gds layout/render.py
	@mkdir -p doc/layout
	klayout -zz -r layout/render.py -rd gds=$< -rd png=$@ -rd width=1400

# the kit's deck on one thread; density is left to the chip, since a block holds no fill
layout: netlists $(LAYOUT)/pqc_ota.gds
	@rm -rf $(LAYOUT)/cpu.log $(LAYOUT)/drc $(LAYOUT)/magic_drc.txt $(LAYOUT)/lvs.out $(LAYOUT)/*.spice $(LAYOUT)/*.ext
	@echo "klayout drc" >> $(LAYOUT)/cpu.log
	$(CPU) $(PYTHON_EXE) $(TECH)/klayout/tech/drc/run_drc.py --path=$(LAYOUT)/pqc_ota.gds \
		--run_dir=$(LAYOUT)/drc --topcell=pqc_ota --mp=1 --density_thr=1 --no_density > $(LAYOUT)/klayout_drc.log 2>&1
	$(PYTHON) layout/verdict.py klayout-drc $(LAYOUT)/drc
	@echo "magic drc" >> $(LAYOUT)/cpu.log
	LAYOUT_GDS=$(LAYOUT)/pqc_ota.gds LAYOUT_REPORT=$(LAYOUT)/magic_drc.txt \
		$(CPU) $(MAGIC) layout/magic_drc.tcl > $(LAYOUT)/magic_drc.log 2>&1
	$(PYTHON) layout/verdict.py magic-drc $(LAYOUT)/magic_drc.txt
	@echo "own rules" >> $(LAYOUT)/cpu.log
	$(CPU) $(PYTHON) layout/own_rules.py $(LAYOUT)/pqc_ota.gds pqc_ota
	@echo "magic extraction" >> $(LAYOUT)/cpu.log
	LAYOUT_GDS=$(LAYOUT)/pqc_ota.gds LAYOUT_DIR=$(LAYOUT) \
		$(CPU) $(MAGIC) layout/extract.tcl > $(LAYOUT)/extract.log 2>&1
	@echo "netgen lvs" >> $(LAYOUT)/cpu.log
	cd $(LAYOUT) && $(CPU:$(LAYOUT)/%=%) netgen -batch lvs "pqc_ota.lvs.spice pqc_ota" \
		"$(CURDIR)/build/xschem/pqc_ota.spice pqc_ota" $(TECH)/netgen/ihp-sg13g2_setup.tcl lvs.out > lvs.log 2>&1
	$(PYTHON) layout/verdict.py lvs $(LAYOUT)/lvs.out
	$(PYTHON) layout/verdict.py extraction $(LAYOUT)/pqc_ota.pex.spice
	@echo "CPU seconds:"; cat $(LAYOUT)/draw_cpu.log; paste - - < $(LAYOUT)/cpu.log

# block runs at the corner, fitted parameters kept in build/model for the model's command line
model: check-args netlists gds
	@rm -rf build/model-run/$(CORNER)
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/model-run/$(CORNER)
	@mkdir -p build/model
	@test -s build/model-run/$(CORNER)/spec/model/$(CORNER)/parameters.json \
	  || { echo "model: the bench wrote no parameters, see build/model-run/$(CORNER)"; exit 1; }
	cp build/model-run/$(CORNER)/spec/model/$(CORNER)/parameters.json build/model/$(CORNER).json

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists gds
	signoff run $(CONFIG)

clean:
	rm -rf build

# control logic for d_cosim, built by Verilator through ngspice's vlnggen
# vlnggen names its library after the first argument ending in .v, so with .sv sources it
# writes .so, which is renamed here
COSIM := build/cosim

.PHONY: cosim cosim-check logic

cosim: $(COSIM)/pqc_ctrl.so

$(COSIM)/pqc_ctrl.so: rtl/pqc_ctrl_cosim.sv rtl/pqc_ctrl.sv
	@rm -rf $(COSIM)/vlnggen $@
	@mkdir -p $(COSIM)/vlnggen
	cd $(COSIM)/vlnggen && /usr/bin/time -o ../build_cpu.log -f "vlnggen %U s user %S s system" \
		ngspice vlnggen -- --top-module pqc_ctrl_cosim $(CURDIR)/rtl/pqc_ctrl_cosim.sv $(CURDIR)/rtl/pqc_ctrl.sv \
		> ../vlnggen.log 2>&1
	@test -s $(COSIM)/vlnggen/.so || { echo "cosim: vlnggen built no library, see $(COSIM)/vlnggen.log"; exit 1; }
	mv $(COSIM)/vlnggen/.so $@
	@cat $(COSIM)/build_cpu.log

cosim-check: cosim
	/usr/bin/time -o $(COSIM)/check_cpu.log -f "cosim_check %U s user %S s system" \
		ngspice -b tests/cases/cosim_check.sp > $(COSIM)/cosim_check.log 2>&1
	@grep -E '^[a-z_]+ += ' $(COSIM)/cosim_check.log
	@cat $(COSIM)/check_cpu.log
	@grep -q '^stop_order = 1$$' $(COSIM)/cosim_check.log || { echo "cosim-check: see $(COSIM)/cosim_check.log"; exit 1; }

# the logic's command bench outside signoff
logic:
	@rm -rf build/logic
	SIGNOFF_DIR=build/logic $(PYTHON) -m pipquietclock.logic

# pqc_ctrl through the stock OpenROAD flow into build/flow, timed at the slow and fast corners
.PHONY: flow
flow:
	$(PYTHON) -m pipquietclock.flow

# datasheet curves and tables from a finished sign-off run (matplotlib needed), e.g.
# make datasheet RUN="clean-clone CI run of commit abc1234"
SPEC ?= build/signoff/pipquietclock/spec
.PHONY: datasheet
datasheet:
	@test -n "$(RUN)" || { echo "datasheet: name the run, RUN=\"...\""; exit 2; }
	$(PYTHON) tools/datasheet_plots.py $(SPEC) "$(RUN)" doc/datasheet
	$(PYTHON) tools/datasheet_table.py $(SPEC) "$(RUN)" > build/datasheet_characteristics.rst
	$(PYTHON) tools/datasheet_table.py --model $(SPEC) "$(RUN)" > build/datasheet_model.rst
	mv build/datasheet_characteristics.rst build/datasheet_model.rst doc/
