CORNER ?= tt
BLOCK ?= osc
CONFIG := signoff/golvane.toml

# block to bench
bench_of_bias := bias
bench_of_refbuf := refbuf
bench_of_pfd := pfd
bench_of_pump := pump
bench_of_pumpamp := pump
bench_of_filter := pump
bench_of_coil := osc
bench_of_osc := osc
bench_of_tankbuf := osc
bench_of_prescaler := divider
bench_of_counters := divider
bench_of_divider := divider
bench_of_fcount := fcount
bench_of_outgate := gate
bench_of_gate := gate
bench_of_loop := loop

.PHONY: all tools test bench loop signoff plots clean

all: tools

tools:
	$(MAKE) -C tools/measure
	$(MAKE) -C tools/netcheck

test: tools
	$(MAKE) -C tools/measure test
	$(MAKE) -C tools/netcheck test
	tests/loop_script_test.sh

bench: tools
	@test -n "$(bench_of_$(BLOCK))" || { echo "no bench for block $(BLOCK)"; exit 1; }
	signoff sim $(CONFIG) $(bench_of_$(BLOCK)) --corner $(CORNER)

loop: tools
	signoff sim $(CONFIG) loop --corner $(CORNER)

signoff: tools
	signoff run $(CONFIG)

plots:
	doc/plots/plot.sh

clean:
	rm -rf build
