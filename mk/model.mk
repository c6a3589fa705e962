# Real-number model records

MODEL_PARAMETERS ?= tests/cases/model_ideal.json

.PHONY: model-records model-trim-repeats

# Long histogram and spectrum on the model, too long for CI
model-records:
	$(PYTHON) model/records.py --parameters $(MODEL_PARAMETERS) --output build/model

# Repeats of the tester procedure's settings on the noisy model, from recorded parameters
MODEL_RECORD_DIR := model/records
REPEAT_CORNERS ?= tt ss_cold ss_hot ff_hot

model-trim-repeats:
	$(PYTHON) model/trim_repeats.py --typical $(MODEL_RECORD_DIR)/parameters_tt.json \
	  $(foreach corner,$(REPEAT_CORNERS),--corner $(MODEL_RECORD_DIR)/parameters_$(corner).json)
