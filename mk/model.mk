# Real-number model records

MODEL_PARAMETERS ?= tests/cases/model_ideal.json

.PHONY: model-records

# Long histogram and spectrum on the model, too long for CI
model-records:
	$(PYTHON) model/records.py --parameters $(MODEL_PARAMETERS) --output build/model
