# Quadrature lane clock PLL

CONFIG = signoff/lanepll.toml
CORNER ?= typical
SIM = signoff sim $(CONFIG)

all:
	$(MAKE) -C model

# Unit tests of the measurement code
test: all
	$(MAKE) -C model test

# One bench at one corner, while designing
tuning fbdiv loop: all
	$(SIM) $@ --corner $(CORNER) --out build/sim/$@-$(CORNER) -j 1

# Loop bring-up with behavioural stand-ins, STAGE 0 to 4
bringup: all
	bash benches/dev/bringup.sh $(STAGE) build/bringup

# Unit tests, then the whole sign-off
check: test
	signoff run $(CONFIG)

clean:
	rm -rf build

.PHONY: all test tuning fbdiv loop bringup check clean
