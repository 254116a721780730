# cotter-guard

CONFIG  := signoff/cotter_guard.toml
CORE    := signoff/cotter_core.toml
CORNER  ?= typical
CORNERS := typical slow_cold fast_hot
CROSSCFG := benches/crossings/cotter_guard_crossings.toml
CROSSING := ss_cold_high_bcs,ss_cold_low_bcs,ss_hot_low_wcs,ff_hot_low_wcs,ff_hot_low_bcs,ff_cold_high_bcs
BENCHES := calibrate function delay overshoot leakage supply
COSIM   := build/cotter_cal_cosim.so
TABLES  := build/tables/.done

export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
MODELS  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models

.PHONY: all demo check test tables logic gds signoff crossings hbm clean $(BENCHES)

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

# draw the core cells
gds:
	python3 layout/core.py build/gds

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

check: all test gds
	signoff run $(CONFIG)
	signoff run $(CORE)

# one bench at one corner: make delay CORNER=slow_cold
$(BENCHES): $(COSIM)
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
		*) echo "unknown corner '$(CORNER)': use one of $(CORNERS)"; exit 2;; esac
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# An HBM zap finds the part unpowered, so benches/hbm.sp sets no supply and signoff sim does not run
# it (see signoff/pending). It runs here in plain ngspice at one corner: make hbm CORNER=fast_hot
hbm:
	@case "$(CORNER)" in typical) set -- tt typ 27;; slow_cold) set -- ss wcs -40;; \
		fast_hot) set -- ff bcs 85;; \
		*) echo "unknown corner '$(CORNER)': use one of $(CORNERS)"; exit 2;; esac; \
	dir=build/hbm/$(CORNER); mkdir -p $$dir; \
	{ echo "* hbm at $(CORNER): $$1, $$3 C, passives $$2"; \
	  echo ".lib $(MODELS)/cornerMOSlv.lib mos_$$1"; echo ".lib $(MODELS)/cornerMOShv.lib mos_$$1"; \
	  echo ".lib $(MODELS)/cornerRES.lib res_$$2"; echo ".lib $(MODELS)/cornerCAP.lib cap_$$2"; \
	  echo ".lib $(MODELS)/cornerHBT.lib hbt_$$2"; echo ".lib $(MODELS)/cornerDIO.lib dio_$$1"; \
	  echo ".option method=gear reltol=1e-4"; echo ".temp $$3"; \
	  for cell in esd_primary esd_secondary rail_clamp bias input_mux comparator trim_dac cotter_guard; do \
		echo ".include $(CURDIR)/cells/$$cell.spice"; done; \
	  echo ".include $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"; \
	  sed '1d; /^\.include/d' benches/hbm.sp; } > $$dir/run.sp; \
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $$dir/; \
	( cd $$dir && PDK_ROOT=$(PDK_ROOT) ngspice -b run.sp > run.log 2>&1 ) || { cat $$dir/run.log; exit 1; }; \
	for name in ns_gate_v nd_gate_v nd_rail_v ns_peak_a nd_peak_a ns_pad_v nd_pad_v; do \
		grep -E "^$$name = " $$dir/run.log || { echo "hbm: no $$name in $$dir/run.log"; exit 1; }; done

# block benches at the corners and crossings, then the whole circuit at the crossings (outside CI)
crossings: $(COSIM)
	mkdir -p build/crossings
	signoff sim $(CROSSCFG) core_trip core_delay --corner typical,slow_cold,fast_hot,$(CROSSING) \
		--at vref=0.65,0.75 > build/crossings/core.log 2>&1 || { cat build/crossings/core.log; exit 1; }
	signoff sim $(CROSSCFG) input_mux clamp_powerup core_supply --corner typical,slow_cold,fast_hot,$(CROSSING) \
		> build/crossings/blocks.log 2>&1 || { cat build/crossings/blocks.log; exit 1; }
	signoff sim $(CROSSCFG) calibrate delay --corner $(CROSSING) --at vref=0.65,0.75 --samples 0 \
		> build/crossings/whole.log 2>&1 || { cat build/crossings/whole.log; exit 1; }
	grep -h -E '^(row|core_|input_mux|clamp_|calibrate|delay)' build/crossings/*.log

clean:
	rm -rf build
