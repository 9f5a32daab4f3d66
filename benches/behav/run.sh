#!/usr/bin/env bash
# Behavioural loop: d_osc oscillator and a counter divider with the product MASH,
# around the transistor PFD, pump and filter, at tt. Sets the loop values; never a sign-off bench.
set -euo pipefail
root=$PWD
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
dir=$root/build/behav
mkdir -p "$dir"

# corner and cells, as signoff lays them out for tt
cat > "$dir/header.spice" <<HEADER
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
HEADER
cat "$root"/analog/{bias,pfd,cp,lpf}.spice > "$dir/cells.spice"
# the MASH starts inside its cycle, twelve edges after reset
mash=$(vvp -n "$root/build/rtl/mash_state.vvp" +cycles=12 | awk '$1 == "mash_plusargs" { for (k = 3; k <= NF; k++) printf " \"%s\"", $k }')
[ -n "$mash" ] || { echo "no MASH state from build/rtl/mash_state.vvp" >&2; exit 1; }
sed "s#@ROOT@#$root#g; s#@MASH@#$mash#" "$root/benches/behav/loop.sp" > "$dir/loop.sp"

source "$root/benches/ngspice.sh"
cd "$dir"
write_spiceinit "$root"
spice loop
"$root/build/bin/amelok-meas" lock loop.txt --ref 'v(ref)' --div 'v(ckdiv)' --level 0.6 --last 48 --mean 12 --out lock_error.txt
