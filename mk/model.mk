# Real-number model: records too long for CI, from the parameters of a model bench run
# make -j2 runs the crossings two at a time.

.PHONY: model-thd model-spectrum model-crossings

MODEL_SOURCES := model/agreement.py model/stages.sp model/filter_ac.sp model/wavefilter.sv model/measure_tb.sv
MODEL_TT := build/signoff/model_records/spec/model/tt/command.log
CROSSINGS := ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot ff_bcs_hot_low
CROSSING_LOGS := $(CROSSINGS:%=build/model/crossings/%.log)

$(MODEL_TT): $(MODEL_SOURCES) | all
	signoff sim signoff/wavefilter.toml model --corner tt --out build/signoff/model_records
	@test -s $@ || { echo "the model bench left no log in $@"; exit 1; }

model-thd: $(MODEL_TT)
	$(PYTHON) model/records.py thd $(MODEL_TT) --build build/model/thd

model-spectrum: $(MODEL_TT)
	$(PYTHON) model/records.py spectrum $(MODEL_TT) --build build/model/spectrum

# A crossing that fails still gets its copy of the log, and the table marks it failed.
build/model/crossings/%.log: $(MODEL_SOURCES) benches/crossings.toml | all
	@mkdir -p $(dir $@)
	signoff sim benches/crossings.toml model --corner $* --out build/signoff/model_$* || true
	cat build/signoff/model_$*/spec/model/$*/command.log >$@ 2>/dev/null || : >$@

model-crossings: $(CROSSING_LOGS)
	$(PYTHON) model/records.py crossings $(foreach corner,$(CROSSINGS),$(corner)=build/model/crossings/$(corner).log)
