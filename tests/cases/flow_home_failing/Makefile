finish:
	@echo "[ERROR GPL-0302] Use a higher -density or re-floorplan with a larger core area."
	@exit 2
