finish:
	@echo "[INFO DRT-0198] Complete detail routing."

run:
	@echo "slack setup slow 14.9891"
