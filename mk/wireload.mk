# the wire-load study: every transistor bench at the corners of its rows with wl = 2, recorded under
# runs/wireload/ (WIRELOAD_JOBS benches at a time, WIRELOAD_ONLY an extended regular expression on
# the "bench corner" lines of bench/wireload/run.sh)
.PHONY: wireload
wireload: tools
	bench/wireload/run.sh
