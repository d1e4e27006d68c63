CROSSED := records/crossed.toml
CROSSED_JOBS := build/signoff/crossed.jobs
CROSSED_START := build/signoff/crossed.start

.PHONY: crossed

# outside CI: each block's shortest bench once at each crossing of $(CROSSED), four runs at a time,
# each in a folder of its own; a run that fails is shown as such in doc/crossed_corners.rst
crossed: setup netlists ctrl
	@mkdir -p build/signoff
	git rev-parse --short HEAD > $(CROSSED_START)
	python3 -m dabris.crossed --config $(CROSSED) --jobs > $(CROSSED_JOBS)
	xargs -P 4 -n 3 sh -c 'rm -rf "$$3" "$$3.log"; \
	  signoff sim $(CROSSED) "$$1" --corner "$$2" --samples 0 -j 1 --out "$$3" > "$$3.log" 2>&1; \
	  echo "crossed: $$1 at $$2, exit $$?"' sh < $(CROSSED_JOBS)
	python3 -m dabris.crossed --config $(CROSSED) --start "$$(cat $(CROSSED_START))"

BLOCKER := records/blocker.toml
BLOCKER_CORNERS := tt ss_cold

.PHONY: blocker-table

# outside CI: the blocker path stage by stage at tt and ss_cold, from the blocker_nodes bench
blocker-table: setup netlists ctrl
	@mkdir -p build/signoff
	for corner in $(BLOCKER_CORNERS); do \
	  rm -rf build/signoff/blocker.$$corner; \
	  signoff sim $(BLOCKER) blocker_nodes --corner $$corner --samples 0 -j 1 --out build/signoff/blocker.$$corner & \
	done; wait
	python3 -m dabris.blocker_table doc/blocker_table.rst "Blocker path, commit $$(git rev-parse --short HEAD)" \
	  $(foreach corner,$(BLOCKER_CORNERS),$(corner)=build/signoff/blocker.$(corner)/spec/blocker_nodes/$(corner))

.PHONY: schematic-figures

# outside CI: gain and compression on the preselect's schematic at every corner, beside the
# extracted core's figures that `make check` gives
schematic-figures: setup netlists ctrl layout
	@mkdir -p build/signoff
	for bench in rx_twotone rx_blocker; do \
	  rm -rf build/signoff/schematic.$$bench; \
	  signoff sim $(CONFIG) $$bench --schematic --samples 0 -j 3 --out build/signoff/schematic.$$bench \
	    > build/signoff/schematic.$$bench.log 2>&1 & \
	done; wait
	cat build/signoff/schematic.rx_twotone/spec/values.csv build/signoff/schematic.rx_blocker/spec/values.csv
