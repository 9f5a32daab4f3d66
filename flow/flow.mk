# Logic through the kit's stock OpenROAD flow, and the tests of its figures

.PHONY: flow flow-test

flow:
	bash flow/run.sh

flow-test:
	python3 -m unittest discover -s flow/tests -t . -v
