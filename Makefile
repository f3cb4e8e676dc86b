CORNER ?= tt
BLOCK ?= osc
CONFIG := signoff/golvane.toml
CROSSING_CORNERS := ss_cold ff_hot_low ss_low_passives ff_high_passives

# block to bench; a bench name stands for itself
bench_of_bias := bias
bench_of_refbuf := refbuf
bench_of_pfd := pfd
bench_of_pump := pumpdc
bench_of_pumpamp := pumpdc
bench_of_filter := pumpdc
bench_of_pumpdc := pumpdc
bench_of_pumpstep := pumpstep
bench_of_pumptrain := pumptrain
bench_of_spur := pump
bench_of_coil := osc
bench_of_osc := osc
bench_of_tankbuf := osc
bench_of_vmon := vmon
bench_of_counters := divider
bench_of_divider := divider
bench_of_fcount := fcount
bench_of_outgate := outgate
bench_of_gate := gate
bench_of_loop := loop

# the prescaler alone is judged in its own configuration
bench_of_prescaler := prescaler
config_of_prescaler := signoff/prescaler.toml

# shortest bench of each block at the crossings
crossing_benches := $(addprefix crossings/golvane.toml:,bias refbuf pfd pumpdc pumpstep pumptrain vmon osc divider fcount outgate gate) \
	crossings/prescaler.toml:prescaler

.PHONY: all tools test bench loop signoff crossings results plots clean

all: tools

tools:
	$(MAKE) -C tools/measure
	$(MAKE) -C tools/netcheck

test: tools
	$(MAKE) -C tools/measure test
	$(MAKE) -C tools/netcheck test
	tests/loop_script_test.sh
	tests/spur_script_test.sh
	tests/osc_step_test.sh
	tests/results_test.sh
	tests/bench_cpu_test.sh
	tests/pumptrain_measure_test.sh
	tests/gate_script_test.sh

bench: tools
	@test -n "$(bench_of_$(BLOCK))" || { echo "no bench for block $(BLOCK)"; exit 1; }
	signoff sim $(or $(config_of_$(BLOCK)),$(CONFIG)) $(bench_of_$(BLOCK)) --corner $(CORNER) \
		--out build/signoff/bench-$(BLOCK)-$(CORNER)

# the whole transistor loop at the corner, both ratios; sign-off runs the two-run form at ss and ff
loop: tools
	LOOP_FORM=whole signoff sim $(CONFIG) loop --corner $(CORNER) --out build/signoff/loop-$(CORNER)

signoff: tools
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

# run once outside CI; the table is written from the runs' own output
crossings: tools
	tools/crossings.sh "$(CROSSING_CORNERS)" doc/crossings.md $(crossing_benches)

# splices the results table of the last sign-off run in SIGNOFF_BUILD into README.md
SIGNOFF_BUILD ?= build/signoff
results:
	tools/results.sh signoff/golvane.toml:$(SIGNOFF_BUILD)/golvane/spec/values.csv \
		signoff/prescaler.toml:$(SIGNOFF_BUILD)/prescaler/spec/values.csv > build/results.md
	awk -v table=build/results.md '/^<!-- results table/ { print; while ((getline line < table) > 0) print line; skip = 1; next } \
		/^<!-- end of results table/ { skip = 0 } !skip' README.md > build/README.md
	grep -q '^<!-- end of results table' build/README.md
	mv build/README.md README.md

plots:
	doc/plots/plot.sh

clean:
	rm -rf build
