# CPU figures of a bench from bash's times builtin. Sourced by a bench script with SIGNOFF_DIR set.
# bench_cpu must be called in the bench's own shell: in a pipeline or in $(...) times would report
# a subshell and its children only.

: "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
mkdir -p "$SIGNOFF_DIR"
cpu_folder=$(cd "$SIGNOFF_DIR" && pwd)

# Every calibration adds a line "cal_cpu_s = N" to this log, so that the bench can give the
# calibrations' share of its CPU. A script run by a bench (lane.sh under lane20) keeps its
# caller's log.
if [ -z "${CAL_CPU_LOG:-}" ]; then
  export CAL_CPU_LOG=$cpu_folder/cal_cpu.txt
  : > "$CAL_CPU_LOG"
fi

# FILE: user plus system seconds of the shell and its children, from both lines of times
cpu_seconds() {
  awk '
    function seconds(word, part) {
      if (word !~ /^[0-9]+m[0-9]+(\.[0-9]+)?s$/) bad = 1
      split(word, part, /[ms]/)
      return 60 * part[1] + part[2]
    }
    NF == 2 { total += seconds($1) + seconds($2); lines++; next }
    { bad = 1 }
    END {
      if (bad || lines != 2) { print "cpu: " FILENAME " is not the output of times" > "/dev/stderr"; exit 1 }
      printf "%.1f\n", total
    }' "$1"
}

# bench_cpu_s, and cal_cpu_s and cal_runs from the calibration log; sets bench_cpu_s
bench_cpu() {
  local calibration
  times > "$cpu_folder/times.txt"
  bench_cpu_s=$(cpu_seconds "$cpu_folder/times.txt")
  calibration=$(awk '
    $1 == "cal_cpu_s" && $2 == "=" && NF == 3 && $3 ~ /^[0-9]+(\.[0-9]+)?$/ { total += $3; runs++; next }
    { bad = 1 }
    END { if (bad) exit 1; printf "%.1f %d\n", total, runs }' "$CAL_CPU_LOG") ||
    { echo "cpu: $CAL_CPU_LOG holds a line other than cal_cpu_s = N" >&2; exit 1; }
  echo "bench_cpu_s = $bench_cpu_s"
  echo "cal_cpu_s = ${calibration% *}"
  echo "cal_runs = ${calibration#* }"
}

# one calibration's own CPU, into the log and on stdout
cal_cpu() {
  local seconds
  times > "$1"
  seconds=$(cpu_seconds "$1")
  echo "cal_cpu_s = $seconds" >> "$CAL_CPU_LOG"
  echo "cal_cpu_s = $seconds"
}
