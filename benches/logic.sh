#!/usr/bin/env bash
# Logic bench: the Verilated logic closed around the model, then the Icarus reset test
set -euo pipefail

root=$PWD
source "$root/benches/cpu.sh"
: "${SIGNOFF_DIR:?run from signoff: SIGNOFF_DIR is not set}"
: "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
# The cases take their parameters from tests/cases/logic, but signoff takes no figure from a bench that has not
# opened the netlist, and a bare access check does not count
grep -q . "$SIGNOFF_NETLIST" || { echo "cannot read $SIGNOFF_NETLIST" >&2; exit 1; }

make -s --no-print-directory -C "$root" build/bin/amelok-logic-bench >&2
cd "$SIGNOFF_DIR"

"$root/build/bin/amelok-logic-bench" "$root/tests/cases/logic" > logic_cases.txt
cat logic_cases.txt >&2
grep -Ex 'failures = [0-9]+' logic_cases.txt || { echo "the logic bench printed no failure count" >&2; exit 1; }
grep -Ex 'cases = [0-9]+' logic_cases.txt || { echo "the logic bench printed no case count" >&2; exit 1; }

make -s --no-print-directory -C "$root" logic-reset > reset.txt
grep -Ex 'reset_unknowns = [0-9]+' reset.txt || { echo "the reset test printed no count" >&2; exit 1; }
report_cpu bench_cpu_minutes
