# cotter-guard

CONFIG  := signoff/cotter_guard.toml
CORNER  ?= typical
CORNERS := typical slow_cold fast_hot
BENCHES := calibrate function delay overshoot leakage supply hbm
COSIM   := build/cotter_cal_cosim.so
TABLES  := build/tables/.done

export PDK := ihp-sg13g2

.PHONY: all demo check test tables logic signoff clean $(BENCHES)

all: $(COSIM) $(TABLES)

# build the logic for d_cosim
$(COSIM): rtl/cotter_cal_cosim.v rtl/cotter_cal.sv
	mkdir -p build
	cd build && ngspice vlnggen ../rtl/cotter_cal_cosim.v ../rtl/cotter_cal.sv > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	test -f $@

logic: $(COSIM)

# sweep the sizing tables
$(TABLES): tools/device_tables.py
	python3 tools/device_tables.py --out build/tables
	touch $@

tables: $(TABLES)

test: $(COSIM)
	python3 tests/test_device_tables.py
	bash tests/test_cotter_cal.sh
	python3 tests/test_benches.py

demo: $(COSIM)
	signoff sim $(CONFIG) calibrate --corner typical --samples 0 --at vref=0.70 > build/demo.log 2>&1 \
		|| { cat build/demo.log; exit 1; }
	@grep -E '^calibrate typical' build/demo.log | tr ',:' '\n\n' \
		| grep -E '^ *(final_code|trip_point_v|trip_error_mv|cal_cycles)=' \
		| sed 's/^ */  /' | grep . || { echo "no calibration figures in build/demo.log"; exit 1; }

check: all test
	signoff run $(CONFIG)

# one bench at one corner: make delay CORNER=slow_cold
$(BENCHES): $(COSIM)
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
		*) echo "unknown corner '$(CORNER)': use one of $(CORNERS)"; exit 2;; esac
	signoff sim $(CONFIG) $@ --corner $(CORNER)

clean:
	rm -rf build
