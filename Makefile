CELLS := bitcell bitcol wwldrv rowdec wwlgen wdrv sense ctrl
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# xschem exits without a netlist when HOME has no .xschem, so it gets a home of its own
XSCHEM := HOME=$(CURDIR)/build/home PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC)

.PHONY: model netlist typ tmsweep mc corners pex test tcltest signoff clean drawn layout picture

netlist: $(NETLISTS)

typ: netlist
	CORNER=tt tclsh benches/func.tcl fresh

# trim sweep of the transistor macro, one simulation a corner and code
TMSWEEP_JOBS ?= 2
TMSWEEP_CASES ?= tt_m40 tt_85 fs_85 sf_m40
TMSWEEP_CODES ?= 0 1 2 3 4 5 6 7
TMSWEEP_RESULTS := $(foreach case,$(TMSWEEP_CASES),$(TMSWEEP_CODES:%=build/tmsweep/$(case)_%.txt))

tmsweep: netlist
	tclsh benches/tmsweep.tcl prepare
	SPICE_USERINIT_DIR=$(CURDIR)/build/spiceinit PDK=ihp-sg13g2 $(MAKE) -j$(TMSWEEP_JOBS) $(TMSWEEP_RESULTS)
	tclsh benches/tmsweep.tcl report $(TMSWEEP_CASES)

build/tmsweep/%.txt: benches/tmsweep.tcl tcl/sequence.tcl tcl/kit.tcl tcl/trim.tcl spice/osamar.spice $(NETLISTS)
	@mkdir -p build/tmsweep
	tclsh benches/tmsweep.tcl run $* $@

# the whole macro, fresh and aged, at the five corners
CORNERS_JOBS ?= 8

corners: netlist drawn build/lvs/bitcol.spice
	signoff sim signoff/osamar.toml func func_aged -j $(CORNERS_JOBS) --out build/corners > build/corners.log 2>&1; \
	  status=$$?; tclsh runs/corners/report.tcl build/corners runs/corners/result.txt && exit $$status

# margins dies at fixed seeds at the two skewed corners, in draws of 50 dies a corner that fit
# 90 minutes on 8 cores: make mc (seeds 1 to 50), then make mc MC_DRAW=2 (seeds 20001 to 20050);
# the table covers every draw run so far
MC_DIES ?= 50
MC_JOBS ?= 8
MC_DRAW ?= 1

mc: netlist
	signoff sim signoff/osamar.toml margins --corner sf,fs --samples $(MC_DIES) $(if $(filter-out 1,$(MC_DRAW)),--seed $(MC_DRAW)) \
	  -j $(MC_JOBS) --out build/mc/draw$(MC_DRAW) > build/mc-draw$(MC_DRAW).log 2>&1; \
	  status=$$?; tclsh runs/mc/report.tcl $$(ls -d build/mc/draw*) runs/mc/result.txt && exit $$status

# the extracted column with its write driver and sense stage, one simulation a corner
PEX_JOBS ?= 2
PEX_CORNERS ?= tt ss ff sf fs

pex: netlist drawn build/lvs/bitcol.spice
	signoff extract signoff/osamar.toml bitcol
	rm -f $(PEX_CORNERS:%=build/pex/%.txt)
	$(MAKE) -j$(PEX_JOBS) $(PEX_CORNERS:%=build/pex/%.txt)
	PDK_ROOT=$(PDK_ROOT) tclsh runs/pex/run.tcl report $(PEX_CORNERS)

build/pex/%.txt: runs/pex/run.tcl tcl/pex.tcl tcl/sequence.tcl tcl/kit.tcl build/extracted/bitcol.spice
	@mkdir -p build/pex
	PDK_ROOT=$(PDK_ROOT) tclsh runs/pex/run.tcl corner $* $@

# the real-number model and its self-checking bench; vvp exits non-zero on any miss
model: build/model/osamar_model_tb.vvp
	vvp -n $< +params=tests/cases/model_die.txt

build/model/osamar_model_tb.vvp: model/osamar_model.sv model/osamar_model_tb.sv
	@mkdir -p build/model
	iverilog -g2012 -o $@ $^

# the sequencer's bench around the model with its reset test, and its OpenROAD flow
.PHONY: seq flow

seq:
	tclsh benches/seq.tcl

flow:
	tclsh flow/run.tcl

# the tester's procedure through the sequencer and the model for every die of make mc
.PHONY: modelsweep
modelsweep:
	tclsh runs/modelsweep/run.tcl

# set-up and hold of ctrl's input latches at ss and at ff, one corner a job (make -j2 timing)
.PHONY: timing curves plots
timing: timing-ss timing-ff

timing-%: netlist
	@mkdir -p runs/timing
	CORNER=$* tclsh benches/timing.tcl runs/timing/$*.txt $*

# the runs behind the datasheet's curves; results in runs/curves, waves in build/curves.
# Die 34 of make mc at fs is the die with the smallest aged HS-SNM of runs/mc.
curves: netlist drawn build/lvs/bitcol.spice
	for corner in tt ss ff sf fs; do tclsh runs/curves/run.tcl sweep $$corner || exit 1; done
	tclsh runs/curves/run.tcl wwl tt ss ff sf fs
	tclsh runs/curves/run.tcl access
	tclsh runs/curves/run.tcl loop tt ss ff sf fs
	tclsh runs/curves/run.tcl die fs 34

# the datasheet's figures from the runs of make curves and make mc; gnuplot from Debian
plots:
	command -v gnuplot >/dev/null || apt-get install -y -qq --no-install-recommends gnuplot-nox
	tclsh runs/curves/plot.tcl

test: tcltest model signoff

tcltest:
	tclsh tests/all.tcl

# every configuration, whole; only its last line decides
signoff: netlist drawn build/lvs/bitcol.spice build/lvs/bitcol_split.spice
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym xschem/*.sch)
	@mkdir -p build/netlist build/home/.xschem
	cd xschem && $(XSCHEM) -o $(CURDIR)/build/netlist \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' $*.sch
	sed -i '/^\.end$$/d' $@
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# the drawn column and the cap-free schematic that LVS compares it with
drawn:
	@mkdir -p build
	PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(MAGICRC) \
	  xschem/layout_bitcol.tcl > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@test -s build/layout/bitcol.gds || { echo "no build/layout/bitcol.gds"; exit 1; }

build/lvs/bitcol.spice: xschem/lvs/bitcol.sch xschem/bitcell.sym
	@mkdir -p build/lvs build/home/.xschem
	cd xschem && $(XSCHEM) -o $(CURDIR)/build/lvs \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' lvs/bitcol.sch
	sed -i '/^\.end$$/d' $@
	@grep -q '^\.subckt bitcol ' $@ || { echo "no .subckt bitcol in $@"; rm -f $@; exit 1; }

build/lvs/bitcol_split.spice: xschem/lvs/gen_split.tcl build/lvs/bitcol.spice build/netlist/bitcell.spice
	tclsh xschem/lvs/gen_split.tcl build/lvs/bitcol.spice build/netlist/bitcell.spice $@

layout: netlist drawn build/lvs/bitcol.spice build/lvs/bitcol_split.spice
	signoff run signoff/bitcol.toml

picture: drawn
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) xschem/plot_bitcol.py build/layout doc

# LU.b and the wide-line spacing measured on the drawn array as the specification states them
.PHONY: kitrules
kitrules: drawn
	$(PYTHON_EXE) layout/kit_rules.py build/layout/bitarray.gds

clean:
	rm -rf build
