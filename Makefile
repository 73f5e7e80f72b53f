# Quadrature lane clock PLL

CONFIG = signoff/lanepll.toml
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

# One bench at one corner, while designing
tuning fbdiv ripple model settle loop: all
	$(SIM) $@ --corner $(CORNER) --out build/sim/$@-$(CORNER) -j 1

# Divider path over its ten mismatch samples at one corner
qdiv: all
	$(SIM) $@ --corner $(CORNER) --samples 10 --out build/sim/$@-$(CORNER) -j 1

# Logic bench, with no corner
logic: all
	$(SIM) logic --out build/sim/logic -j 1

# Loop bring-up with behavioural stand-ins, STAGE 0 to 4
bringup: all
	bash benches/dev/bringup.sh $(STAGE) build/bringup

# Unit tests, then the whole sign-off
# The sign-off starts its runs in the order of the locked rows, which puts the whole transistor loop (the longest run)
# behind the sixty divider runs. With three jobs a core it starts within the first quarter hour and shares the cores
# with the rest, and each of the three faults gets a third of the jobs, so its corners run side by side.
check: test
	signoff run $(CONFIG) -j $$(( 3 * $$(nproc) ))

clean:
	rm -rf build

.PHONY: all rtl-test test tuning fbdiv ripple qdiv model settle loop logic bringup check clean
