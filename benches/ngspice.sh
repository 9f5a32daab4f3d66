# ngspice runs for the benches: errors fail, the co-simulation lag is bounded

# One thread a run, the kit's OSDI models and search path, in the current folder
write_spiceinit() {
  local root=$1
  {
    echo "set num_threads=1"
    echo "set ng_nomodcheck"
    for model in psp103 psp103_nqs r3_cmc mosvar; do
      echo "osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/$model.osdi'"
    done
    echo "setcs sourcepath = ( \$sourcepath $PDK_ROOT/$PDK/libs.tech/ngspice/models $PDK_ROOT/$PDK/libs.ref/sg13g2_stdcell/spice $root )"
  } > .spiceinit
}

source "$(dirname "${BASH_SOURCE[0]}")/slots.sh"

# ngspice in batch mode, in one simulation slot; any error, abort or missing output fails the bench
spice() {
  local name=$1 status=0
  slot_take 1 || { echo "no simulation slot for $name" >&2; exit 1; }
  ngspice -b "$name.sp" > "$name.log" 2>&1 || status=$?
  slot_give
  if (( status != 0 )); then
    echo "ngspice failed on $name (see $PWD/$name.log)" >&2
    tail -5 "$name.log" >&2
    exit 1
  fi
  # no -q: an early exit would break the pipe, which pipefail reads as no match
  if grep -v "in Icarus Shim VPI" "$name.log" | grep -E "^Error|simulation aborted|Timestep too small|doAnalyses: .*failed|Transient solution failed" > /dev/null; then
    echo "ngspice reported an error on $name (see $PWD/$name.log)" >&2
    grep -E "^Error|aborted|too small|failed" "$name.log" | head -5 >&2
    exit 1
  fi
  cosim_lag "$name.log"
}

# Icarus cannot step back when ngspice rejects a step, so its clock can run a
# few ps ahead of the circuit's; its shim reports each case. We allow 20 ps,
# a fraction of the 5 ns that the divider gives the modulus word to settle.
cosim_lag() {
  awk '{
         while (match($0, /time reversal \([-+.e0-9]+->[-+.e0-9]+\) in Icarus Shim VPI/)) {
           span = substr($0, RSTART + 15, RLENGTH - 15)
           sub(/\).*/, "", span); split(span, t, "->")
           lag = (t[1] - t[2]) * 1e12; if (lag > worst) worst = lag
           $0 = substr($0, RSTART + RLENGTH)
         } }
       END { if (worst > 20) { printf "Icarus ran %.1f ps ahead of the circuit\n", worst > "/dev/stderr"; exit 1 } }' "$1"
}

