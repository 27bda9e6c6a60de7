MODEL_CORNER ?= tt
MODEL_DIR := build/signoff/angdor.sim.model/spec/model/$(MODEL_CORNER)
MODEL_RECORDS := build/model

.PHONY: model model-amam model-acpr

# the command bench fits the model at one corner and leaves model.vvp in its run folder
model: all
	$(SIGNOFF) sim $(CONFIG) model --corner $(MODEL_CORNER)

$(MODEL_DIR)/model.vvp:
	$(MAKE) model

model-amam: $(MODEL_DIR)/model.vvp
	@mkdir -p $(MODEL_RECORDS)
	echo 'for {set p -380} {$$p <= 200} {incr p} {puts [format %.1f [expr {$$p / 10.0}]]}' | tclsh > $(MODEL_RECORDS)/amam_levels.txt
	vpa=$$(awk '/^.param vpa=/{sub(".param vpa=","");print}' $(MODEL_DIR)/header.spice); \
	  test -n "$$vpa" || { echo "no vpa in $(MODEL_DIR)/header.spice"; exit 1; }; \
	  vvp -N $(MODEL_DIR)/model.vvp +vpa=$$vpa +levels=$(MODEL_RECORDS)/amam_levels.txt +table=$(MODEL_RECORDS)/amam_$(MODEL_CORNER).txt
	tclsh meas/model_records.tcl amam $(MODEL_RECORDS)/amam_$(MODEL_CORNER).txt | tee $(MODEL_RECORDS)/amam_$(MODEL_CORNER)_figures.txt

# 20000 symbols at the bench's seed, average output 5.8 dB below the model's psat
model-acpr: $(MODEL_DIR)/model.vvp
	@mkdir -p $(MODEL_RECORDS)
	vpa=$$(awk '/^.param vpa=/{sub(".param vpa=","");print}' $(MODEL_DIR)/header.spice); \
	  target=$$(awk '/^psat_dbm = /{print $$3 - 5.8}' $(MODEL_DIR)/command.log); \
	  test -n "$$vpa" -a -n "$$target" || { echo "no vpa or psat_dbm in $(MODEL_DIR)"; exit 1; }; \
	  vvp -N $(MODEL_DIR)/model.vvp +vpa=$$vpa +qam=$(MODEL_RECORDS)/qam_$(MODEL_CORNER).txt +target_dbm=$$target \
	  +papr_db=5.8 +symbols=20000 +seed=20240611 +envelope=$(MODEL_RECORDS)/qam_envelope_$(MODEL_CORNER).txt
	cat $(MODEL_RECORDS)/qam_$(MODEL_CORNER).txt
	tclsh meas/model_records.tcl acpr $(MODEL_RECORDS)/qam_envelope_$(MODEL_CORNER).txt | tee $(MODEL_RECORDS)/acpr_$(MODEL_CORNER).txt
