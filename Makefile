# Leyden cells build

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must point at the folder that holds sky130A)
endif

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON ?= python3

LIBRARY_CELLS := mos_n1 mos_p1 mos_n4 mos_p4 mim_csf mim_ab pair_1row pair_2row mirror_4to3 mirror_3to1 tg_1x tg_2x boot_1x boot_2x
GATELESS_CELLS := mim_csf mim_ab
CELLS := $(LIBRARY_CELLS)
CONFIGS := signoff/library.toml signoff/integrator.toml
LEYDEN := $(wildcard layout/leyden/*.tcl)

# Sizing file of each cell
$(foreach cell,$(LIBRARY_CELLS),$(eval SIZING_$(cell) := sizing/library.tcl))

.PHONY: all test layouts netlists unit check-rings check-stress signoff clean time-ngspice hand-mirror hand-switch hand-run
.DELETE_ON_ERROR:

all: signoff

test: unit check-rings signoff check-stress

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

# Operating points of schematic netlists at tt, for the hand comparisons:
# mirror_4to3's output resistance and tg_1x's on-resistance
hand-mirror: build/netlist/mirror_4to3.spice
	@$(MAKE) --no-print-directory hand-run DECK=mirror_rout CELL=mirror_4to3

hand-switch: build/netlist/tg_1x.spice
	@$(MAKE) --no-print-directory hand-run DECK=tg_ron CELL=tg_1x

hand-run:
	@mkdir -p build/hand
	@echo '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt' > build/hand/models.spice
	@cp benches/hand/$(DECK).sp build/netlist/$(CELL).spice build/hand/
	@cd build/hand && ngspice -b $(DECK).sp > $(DECK).log 2>&1; status=$$?; \
		grep -E '^[a-z_]+ = ' $(DECK).log; exit $$status

# Voltage across every device of the extracted boot_1x at ff, 1.98 V and
# -40 C, against 1.98 V. A miss listed in signoff/pending as
# part:switch_boot:stress is reported without failing; a listed row that
# no longer misses fails, so that the row is removed.
STRESS := build/stress
check-stress: layouts
	@mkdir -p $(STRESS)
	@signoff extract signoff/library.toml boot_1x
	@cp build/extracted/boot_1x.spice $(STRESS)/cells.spice
	@cp benches/switch_stress.sp $(STRESS)/
	@{ echo '* ff, 1.98 V, -40 C, res low, cap low'; \
	  for p in MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1; do echo ".param $$p"; done; \
	  for f in continuous/parameters_fet_ff continuous/parameters_res_low continuous/parameters_cap_low \
	    continuous/models_global continuous/models_fet continuous/models_bjt continuous/models_diodes \
	    continuous/models_resistors continuous/models_capacitors corners/ff corners/ff/specialized_cells \
	    rescap/res_low__cap_low rescap/res_low__cap_low__lin; do \
	    echo ".include $(PDK_ROOT)/sky130A/libs.tech/combined/$$f.spice"; done; \
	  echo '.temp -40'; echo '.param vdd=1.98'; } > $(STRESS)/corner.spice
	@echo "check-stress: ngspice at ff on the extracted boot_1x"
	@cd $(STRESS) && ngspice -b switch_stress.sp > switch_stress.log 2>&1 || { tail -20 switch_stress.log; exit 1; }
	@listed=$$(grep -c '^part:switch_boot:stress ' signoff/pending); \
	if $(PYTHON) checks/device_stress.py --netlist $(STRESS)/cells.spice --deck $(STRESS)/switch_stress.sp \
		--raw $(STRESS)/stress.raw --limit 1.98; then \
		if [ $$listed -gt 0 ]; then echo "check-stress: part:switch_boot:stress no longer misses; remove the row"; exit 1; fi; \
	else status=$$?; \
		if [ $$listed -gt 0 ]; then echo "check-stress: LISTED MISS, part:switch_boot:stress in signoff/pending"; \
		else exit $$status; fi; \
	fi
