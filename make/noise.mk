NOISE_RUN ?= $(PLOTS_RUN)/noise/ss

.PHONY: noise-test noise-plot
noise-test:
	python3 tests/test_noise.py

# phase noise by source from the noise bench's table at ss
noise-plot: $(PLOTS_PYTHON)
	$(PLOTS_PYTHON) tools/plots/phase_noise.py $(NOISE_RUN)/phase_noise.txt doc/plots/phase_noise.png
