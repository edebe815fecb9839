CELLS := bitcell bitcol wwldrv rowdec wwlgen wdrv sense ctrl
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)

# xschem exits without a netlist when HOME has no .xschem, so it gets a home of its own
XSCHEM := HOME=$(CURDIR)/build/home PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC)

.PHONY: netlist typ test tcltest signoff clean

netlist: $(NETLISTS)

typ: netlist
	CORNER=tt tclsh benches/func.tcl fresh

test: tcltest signoff

tcltest:
	tclsh tests/all.tcl

# every configuration, whole; only its last line decides
signoff: netlist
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

clean:
	rm -rf build
