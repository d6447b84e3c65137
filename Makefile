# Leyden cells build

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must point at the folder that holds sky130A)
endif

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON ?= python3

LIBRARY_CELLS := mos_n1 mos_p1 mos_n4 mos_p4 mim_csf mim_ab pair_1row pair_2row mirror_4to3 mirror_3to1
GATELESS_CELLS := mim_csf mim_ab
CELLS := $(LIBRARY_CELLS)
CONFIGS := signoff/library.toml signoff/integrator.toml
LEYDEN := $(wildcard layout/leyden/*.tcl)

# Sizing file of each cell
$(foreach cell,$(LIBRARY_CELLS),$(eval SIZING_$(cell) := sizing/library.tcl))

.PHONY: all test layouts netlists unit check-rings signoff clean time-ngspice hand-mirror
.DELETE_ON_ERROR:

all: signoff

test: unit check-rings signoff

layouts: $(CELLS:%=build/gds/%.gds)

netlists: $(CELLS:%=build/netlist/%.spice)

# Layout: Magic writes build/mag/CELL.mag and build/gds/CELL.gds
build/gds/%.gds: layout/cells/%.tcl $(LEYDEN) sizing/library.tcl
	@mkdir -p build/log
	@echo "layout $*"
	@rm -f build/mag/$*.mag $@
	@echo 'if {[catch {source layout/cells/$*.tcl} message]} {puts stderr "layout $*: $$message"; exit 1}; quit -noprompt' \
		| $(MAGIC) > build/log/$*.magic.log 2>&1 || { cat build/log/$*.magic.log; exit 1; }
	@test -s build/mag/$*.mag && test -s $@

build/mag/%.mag: build/gds/%.gds ;

# Schematic netlist for LVS, with sizes from the cell's sizing file
build/netlist/%.spice: schematic/%.sch $(wildcard sizing/*.tcl)
	@mkdir -p build/netlist build/log $(HOME)/.xschem
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl "set undo_type memory; source $(SIZING_$*); set top_subckt 1; set lvs_netlist 1" \
		-o build/netlist -N $*.spice $< > build/log/$*.xschem.log 2>&1 || { cat build/log/$*.xschem.log; exit 1; }
	@test -s $@ && grep -q '^\.subckt $* ' $@
	@! grep -n -E 'tcleval|\$$' $@

# Unit tests
unit: layouts
	@mkdir -p build
	@echo "tcltest: leyden generators"
	@$(MAGIC) < tests/leyden/all.tcl > build/tcltest.log 2>&1; status=$$?; \
		grep -v -E '^(Magic|Using|Starting|Processing|Copyright|Type|Loading|Root|Input|Scaled|CIF|Tech|Switching|$$)' build/tcltest.log; exit $$status
	@echo "unittest: own checks"
	@$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# Ring-closure check on every library cell; cells without transistors may have no gate
check-rings: layouts
	@$(PYTHON) checks/ring_closure.py $(patsubst %,build/gds/%.gds,$(filter-out $(GATELESS_CELLS),$(LIBRARY_CELLS)))
	@$(PYTHON) checks/ring_closure.py --min-gates 0 $(GATELESS_CELLS:%=build/gds/%.gds)

# Sign-off of every configuration; each verdict is printed, and a FAIL or
# ERROR on any of them fails the target after all have run
signoff: layouts netlists
	@status=0; for config in $(CONFIGS); do \
		start=$$(date +%s); \
		signoff run $$config || status=1; \
		echo "wall time of signoff run $$config: $$(( $$(date +%s) - start )) s on $$(nproc) cores"; \
	done; exit $$status

clean:
	rm -rf build

# Time one small transient on the kit's combined model library
time-ngspice:
	@mkdir -p build/timing
	@echo '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt' > build/timing/models.spice
	@cp benches/timing/inverter_tran.sp build/timing/
	@cd build/timing && start=$$(date +%s%N) && ngspice -b inverter_tran.sp > inverter_tran.log 2>&1; status=$$?; \
		grep -E '^delay_ns =' inverter_tran.log; \
		echo "wall time of ngspice inverter_tran: $$(( ($$(date +%s%N) - start) / 1000000 )) ms on $$(nproc) cores"; exit $$status

# Output resistance of mirror_4to3 from its operating point, for the hand comparison
hand-mirror: build/netlist/mirror_4to3.spice
	@mkdir -p build/hand
	@echo '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt' > build/hand/models.spice
	@cp benches/hand/mirror_rout.sp build/netlist/mirror_4to3.spice build/hand/
	@cd build/hand && ngspice -b mirror_rout.sp > mirror_rout.log 2>&1; status=$$?; \
		grep -E '^[a-z_]+ = ' mirror_rout.log; exit $$status
