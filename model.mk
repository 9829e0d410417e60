# krelog model bench targets, included from the top Makefile

.PHONY: model-test model-bench model-agreement

# unit tests of the model bench's measurements
model-test:
	python3 -m pytest -q tests/test_model_codes.py tests/test_model_params.py tests/test_model_decks.py

# wide-range sweep and agreement at the typical corner
model-bench: logic
	signoff sim benches/model/model.toml model --corner tt

model-agreement: logic
	signoff sim benches/model/model.toml agreement --corner tt
