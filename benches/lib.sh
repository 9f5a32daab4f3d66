# Shared set-up for the command benches (range, loop): run folder, ngspice, codes
set -euo pipefail
shopt -s inherit_errexit

root=$PWD
: "${SIGNOFF_DIR:?run from signoff: SIGNOFF_DIR is not set}"
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
meas=$root/build/bin/amelok-meas
[ -x "$meas" ] || { echo "missing $meas: run make first" >&2; exit 1; }
cd "$SIGNOFF_DIR"

source "$root/benches/ngspice.sh"
write_spiceinit "$root"

# Every deck starts with the corner, the cells and the levels above them
deck_head() {
  echo "* $1"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".include sg13g2_stdcell.spice"
  echo ".include $root/analog/mmd.spice"
  echo ".include $root/analog/amelok.spice"
  echo ".options method=trap"
}

# A value that a deck printed as 'name = number'
value() {
  local name=$1 log=$2 found
  found=$(awk -v n="$name" '$1 == n && $2 == "=" { v = $3 } END { if (v != "") print v }' "$log")
  [ -n "$found" ] || { echo "no value $name in $log" >&2; exit 1; }
  echo "$found"
}

# Kit tie cells for a static code: tie NAME WIDTH CODE
tie() {
  local name=$1 width=$2 code=$3 bit
  for ((bit = 0; bit < width; bit++)); do
    if (( (code >> bit) & 1 )); then
      echo "xtie_$name$bit $name$bit vddl 0 sg13g2_tiehi"
    else
      echo "xtie_$name$bit $name$bit vddl 0 sg13g2_tielo"
    fi
  done
}

source "$root/benches/cpu.sh"

# Both PFD flip-flops start with Q and the slave latch low, since an operating point can
# leave dn on. pfd_ic PREFIX
pfd_ic() {
  local prefix=$1 flop line=".ic"
  for flop in xfup xfdn; do
    line="$line v($prefix.$flop.net5)=0 v($prefix.$flop.net1)={vdd} v($prefix.$flop.net2)={vdd}"
    line="$line v($prefix.$flop.net6)=0 v($prefix.$flop.net4)={vdd}"
  done
  echo "$line"
  echo ".ic v($prefix.qup)=0 v($prefix.qupb)={vdd} v($prefix.qdn)=0 v($prefix.qdnb)={vdd}"
}
