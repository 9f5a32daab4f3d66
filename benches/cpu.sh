# CPU minutes of a command bench so far: report_cpu NAME. These are the shell's own times and those
# of every child it has waited for, background jobs and their ngspice runs included once waited for.
# It must run in the bench's own shell, since a subshell has times of its own.
report_cpu() {
  times > cpu_times.txt
  awk -v name="$1" 'function minutes(t) { split(t, p, "m"); sub(/s$/, "", p[2]); return p[1] + p[2] / 60 }
                    { total += minutes($1) + minutes($2) } END { printf "%s = %.2f\n", name, total }' cpu_times.txt
}
