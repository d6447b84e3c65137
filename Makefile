# Leyden cells build

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must point at the folder that holds sky130A)
endif

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON ?= python3

LIBRARY_CELLS := mos_n1 mos_p1 mos_n4 mos_p4 mos_p58 mim_csf mim_ab pair_1row pair_2row pair_long pair_npc mirror_4to3 mirror_3to1 nmirror_4to1 nmirror_2to1 tg_1x tg_2x boot_1x boot_2x res_10k res_100k
GATELESS_CELLS := mim_csf mim_ab res_10k res_100k
INTEGRATOR_CELLS := bias ota comparator estimator
CELLS := $(LIBRARY_CELLS) $(INTEGRATOR_CELLS)
CONFIGS := signoff/library.toml signoff/integrator.toml
LEYDEN := $(wildcard layout/leyden/*.tcl)

# Sizing file of each cell
$(foreach cell,$(LIBRARY_CELLS),$(eval SIZING_$(cell) := sizing/library.tcl))
$(foreach cell,$(INTEGRATOR_CELLS),$(eval SIZING_$(cell) := sizing/integrator.tcl))

.PHONY: all test layouts netlists unit check-rings check-stress bias-temperature bias-crossings ota-stacks ota-crossings comparator-crossings estimator-crossings signoff clean time-ngspice hand-mirror hand-switch hand-nmirror hand-bias hand-ota hand-comparator hand-estimator hand-stress hand-run resistor-temp
.DELETE_ON_ERROR:

all: signoff

test: unit check-rings signoff bias-temperature check-stress

layouts: $(CELLS:%=build/gds/%.gds)

netlists: $(CELLS:%=build/netlist/%.spice) build/netlist/bias_replica.spice build/netlist/bias_branches.spice

# Layout: Magic writes build/mag/CELL.mag and build/gds/CELL.gds
build/gds/%.gds: layout/cells/%.tcl $(LEYDEN) $(wildcard sizing/*.tcl)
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

# Families of samples that share one schematic: cell PREFIXKEY takes its
# sizes from the sizing file's entries for KEY (mos_p1 from lib(p1,...),
# pair_1row from pair(1row,...), nmirror_2to1 from nmirror(2to1,...),
# boot_1x from boot(1x,...)), and the bootstrapped switch its helpers from
# the generator's own sizes
define shared_netlist
build/netlist/$(1)%.spice: schematic/$(2).sch sizing/library.tcl layout/leyden/switch_boot_sizes.tcl
	@mkdir -p build/netlist build/log $$(HOME)/.xschem
	@echo "netlist $(1)$$*"
	@xschem -n -s -q -x --rcfile $$(XSCHEMRC) \
		--tcl "set undo_type memory; source layout/leyden/switch_boot_sizes.tcl; source sizing/library.tcl; set key $$*; set top_subckt 1; set lvs_netlist 1" \
		-o build/netlist -N $(1)$$*.spice $$< > build/log/$(1)$$*.xschem.log 2>&1 || { cat build/log/$(1)$$*.xschem.log; exit 1; }
	@sed -i 's/^\.subckt $(2) /.subckt $(1)$$* /' $$@
	@test -s $$@ && grep -q '^\.subckt $(1)$$* ' $$@
	@! grep -n -E 'tcleval|\$$$$' $$@
endef
$(eval $(call shared_netlist,mos_n,mos_nfet))
$(eval $(call shared_netlist,mos_p,mos_pfet))
$(eval $(call shared_netlist,pair_,nmos_pair))
$(eval $(call shared_netlist,nmirror_,nmos_mirror))
$(eval $(call shared_netlist,boot_,switch_boot))
$(eval $(call shared_netlist,res_,resistor))

# The replica of the bias's reference device MN1 that bias_dc measures gm
# on, from the same sizes
build/netlist/bias_replica.spice: sizing/integrator.tcl
	@mkdir -p build/netlist
	@echo 'source sizing/integrator.tcl; puts "* Replica of MN1, written from sizing/integrator.tcl\n.subckt bias_replica d g s b\nXM d g s b sky130_fd_pr__nfet_01v8 L=$$bias(ln) W=$$bias(wn) nf=1 m=$$bias(fingers)\n.ends"' | tclsh > $@

# The copies of each bias branch, which bias_dc reads as vectors
build/netlist/bias_branches.spice: sizing/integrator.tcl
	@mkdir -p build/netlist
	@echo 'source sizing/integrator.tcl; puts "* Copies of each bias branch, written from sizing/integrator.tcl"; foreach name [lsort [array names bias_branches]] {puts ".csparam copies_$$name = $$bias_branches($$name)"}' | tclsh > $@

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
	@$(PYTHON) checks/ring_closure.py $(patsubst %,build/gds/%.gds,$(filter-out $(GATELESS_CELLS),$(CELLS)))
	@$(PYTHON) checks/ring_closure.py --min-gates 0 $(GATELESS_CELLS:%=build/gds/%.gds)

# Sign-off of every configuration; each verdict is printed, and a FAIL or
# ERROR on any of them fails the target after all have run
signoff: layouts netlists
	@status=0; for config in $(CONFIGS); do \
		start=$$(date +%s); \
		signoff run $$config || status=1; \
		echo "wall time of signoff run $$config: $$(( $$(date +%s) - start )) s on $$(nproc) cores"; \
	done; exit $$status

# The bias with its resistor's temperature coefficients, which ngspice
# drops from the kit's model (design review N3), at the corners and the
# crossings of its own configuration
# Outside CI: R(V) of the OTA candidates' output stacks with ideal bias
ota-stacks:
	@$(PYTHON) benches/study/ota_stacks.py --folder build/ota_stacks

# Outside CI: the OTA's benches at the corners and crossings, no samples
ota-crossings: build/gds/bias.gds build/gds/ota.gds build/netlist/bias.spice build/netlist/ota.spice build/netlist/bias_branches.spice
	@for bench in ota_dc ota_step; do \
		signoff sim signoff/ota_crossings.toml $$bench --samples 0 || exit 1; \
	done

# Outside CI: the comparator's bench at the corners and crossings, no samples
comparator-crossings: build/gds/bias.gds build/gds/comparator.gds build/netlist/bias.spice build/netlist/comparator.spice
	@signoff sim signoff/comparator_crossings.toml comparator --samples 0

# Outside CI: estimator_dc at the corners and crossings, no samples
estimator-crossings: $(foreach cell,bias comparator estimator,build/gds/$(cell).gds build/netlist/$(cell).spice)
	@signoff sim signoff/estimator_crossings.toml estimator_dc --samples 0

# Outside CI: the bias with the kit's resistor model at the crossings
bias-crossings: build/gds/bias.gds build/netlist/bias.spice build/netlist/bias_replica.spice build/netlist/bias_branches.spice
	@start=$$(date +%s); signoff run signoff/bias_crossings.toml; status=$$?; \
		echo "wall time of signoff run signoff/bias_crossings.toml: $$(( $$(date +%s) - start )) s on $$(nproc) cores"; exit $$status

bias-temperature: build/gds/bias.gds build/netlist/bias.spice build/netlist/bias_replica.spice build/netlist/bias_branches.spice
	@start=$$(date +%s); signoff run signoff/bias_temperature.toml; status=$$?; \
		echo "wall time of signoff run signoff/bias_temperature.toml: $$(( $$(date +%s) - start )) s on $$(nproc) cores"; exit $$status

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
# mirror_4to3's output resistance, tg_1x's on-resistance and the ratio
# spread of the nfet mirrors from Pelgrom's law
hand-mirror: build/netlist/mirror_4to3.spice
	@$(MAKE) --no-print-directory hand-run DECK=mirror_rout CELL=mirror_4to3

hand-switch: build/netlist/tg_1x.spice
	@$(MAKE) --no-print-directory hand-run DECK=tg_ron CELL=tg_1x

hand-nmirror: build/netlist/nmirror_4to1.spice build/netlist/nmirror_2to1.spice
	@$(MAKE) --no-print-directory hand-run DECK=nmirror_match CELL="nmirror_4to1 nmirror_2to1"

# The bias's reference current at tt against the constant-gm formula
# R is read as resistor_dc reads its samples, on the bias's own resistor
# instance copied from the netlist into build/hand/bias_resistor.spice
hand-bias: build/netlist/bias.spice
	@mkdir -p build/hand
	@{ echo '* The resistor of bias, copied from build/netlist/bias.spice by make hand-bias'; \
		echo '.subckt bias_resistor a b sub'; \
		grep -E '^XR1 ' $< | sed -E 's/^XR1 [^ ]+ [^ ]+ [^ ]+ /XR1 a b sub /'; \
		echo '.ends'; } > build/hand/bias_resistor.spice
	@grep -q '^XR1 a b sub sky130_fd_pr__res_xhigh_po' build/hand/bias_resistor.spice || \
		{ echo 'hand-bias: no res_xhigh_po instance XR1 in $<'; exit 1; }
	@$(MAKE) --no-print-directory hand-run DECK=bias_iref CELL=bias

# The OTA's gain at 0 V from its operating point against gm Rout, and
# beside it the gain that ota_dc reads near 0 V, both at tt on the
# schematic netlists
hand-ota: build/netlist/bias.spice build/netlist/ota.spice
	@$(MAKE) --no-print-directory hand-run DECK=ota_gain CELL="bias ota"
	@{ head -n 1 benches/ota_dc.sp; echo '.include models.spice'; echo '.include bias.spice'; \
		echo '.include ota.spice'; echo '.param vdd=1.8'; tail -n +2 benches/ota_dc.sp; } > build/hand/ota_dc.sp
	@cd build/hand && ngspice -b ota_dc.sp > ota_dc.log 2>&1; status=$$?; \
		grep -E '^gain_centre_db = [-0-9]' ota_dc.log || { echo 'hand-ota: ota_dc printed no gain_centre_db'; exit 1; }; exit $$status

# The comparator's offset spread from Pelgrom's law, from the operating
# point of its schematic netlist at tt with the bias feeding its tail; the
# loads' size comes from the sizing file
hand-comparator: build/netlist/bias.spice build/netlist/comparator.spice
	@mkdir -p build/hand
	@echo 'source sizing/integrator.tcl; puts ".param load_w = $$comparator(rw) load_l = [expr {$$comparator(rl) * $$comparator(rs)}]"' \
		| tclsh > build/hand/comparator_load.spice
	@$(MAKE) --no-print-directory hand-run DECK=comparator_offset CELL="bias comparator"

# Estimator trip points at tt from the extracted network's capacitors and
# the comparator's offset, beside those that estimator_dc finds
hand-estimator: $(foreach cell,bias comparator estimator,build/gds/$(cell).gds build/netlist/$(cell).spice)
	@mkdir -p build/hand
	@signoff extract signoff/integrator.toml estimator
	@signoff sim signoff/integrator.toml comparator --corner tt --samples 0 > build/hand/comparator_tt.log
	@signoff sim signoff/integrator.toml estimator_dc --corner tt --samples 0 > build/hand/estimator_tt.log
	@offset=$$(sed -n 's/.*[ ,]offset_mv=\([-0-9.eE+]*\).*/\1/p' build/hand/comparator_tt.log); \
		area=$$(echo 'source sizing/integrator.tcl; puts [expr {$$comparator(win) * $$comparator(lin) * $$comparator(nfin)}]' | tclsh); \
		test -n "$$offset" || { echo 'hand-estimator: the comparator bench printed no offset_mv'; exit 1; }; \
		$(PYTHON) benches/hand/estimator_threshold.py build/extracted/estimator.spice $$area $$offset build/hand/estimator_tt.log

# The kit's spinit goes in as .spiceinit, as it asks and as signoff runs:
# without its hsa mode ngspice models a device of several fingers otherwise
hand-run:
	@mkdir -p build/hand
	@cp $(PDK_ROOT)/sky130A/libs.tech/ngspice/spinit build/hand/.spiceinit
	@echo '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt' > build/hand/models.spice
	@cp benches/hand/$(DECK).sp $(CELL:%=build/netlist/%.spice) build/hand/
	@cd build/hand && ngspice -b $(DECK).sp > $(DECK).log 2>&1; status=$$?; \
		grep -E '^[a-z0-9_]+ = ' $(DECK).log; \
		if grep -q -E '^[a-z0-9_]+ = $$' $(DECK).log; then echo "$(DECK): a figure has no value"; exit 1; fi; exit $$status

# res_100k from its schematic netlist at -40 C, 27 C and 125 C: the kit's
# model, whose behavioural body loses tc1 and tc2, against a copy of the
# body that keeps them. The copy takes the sample's width and summed
# length from the sizing file. Six figures must be printed.
resistor-temp: build/netlist/res_100k.spice
	@mkdir -p build/restemp
	@echo '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt' > build/restemp/models.spice
	@echo 'source sizing/library.tcl; puts ".param w = $$res(100k,w) l = [expr {$$res(100k,l) * $$res(100k,segments)}]"' \
		| tclsh > build/restemp/geometry.spice
	@cp benches/resistor_temp.sp benches/xhigh_po_tc.spice build/netlist/res_100k.spice build/restemp/
	@cd build/restemp && ngspice -b resistor_temp.sp > resistor_temp.log 2>&1; status=$$?; \
		grep -E '^[a-z_]+ = ' resistor_temp.log; \
		[ $$status -eq 0 ] && [ $$(grep -c -E '^[a-z_]+ = [-0-9.e+]+$$' resistor_temp.log) -eq 6 ] || \
		{ echo "resistor-temp: FAIL, ngspice exit $$status or figures missing (build/restemp/resistor_temp.log)"; exit 1; }

# Voltage across every device of the extracted boot_1x against 1.98 V,
# and its excess over the switch's own inverter and load drawn apart in
# the same deck (design review N5), in three cases: a hard start at ff,
# 1.98 V and -40 C, the hot crossing ff, 125 C, 1.62 V, and a power-up with
# vdd ramping from 0 V over 10 us at ff and -40 C. Each case's fields:
# process, resistor and capacitor corner, temperature, vdd, the supply at
# t = 0, its rise time and the run's length.
STRESS := build/stress
STRESS_CASES := cold hot ramp
stress_cold := ff low -40 1.98 1.98 1n 5u
stress_hot := ff low 125 1.62 1.62 1n 5u
stress_ramp := ff low -40 1.98 0 10u 15u

build/extracted/boot_1x.spice: build/gds/boot_1x.gds build/netlist/boot_1x.spice
	@signoff extract signoff/library.toml boot_1x

$(STRESS)/%/stress.raw: build/extracted/boot_1x.spice benches/switch_stress.sp checks/reference_inverter.py
	@mkdir -p $(@D)
	@cp build/extracted/boot_1x.spice $(@D)/cells.spice
	@cp benches/switch_stress.sp $(@D)/
	@cp $(PDK_ROOT)/sky130A/libs.tech/ngspice/spinit $(@D)/.spiceinit
	@$(PYTHON) checks/reference_inverter.py --netlist $(@D)/cells.spice --subckt boot_1x \
		--input CK --output ckb --write $(@D)/reference.spice
	@set -- $(stress_$*); \
	{ echo "* $*: $$1, $$3 C, $$4 V from $$5 V over $$6"; \
	  for p in MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1; do echo ".param $$p"; done; \
	  for f in continuous/parameters_fet_$$1 continuous/parameters_res_$$2 continuous/parameters_cap_$$2 \
	    continuous/models_global continuous/models_fet continuous/models_bjt continuous/models_diodes \
	    continuous/models_resistors continuous/models_capacitors corners/$$1 corners/$$1/specialized_cells \
	    rescap/res_$$2__cap_$$2 rescap/res_$$2__cap_$$2__lin; do \
	    echo ".include $(PDK_ROOT)/sky130A/libs.tech/combined/$$f.spice"; done; \
	  echo ".temp $$3"; echo ".param vdd=$$4 vstart=$$5 tramp=$$6 tstop=$$7"; } > $(@D)/corner.spice
	@echo "check-stress: ngspice on the extracted boot_1x, case $*"
	@cd $(@D) && start=$$(date +%s) && { ngspice -b switch_stress.sp > switch_stress.log 2>&1 || { tail -20 switch_stress.log; exit 1; }; } && \
		echo "wall time of check-stress case $*: $$(( $$(date +%s) - start )) s"
	@test -s $@

# A miss listed in signoff/pending (part:switch_boot:stress for the peak,
# part:switch_boot:stress_excess for the excess) is reported without
# failing; a listed row that no longer misses fails, so that it is removed.
check-stress: $(STRESS_CASES:%=$(STRESS)/%/stress.raw)
	@peak=0; excess=0; \
	for case in $(STRESS_CASES); do \
		dir=$(STRESS)/$$case; echo "check-stress: case $$case"; \
		$(PYTHON) checks/device_stress.py --netlist $$dir/cells.spice --netlist $$dir/reference.spice \
			--deck $$dir/switch_stress.sp --raw $$dir/stress.raw --reference X2 --limit 1.98 --excess-limit 0 \
			> $$dir/check.txt; status=$$?; \
		cat $$dir/check.txt; \
		[ $$status -le 1 ] || exit 1; \
		if grep -q 'FAIL, peak' $$dir/check.txt; then peak=1; fi; \
		if grep -q 'FAIL, excess' $$dir/check.txt; then excess=1; fi; \
	done; \
	for row in stress:$$peak stress_excess:$$excess; do \
		key=part:switch_boot:$${row%:*}; miss=$${row#*:}; \
		listed=$$(grep -c "^$$key " signoff/pending); \
		if [ $$miss = 1 ] && [ $$listed -gt 0 ]; then echo "check-stress: LISTED MISS, $$key in signoff/pending"; \
		elif [ $$miss = 1 ]; then echo "check-stress: FAIL, $$key"; exit 1; \
		elif [ $$listed -gt 0 ]; then echo "check-stress: $$key no longer misses; remove the row"; exit 1; \
		else echo "check-stress: $$key met"; fi; \
	done

# The stress check's reference and one device's peak at ff, against a plain
# inverter with a load lumped by hand and against ngspice's own reading
hand-stress: $(STRESS)/cold/stress.raw
	@cp benches/hand/stress_reference.sp $(STRESS)/cold/
	@cd $(STRESS)/cold && ngspice -b stress_reference.sp > stress_reference.log 2>&1; status=$$?; \
		grep -E '^[a-z0-9_]+ = ' stress_reference.log; exit $$status
