# Place and route targets

.PHONY: flow

# Run the stock flow on the SAR logic and print its figures
flow:
	bash flow/run.sh
	python3 scripts/flow_figures.py
