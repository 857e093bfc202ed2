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

.PHONY: all netlists sim ripple ota-mc crossings layout model test signoff clean check-args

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

sim: check-args netlists
	signoff sim $(CONFIG) sim --corner $(CORNER) --at temp=$(TEMP) --at vdd=$(VDD) --samples 0 \
		--out build/sim/$(CORNER)

# the trimmed bench locks at the corner, then applies the ripple burst
# the corner's own temperature is given so that the stretch row adds no runs at other temperatures
ripple: check-args netlists
	@mkdir -p build/ripple
	signoff sim $(CONFIG) trimmed --corner $(CORNER) --at temp=$(temp_$(CORNER)) --samples 0 \
		--out build/ripple/$(CORNER) > build/ripple/$(CORNER).log
	@cat build/ripple/$(CORNER).log
	@grep -q 'ripple_pp_pct=' build/ripple/$(CORNER).log || { echo "ripple: no figure printed"; exit 1; }
	@echo "peak-to-peak period deviation at $(CORNER): $$(grep -o 'ripple_pp_pct=[^,]*' build/ripple/$(CORNER).log | cut -d= -f2) %"

ota-mc: netlists
	signoff sim $(CONFIG) ota_dc --corner tt --samples 40 --out build/ota-mc

# one run of each block bench where the ranges cross, recorded in doc/crossings.md
crossings: netlists
	$(PYTHON) tools/crossings.py

layout:
	@echo "make layout: the amplifier layout (Magic Tcl, DRC, LVS, extraction) is not built yet"; exit 1

model:
	@echo "make model: the Python model is not built yet"; exit 1

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build
