# Results table of a CI run, and the tests of its generator

.PHONY: results results-test

# make results COMMIT=<hash of the commit that the CI run built>, after that run's sign-off
results:
	python3 doc/results.py --commit "$(COMMIT)" --into README.md --into doc/datasheet.rst

results-test:
	python3 -m unittest discover -s doc/tests -v
