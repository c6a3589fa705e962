# Real-number model records

MODEL_RECORD_DIR := model/records
MODEL_PARAMETERS ?= $(MODEL_RECORD_DIR)/parameters_tt.json
MODEL_SUMMARY ?= $(MODEL_RECORD_DIR)/long_records_tt.txt
MODEL_SEED ?= 1

.PHONY: model-records model-trim-repeats

# Long histogram and spectrum on the model with the procedure's codes, too long for CI
model-records:
	$(PYTHON) model/records.py --parameters $(MODEL_PARAMETERS) --seed $(MODEL_SEED) \
	  --output build/model --summary $(MODEL_SUMMARY)

# Repeats of the tester procedure's settings on the noisy model, from recorded parameters
REPEAT_CORNERS ?= tt ss_cold ss_hot ff_hot

model-trim-repeats:
	$(PYTHON) model/trim_repeats.py --typical $(MODEL_RECORD_DIR)/parameters_tt.json \
	  $(foreach corner,$(REPEAT_CORNERS),--corner $(MODEL_RECORD_DIR)/parameters_$(corner).json)
