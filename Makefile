# cotter-guard

CONFIG  := signoff/cotter_guard.toml
CORE    := signoff/cotter_core.toml
CORNER  ?= typical
VARIANT ?= base
CORNERS := typical slow_cold fast_hot
CROSSCFG := benches/crossings/cotter_guard_crossings.toml
SHEETCFG := benches/datasheet/cotter_guard_datasheet.toml
CROSSING := ss_cold_high_bcs,ss_cold_low_bcs,ss_hot_low_wcs,ff_hot_low_wcs,ff_hot_low_bcs,ff_cold_high_bcs
BENCHES := calibrate function delay overshoot leakage supply hbm pad_high held_high startup rating
COSIM   := build/cotter_cal_cosim.so
MODEL   := build/receiver.osdi
TABLES  := build/tables/.done

export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk

.PHONY: all demo check test tables logic gds plots flow signoff crossings cal_pad_above_vdd yield datasheet clean $(BENCHES)

all: $(COSIM) $(MODEL) $(TABLES)

# build the logic for d_cosim
$(COSIM): rtl/cotter_cal_cosim.v rtl/cotter_cal.sv
	mkdir -p build
	cd build && ngspice vlnggen ../rtl/cotter_cal_cosim.v ../rtl/cotter_cal.sv > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	test -f $@

logic: $(COSIM)

# compile the receiver model
$(MODEL): model/receiver.va
	mkdir -p build
	openvaf $< -o $@

# sweep the sizing tables
$(TABLES): tools/device_tables.py
	python3 tools/device_tables.py --out build/tables
	touch $@

tables: $(TABLES)

# draw the core cells
gds:
	python3 layout/core.py build/gds

# place and route the calibration logic
flow:
	bash flow/cotter_cal.sh

# picture of the drawn core for the README
plots: gds
	mkdir -p doc/plots
	klayout -zz -r tools/plot_core.py -rd folder=build/gds -rd out=doc/plots/core.png

test: $(COSIM) $(MODEL)
	python3 tests/test_device_tables.py
	bash tests/test_cotter_cal.sh
	python3 tests/test_logic_bench.py
	python3 tests/test_benches.py
	python3 tests/test_model_bench.py
	python3 tests/test_rating.py
	python3 tests/test_flow_figures.py
	python3 tests/test_calibration_yield.py

demo: $(COSIM) gds
	signoff sim $(CONFIG) calibrate --corner typical --samples 0 --at vref=0.70 > build/demo.log 2>&1 \
		|| { cat build/demo.log; exit 1; }
	@grep -E '^calibrate typical' build/demo.log | tr ',:' '\n\n' \
		| grep -E '^ *(final_code|trip_point_v|trip_error_mv|cal_cycles)=' \
		| sed 's/^ */  /' | grep . || { echo "no calibration figures in build/demo.log"; exit 1; }

# the three runs side by side, so the single-threaded DRC overlaps the simulations
check: all test gds
	@start=$$(date +%s); \
	signoff run $(CONFIG) > build/cotter_guard.log 2>&1 & guard=$$!; \
	signoff run $(CONFIG) -D variant=mixed_voltage > build/cotter_guard-mixed_voltage.log 2>&1 & variant=$$!; \
	signoff run $(CORE) > build/cotter_core.log 2>&1 & core=$$!; \
	wait $$core; core_status=$$?; core_time=$$(( $$(date +%s) - start )); \
	wait $$guard; guard_status=$$?; guard_time=$$(( $$(date +%s) - start )); \
	wait $$variant; variant_status=$$?; variant_time=$$(( $$(date +%s) - start )); \
	cat build/cotter_core.log; echo "cotter_core wall time: $$core_time s"; \
	cat build/cotter_guard.log; echo "cotter_guard wall time: $$guard_time s"; \
	cat build/cotter_guard-mixed_voltage.log; echo "cotter_guard-mixed_voltage wall time: $$variant_time s"; \
	test $$core_status = 0 && test $$guard_status = 0 && test $$variant_status = 0

# one bench at one corner: make delay CORNER=slow_cold VARIANT=mixed_voltage
$(BENCHES): $(COSIM) gds
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
		*) echo "unknown corner '$(CORNER)': use one of $(CORNERS)"; exit 2;; esac
	signoff sim $(CONFIG) $@ --corner $(CORNER) -D variant=$(VARIANT)

