# datasheet plots and settings table from the last whole sign-off run
datasheet-plots: scripts/plot_datasheet.py
	python3 scripts/plot_datasheet.py build/signoff/becat/spec

.PHONY: datasheet-plots
