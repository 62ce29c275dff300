SIGNOFF ?= signoff
CONFIG := signoff/slice.toml
PYTHON ?= python3

.PHONY: lane test unit rtl-loop signoff pending budget corners-lane corners-crossed sweep-opposite-spreads

lane:
	$(SIGNOFF) sim $(CONFIG) lane --corner tt

test: unit signoff pending

# the closed-loop RTL tests take about 15 CPU minutes, so they run outside CI and are recorded in runs/rtl_loop.txt
unit:
	$(PYTHON) -m pytest -q tests channel --ignore=tests/test_rtl_loop.py

rtl-loop:
	mkdir -p runs
	$(PYTHON) -m pytest -q tests/test_rtl_loop.py 2>&1 | tee runs/rtl_loop.txt

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

budget:
	$(PYTHON) -m model.link_budget

# the lane at every locked corner, outside CI; logs go to runs/
corners-lane:
	for corner in tt ss ff; do \
	  $(SIGNOFF) sim $(CONFIG) lane --corner $$corner > runs/lane_$$corner.log 2>&1 || true; \
	done

# each block's shortest bench once at the crossings that the ranges allow, outside CI; logs go to runs/crossed/
# signoff sim refuses a parameter that a deck's own text never uses, and the serializer, receiver and driver decks
# take cap_spread only through their cells, so those three run the passive crossings with res_spread alone.
# The clock_receiver and deskew benches carry the clock path, whose wire loads double at the layout step, so they
# run at both.
CROSSED_BENCHES ?= serializer driver receiver clock_receiver deskew
CROSSED_JOBS ?= 4
CAP_SILENT_DECKS := serializer receiver driver
WIRE_BENCHES := clock_receiver deskew
CROSSINGS := slow_cold:ss:temp=0 fast_hot_low:ff:vdd=0.665,temp=105 \
	slow_low_passives:ss:res_spread=0.85,cap_spread=0.85 fast_high_passives:ff:res_spread=1.15,cap_spread=1.15

corners-crossed:
	mkdir -p runs/crossed
	for crossing in $(CROSSINGS); do \
	  name=$${crossing%%:*}; rest=$${crossing#*:}; corner=$${rest%%:*}; settings=$${rest#*:}; \
	  for bench in $(CROSSED_BENCHES); do \
	    case " $(CAP_SILENT_DECKS) " in *" $$bench "*) used=$$(echo $$settings | sed 's/,*cap_spread=[^,]*//');; *) used=$$settings;; esac; \
	    case " $(WIRE_BENCHES) " in *" $$bench "*) wires="1 2";; *) wires=none;; esac; \
	    for wire in $$wires; do \
	      if [ $$wire = none ]; then run=$${bench}_$$name; all=$$used; else run=$${bench}_$${name}_wire$$wire; all=$$used,wire=$$wire; fi; \
	      echo "$$bench $$corner $$run $$(echo $$all | tr ',' ' ' | sed 's/[^ ]*/--at &/g')"; \
	    done; \
	  done; \
	done | xargs -P $(CROSSED_JOBS) -L 1 sh -c 'bench=$$0 corner=$$1 run=$$2; shift 2; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner "$$@" --out build/crossed/$$run > runs/crossed/$$run.log 2>&1 \
	    || echo "$$run failed" >> runs/crossed/failed.txt'

# the lane with the sending die's resistors 15% high and the receiving die's 15% low, and the reverse, at ss and ff
# (reviews R10 and R18), outside CI; two lanes at a time, each in build/spreads/, record in runs/opposite_spreads.txt
SPREAD_POINTS := ss:1.15:0.85 ss:0.85:1.15 ff:1.15:0.85 ff:0.85:1.15
SPREAD_JOBS ?= 2

sweep-opposite-spreads:
	mkdir -p build/spreads runs
	for point in $(SPREAD_POINTS); do echo $$point | tr ':' ' '; done | xargs -P $(SPREAD_JOBS) -L 1 sh -c \
	  'corner=$$0 sending=$$1 receiving=$$2; run=$${corner}_tx$${sending}_rx$${receiving}; \
	  $(SIGNOFF) sim $(CONFIG) lane -j 1 --corner $$corner --at wire=1 --at res_spread=$$sending \
	    --at rx_res_spread=$$receiving --out build/spreads/$$run > build/spreads/$$run.log 2>&1 || true'
	$(PYTHON) benches/opposite_spreads.py build/spreads runs/opposite_spreads.txt $(SPREAD_POINTS)

# the short-mode channel bench at each peaking code of the equaliser, outside CI; each run in build/ctle_codes/,
# at most CTLE_CODE_JOBS at once, record in runs/ctle_codes.txt
CTLE_CODE_CORNERS ?= ss tt ff
CTLE_CODE_JOBS ?= 3

.PHONY: sweep-ctle-codes
sweep-ctle-codes:
	rm -rf build/ctle_codes
	mkdir -p build/ctle_codes runs
	for corner in $(CTLE_CODE_CORNERS); do for code in 0 1 2 3; do echo $$corner $$code; done; done \
	  | xargs -P $(CTLE_CODE_JOBS) -L 1 sh -c 'corner=$$0 code=$$1; run=build/ctle_codes/$${corner}_code$$code; \
	    CTLE_CODE=$$code /usr/bin/time -f "%U %S" -o $$run.time $(SIGNOFF) sim $(CONFIG) channel -j 1 \
	      --corner $$corner --at wire=1 --out $$run > $$run.log 2>&1 || true'
	$(PYTHON) benches/channel.py record build/ctle_codes runs/ctle_codes.txt $$(git rev-parse --short HEAD) \
	  $(CTLE_CODE_CORNERS)

include channel/Makefile.inc
include model/Makefile.inc
include doc/Makefile.inc
include flow/Makefile.inc