# calibrate with the pad held 1 V above VDD through 50 ohm (outside CI)
cal_pad_above_vdd: $(COSIM) gds
	mkdir -p build/crossings
	signoff sim $(CONFIG) calibrate --corner typical,slow_cold,fast_hot --at pad_above=1 --samples 0 \
		> build/crossings/pad_above.log 2>&1 || { cat build/crossings/pad_above.log; exit 1; }
	grep -E '^(row|calibrate)' build/crossings/pad_above.log

# block benches at the corners and crossings, the whole circuit at the crossings, then the ESD benches at both (outside CI)
crossings: $(COSIM) gds
	mkdir -p build/crossings
	signoff sim $(CROSSCFG) core_transfer core_delay --corner typical,slow_cold,fast_hot,$(CROSSING) \
		--at vref=0.65,0.75 > build/crossings/core.log 2>&1 || { cat build/crossings/core.log; exit 1; }
	signoff sim $(CROSSCFG) input_mux clamp_powerup core_supply --corner typical,slow_cold,fast_hot,$(CROSSING) \
		> build/crossings/blocks.log 2>&1 || { cat build/crossings/blocks.log; exit 1; }
	signoff sim $(CROSSCFG) calibrate delay --corner $(CROSSING) --at vref=0.65,0.75 --samples 0 \
		> build/crossings/whole.log 2>&1 || { cat build/crossings/whole.log; exit 1; }
	signoff sim $(CROSSCFG) overshoot leakage hbm secondary --corner typical,slow_cold,fast_hot,$(CROSSING) \
		> build/crossings/esd.log 2>&1 || { cat build/crossings/esd.log; exit 1; }
	grep -h -E '^(row|core_|input_mux|clamp_|calibrate|delay|overshoot|leakage|hbm|secondary)' build/crossings/core.log \
		build/crossings/blocks.log build/crossings/whole.log build/crossings/esd.log

# model parameters over mismatch, then 10,000 calibrations of the model at each corner (outside CI)
yield: $(MODEL) gds
	mkdir -p build/yield doc/records
	signoff sim $(SHEETCFG) model_parameters --corner typical,slow_cold,fast_hot --samples 0 \
		--out build/yield/nominal > build/yield/nominal.log 2>&1 || { cat build/yield/nominal.log; exit 1; }
	signoff sim $(SHEETCFG) model_parameters --corner typical --samples 48 \
		--out build/yield/mismatch > build/yield/mismatch.log 2>&1 || { cat build/yield/mismatch.log; exit 1; }
	python3 tools/calibration_yield.py --nominal build/yield/nominal --mismatch build/yield/mismatch \
		--samples 10000 --seed 1 --out build/yield/runs --record doc/records/calibration_yield.json

# runs behind the datasheet's curves, then its plots; needs make yield first (outside CI)
datasheet: $(COSIM) $(MODEL) gds
	mkdir -p build/datasheet
	test -f doc/records/calibration_yield.json && test -d build/yield/mismatch \
		|| { echo "datasheet: run make yield first"; exit 1; }
	signoff sim $(SHEETCFG) calibrate --corner typical --at waveforms=1 --samples 0 \
		--out build/datasheet/calibrate > build/datasheet/calibrate.log 2>&1 || { cat build/datasheet/calibrate.log; exit 1; }
	signoff sim $(SHEETCFG) hbm noise model --corner typical,slow_cold,fast_hot --samples 0 \
		--out build/datasheet/runs > build/datasheet/runs.log 2>&1 || { cat build/datasheet/runs.log; exit 1; }
	signoff sim $(SHEETCFG) overshoot --corner typical,slow_cold,fast_hot --at ref_decap=1e-18,1e-12,1e-11,1e-10 --samples 0 \
		--out build/datasheet/decoupling > build/datasheet/decoupling.log 2>&1 || { cat build/datasheet/decoupling.log; exit 1; }
	signoff sim $(SHEETCFG) delay --corner typical,slow_cold --at overdrive=0.005,0.01,0.02,0.05 \
		--at vref=0.65,0.70,0.75 --samples 0 \
		--out build/datasheet/delay > build/datasheet/delay.log 2>&1 || { cat build/datasheet/delay.log; exit 1; }
	python3 tools/datasheet_plots.py --runs build/datasheet/runs --calibrate build/datasheet/calibrate \
		--decoupling build/datasheet/decoupling --delay build/datasheet/delay --mismatch build/yield/mismatch \
		--record doc/records/calibration_yield.json --out doc/plots
	grep -h -E '^(calibrate|overshoot|hbm|noise|model|delay) ' build/datasheet/*.log

clean:
	rm -rf build
