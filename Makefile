# Quadrature lane clock PLL

CONFIG = signoff/lanepll.toml
# Every other configuration in signoff/, such as the drawn divider's and the crossings', but not the included limits
OTHERS = $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
PYTHON_EXE ?= python3
CORNER ?= typical
SIM = signoff sim $(CONFIG)
RTL = $(wildcard rtl/*.sv)

all:
	$(MAKE) -C model

# Reset test of the controller in Icarus
build/rtl/reset_test: $(RTL) rtl/tests/reset_test.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL) rtl/tests/reset_test.sv

rtl-test: build/rtl/reset_test
	vvp -n build/rtl/reset_test

# Unit tests of the model and the measurement code, and the reset test
test: all rtl-test
	$(MAKE) -C model test

# Divider layout, built from its script
layout: build/gds/qdiv.gds

build/gds/qdiv.gds: layout/qdiv.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/qdiv.py $@

# One bench at one corner, while designing, with AT="vdd=1.71 temp=-40" for a crossing
AT ?=
empty :=
space := $(empty) $(empty)
AT_FLAGS = $(foreach setting,$(AT),--at $(setting))
AT_SUFFIX = $(if $(strip $(AT)),-$(subst =,,$(subst $(space),-,$(strip $(AT)))))
tuning temperature sensitivity fbdiv ripple pump refstop monitor monitor_path model drift settle loop: all layout
	$(SIM) $@ --corner $(CORNER) $(AT_FLAGS) --out build/sim/$@-$(CORNER)$(AT_SUFFIX) -j 1

# Divider path over its ten mismatch samples at one corner
qdiv: all layout
	$(SIM) $@ --corner $(CORNER) --samples 10 --out build/sim/$@-$(CORNER) -j 1

# Monitor read at the sf and fs crossings, which the sign-off's corners cannot hold
FCLK ?= 400e6
monitor-crossings: all
	bash benches/crossing.sh sf-cold sf high high 1.71 -40 monitor $(FCLK)
	bash benches/crossing.sh sf-hot sf low low 1.71 125 monitor $(FCLK)
	bash benches/crossing.sh fs-cold fs high high 1.71 -40 monitor $(FCLK)
	bash benches/crossing.sh fs-hot fs low low 1.71 125 monitor $(FCLK)

# Clock path start-up from a supply ramp with the controller's sequence, at typical, outside the sign-off
startup: all
	bash benches/startup.sh build/startup/typical

# Shortest bench of every block once at every crossing, at most two ngspice runs at once, in build/crossing
# CROSSINGS="sf-cold fs-hot" and BENCHES="pump fbdiv" pick some of them, and SLOTS=1 runs one at a time.
CROSSINGS ?=
BENCHES ?=
SLOTS ?= 2
crossings: all layout
	CROSSINGS="$(CROSSINGS)" BENCHES="$(BENCHES)" SLOTS="$(SLOTS)" bash benches/crossings.sh

# Logic bench, with no corner
logic: all
	$(SIM) logic --out build/sim/logic -j 1

# Loop bring-up with behavioural stand-ins, STAGE 0 to 4
bringup: all
	bash benches/dev/bringup.sh $(STAGE) build/bringup

# Unit tests, then the whole sign-off
# The sign-off gives each fault an equal share of its cores, so one core more than the machine has lets the three
# corners of each fault run side by side. More jobs than that slow every run: at three a core each took 45% more CPU.
# The other configurations run side by side with the loop's, two jobs each, and their reports follow.
check: test layout
	status=0; pids=""; \
	for config in $(OTHERS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config -j 2 > build/$$name-check.log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run $(CONFIG) -j $$(( $$(nproc) + 1 )) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(OTHERS); do cat build/$$(basename $$config .toml)-check.log; done; \
	exit $$status

clean:
	rm -rf build

.PHONY: all rtl-test test layout tuning temperature sensitivity fbdiv ripple pump refstop qdiv model drift settle loop monitor monitor_path monitor-crossings crossings startup logic bringup check clean
